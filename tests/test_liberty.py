"""Liberty views: committed == regenerated within the spec's gate, one arc per logic cell
re-simulated in its own fresh ngspice run, and the writer's and characterizer's clear errors.

Reads build/lib/ondivra__<corner>.lib (make views) and lib/ondivra__<corner>.lib (committed,
`make update-lib`), and the extracted netlists build/<cell>/extract/<cell>.rc.spice.
Damaged copies are written in tmp_path and must fail.
"""
import json
import os
import re
import shutil
import subprocess

import pytest
import yaml

from ondivra import characterize, common, liberty

CORNERS = [c["name"] for c in common.corners()]
GATE = common.spec()["gates"]["liberty_regenerated"]
RESIM = common.spec()["gates"]["resimulated_arc"]
TT = "tt_025C_1v80"
RESIM_POINT = (4, 4)     # slew 0.282 ns, load 0.02714 pF (drive 1): every table value > 33 ps


def built(corner):
    return common.need_file(os.path.join(common.BUILD, "lib", f"ondivra__{corner}.lib"),
                            f"regenerated Liberty (make build/lib/ondivra__{corner}.lib)")


def committed(corner):
    return common.need_file(os.path.join(common.LIB_DIR, f"ondivra__{corner}.lib"),
                            "committed Liberty (make update-lib)")


# ------------------------------------------------------------------ helpers to damage a table
def values_span(text, cell, kind, when_pin="A"):
    """(start, end) of the values ( ... ); text of the first `kind` table of `cell`."""
    c = re.search(rf'cell \("{cell}"\) \{{', text)
    assert c, f"no cell {cell}"
    t = re.compile(rf'{kind} \("[^"]*"\) \{{').search(text, c.end())
    assert t, f"no {kind} in {cell}"
    v = re.compile(r"values \((.*?)\);", re.S).search(text, t.end())
    return v.start(1), v.end(1)


def get_value(text, cell, kind, i, j):
    s, e = values_span(text, cell, kind)
    rows = re.findall(r'"([^"]*)"', text[s:e])
    return float(rows[i].split(",")[j])


def set_value(text, cell, kind, i, j, new):
    s, e = values_span(text, cell, kind)
    body = text[s:e]
    rows = re.findall(r'"([^"]*)"', body)
    vals = [x.strip() for x in rows[i].split(",")]
    vals[j] = liberty.num(new, 9)
    rows[i] = ", ".join(vals)
    new_body = ", \\\n".join(f'"{r}"' for r in rows)
    return text[:s] + new_body + text[e:]


def damaged(tmp_path, corner, cell, kind, i, j, fn):
    text = open(built(corner)).read()
    v = get_value(text, cell, kind, i, j)
    p = tmp_path / f"damaged_{corner}.lib"
    p.write_text(set_value(text, cell, kind, i, j, fn(v)))
    return str(p), v


# ------------------------------------------------------------------ committed vs regenerated
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_equals_regenerated(corner):
    diffs = liberty.compare(committed(corner), built(corner))
    assert diffs == [], "\n".join(diffs[:20])


@pytest.mark.parametrize("corner", CORNERS)
def test_regenerated_lists_every_cell(corner):
    lib = liberty.read_liberty(built(corner))
    assert lib.args == [f"ondivra__{corner}"]
    assert [g.args[0] for g in lib.find("cell")] == characterize.liberty_cells()


def a_big_and_a_small_delay(corner):
    """(i, j) of a cell_rise entry where 1.2 % > 0.5 ps, and of one where 1 % < 0.5 ps."""
    text = open(built(corner)).read()
    big = small = None
    for i in range(7):
        for j in range(7):
            v = get_value(text, "ondivra__inv_1", "cell_rise", i, j)
            if big is None and 0.012 * v > 2 * GATE["abs_ns"]:
                big = (i, j)
            if small is None and 0 < v and GATE["rel"] * v < 0.5 * GATE["abs_ns"]:
                small = (i, j)
    return big, small


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [1.012, 0.988])
def test_delay_off_by_1p2_percent_fails(tmp_path, corner, factor):
    (i, j), _ = a_big_and_a_small_delay(corner)
    p, v = damaged(tmp_path, corner, "ondivra__inv_1", "cell_rise", i, j, lambda v: v * factor)
    assert abs(v * factor - v) > GATE["abs_ns"]          # the relative side decides
    diffs = liberty.compare(p, built(corner))
    assert len(diffs) == 1 and "cell_rise" in diffs[0], diffs


@pytest.mark.parametrize("factor", [1.008, 0.992])
def test_delay_off_by_0p8_percent_passes(tmp_path, factor):
    (i, j), _ = a_big_and_a_small_delay(TT)
    p, _ = damaged(tmp_path, TT, "ondivra__inv_1", "cell_rise", i, j, lambda v: v * factor)
    assert liberty.compare(p, built(TT)) == []


@pytest.mark.parametrize("shift_ns, fails", [(0.0006, True), (-0.0006, True),
                                             (0.0004, False), (-0.0004, False)])
def test_small_delay_absolute_side(tmp_path, shift_ns, fails):
    """Where 1 % is under 0.5 ps the absolute tolerance rules: 0.4 ps passes (though > 1 %),
    0.6 ps fails."""
    _, (i, j) = a_big_and_a_small_delay(TT)
    p, v = damaged(tmp_path, TT, "ondivra__inv_1", "cell_rise", i, j, lambda v: v + shift_ns)
    assert abs(shift_ns) > GATE["rel"] * v                # outside the relative tolerance
    diffs = liberty.compare(p, built(TT))
    assert bool(diffs) == fails, diffs


def test_power_capacitance_leakage_and_strings_are_compared(tmp_path):
    text = open(built(TT)).read()
    cases = {
        "rise_power": set_value(text, "ondivra__inv_1", "rise_power", 3, 3,
                                get_value(text, "ondivra__inv_1", "rise_power", 3, 3) * 1.5),
        "capacitance": re.sub(r"(rise_capacitance : )([0-9.]+)",
                              lambda m: m.group(1) + liberty.num(float(m.group(2)) * 1.02), text, 1),
        "leakage": re.sub(r"(cell_leakage_power : )([0-9.]+)",
                          lambda m: m.group(1) + liberty.num(float(m.group(2)) * 1.02 + 1e-6), text, 1),
        "sense": text.replace("negative_unate", "positive_unate", 1),
        "function": text.replace('function : "!A"', 'function : "A"', 1),
    }
    for name, t in cases.items():
        assert t != text, name
        p = tmp_path / f"{name}.lib"
        p.write_text(t)
        assert liberty.compare(str(p), built(TT)), name


# every entry kind of the committed file, just past the gate on each side and grossly damaged
INV = "ondivra__inv_1"
SCALARS = {   # entry kind -> (attribute, occurrence within inv_1's cell)
    "capacitance": ("capacitance", 0), "rise_capacitance": ("rise_capacitance", 0),
    "cell_leakage_power": ("cell_leakage_power", 0), "leakage_A_low": ("value", 0),
    "leakage_A_high": ("value", 1), "max_capacitance": ("max_capacitance", 0)}


def scale_attr(text, attr, nth, fn):
    """`attr : <number>;` number nth inside inv_1's cell group replaced by fn(number)."""
    c = re.search(rf'cell \("{INV}"\) \{{', text).end()
    ms = list(re.finditer(rf"(\b{attr} : )([-+0-9.eE]+);", text[c:]))
    m = ms[nth]
    v = float(m.group(2))
    return text[:c + m.start(2)] + liberty.num(fn(v), 9) + text[c + m.end(2):], v


def table_body(text, kind):
    s, e = values_span(text, INV, kind)
    return s, e, [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[s:e])]


def with_rows(text, kind, rows):
    s, e, _ = table_body(text, kind)
    body = ", \\\n".join('"' + ", ".join(liberty.num(v, 9) for v in r) + '"' for r in rows)
    return text[:s] + body + text[e:]


def energy_tol_point(text):
    """(i, j, value, load, vdd) of a rise_power entry with a large event energy."""
    lib = liberty.read_liberty(built(TT))
    vdd = float(lib.attrs["nom_voltage"])
    ip = lib.one("cell", INV).one("pin", "Y").one("internal_power")
    _, loads, rows = liberty.table_values(ip.one("rise_power"))
    return 3, 4, rows[3][4], loads[4], vdd


def just_past(text, kind, sign, frac):
    """A copy with one entry of `kind` moved by frac of its gate tolerance's base, sign +/-1."""
    if kind in SCALARS:
        attr, nth = SCALARS[kind]
        return scale_attr(text, attr, nth, lambda v: v * (1 + sign * frac))[0]
    if kind in ("rise_power", "fall_power"):
        i, j, v, load, vdd = energy_tol_point(text)
        _, _, rows = table_body(text, kind)
        v = rows[i][j]
        rows[i][j] = v + sign * frac * (abs(v) + 0.5 * load * vdd * vdd)
        return with_rows(text, kind, rows)
    (i, j), _ = a_big_and_a_small_delay(TT)
    _, _, rows = table_body(text, kind)
    assert 0.012 * rows[i][j] > GATE["abs_ns"]
    rows[i][j] *= 1 + sign * frac
    return with_rows(text, kind, rows)


KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
         "fall_power"] + list(SCALARS)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("kind", KINDS)
def test_committed_entry_just_past_the_gate_fails(tmp_path, kind, sign):
    """Each entry kind 1.2 % of its tolerance base over and under (gate rel 0.01) fails the
    committed-vs-regenerated test; 0.8 % passes."""
    text = open(built(TT)).read()
    for frac, fails in ((0.012, True), (0.008, False)):
        t = just_past(text, kind, sign, frac)
        assert t != text
        p = tmp_path / f"{kind}_{frac}.lib"
        p.write_text(t)
        diffs = liberty.compare(str(p), built(TT))
        assert bool(diffs) == fails, (kind, frac, diffs)


def gross(text, kind, how):
    if kind in SCALARS:
        attr, nth = SCALARS[kind]
        return scale_attr(text, attr, nth, lambda v: v * (2.0 if how == "doubled" else 0.5))[0]
    if how in ("doubled", "halved"):
        f = 2.0 if how == "doubled" else 0.5
        return with_rows(text, kind, [[v * f for v in r] for r in table_body(text, kind)[2]])
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
             "fall_transition": "rise_transition", "rise_power": "fall_power",
             "fall_power": "rise_power"}[kind]
    a, b = table_body(text, kind)[2], table_body(text, other)[2]
    return with_rows(with_rows(text, kind, b), other, a)


TABLES = KINDS[:6]
GROSS = ([(k, h) for k in KINDS for h in ("doubled", "halved")]
         + [(k, "rise_fall_swapped") for k in TABLES])


@pytest.mark.parametrize("kind,how", GROSS)
def test_committed_entry_grossly_damaged_fails(tmp_path, kind, how):
    """Doubled, halved, and (tables) rise and fall swapped: the equality test fails.  (The
    rise/fall capacitances of A are equal within the gate, so swapping them changes nothing.)"""
    text = open(built(TT)).read()
    t = gross(text, kind, how)
    assert t != text
    p = tmp_path / f"{kind}_{how}.lib"
    p.write_text(t)
    assert liberty.compare(str(p), built(TT)), (kind, how)


def test_committed_timing_sense_flipped_fails(tmp_path):
    text = open(built(TT)).read()
    p = tmp_path / "sense.lib"
    p.write_text(text.replace("timing_sense : negative_unate", "timing_sense : positive_unate", 1))
    assert any("timing_sense" in d for d in liberty.compare(str(p), built(TT)))


def test_missing_table_is_a_difference(tmp_path):
    text = open(built(TT)).read()
    t = re.sub(r"\n\s*fall_transition \(.*?\n\s*\}\n", "\n", text, count=1, flags=re.S)
    assert t != text
    p = tmp_path / "cut.lib"
    p.write_text(t)
    assert any("only in" in d for d in liberty.compare(str(p), built(TT)))


# ------------------------------------------------------------------ header, spec values
def test_header_units_and_thresholds_from_spec():
    lib_spec = common.spec()["library"]
    text = open(built(TT)).read()
    assert text.startswith("/* Generated by `python3 -m ondivra.liberty tt_025C_1v80 ")
    lib = liberty.read_liberty(built(TT))
    a = lib.attrs
    assert a["time_unit"] == lib_spec["units"]["time"]
    assert a["leakage_power_unit"] == lib_spec["units"]["leakage_power"]
    assert lib.complex["capacitive_load_unit"][0] == ["1", "pf"]
    assert float(a["default_max_transition"]) == lib_spec["default_max_transition_ns"]
    assert float(a["slew_derate_from_library"]) == lib_spec["slew_derate_from_library"]
    th = lib_spec["thresholds_pct"]
    assert float(a["slew_lower_threshold_pct_rise"]) == th["slew_lower"]
    assert float(a["slew_upper_threshold_pct_fall"]) == th["slew_upper"]
    assert float(a["input_threshold_pct_rise"]) == th["input_rise"]
    inv = lib.one("cell", "ondivra__inv_1")
    t = inv.one("pin", "Y").one("timing")
    for kind in liberty.TIME_TABLES:
        i1, i2, rows = liberty.table_values(t.one(kind))
        assert i1 == pytest.approx(lib_spec["input_slew_index_ns"], rel=1e-5)
        assert [len(rows), len(rows[0])] == lib_spec["table_size"]
    assert t.attrs["timing_sense"] == "negative_unate"
    assert {g.attrs["pg_type"].strip('"') for g in inv.find("pg_pin")} == \
        {"primary_power", "primary_ground", "nwell", "pwell"}
    for cell in ("ondivra__tap_1", "ondivra__fill_1"):
        g = lib.one("cell", cell)
        assert g.attrs["dont_touch"] == "true" and g.attrs["dont_use"] == "true"
        assert not g.find("pin")


# ------------------------------------------------------------------ one arc re-simulated
# The re-simulation shares nothing with the characterizer: the arc, its sense and the port
# order come from cell.yaml and the netlist's own .subckt line, the slew from the spec and the
# load from the Liberty's index_2 (as a user reads it).
def cell_yaml(cell):
    with open(os.path.join(common.cell_dir(cell), "cell.yaml")) as f:
        return yaml.safe_load(f)


def eval_function(expr, env):
    """Value of a Liberty function (! & | ^ * + and parentheses) for {pin: bool}."""
    py = re.sub(r"[A-Za-z_]\w*", lambda m: f"env[{m.group(0)!r}]", expr)
    py = py.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    py = py.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    return bool(eval(py, {"env": env}))          # noqa: S307 (our own cell.yaml)


def yaml_arc(facts):
    """The first output's first sensitized input: {input, output, side, sense} from cell.yaml."""
    pins = facts["pins"]
    ins = [p for p, d in pins.items() if d["direction"] == "input"]
    out = next(p for p, d in pins.items() if d["direction"] == "output" and "function" in d)
    fn = pins[out]["function"]
    for a in ins:
        others = [p for p in ins if p != a]
        for k in range(2 ** len(others)):
            side = {p: bool((k >> n) & 1) for n, p in enumerate(others)}
            lo, hi = (eval_function(fn, dict(side, **{a: v})) for v in (False, True))
            if lo != hi:
                return {"input": a, "output": out, "side": side,
                        "sense": "positive_unate" if hi else "negative_unate"}
    raise AssertionError(f"no input of {fn} changes {out}")


def netlist_ports(path, cell):
    text = open(path).read().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    assert m, f"no .subckt {cell} in {path}"
    return [t for t in m.group(1).split() if "=" not in t]


NGSPICE_ERROR = re.compile(r"^.*\berror\b.*$", re.I | re.M)


def resim(cell, corner, i, j, workdir, facts=None, netlist=None, lib_path=None):
    """Own single-instance deck, own ngspice run: 50 % delays and 20-80 % transitions of the
    cell's arc (cell.yaml) at table point (i, j).  Returns {table kind: ns}; any ngspice error
    or a missing measurement fails."""
    facts = facts or cell_yaml(cell)
    arc = yaml_arc(facts)
    c = common.corner(corner)
    vdd = float(c["voltage"])
    slew = common.spec()["library"]["input_slew_index_ns"][i]
    lib = liberty.read_liberty(lib_path or built(corner))
    timing = [g for p in lib.one("cell", cell).find("pin") if p.args[0] == arc["output"]
              for g in p.find("timing") if g.attrs["related_pin"].strip('"') == arc["input"]][0]
    load = liberty.table_values(timing.one("cell_rise"))[1][j]
    net = netlist or os.path.join(common.BUILD, cell, "extract", f"{cell}.rc.spice")
    ports = netlist_ports(net, cell)
    conn = {p: ("vdd" if t in ("primary_power", "nwell") else "0") for p, t in facts["power"].items()}
    for p, d in facts["pins"].items():
        if d["direction"] == "input":
            conn[p] = "a" if p == arc["input"] else ("vdd" if arc["side"][p] else "0")
        else:
            conn[p] = "y" if p == arc["output"] else f"open_{p}"
    assert sorted(conn) == sorted(ports), f"{net}: ports {ports} are not cell.yaml's {sorted(conn)}"
    full = slew / 0.6
    t1, t2 = 1.0, 11.0
    in_rise_out = "fall" if arc["sense"] == "negative_unate" else "rise"
    in_fall_out = "rise" if in_rise_out == "fall" else "fall"
    title = f"resimulation of {cell} {arc['input']}->{arc['output']} at {corner}"
    deck = f"""* {title}, slew {slew} ns, load {load} pF
.lib {common.models_lib(c['process'], net)} {c['process']}
.include {net}
.temp {c['temperature']}
.option seed=7
Vsupply vdd 0 {vdd}
Vdrive a 0 pwl(0 0 {t1}n 0 {t1 + full}n {vdd} {t2}n {vdd} {t2 + full}n 0)
Xdut {' '.join(conn[p] for p in ports)} {cell}
Cload y 0 {load}p
.control
set num_threads=1
tran 0.5p 21n
meas tran dly_a trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} {in_rise_out}=1
meas tran dly_b trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} {in_fall_out}=1
meas tran tr_up trig v(y) val={0.2 * vdd} rise=1 targ v(y) val={0.8 * vdd} rise=1
meas tran tr_dn trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1
.endc
.end
"""
    path = os.path.join(workdir, f"resim_{cell}_{corner}.sp")
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    errors = NGSPICE_ERROR.findall(p.stdout + p.stderr)
    assert p.returncode == 0 and not errors, \
        f"ngspice failed on {path} (exit {p.returncode}): {errors[:5]}"
    v = {m.group(1): float(m.group(2)) * 1e9
         for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", p.stdout, re.M)}
    assert {"dly_a", "dly_b", "tr_up", "tr_dn"} <= set(v), p.stdout[-2000:]
    return {f"cell_{in_rise_out}": v["dly_a"], f"cell_{in_fall_out}": v["dly_b"],
            "rise_transition": v["tr_up"], "fall_transition": v["tr_dn"]}


def resim_diffs(lib_path, cell, corner, i, j, sim):
    lib = liberty.read_liberty(lib_path)
    arc = yaml_arc(cell_yaml(cell))
    t = lib.one("cell", cell).find("pin")
    timing = [g for p in t if p.args[0] == arc["output"] for g in p.find("timing")
              if g.attrs["related_pin"].strip('"') == arc["input"]][0]
    bad = []
    if timing.attrs["timing_sense"] != arc["sense"]:
        bad.append(f"{cell} {corner}: timing_sense {timing.attrs['timing_sense']}, cell.yaml "
                   f"gives {arc['sense']}")
    for kind, s in sim.items():
        tab = liberty.table_values(timing.one(kind))[2][i][j]
        tol = max(RESIM["rel"] * abs(tab), RESIM["abs_ns"])
        if abs(s - tab) > tol:
            bad.append(f"{cell} {corner} {kind}[{i}][{j}]: table {tab:.5f} ns, resimulated {s:.5f} ns")
    return bad


@pytest.fixture(scope="module")
def resimulated(tmp_path_factory):
    d = str(tmp_path_factory.mktemp("resim"))
    return {(cell, corner): resim(cell, corner, *RESIM_POINT, d)
            for cell in common.LOGIC_CELLS for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", common.LOGIC_CELLS)
def test_resimulated_arc_matches_table(resimulated, cell, corner):
    sim = resimulated[(cell, corner)]
    assert resim_diffs(built(corner), cell, corner, *RESIM_POINT, sim) == []


@pytest.mark.parametrize("factor", [1.06, 0.94])
@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("cell", common.LOGIC_CELLS)
def test_resimulated_arc_catches_a_table_6_percent_off(tmp_path, resimulated, cell, kind, factor):
    i, j = RESIM_POINT
    p, v = damaged(tmp_path, TT, cell, kind, i, j, lambda v: v * factor)
    assert 0.06 * v > RESIM["abs_ns"]                     # so the relative limit bites
    bad = resim_diffs(p, cell, TT, i, j, resimulated[(cell, TT)])
    assert len(bad) == 1 and kind in bad[0], bad


@pytest.mark.parametrize("factor,ok", [(1.055, False), (0.945, False), (1.045, True), (0.955, True)])
@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_resimulated_arc_gate_just_past_and_just_inside(tmp_path, resimulated, kind, factor, ok):
    """The table set to the re-simulated value x 1.055 / 0.945 fails, x 1.045 / 0.955 passes
    (gates.resimulated_arc rel 0.05; every value here is far above its abs_ns)."""
    cell, (i, j) = "ondivra__inv_1", RESIM_POINT
    sim = resimulated[(cell, TT)]
    assert abs(factor - 1) * sim[kind] > RESIM["abs_ns"]
    p, _ = damaged(tmp_path, TT, cell, kind, i, j, lambda v: sim[kind] * factor)
    bad = resim_diffs(p, cell, TT, i, j, sim)
    assert (bad == []) == ok, bad


def test_resimulated_arc_catches_a_flipped_sense(tmp_path, resimulated):
    text = open(built(TT)).read()
    p = tmp_path / "sense.lib"
    p.write_text(text.replace("timing_sense : negative_unate", "timing_sense : positive_unate", 1))
    bad = resim_diffs(str(p), "ondivra__inv_1", TT, *RESIM_POINT, resimulated[("ondivra__inv_1", TT)])
    assert any("timing_sense" in b for b in bad)


def test_resimulated_arc_reads_the_arc_from_cell_yaml(tmp_path, resimulated):
    """A cell.yaml whose function is A (not !A) measures the other edges: the real cell then
    disagrees with its own table (so the arc really comes from cell.yaml)."""
    facts = cell_yaml("ondivra__inv_1")
    facts["pins"]["Y"]["function"] = "A"
    sim = resim("ondivra__inv_1", TT, *RESIM_POINT, str(tmp_path), facts=facts)
    assert sim["cell_rise"] != pytest.approx(resimulated[("ondivra__inv_1", TT)]["cell_rise"], rel=0.05)


def test_resimulated_arc_reads_the_ports_from_the_netlist(tmp_path):
    net = open(os.path.join(common.BUILD, "ondivra__inv_1", "extract", "ondivra__inv_1.rc.spice")).read()
    bad = tmp_path / "inv.spice"
    bad.write_text(re.sub(r"(\.subckt ondivra__inv_1 .*)\bY\b", r"\1Z", net, count=1))
    with pytest.raises(AssertionError, match="are not cell.yaml's"):
        resim("ondivra__inv_1", TT, *RESIM_POINT, str(tmp_path), netlist=str(bad))


def test_resimulated_arc_fails_on_an_ngspice_error(tmp_path):
    """A netlist with a resistor that has no value: ngspice reports an error and the
    re-simulation fails instead of reading whatever it printed."""
    net = open(os.path.join(common.BUILD, "ondivra__inv_1", "extract", "ondivra__inv_1.rc.spice")).read()
    bad = tmp_path / "inv.spice"
    bad.write_text(re.sub(r"^\.ends", "Rbroken Y\n.ends", net, count=1, flags=re.M))
    with pytest.raises(AssertionError, match="ngspice failed"):
        resim("ondivra__inv_1", TT, *RESIM_POINT, str(tmp_path), netlist=str(bad))


def test_yaml_arc_of_an_inverter_and_of_gates():
    assert yaml_arc(cell_yaml("ondivra__inv_1"))["sense"] == "negative_unate"
    nand = {"pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                     "Y": {"direction": "output", "function": "!(A & B)"}}}
    assert yaml_arc(nand) == {"input": "A", "output": "Y", "side": {"B": True}, "sense": "negative_unate"}
    buf = {"pins": {"A": {"direction": "input"}, "X": {"direction": "output", "function": "A"}}}
    assert yaml_arc(buf)["sense"] == "positive_unate"


# ------------------------------------------------------------------ clear errors
def test_characterize_without_netlist_fails_clearly(tmp_path):
    missing = str(tmp_path / "nothing.rc.spice")
    with pytest.raises(common.SetupError, match="nothing.rc.spice"):
        characterize.characterize("ondivra__inv_1", TT, netlist=missing, out=str(tmp_path / "x.json"))


def test_characterize_refuses_ports_that_are_not_the_cells(tmp_path):
    net = open(characterize.netlist_path("ondivra__inv_1")).read()
    bad = tmp_path / "inv.spice"
    bad.write_text(re.sub(r"(\.subckt ondivra__inv_1 .*)\bY\b", r"\1Z", net, count=1))
    with pytest.raises(common.SetupError, match="do not match cell.yaml"):
        characterize.characterize("ondivra__inv_1", TT, netlist=str(bad), out=str(tmp_path / "x.json"))


def test_liberty_without_characterization_fails_clearly(tmp_path):
    root = tmp_path / "root"
    for cell in [c for c in characterize.liberty_cells() if c != "ondivra__inv_1"]:
        src = os.path.join(common.BUILD, cell, "char", f"{TT}.json")
        (root / cell / "char").mkdir(parents=True)
        shutil.copy(src, root / cell / "char")
    with pytest.raises(common.SetupError, match="ondivra__inv_1.*tt_025C_1v80"):
        liberty.build(TT, str(tmp_path / "x.lib"), char_root=str(root))


def test_liberty_refuses_a_characterization_of_another_corner(tmp_path):
    root = tmp_path / "root"
    for cell in characterize.liberty_cells():
        (root / cell / "char").mkdir(parents=True)
        with open(os.path.join(common.BUILD, cell, "char", "ss_100C_1v60.json")) as f:
            r = json.load(f)
        r["corner"] = TT
        (root / cell / "char" / f"{TT}.json").write_text(json.dumps(r))
    with pytest.raises(common.SetupError, match="characterized at ss"):
        liberty.build(TT, str(tmp_path / "x.lib"), char_root=str(root))


def test_max_capacitance_interpolates_and_caps():
    loads = [0.001, 0.01, 0.1]
    assert characterize.max_capacitance(loads, [[[0.1, 0.5, 1.0]]], 1.5) == 0.1
    c = characterize.max_capacitance(loads, [[[0.1, 1.0, 2.0]], [[0.1, 0.2, 0.3]]], 1.5)
    assert c == pytest.approx(0.055, rel=1e-4)      # linear in load: halfway from 0.01 to 0.1
    assert characterize.max_capacitance(loads, [[[2.0, 3.0, 4.0]]], 1.5) == 0.001


# two transition tables (rise, fall) of two slew rows each: rise crosses 1.5 ns at 0.055 pF in its
# second row, fall at 0.01 + 0.09 * 0.5 / 1.5 = 0.04 pF in its first; the least is fall's
RISE = [[0.1, 0.2, 0.3], [0.1, 1.0, 2.0]]
FALL = [[0.1, 1.0, 2.5], [0.1, 0.2, 0.4]]


@pytest.mark.parametrize("tables", [[RISE, FALL], [FALL, RISE], [RISE[::-1], FALL[::-1]],
                                    [FALL[::-1], RISE[::-1]]],
                         ids=["rise-fall", "fall-rise", "rows-reversed", "both-reversed"])
def test_max_capacitance_is_the_least_crossing_in_any_order(tables):
    """The least crossing load over every row of every table, whatever their order: swapping
    min for max, or taking the first table or row only, gives 0.055 or 0.1 in some order."""
    loads = [0.001, 0.01, 0.1]
    assert characterize.max_capacitance(loads, tables, 1.5) == pytest.approx(0.04, rel=1e-4)


def test_function_parser():
    f = characterize.parse_function
    env = {"A": 1, "B": 0, "C": 1}
    assert characterize.fn_eval(f("!A"), env) == 0
    assert characterize.fn_eval(f("(A&B)|C"), env) == 1
    assert characterize.fn_eval(f("!(A|B)"), env) == 0
    assert characterize.fn_eval(f("A^C"), env) == 0
    assert characterize.fn_eval(f("A B'"), env) == 1
    assert characterize.fn_verilog(f("!A")) == "~A"
    with pytest.raises(common.SetupError):
        f("A &")


# ------------------------------------------------------------------ sequential cells: no Liberty yet
def test_liberty_cells_are_every_cell_but_the_sequential_ones():
    """The rule (ondivra.characterize.in_liberty): every cell whose cell.yaml kind is not
    sequential, in common.CELLS order; the sequential ones have no arcs yet (UNMET.md, view.liberty)."""
    kinds = {c: characterize.cell_facts(c)["kind"] for c in common.CELLS}
    assert characterize.liberty_cells() == [c for c in common.CELLS if kinds[c] != "sequential"]
    assert [c for c in common.CELLS if kinds[c] == "sequential"] == common.SEQUENTIAL_CELLS
    assert common.SEQUENTIAL_CELLS and characterize.liberty_cells()


@pytest.mark.parametrize("corner", CORNERS)
def test_no_sequential_cell_in_the_liberty(corner):
    names = [g.args[0] for g in liberty.read_liberty(built(corner)).find("cell")]
    assert not set(names) & set(common.SEQUENTIAL_CELLS)


def test_characterize_refuses_a_sequential_cell(tmp_path):
    with pytest.raises(common.SetupError, match="no Liberty view yet"):
        characterize.characterize("ondivra__tff_1", TT, netlist=str(tmp_path / "none.spice"),
                                  out=str(tmp_path / "x.json"))


def test_a_cell_of_another_kind_would_be_in_the_liberty(monkeypatch):
    """The rule can fail: were tff_1 not sequential, the Liberty would have to list it."""
    real = characterize.cell_facts

    def facts(cell):
        f = real(cell)
        return dict(f, kind="logic") if cell == "ondivra__tff_1" else f
    monkeypatch.setattr(characterize, "cell_facts", facts)
    assert "ondivra__tff_1" in characterize.liberty_cells()
