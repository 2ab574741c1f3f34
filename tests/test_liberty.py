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
def resim(cell, corner, i, j, workdir):
    """Own single-instance deck, own ngspice run: 50 % delays and 20-80 % transitions of the
    cell's first arc at table point (i, j).  Returns {table kind: ns}."""
    facts = characterize.cell_facts(cell)
    arc = characterize.arcs(facts)[0]
    c = common.corner(corner)
    vdd = float(c["voltage"])
    slew = common.spec()["library"]["input_slew_index_ns"][i]
    load = characterize.load_index(cell)[j]
    net = characterize.netlist_path(cell)
    ports = characterize.subckt_ports(net, cell)
    conn = {p: ("vdd" if t in ("primary_power", "nwell") else "0") for p, t in facts["power"].items()}
    for p in characterize.inputs_of(facts):
        conn[p] = "a" if p == arc["input"] else ("vdd" if arc["side"][p] else "0")
    for p in characterize.outputs_of(facts):
        conn[p] = "y" if p == arc["output"] else f"open_{p}"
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
    out = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True).stdout
    v = {m.group(1): float(m.group(2)) * 1e9
         for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", out, re.M)}
    assert {"dly_a", "dly_b", "tr_up", "tr_dn"} <= set(v), out[-2000:]
    return {f"cell_{in_rise_out}": v["dly_a"], f"cell_{in_fall_out}": v["dly_b"],
            "rise_transition": v["tr_up"], "fall_transition": v["tr_dn"]}


def resim_diffs(lib_path, cell, corner, i, j, sim):
    lib = liberty.read_liberty(lib_path)
    t = lib.one("cell", cell).find("pin")
    arc = characterize.arcs(characterize.cell_facts(cell))[0]
    timing = [g for p in t if p.args[0] == arc["output"] for g in p.find("timing")
              if g.attrs["related_pin"] == arc["input"]][0]
    bad = []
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
    c = characterize.max_capacitance(loads, [[[0.1, 1.0, 2.25]], [[0.1, 0.2, 0.3]]], 1.5)
    assert c == pytest.approx(0.1 * 10 ** (-0.5), rel=1e-4)      # log-log midpoint
    assert characterize.max_capacitance(loads, [[[2.0, 3.0, 4.0]]], 1.5) == 0.001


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
    sequential, in common.CELLS order; the sequential ones get their arcs in a later issue."""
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
