"""The independent bench (bench/): its Liberty reader, its checker, its driver's failures, and each
Liberty entry type of ondivra__inv_1 at every corner against its own ngspice decks, with
damaged copies that must fail.

Three kinds of tests:
* reader/checker tests on a small Liberty of our own (tests/cases/bench_fixed.lib, units ps/fF/pW)
  and a matching bench result (tests/cases/bench_fixed_meas.json): no simulator;
* the driver on broken decks (ngspice errors, failed or missing .meas): each must raise;
* the real check: the bench's decks on the extracted netlist at tt, ss and ff (every point of
  the 7x7 tables at tt, both diagonals at ss and ff, the load limit, leakage) against
  build/lib/ondivra__<corner>.lib (regenerated) and lib/ondivra__<corner>.lib (committed), and
  damaged copies of the regenerated Liberty made in tmp_path.  The bench runs once per corner
  (run_bench.measure, its deck outputs kept by content in build/ so that test workers share them).
"""
import copy
import json
import os
import re
import sys

import pytest

from conftest import REPO, run
from bench import check_lib, compare, liberty_read, run_bench
from ondivra import common

CASES = os.path.join(REPO, "tests", "cases")
FIXED_LIB = os.path.join(CASES, "bench_fixed.lib")
FIXED_MEAS = os.path.join(CASES, "bench_fixed_meas.json")
CORNERS = [c["name"] for c in common.corners()]
TT = [c["name"] for c in common.corners() if c["process"] == "tt"][0]
TOL = common.spec()["gates"]["independent_bench"]
TABLES = check_lib.TIMING_TABLES + check_lib.POWER_TABLES
PAIRS = [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power")]


def fixed_case():
    with open(FIXED_MEAS) as f:
        return check_lib.read_cell(FIXED_LIB), json.load(f)


def failed_entries(rows):
    return {r["entry"] for r in check_lib.failures(rows)}


def failed_where(rows, entry):
    return {r["where"] for r in check_lib.failures(rows) if r["entry"] == entry}


def allowed(table, v, p):
    """The gate's tolerance of one table entry at the bench value v (point p)."""
    if table in ("cell_rise", "cell_fall"):
        return max(TOL["delay"]["rel"] * abs(v), TOL["delay"]["abs_ns"])
    if table in ("rise_transition", "fall_transition"):
        return max(TOL["transition"]["rel"] * abs(v), TOL["transition"]["abs_ns"])
    return TOL["internal_power"]["rel_of_event_energy"] * (abs(v) + p["half_cv2_pj"])


def where(meas, p):
    return (f"[{p['i']}][{p['j']}] slew {meas['slews_ns'][p['i']]:.4g} ns "
            f"load {meas['loads_pf'][p['j']]:.4g} pF")


# ------------------------------------------------------------------ text-level damage of a Liberty
def _group_span(text, name, start=0):
    """(start, end) of the first group `name (...) { ... }` at or after `start`."""
    m = re.compile(r"\b" + re.escape(name) + r"\s*\([^)]*\)\s*\{").search(text, start)
    assert m, f"no group {name}"
    depth, i = 0, m.end() - 1
    while True:
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return m.start(), i + 1
        i += 1


def _cell_span(text, cell="ondivra__inv_1"):
    m = re.search(r'\bcell\s*\(\s*"?' + cell + r'"?\s*\)', text)
    assert m
    return _group_span(text, "cell", m.start())


def _pin_span(text, pin):
    c0, _ = _cell_span(text)
    m = re.compile(r'\bpin\s*\(\s*"?' + pin + r'"?\s*\)\s*\{').search(text, c0)
    assert m, f"no pin {pin}"
    return _group_span(text, "pin", m.start())


_NUM = r"-?\d+\.?\d*(?:[eE][-+]?\d+)?"


def scale_table(text, table, factor):
    """Every value of `table` in the cell times `factor` (index_1/index_2 untouched)."""
    return map_table(text, table, lambda i, j, v: v * factor)


def map_table(text, table, fn):
    """Rewrite the values of `table` in the cell: v[i][j] -> fn(i, j, v[i][j])."""
    c0, _ = _cell_span(text)
    s, e = _group_span(text, table, c0)
    grp = text[s:e]
    m = re.compile(r"\bvalues\s*\((.*?)\)\s*;", re.S).search(grp)
    assert m, f"{table}: no values"
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]
    new = [[fn(i, j, v) for j, v in enumerate(r)] for i, r in enumerate(rows)]
    body = ", \\\n".join('"' + ", ".join(repr(float(v)) for v in r) + '"' for r in new)
    return text[:s] + grp[:m.start()] + "values (" + body + ");" + grp[m.end():] + text[e:]


def swap_groups(text, a, b):
    """Rename group a <-> b inside the cell (e.g. cell_rise <-> cell_fall)."""
    c0, c1 = _cell_span(text)
    cell = text[c0:c1]
    cell = re.sub(r"\b" + a + r"(\s*\()", "@@SWAP@@\\1", cell)
    cell = re.sub(r"\b" + b + r"(\s*\()", a + "\\1", cell)
    cell = cell.replace("@@SWAP@@", b)
    return text[:c0] + cell + text[c1:]


def flip_sense(text):
    c0, c1 = _cell_span(text)
    cell = text[c0:c1]
    assert "negative_unate" in cell
    cell = cell.replace("negative_unate", "positive_unate")
    return text[:c0] + cell + text[c1:]


def set_pin_attr(text, pin, attr, value):
    """`attr : value;` in pin `pin` of the cell (the attribute must be there)."""
    s, e = _pin_span(text, pin)
    grp, n = re.subn(r"(?<![\w])" + attr + r"\s*:\s*[^;]+;", f"{attr} : {value!r};", text[s:e], count=1)
    assert n == 1, f"pin {pin}: no {attr}"
    return text[:s] + grp + text[e:]


def set_cell_leakage(text, value, cell="ondivra__inv_1"):
    c0, c1 = _cell_span(text, cell)
    cell, n = re.subn(r"\bcell_leakage_power\s*:\s*[^;]+;", f"cell_leakage_power : {value!r};", text[c0:c1], count=1)
    assert n == 1
    return text[:c0] + cell + text[c1:]


def set_leakage_state(text, when, value):
    """value of the leakage_power group whose `when` is `when`."""
    c0, c1 = _cell_span(text)
    cell = text[c0:c1]
    for m in re.finditer(r"\bleakage_power\s*\(\s*\)\s*\{(.*?)\}", cell, re.S):
        w = re.search(r'\bwhen\s*:\s*"?([^";]+)"?\s*;', m.group(1))
        if w and w.group(1).replace(" ", "") == when:
            body = re.sub(r"\bvalue\s*:\s*[^;]+;", f"value : {value!r};", m.group(1), count=1)
            cell = cell[:m.start(1)] + body + cell[m.end(1):]
            return text[:c0] + cell + text[c1:]
    raise AssertionError(f"no leakage_power when {when}")


def set_index(text, which, k, value, table=None):
    """Entry k of index_1/index_2 of one table of the cell (table=None: every table and template)."""
    def one(s):
        def rep(m):
            vals = [x.strip() for x in m.group(2).split(",")]
            vals[k] = repr(value)
            return f'{m.group(1)}"{", ".join(vals)}")'
        return re.sub(r'(\b' + which + r'\s*\(\s*)"([^"]*)"\s*\)', rep, s)
    if table is None:
        return one(text)
    c0, _ = _cell_span(text)
    s, e = _group_span(text, table, c0)
    return text[:s] + one(text[s:e]) + text[e:]


def write(tmp_path, text, name="damaged.lib"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


# ------------------------------------------------------------------ the reader
def test_reader_reads_the_fixed_case():
    lib = liberty_read.parse_file(FIXED_LIB)
    assert lib.name == "bench_fixed"
    assert lib.attr("time_unit") == "1ps"
    assert lib.complex_attr("capacitive_load_unit") == ["1", "ff"]
    assert lib.attr("comment") == "see http://example.invalid/x"     # '//' inside a string stays
    cell = lib.subgroup("cell", "ondivra__inv_1")
    assert len(cell.subgroups("leakage_power")) == 2
    t = cell.subgroup("pin", "Y").subgroup("timing")
    i1, i2, rows = liberty_read.table(t.subgroup("cell_rise"), "x")
    assert len(i1) == 7 and len(i2) == 7 and [len(r) for r in rows] == [7] * 7
    assert rows[0][0] == pytest.approx(23.75)
    assert rows[6][6] == pytest.approx(687.0)


def test_reader_converts_units_and_uses_templates():
    lib, _ = fixed_case()
    assert lib["units"]["ns"] == 1e-3 and lib["units"]["pf"] == 1e-3 and lib["units"]["nw"] == 1e-3
    assert lib["units"]["pj"] == pytest.approx(1e-3)          # fF * V^2 = fJ
    assert lib["cap"] == pytest.approx(0.002996)
    assert lib["leakage"]["A"] == pytest.approx(0.5237)
    # the power tables carry no index: it comes from their power_lut_template
    assert lib["tables"]["rise_power"]["index_2"][-1] == pytest.approx(0.094)
    assert lib["tables"]["cell_rise"]["values"][6][6] == pytest.approx(0.687)


@pytest.mark.parametrize("text,needle", [
    ("library (x) { cell (c) { a : 1; }", "not closed"),
    ("library (x) { cell (c) { a 1; } }", "expected ':' or '('"),
    ("cell (x) { }", "expected one library group"),
    ("library (x) { values (\"1, 2, zz\"); }", None),
])
def test_reader_refuses_broken_text(tmp_path, text, needle):
    p = write(tmp_path, text, "broken.lib")
    if needle is None:       # parses, but the numbers do not
        lib = liberty_read.parse_file(p)
        with pytest.raises(common.SetupError, match="not a number"):
            liberty_read.numbers(lib.complex_attr("values"), p)
        return
    with pytest.raises(common.SetupError) as e:
        liberty_read.parse_file(p)
    assert needle in str(e.value) and p in str(e.value)


def test_reader_names_a_missing_file(tmp_path):
    p = str(tmp_path / "none.lib")
    with pytest.raises(common.SetupError, match="none.lib"):
        liberty_read.parse_file(p)


# ------------------------------------------------------------------ the checker on the fixed case
def test_fixed_case_passes():
    lib, meas = fixed_case()
    rows = check_lib.check(lib, meas)
    assert not check_lib.failures(rows), check_lib.report(check_lib.failures(rows))
    assert {r["entry"] for r in rows} >= set(TABLES) | {
        "capacitance", "leakage_power", "cell_leakage_power", "timing_sense", "table edge",
        "max_capacitance", "bench coverage", "header"}
    # every point of the 7x7 tables is compared, in every table
    for t in TABLES:
        assert len([r for r in rows if r["entry"] == t]) == 49


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_fixed_case_table_halved_or_doubled_fails(tmp_path, table, factor):
    _, meas = fixed_case()
    p = write(tmp_path, scale_table(open(FIXED_LIB).read(), table, factor))
    assert table in failed_entries(check_lib.check(check_lib.read_cell(p), meas))


@pytest.mark.parametrize("a,b", PAIRS)
def test_fixed_case_rise_fall_swapped_fails(tmp_path, a, b):
    _, meas = fixed_case()
    p = write(tmp_path, swap_groups(open(FIXED_LIB).read(), a, b))
    assert {a, b} <= failed_entries(check_lib.check(check_lib.read_cell(p), meas))


def test_fixed_case_timing_sense_flipped_fails(tmp_path):
    _, meas = fixed_case()
    p = write(tmp_path, flip_sense(open(FIXED_LIB).read()))
    assert failed_entries(check_lib.check(check_lib.read_cell(p), meas)) == {"timing_sense"}


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", [+1, -1])
def test_fixed_case_just_past_the_limit(table, side):
    """Every entry of a table at bench +- 1.01 x allowed fails, each at its own point; at
    bench +- 0.99 x allowed every entry passes."""
    lib, meas = fixed_case()
    for frac, must_fail in ((1.01, True), (0.99, False)):
        damaged = copy.deepcopy(lib)
        for p in meas["points"]:
            damaged["tables"][table]["values"][p["i"]][p["j"]] = p[table] + side * frac * allowed(table, p[table], p)
        rows = check_lib.check(damaged, meas)
        assert len(failed_where(rows, table)) == (len(meas["points"]) if must_fail else 0), (table, side, frac)
        assert failed_entries(rows) <= {table}


@pytest.mark.parametrize("key,entry,bench_key", [
    ("cap", "capacitance", "c_in_pf"), ("rise_cap", "rise_capacitance", "c_in_rise_pf"),
    ("fall_cap", "fall_capacitance", "c_in_fall_pf")])
@pytest.mark.parametrize("side", [+1, -1])
def test_fixed_case_capacitance_just_past_the_limit(key, entry, bench_key, side):
    lib, meas = fixed_case()
    b = meas[bench_key]
    lim = max(TOL["capacitance"]["rel"] * b, TOL["capacitance"]["abs_pf"])
    for frac, must_fail in ((1.01, True), (0.99, False)):
        damaged = copy.deepcopy(lib)
        damaged[key] = b + side * frac * lim
        assert (entry in failed_entries(check_lib.check(damaged, meas))) == must_fail


@pytest.mark.parametrize("state", ["A", "!A"])
@pytest.mark.parametrize("side", [+1, -1])
def test_fixed_case_leakage_just_past_the_limit(state, side):
    lib, meas = fixed_case()
    b = meas["dc"]["leakage_nw"][state]
    lim = max(TOL["leakage"]["rel"] * b, run_bench.LEAK_FLOOR_NW)
    for frac, must_fail in ((1.01, True), (0.99, False)):
        damaged = copy.deepcopy(lib)
        damaged["leakage"][state] = b + side * frac * lim
        assert ("leakage_power" in failed_entries(check_lib.check(damaged, meas))) == must_fail


def test_fixed_case_min_given_for_max_fails():
    """Each output edge's delay replaced by the smaller of the two (min given for max)."""
    lib, meas = fixed_case()
    d = copy.deepcopy(lib)
    r, f = d["tables"]["cell_rise"]["values"], d["tables"]["cell_fall"]["values"]
    for i in range(7):
        for j in range(7):
            r[i][j] = f[i][j] = min(r[i][j], f[i][j])
    assert "cell_rise" in failed_entries(check_lib.check(d, meas))
    d = copy.deepcopy(lib)
    d["cell_leakage"] = min(d["leakage"].values())   # the smaller state for the average
    assert "cell_leakage_power" in failed_entries(check_lib.check(d, meas))


def test_fixed_case_edges_fail():
    lib, meas = fixed_case()
    slews = common.spec()["library"]["input_slew_index_ns"]
    # a slew index in ps read as ns (factor 1000), one load of one table off, axes swapped
    d = copy.deepcopy(lib)
    d["tables"]["cell_fall"]["index_1"] = [s * 1000 for s in slews]
    assert any(r["where"] == "cell_fall index_1 (ns)" for r in check_lib.failures(check_lib.check(d, meas)))
    d = copy.deepcopy(lib)
    d["tables"]["fall_power"]["index_2"][3] *= 1.01
    assert any(r["where"] == "fall_power index_2 (pF)" for r in check_lib.failures(check_lib.check(d, meas)))
    d = copy.deepcopy(lib)
    d["tables"]["rise_transition"]["variable_1"], d["tables"]["rise_transition"]["variable_2"] = \
        "total_output_net_capacitance", "input_net_transition"
    bad = {r["where"] for r in check_lib.failures(check_lib.check(d, meas))}
    assert {"rise_transition variable_1", "rise_transition variable_2"} <= bad
    d = copy.deepcopy(lib)
    d["tables"]["cell_rise"]["values"] = d["tables"]["cell_rise"]["values"][:6]
    assert any(r["where"] == "cell_rise size" for r in check_lib.failures(check_lib.check(d, meas)))
    # every load of every table 2 % off the loads the bench simulated
    d = copy.deepcopy(lib)
    for t in d["tables"].values():
        t["index_2"] = [x * 1.02 for x in t["index_2"]]
    assert len([r for r in check_lib.failures(check_lib.check(d, meas)) if "index_2" in r["where"]]) == 6
    # Y's max_capacitance past the last load of the tables (and past the bench's limit)
    d = copy.deepcopy(lib)
    d["max_capacitance"] = lib["tables"]["cell_rise"]["index_2"][-1] * 1.01
    assert failed_entries(check_lib.check(d, meas)) == {"table edge", "max_capacitance"}
    # a delay threshold other than 50%, a slew derate other than 1
    d = copy.deepcopy(lib)
    d["thresholds"]["output_threshold_pct_rise"] = "40"
    assert failed_entries(check_lib.check(d, meas)) == {"header"}
    d = copy.deepcopy(lib)
    d["thresholds"]["slew_derate_from_library"] = "0.6"
    assert failed_entries(check_lib.check(d, meas)) == {"header"}


def test_fixed_case_bench_coverage_is_checked():
    """A bench result that misses a row, a column or a corner of the table, or (at tt) any
    point, fails the check: the bench cannot pass by simulating less."""
    lib, meas = fixed_case()
    for drop in (lambda p: p["i"] == 4, lambda p: p["j"] == 2, lambda p: (p["i"], p["j"]) == (6, 0)):
        m = copy.deepcopy(meas)
        m["points"] = [p for p in m["points"] if not drop(p)]
        assert failed_entries(check_lib.check(lib, m)) == {"bench coverage"}
    m = copy.deepcopy(meas)           # both diagonals: enough at ss, not at tt
    m["points"] = [p for p in m["points"] if p["i"] == p["j"] or p["i"] + p["j"] == 6]
    assert len(m["points"]) == 13
    assert failed_entries(check_lib.check(lib, m)) == {"bench coverage"}
    m["corner"] = "ss_100C_1v60"
    assert not check_lib.failures(check_lib.check(lib, m))
    m = copy.deepcopy(meas)
    m["max_cap"] = None
    assert failed_entries(check_lib.check(lib, m)) == {"max_capacitance"}


def test_fixed_case_missing_entries_fail():
    lib, meas = fixed_case()
    d = copy.deepcopy(lib)
    d["cap"], d["cell_leakage"], d["leakage"], d["max_capacitance"] = None, None, {}, None
    assert {"capacitance", "cell_leakage_power", "leakage_power", "max_capacitance"} <= \
        failed_entries(check_lib.check(d, meas))
    d = copy.deepcopy(lib)
    d["function"] = "A"
    assert failed_entries(check_lib.check(d, meas)) == {"function"}


@pytest.mark.parametrize("attr,value", [
    ("input_threshold_pct_rise", "40"), ("input_threshold_pct_fall", "60"),
    ("output_threshold_pct_rise", "40"), ("output_threshold_pct_fall", "60"),
    ("slew_lower_threshold_pct_rise", "10"), ("slew_lower_threshold_pct_fall", "30"),
    ("slew_upper_threshold_pct_rise", "90"), ("slew_upper_threshold_pct_fall", "70"),
    ("slew_derate_from_library", "0.5")])
def test_fixed_case_header_entry_damaged_fails(tmp_path, attr, value):
    """Each threshold and the slew derate, other than the spec's in the text of a copy: that
    row alone fails (the bench measures at the spec's)."""
    text = open(FIXED_LIB).read()
    bad, n = re.subn(r"\b" + attr + r"\s*:\s*[^;]+;", f"{attr} : {value};", text, count=1)
    assert n == 1
    _, meas = fixed_case()
    rows = check_lib.check(check_lib.read_cell(write(tmp_path, bad)), meas)
    assert {(r["entry"], r["where"]) for r in check_lib.failures(rows)} == {("header", attr)}


def test_fixed_case_timing_type_fails(tmp_path):
    """The arc of a logic cell written as a clock edge: timing_type alone fails."""
    text = open(FIXED_LIB).read()
    bad = text.replace("timing_type : combinational;", "timing_type : rising_edge;", 1)
    assert bad != text
    _, meas = fixed_case()
    rows = check_lib.check(check_lib.read_cell(write(tmp_path, bad)), meas)
    assert failed_entries(rows) == {"timing_type"}


def test_energy_unit_follows_the_library_units(tmp_path):
    """The same energies written in pF/V (pJ) instead of fF/V (fJ) read the same."""
    text = open(FIXED_LIB).read().replace("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, pf);")
    for t in check_lib.POWER_TABLES:
        text = scale_table(text, t, 1e-3)
    lib = check_lib.read_cell(write(tmp_path, text))
    ref, _ = fixed_case()
    assert lib["tables"]["rise_power"]["values"][6][6] == pytest.approx(ref["tables"]["rise_power"]["values"][6][6])


# ------------------------------------------------------------------ the driver: it never passes silently
def _deck(body, control="run"):
    return f"* test deck\n{body}\n.control\nset num_threads=1\n{control}\nquit\n.endc\n.end\n"


GOOD = "V1 a 0 PWL(0 0 1n 1)\nR1 a 0 1k\n.tran 1p 2n\n.meas tran ok1 find v(a) at=0.5n\n"


def test_run_deck_reads_a_good_deck(tmp_path):
    assert run_bench.run_deck(_deck(GOOD), str(tmp_path), "good") == {"ok1": pytest.approx(0.5)}


@pytest.mark.parametrize("case,body,control,needle", [
    ("meas_failed", GOOD + ".meas tran bad1 when v(a)=2\n", "run", "bad1"),
    ("meas_out_of_interval", GOOD + ".meas tran bad2 find v(a) at=5n\n", "run", "bad2"),
    ("meas_missing", GOOD, "echo no run", "no value for .meas ok1"),
    ("unknown_subckt", GOOD + "X1 a 0 nokit__inv_1\n", "run", "nokit__inv_1"),
    ("unknown_model", GOOD + "M1 a a 0 0 nokit_nfet w=1u l=1u\n", "run", "nokit_nfet"),
    ("missing_include", '.include "/nonexistent/nokit.spice"\n' + GOOD, "run", "nokit.spice"),
    ("no_convergence", "V1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.tran 1p 2n\n.meas tran ok1 find v(a) at=0.5n\n",
     "run", "ngspice"),
    ("undefined_param", "V1 a 0 {nosuchparam*2}\nR1 a 0 1k\n.tran 1p 2n\n.meas tran ok1 find v(a) at=0.5n\n",
     "run", "ngspice"),
])
@pytest.mark.parametrize("cache", [False, True])
def test_run_deck_fails_on_ngspice_errors(tmp_path, case, body, control, needle, cache):
    """Every ngspice error, failed .meas and .meas left without a value raises (ngspice itself
    exits 0 on several of them); a failing deck is never kept in the cache."""
    for _ in range(2 if cache else 1):
        with pytest.raises(common.SetupError) as e:
            run_bench.run_deck(_deck(body, control), str(tmp_path), case, cache=cache)
        assert needle in str(e.value), str(e.value)


def test_missing_measurement_fails():
    with pytest.raises(common.SetupError, match="dfall7"):
        run_bench._need({"dfall1": 1.0}, "dfall7", "arc_tt")


def test_bench_refuses_a_netlist_without_the_ports(tmp_path):
    net = tmp_path / "bad.spice"
    net.write_text(".subckt ondivra__inv_1 A Y VPWR VGND\n.ends\n")
    with pytest.raises(common.SetupError, match="missing"):
        run_bench.port_list(str(net), "ondivra__inv_1", {p: p for p in run_bench.PORTS})
    with pytest.raises(common.SetupError, match="no .subckt"):
        run_bench.port_list(str(net), "nokit__inv_1", {p: p for p in run_bench.PORTS})


def test_bench_fails_on_a_cell_that_never_switches(tmp_path):
    """A netlist whose Y never moves: the deck's .meas fail, and so does the bench."""
    net = tmp_path / "stuck.spice"
    net.write_text(".subckt ondivra__inv_1 A Y VPWR VGND VPB VNB\nR1 Y VPWR 1k\n.ends\n")
    with pytest.raises(common.SetupError, match="failed|no value"):
        run_bench.measure_arcs(TT, [(0.05, 0.001)], str(net), "ondivra__inv_1", str(tmp_path))


def test_max_cap_search_converges_and_is_limited(monkeypatch, tmp_path):
    """The load-limit search on a known curve t(C) = 0.3 + 9 C + 20 C^2 (ns, pF): found to
    MC_REL in a few runs; a curve that never reaches the limit, or a search that cannot settle
    within MC_RUNS runs, fails."""
    target = run_bench.max_transition_ns()
    curve = lambda c: 0.3 + 9 * c + 20 * c * c
    exact = (-9 + (81 + 80 * (target - 0.3)) ** 0.5) / 40
    fake = lambda corner, loads, *a: {c: (curve(c), curve(c) / 2) for c in loads}
    monkeypatch.setattr(run_bench, "_transitions", fake)
    r = run_bench.measure_max_cap(TT, "n", "s", str(tmp_path))
    assert r["rise_pf"] == pytest.approx(exact, rel=1e-3) and r["pf"] == r["rise_pf"]
    assert r["runs"] <= run_bench.MC_RUNS
    monkeypatch.setattr(run_bench, "_transitions", lambda corner, loads, *a: {c: (0.1, 0.1) for c in loads})
    with pytest.raises(common.SetupError, match="does not reach"):
        run_bench.measure_max_cap(TT, "n", "s", str(tmp_path))
    monkeypatch.setattr(run_bench, "_transitions", fake)
    monkeypatch.setattr(run_bench, "MC_RUNS", 1)
    with pytest.raises(common.SetupError, match="after 1 runs"):
        run_bench.measure_max_cap(TT, "n", "s", str(tmp_path))


@pytest.mark.parametrize("deck", ["arc_tran.sp", "maxcap_tran.sp", "dc.sp", "dc_supply.sp"])
def test_bench_decks_run_one_thread_with_a_fixed_seed(deck):
    text = open(os.path.join(run_bench.DECKS, deck)).read()
    assert "set num_threads=1" in text and ".option seed=1" in text


def test_bench_points_are_its_own():
    """Slews: the spec's index; loads: the bench's own rule (geometric 0.5 fF .. 0.2 pF);
    points: every one at tt, both diagonals (13: every row, column and corner) elsewhere."""
    assert run_bench.slew_index() == common.spec()["library"]["input_slew_index_ns"]
    loads = run_bench.load_index()
    assert loads[0] == pytest.approx(0.0005) and loads[-1] == pytest.approx(0.2) and len(loads) == 7
    assert all(b / a == pytest.approx(loads[1] / loads[0]) for a, b in zip(loads, loads[1:]))
    for c in CORNERS:
        pts = run_bench.table_points(c)
        assert len(pts) == (49 if common.corner(c)["process"] == "tt" else 13)
        assert {i for i, _ in pts} == set(range(7)) and {j for _, j in pts} == set(range(7))
        assert {(0, 0), (0, 6), (6, 0), (6, 6)} <= set(pts)


# ------------------------------------------------------------------ the bench on the real cell
_BENCH = {}


def bench(corner):
    """The bench's measurements at a corner, once per test worker (and the deck outputs once
    for all workers: run_bench's cache)."""
    if corner not in _BENCH:
        _BENCH[corner] = run_bench.measure(corner)
    return _BENCH[corner]


def regenerated(corner):
    return os.path.join(common.BUILD, "lib", f"ondivra__{corner}.lib")


def committed(corner):
    return os.path.join(common.LIB_DIR, f"ondivra__{corner}.lib")


def check(path, corner):
    return check_lib.check(check_lib.read_cell(path), bench(corner))


@pytest.fixture(scope="module")
def baseline():
    """Entries that fail on the undamaged regenerated Liberty, per corner (a damaged copy must
    add its own failures on top of these)."""
    return {}


def new_failures(rows, corner, baseline):
    if corner not in baseline:
        baseline[corner] = {(r["entry"], r["where"]) for r in check_lib.failures(check(regenerated(corner), corner))}
    return {(r["entry"], r["where"]) for r in check_lib.failures(rows)} - baseline[corner]


def new_entries(rows, corner, baseline):
    return {e for e, _ in new_failures(rows, corner, baseline)}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("which", ["regenerated", "committed"])
def test_liberty_matches_the_bench(corner, which):
    path = regenerated(corner) if which == "regenerated" else committed(corner)
    meas = bench(corner)
    rows = check_lib.check(check_lib.read_cell(path), meas)
    bad = check_lib.failures(rows)
    assert not bad, f"{path} vs the bench (netlist {meas['netlist']}):\n" + check_lib.report(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_covers_the_tables(corner):
    meas = bench(corner)
    want = 49 if common.corner(corner)["process"] == "tt" else 13
    assert len(meas["points"]) == want
    assert not check_lib.coverage(meas["points"], corner, common.spec()["library"]["table_size"])
    assert [(p["i"], p["j"]) for p in meas["points"]] == run_bench.table_points(corner)
    for p in meas["points"]:
        assert p["slew_ns"] == meas["slews_ns"][p["i"]] and p["load_pf"] == meas["loads_pf"][p["j"]]


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_load_index_spans_the_cell(corner):
    """The bench's load rule against its own measurements: the last load lies above the load
    limit (STA never reads past the table below max_capacitance), the first below a fifth of
    the cell's own input."""
    meas = bench(corner)
    assert meas["loads_pf"][-1] >= meas["max_cap"]["pf"]
    assert meas["loads_pf"][0] <= meas["c_in_pf"] / 5


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_and_fall_differ_past_the_tolerance(corner):
    """A swap of rise and fall cannot hide inside the tolerance: at the four corners of the
    table everywhere, and at all but at most one of the bench's points."""
    meas = bench(corner)
    for a, b in PAIRS:
        same = [(p["i"], p["j"]) for p in meas["points"]
                if abs(p[a] - p[b]) <= max(allowed(a, p[a], p), allowed(b, p[b], p))]
        assert not set(same) & {(0, 0), (0, 6), (6, 0), (6, 6)}, (corner, a, same)
        assert len(same) <= 1, (corner, a, same)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_is_self_consistent(corner):
    meas = bench(corner)
    # the input charge runs from settled state to settled state: the same at every point
    assert meas["c_in_spread_pf"] < 0.01 * meas["c_in_pf"]
    assert 0.001 < meas["c_in_pf"] < 0.01
    assert meas["dc"]["timing_sense"] == "negative_unate"
    assert meas["dc"]["leakage_nw"]["A"] > 0 and meas["dc"]["leakage_nw"]["!A"] > 0
    for p in meas["points"]:
        # rise: the supply also charges the load (C V^2), fall: it does not; at the largest
        # load the load's C V^2 is nearly all of the difference (short-circuit energy is small)
        cv2 = 2 * p["half_cv2_pj"]
        assert p["e_vpwr_rise_pj"] - p["e_vpwr_fall_pj"] > cv2
        if p["j"] == len(meas["loads_pf"]) - 1:
            assert p["e_vpwr_rise_pj"] - p["e_vpwr_fall_pj"] < 1.1 * cv2
    # the load limit: rise (the weaker pfet) comes first; both brackets within MC_REL
    mc = meas["max_cap"]
    assert mc["pf"] == min(mc["rise_pf"], mc["fall_pf"]) and mc["rise_pf"] < mc["fall_pf"]
    for edge in ("rise", "fall"):
        lo, hi = run_bench._bracket(mc["samples"][edge], mc["max_transition_ns"])
        assert hi[0] - lo[0] <= run_bench.MC_REL * mc[f"{edge}_pf"] * (1 + 1e-9)
        assert lo[0] <= mc[f"{edge}_pf"] <= hi[0]


WIN_STEP_TEST = 12.0     # ns: long enough to settle at these points (checked), shorter for speed


def test_step_control_matches_a_fine_step(tmp_path):
    """The arc deck's time step (truncation error, at most TMAX_NS) against a 1 ps step at the
    four corners of the table and its middle (tt): every figure within a tenth of its gate."""
    s, l = run_bench.slew_index(), run_bench.load_index()
    pts = [(s[0], l[0]), (s[0], l[6]), (s[6], l[0]), (s[6], l[6]), (s[3], l[3])]
    net = run_bench.extracted_netlist()
    got = run_bench.measure_arcs(TT, pts, net, run_bench.CELL, str(tmp_path / "step"), cache=True,
                                 win_ns=WIN_STEP_TEST)
    ref = run_bench.measure_arcs(TT, pts, net, run_bench.CELL, str(tmp_path / "step_ref"),
                                 cache=True, tmax_ns=0.001, win_ns=WIN_STEP_TEST)
    assert len(run_bench.deck_groups(pts)) == 1
    for g, r in zip(got, ref):
        for t in TABLES:
            assert abs(g[t] - r[t]) <= 0.1 * allowed(t, r[t], r), (g["slew_ns"], g["load_pf"], t, g[t], r[t])
        for k in ("c_in_rise_pf", "c_in_fall_pf"):
            assert g[k] == pytest.approx(r[k], rel=0.01 * TOL["capacitance"]["rel"])


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_floor_is_far_below_every_state_and_far_above_the_resolution(corner):
    """The bench's leakage floor: at most 1/100 of the smallest state, and at least 10 x what the
    DC deck resolves (gmin's share, abstol, the known resistor), so that a 2x error in either
    state is caught by the relative tolerance alone.  The spec's abs_nw is larger than the
    whole leakage with A low at every corner (why the bench does not use it as its floor)."""
    dc = bench(corner)["dc"]
    floor = run_bench.LEAK_FLOOR_NW
    assert floor <= 0.01 * min(dc["leakage_nw"].values())
    assert dc["leakage_resolution_nw"] <= 0.1 * floor
    assert dc["leakage_probe_nw"] == pytest.approx(floor, rel=0.01)
    assert TOL["leakage"]["abs_nw"] > dc["leakage_nw"]["!A"]


def test_leakage_sees_gmin(tmp_path):
    """The DC deck's gmin matters: at ff with A low, gmin 1e-15 S (the value of many decks) adds
    about a third to the leakage through the nfet's drain junction; the bench's 1e-19 S adds
    nothing it can resolve.  (This is why the bench states its own resolution.)"""
    corner = [c["name"] for c in common.corners() if c["process"] == "ff"][0]
    net = run_bench.extracted_netlist()
    lo, _ = run_bench._dc_run(corner, net, run_bench.CELL, str(tmp_path), 1e-15, "g15", False)
    vdd = float(common.corner(corner)["voltage"])
    p15 = run_bench._leak(lo, lambda k: lo[k], vdd)["!A"]
    p = bench(corner)["dc"]["leakage_nw"]["!A"]
    assert p15 - p > 0.2 * p
    assert bench(corner)["dc"]["leakage_gmin_share_nw"]["!A"] < 1e-4 * p


# ------------------------------------------------------------------ damaged copies of the real Liberty
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", [+1, -1])
def test_damaged_entry_just_past_the_tolerance(tmp_path, corner, table, side, baseline):
    """Every entry of the table that the bench simulated, set 1.2 x its tolerance over (or
    under) the bench: each fails at its own point.  At 0.8 x the tolerance none does."""
    meas = bench(corner)
    by = {(p["i"], p["j"]): p for p in meas["points"]}
    text = open(regenerated(corner)).read()
    for frac, must_fail in ((1.2, True), (0.8, False)):
        fn = lambda i, j, v: (by[i, j][table] + side * frac * allowed(table, by[i, j][table], by[i, j])
                              if (i, j) in by else v)
        rows = check(write(tmp_path, map_table(text, table, fn)), corner)
        got = {w for e, w in new_failures(rows, corner, baseline) if e == table}
        if must_fail:
            assert got == {where(meas, p) for p in meas["points"]}, (corner, table, side)
        else:
            assert not failed_where(rows, table), (corner, table, side)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", TABLES)
def test_damaged_table_halved_fails(tmp_path, corner, table, baseline):
    """(docs/proofs.yaml damage.liberty: a Liberty delay halved)"""
    rows = check(write(tmp_path, scale_table(open(regenerated(corner)).read(), table, 0.5)), corner)
    assert table in new_entries(rows, corner, baseline)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", TABLES)
def test_damaged_table_doubled_fails(tmp_path, corner, table, baseline):
    rows = check(write(tmp_path, scale_table(open(regenerated(corner)).read(), table, 2.0)), corner)
    assert table in new_entries(rows, corner, baseline)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", TABLES)
def test_damaged_row_column_or_table_fails(tmp_path, corner, table, baseline):
    """Each whole row (every input slew, e.g. the row at 0.65 ns), each whole column (every
    load) and the whole table scaled by 1.3: each caught."""
    text = open(regenerated(corner)).read()
    for k in range(7):
        for what, fn in (("row", lambda i, j, v: v * 1.3 if i == k else v),
                         ("column", lambda i, j, v: v * 1.3 if j == k else v)):
            rows = check(write(tmp_path, map_table(text, table, fn)), corner)
            assert table in new_entries(rows, corner, baseline), (corner, table, what, k)
    rows = check(write(tmp_path, scale_table(text, table, 1.3)), corner)
    assert table in new_entries(rows, corner, baseline)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("a,b", PAIRS)
def test_damaged_rise_fall_swapped_fails(tmp_path, corner, a, b, baseline):
    meas = bench(corner)
    rows = check(write(tmp_path, swap_groups(open(regenerated(corner)).read(), a, b)), corner)
    new = new_failures(rows, corner, baseline)
    assert {a, b} <= {e for e, _ in new}
    # caught at every point where rise and fall differ past the tolerance
    for name in (a, b):
        differ = {where(meas, p) for p in meas["points"]
                  if abs(p[a] - p[b]) > max(allowed(a, p[a], p), allowed(b, p[b], p))}
        assert differ <= {w for e, w in new if e == name}


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_timing_sense_flipped_fails(tmp_path, corner, baseline):
    rows = check(write(tmp_path, flip_sense(open(regenerated(corner)).read())), corner)
    assert new_entries(rows, corner, baseline) == {"timing_sense"}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("attr", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_damaged_capacitance_fails(tmp_path, corner, attr, baseline):
    """Pin A's capacitance 1.2 x its tolerance over and under the bench, doubled and halved:
    each caught; 0.8 x its tolerance passes."""
    meas = bench(corner)
    b = {"capacitance": meas["c_in_pf"], "rise_capacitance": meas["c_in_rise_pf"],
         "fall_capacitance": meas["c_in_fall_pf"]}[attr]
    lim = max(TOL["capacitance"]["rel"] * b, TOL["capacitance"]["abs_pf"])
    text = open(regenerated(corner)).read()
    lib_v = check_lib.read_cell(regenerated(corner))[{"capacitance": "cap", "rise_capacitance": "rise_cap",
                                                      "fall_capacitance": "fall_cap"}[attr]]
    for v, must_fail in ((b + 1.2 * lim, True), (b - 1.2 * lim, True), (2 * lib_v, True), (0.5 * lib_v, True),
                         (b + 0.8 * lim, False), (b - 0.8 * lim, False)):
        rows = check(write(tmp_path, set_pin_attr(text, "A", attr, v)), corner)
        assert (attr in new_entries(rows, corner, baseline)) == must_fail, (corner, attr, v)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("state", ["!A", "A", "cell"])
def test_damaged_leakage_fails(tmp_path, corner, state, baseline):
    """Each leakage state (and cell_leakage_power) 1.2 x its tolerance over and under the
    bench, doubled and halved: each caught at every corner; 0.8 x its tolerance passes."""
    meas = bench(corner)
    dc = meas["dc"]
    b = dc["leakage_avg_nw"] if state == "cell" else dc["leakage_nw"][state]
    lim = max(TOL["leakage"]["rel"] * b, run_bench.LEAK_FLOOR_NW)
    entry = "cell_leakage_power" if state == "cell" else "leakage_power"
    text = open(regenerated(corner)).read()
    setter = (lambda v: set_cell_leakage(text, v)) if state == "cell" else (lambda v: set_leakage_state(text, state, v))
    for v, must_fail in ((b + 1.2 * lim, True), (b - 1.2 * lim, True), (2 * b, True), (0.5 * b, True),
                         (b + 0.8 * lim, False), (b - 0.8 * lim, False)):
        rows = check(write(tmp_path, setter(v)), corner)
        bad = {r["where"] for r in check_lib.failures(rows) if r["entry"] == entry}
        mine = {w for w in bad if state == "cell" or w.startswith(f"when {state} ")}
        assert bool(mine) == must_fail, (corner, state, v, b)


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_leakage_states_swapped_fails(tmp_path, corner, baseline):
    dc = bench(corner)["dc"]
    text = set_leakage_state(open(regenerated(corner)).read(), "!A", dc["leakage_nw"]["A"])
    text = set_leakage_state(text, "A", dc["leakage_nw"]["!A"])
    rows = check(write(tmp_path, text), corner)
    assert failed_where(rows, "leakage_power") == {"when !A (nW)", "when A (nW)"}


def _crossing(index, row, target):
    """The load where a Liberty table row crosses target (linear in the table), or its last load."""
    for (c0, t0), (c1, t1) in zip(zip(index, row), zip(index[1:], row[1:])):
        if t0 <= target <= t1:
            return c0 + (target - t0) * (c1 - c0) / (t1 - t0)
    return index[-1]


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_max_capacitance_fails(tmp_path, corner, baseline):
    """Y's max_capacitance just past the bench's limit (1.01 x) and just past 5 % under it
    (0.94 x), 1.05 x, doubled, halved, and taken from the smallest slew's row (min for max):
    each caught; 0.99 x and 0.96 x pass."""
    meas = bench(corner)
    m = meas["max_cap"]["pf"]
    lib = check_lib.read_cell(regenerated(corner))
    tr = lib["tables"]["rise_transition"]
    min_for_max = min(_crossing(tr["index_2"], tr["values"][0], meas["max_cap"]["max_transition_ns"]),
                      _crossing(lib["tables"]["fall_transition"]["index_2"],
                                lib["tables"]["fall_transition"]["values"][0], meas["max_cap"]["max_transition_ns"]))
    text = open(regenerated(corner)).read()
    for v, must_fail in ((1.01 * m, True), (0.94 * m, True), (1.05 * m, True), (2 * m, True), (0.5 * m, True),
                         (min_for_max, True), (0.99 * m, False), (0.96 * m, False)):
        rows = check(write(tmp_path, set_pin_attr(text, "Y", "max_capacitance", v)), corner)
        assert ("max_capacitance" in new_entries(rows, corner, baseline)) == must_fail, (corner, v, m)


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_max_capacitance_from_falls_only_fails(tmp_path, corner, baseline):
    """max_capacitance taken from the fall transitions only (the faster edge; the table's last
    load where the fall does not reach the limit inside the table): caught at every corner (at
    tt the rise transition at that load, 0.2 pF, is 1.67 ns)."""
    meas = bench(corner)
    fall_only = min(meas["max_cap"]["fall_pf"], meas["loads_pf"][-1])
    text = open(regenerated(corner)).read()
    rows = check(write(tmp_path, set_pin_attr(text, "Y", "max_capacitance", fall_only)), corner)
    assert "max_capacitance" in new_entries(rows, corner, baseline)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", [None, "cell_rise", "fall_power"])
def test_damaged_index_fails(tmp_path, corner, table, baseline):
    """One load of index_2 changed (0.07368 pF written as 0.1105), in one table or in every table
    and template; one slew of index_1 changed: each caught (the Liberty states a point the bench
    did not simulate)."""
    text = open(regenerated(corner)).read()
    loads = bench(corner)["loads_pf"]
    rows = check(write(tmp_path, set_index(text, "index_2", 5, round(loads[5] * 1.5, 4), table)), corner)
    bad = new_failures(rows, corner, baseline)
    assert any(e == "table edge" and "index_2" in w for e, w in bad)
    rows = check(write(tmp_path, set_index(text, "index_1", 4, 0.3, table)), corner)
    assert any(e == "table edge" and "index_1" in w for e, w in new_failures(rows, corner, baseline))


def test_bench_sees_a_damaged_netlist(tmp_path):
    """The nfet narrowed from 0.74 to 0.42 um (a width the kit's models bin) in a copy of the
    extracted netlist: the bench's fall figures move past the tolerance against the (good)
    Liberty, so the bench really simulates the netlist it is given."""
    src = run_bench.extracted_netlist()
    text = open(common.need_file(src, "extracted netlist")).read()
    n = len(re.findall(r"sky130_fd_pr__nfet_01v8\b[^\n]*\bw=0\.74\b", text))
    assert n >= 1, "the extracted netlist has no nfet of W 0.74"
    damaged = re.sub(r"(sky130_fd_pr__nfet_01v8\b[^\n]*\bw=)0\.74\b", r"\g<1>0.42", text)
    net = tmp_path / "inv_1_nfet_narrow.spice"
    net.write_text(damaged)
    corner = "ss_100C_1v60"
    meas = run_bench.measure(corner, None, str(net), run_dir=str(tmp_path), cache=False, max_cap=False)
    rows = check_lib.check(check_lib.read_cell(regenerated(corner)), meas)
    assert {"cell_fall", "fall_transition"} <= failed_entries(rows)
    # the same check on the bench's own netlist passes these entries (the damage is what fails)
    assert not {"cell_fall", "fall_transition"} & failed_entries(check(regenerated(corner), corner))


# ------------------------------------------------------------------ cells without signal pins: tap and fill
PHYS = list(run_bench.PHYSICAL_CELLS)
TAP = [c for c, k in run_bench.PHYSICAL_CELLS.items() if k == "tap"][0]
FILL = [c for c, k in run_bench.PHYSICAL_CELLS.items() if k == "fill"][0]
LEAK_ROW = ("cell_leakage_power", "every supply at its rail (nW)")
_PHYS = {}


def bench_phys(corner, cell):
    """The bench's leakage of a tap or fill cell at a corner, once per test worker."""
    if (corner, cell) not in _PHYS:
        _PHYS[corner, cell] = run_bench.measure_physical(corner, cell)
    return _PHYS[corner, cell]


def check_phys(path, corner, cell):
    return check_lib.check_physical(check_lib.read_physical(path, cell), bench_phys(corner, cell),
                                    run_bench.PHYSICAL_CELLS[cell])


def phys_failed(rows):
    return {(r["entry"], r["where"]) for r in check_lib.failures(rows)}


def edit_cell(text, cell, fn):
    """The Liberty text with the cell group `cell` replaced by fn(its text); the edit must
    change it."""
    c0, c1 = _cell_span(text, cell)
    new = fn(text[c0:c1])
    assert new != text[c0:c1], f"the edit does not change {cell}"
    return text[:c0] + new + text[c1:]


def leak_allowed(b):
    return max(TOL["leakage"]["rel"] * abs(b), run_bench.LEAK_FLOOR_NW)


def lib_nw(path, cell):
    """nW per unit of the Liberty's leakage_power_unit (to write a value in nW into it)."""
    return check_lib.read_physical(path, cell)["units"]["nw"]


def meas_cache(corner):
    """check_lib.check_library's cache, filled with this worker's bench results."""
    return {(corner, None): bench(corner), **{(corner, c): bench_phys(corner, c) for c in PHYS}}


def test_bench_cells_and_the_library():
    """Every cell of the library is checked by the bench or listed as not yet characterized,
    never both: the bench checks inv_1, the tap and the fill; the sequential cells have no
    Liberty yet."""
    lib = check_lib.library_cells()
    assert set(check_lib.BENCH_CELLS) | set(check_lib.NOT_CHARACTERIZED) == set(lib)
    assert not set(check_lib.BENCH_CELLS) & set(check_lib.NOT_CHARACTERIZED)
    assert set(check_lib.NOT_CHARACTERIZED) == set(common.SEQUENTIAL_CELLS)
    assert set(run_bench.PHYSICAL_CELLS) == {common.TAP_CELL, *common.FILL_CELLS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("which", ["regenerated", "committed"])
def test_liberty_lists_exactly_the_bench_cells(corner, which):
    path = regenerated(corner) if which == "regenerated" else committed(corner)
    names = check_lib.liberty_cells(path)
    rows = check_lib.check_inventory(names)
    assert not check_lib.failures(rows), check_lib.report(check_lib.failures(rows))
    assert sorted(names) == sorted(check_lib.BENCH_CELLS)


def test_damaged_inventory_fails():
    """A bench cell missing from the Liberty or written twice, a sequential cell (not yet
    characterized) or a cell the bench does not know in it, a cell of the library that is
    neither checked nor listed, a listed cell that is not in the library: each caught, each as
    itself."""
    good, lib = list(check_lib.BENCH_CELLS), check_lib.library_cells()
    bad = lambda names, library=lib: {(r["cell"], r["where"]) for r in
                                      check_lib.failures(check_lib.check_inventory(names, library))}
    assert bad(good) == set()
    once = "checked by the bench: in the Liberty once"
    assert bad([c for c in good if c != TAP]) == {(TAP, once)}
    assert bad([c for c in good if c != FILL]) == {(FILL, once)}
    assert bad([c for c in good if c != run_bench.CELL]) == {(run_bench.CELL, once)}
    assert bad(good + [TAP]) == {(TAP, once)}
    for extra in ("ondivra__tff_1", "ondivra__buf_2"):
        assert bad(good + [extra]) == {(extra, "in the Liberty, not checked by the bench")}
    assert bad(good, lib + ["ondivra__inv_2"]) == {("ondivra__inv_2", "a cell of the library")}
    assert bad(good, [c for c in lib if c != "ondivra__tff_1"]) == \
        {("ondivra__tff_1", "listed as not yet characterized")}


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_liberty_cells_fail(tmp_path, corner):
    """Through the whole check of a file (check_library, what `python3 -m bench.check_lib`
    runs): the tap's cell group deleted, and a copy of the fill named ondivra__tff_1 added
    (a sequential cell has no Liberty yet): each caught, and nothing else."""
    text = open(regenerated(corner)).read()
    rows, meas = check_lib.check_library(regenerated(corner), corner, meas_cache=meas_cache(corner))
    assert not check_lib.failures(rows) and set(meas) == set(check_lib.BENCH_CELLS)
    s, e = _cell_span(text, TAP)
    rows, meas = check_lib.check_library(write(tmp_path, text[:s] + text[e:]), corner,
                                         meas_cache=meas_cache(corner))
    assert {(r["cell"], r["entry"]) for r in check_lib.failures(rows)} == {(TAP, "cells")}
    assert TAP not in meas
    s, e = _cell_span(text, FILL)
    seq = text[s:e].replace(FILL, "ondivra__tff_1")
    rows, _ = check_lib.check_library(write(tmp_path, text[:e] + "\n  " + seq + text[e:]), corner,
                                      meas_cache=meas_cache(corner))
    assert {(r["cell"], r["where"]) for r in check_lib.failures(rows)} == \
        {("ondivra__tff_1", "in the Liberty, not checked by the bench")}


@pytest.mark.parametrize("corner", CORNERS)
def test_check_library_holds_the_library_entries(tmp_path, corner):
    """check_library (what `python3 -m bench.check_lib` runs) holds the library's own entries
    too (check_entries, tests/test_liberty_entries.py): pin A's max_transition at 2 x the
    spec's default_max_transition_ns, and (ss, ff) VPWR and VPB at 1.8 V or (tt) at 1.95 V:
    caught, and nothing else."""
    text = open(regenerated(corner)).read()
    s, e = _pin_span(text, "A")
    bad = text[:s] + re.sub(r"\bmax_transition : ([0-9.]+);",
                            lambda m: f"max_transition : {2 * float(m.group(1))!r};",
                            text[s:e], count=1) + text[e:]
    wrong = 1.95 if common.corner(corner)["voltage"] == 1.8 else 1.8
    for supply in ("VPWR", "VPB"):
        bad, n = re.subn(r'voltage_map \("' + supply + r'", [^)]*\)', f'voltage_map ("{supply}", {wrong})', bad)
        assert n == 1
    rows, _ = check_lib.check_library(write(tmp_path, bad), corner, meas_cache=meas_cache(corner))
    bad_rows = check_lib.failures(rows)
    assert {(r["cell"], r["entry"]) for r in bad_rows} == {(run_bench.CELL, "max_transition"),
                                                           ("library", "voltage_map")}
    assert {r["where"].split(" (")[0] for r in bad_rows} == {"pin A", "VPWR", "VPB"}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("which", ["regenerated", "committed"])
@pytest.mark.parametrize("cell", PHYS)
def test_physical_cell_matches_the_bench(corner, which, cell):
    """The tap and the fill in the Liberty against the bench: what each says it is (is_tap_cell
    / is_filler_cell, dont_touch, dont_use), no signal pin, its pg_pins, and its leakage
    against P = -sum(V * I) over every supply on its extracted netlist."""
    path = regenerated(corner) if which == "regenerated" else committed(corner)
    meas = bench_phys(corner, cell)
    rows = check_phys(path, corner, cell)
    bad = check_lib.failures(rows)
    assert not bad, f"{path} vs the bench (netlist {meas['netlist']}):\n" + check_lib.report(bad)
    assert {"cell kind", "physical only", "signal pins", "pg_pin", "cell_leakage_power"} <= \
        {r["entry"] for r in rows}
    assert meas["netlist"] == os.path.abspath(run_bench.extracted_netlist(cell))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", PHYS)
def test_physical_leakage_floor_and_resolution(corner, cell):
    """The tap's and the fill's DC deck resolves at least 10 x better than the bench's floor
    (gmin's share, abstol, the known resistor given back within 1 %), and on these netlists
    (resistive ties at equal potentials, capacitors) nothing flows between the rails: the
    measured leakage lies within the resolution, so the floor decides their gate."""
    m = bench_phys(corner, cell)
    floor = run_bench.LEAK_FLOOR_NW
    assert m["leakage_resolution_nw"] <= 0.1 * floor
    assert m["leakage_probe_nw"] == pytest.approx(floor, rel=0.01)
    assert m["leakage_gmin_share_nw"] <= m["leakage_resolution_nw"]
    assert abs(m["leakage_nw"]) <= m["leakage_resolution_nw"]
    assert leak_allowed(m["leakage_nw"]) == floor
    assert sorted(p.upper() for p in m["ports"]) == sorted(run_bench.SUPPLIES)
    assert m["supply_v"] == {"VPWR": m["vdd"], "VPB": m["vdd"], "VGND": 0.0, "VNB": 0.0}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", PHYS)
def test_damaged_physical_leakage_fails(tmp_path, corner, cell):
    """cell_leakage_power of the tap (and of the fill) at 2 x the bench's floor (either sign),
    1.2 x its tolerance over and under the bench, inv_1's own cell_leakage_power of the same
    Liberty (a realistic wrong value), and absent: each caught; 0.8 x its tolerance over and
    under passes."""
    b = bench_phys(corner, cell)["leakage_nw"]
    lim, floor = leak_allowed(b), run_bench.LEAK_FLOOR_NW
    path = regenerated(corner)
    text, nw = open(path).read(), lib_nw(path, cell)
    inv = check_lib.read_cell(path)["cell_leakage"]
    assert inv > 1000 * lim
    for v, must_fail in ((2 * floor, True), (-2 * floor, True), (b + 1.2 * lim, True), (b - 1.2 * lim, True),
                         (inv, True), (b + 0.8 * lim, False), (b - 0.8 * lim, False)):
        rows = check_phys(write(tmp_path, set_cell_leakage(text, v / nw, cell)), corner, cell)
        assert phys_failed(rows) == ({LEAK_ROW} if must_fail else set()), (corner, cell, v, b)
    gone = edit_cell(text, cell, lambda c: re.sub(r"\n\s*cell_leakage_power\s*:[^;]*;", "", c))
    assert phys_failed(check_phys(write(tmp_path, gone), corner, cell)) == {LEAK_ROW}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", PHYS)
def test_damaged_physical_leakage_group_fails(tmp_path, corner, cell):
    """A leakage_power group added to the cell: at the bench's value it passes; at 2 x the
    floor or at inv_1's cell_leakage_power it fails, and so does a `when` (the cell has no pin
    to name)."""
    path = regenerated(corner)
    text, nw = open(path).read(), lib_nw(path, cell)
    b = bench_phys(corner, cell)["leakage_nw"]
    inv = check_lib.read_cell(path)["cell_leakage"]

    def add(value, when=None):
        body = (f'when : "{when}"; ' if when else "") + f"value : {value!r};"
        return edit_cell(text, cell, lambda c: c[:-1] + f"  leakage_power () {{ {body} }}\n  }}")
    for value, when, want in ((b, None, set()),
                              (2 * run_bench.LEAK_FLOOR_NW, None, {("leakage_power", "group 0 (nW)")}),
                              (inv, None, {("leakage_power", "group 0 (nW)")}),
                              (b, "A", {("leakage_power", "group 0 when")})):
        rows = check_phys(write(tmp_path, add(value / nw, when)), corner, cell)
        assert phys_failed(rows) == want, (corner, cell, value, when)
        assert any(r["entry"] == "leakage_power" for r in rows)


def _drop(attr):
    return lambda c: re.sub(r"\n\s*" + attr + r"\s*:[^;]*;", "", c, count=1)


def _set(attr, value):
    return lambda c: re.sub(r"\b" + attr + r"\s*:[^;]*;", f"{attr} : {value};", c, count=1)


def _add(attr, value):
    return lambda c: c.replace("{", "{\n    " + f"{attr} : {value};", 1)


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_cell_kind_fails(tmp_path, corner):
    """is_tap_cell removed from the tap, set false, or not a boolean; the tap marked as a filler
    (is_filler_cell added) or written as one (is_tap_cell -> is_filler_cell); the same for the
    fill; dont_use false on the tap, dont_touch removed from the fill: each caught as itself."""
    text = open(regenerated(corner)).read()
    tap, fill = ("cell kind", "is_tap_cell"), ("cell kind", "is_filler_cell")
    cases = [
        (TAP, _drop("is_tap_cell"), {tap}),
        (TAP, _set("is_tap_cell", "false"), {tap}),
        (TAP, _set("is_tap_cell", "yes"), {tap}),
        (TAP, _add("is_filler_cell", "true"), {fill}),
        (TAP, lambda c: c.replace("is_tap_cell", "is_filler_cell"), {tap, fill}),
        (FILL, _drop("is_filler_cell"), {fill}),
        (FILL, _add("is_tap_cell", "true"), {tap}),
        (FILL, lambda c: c.replace("is_filler_cell", "is_tap_cell"), {tap, fill}),
        (TAP, _set("dont_use", "false"), {("physical only", "dont_use")}),
        (FILL, _drop("dont_touch"), {("physical only", "dont_touch")}),
    ]
    for k, (cell, fn, want) in enumerate(cases):
        rows = check_phys(write(tmp_path, edit_cell(text, cell, fn)), corner, cell)
        assert phys_failed(rows) == want, (corner, k, cell)


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_physical_pins_fail(tmp_path, corner):
    """A signal pin added to the tap, the fill's VPB pg_pin removed, the tap's VPWR and VGND
    pg_types swapped: each caught as itself."""
    text = open(regenerated(corner)).read()
    pin = lambda c: c[:-1] + '  pin ("A") { direction : input; capacitance : 0.001; }\n  }'
    no_vpb = lambda c: re.sub(r'\n\s*pg_pin\s*\(\s*"?VPB"?\s*\)\s*\{[^}]*\}', "", c)
    swap = lambda c: (c.replace("primary_power", "@@").replace("primary_ground", "primary_power")
                      .replace("@@", "primary_ground"))
    names = ("pg_pin", "names: the netlist's ports (driven), each once")
    for cell, fn, want in ((TAP, pin, {("signal pins", "pin, bus and bundle groups")}),
                           (FILL, no_vpb, {names}),
                           (TAP, swap, {("pg_pin", "VPWR pg_type"), ("pg_pin", "VGND pg_type")})):
        rows = check_phys(write(tmp_path, edit_cell(text, cell, fn)), corner, cell)
        assert phys_failed(rows) == want, (corner, cell, want)


def test_physical_leakage_just_past_the_limit():
    """The tap's leakage gate on bench results made up in the test: one that leaks (1e-3 nW:
    the relative tolerance decides) and one that does not (the floor decides): 1.01 x the
    tolerance over and under fails, 0.99 x passes.  A bench result of another cell is refused."""
    lib = {"cell": TAP, "flags": {"is_tap_cell": "true", "is_filler_cell": None, "dont_touch": "true",
                                  "dont_use": "true"},
           "signal_pins": [], "pg_pins": [(p, check_lib.PG_TYPES[p]) for p in run_bench.SUPPLIES],
           "cell_leakage": None, "leakage": [(None, None)]}
    for b in (1e-3, 0.0):
        meas = {"subckt": TAP, "ports": list(run_bench.SUPPLIES), "leakage_nw": b}
        lim = leak_allowed(b)
        for side in (+1, -1):
            for frac, must_fail in ((1.01, True), (0.99, False)):
                d = copy.deepcopy(lib)
                d["cell_leakage"] = b + side * frac * lim
                d["leakage"] = [(None, b + side * frac * lim)]
                want = {LEAK_ROW, ("leakage_power", "group 0 (nW)")} if must_fail else set()
                assert phys_failed(check_lib.check_physical(d, meas, "tap")) == want, (b, side, frac)
    with pytest.raises(common.SetupError, match="given to check"):
        check_lib.check_physical(lib, {"subckt": FILL, "ports": [], "leakage_nw": 0.0}, "tap")


def test_bench_sees_a_damaged_physical_netlist(tmp_path):
    """The bench really simulates the netlists it is given: at tt, the tap's n-well tie moved
    from VPWR to VGND, and a 1 Mohm short from VPWR to VGND added to the fill: the bench's
    leakage becomes VDD^2 / R and the (good) Liberty fails; a netlist with a signal port is
    refused."""
    corner, vdd = TT, float(common.corner(TT)["voltage"])
    tap = open(common.need_file(run_bench.extracted_netlist(TAP), "extracted netlist")).read()
    m = re.search(r"^R\w*\s+VPB\s+VPWR\s+(\S+)\s*$", tap, re.M)
    assert m, "the tap's netlist has no resistor from VPB to VPWR"
    fill = open(common.need_file(run_bench.extracted_netlist(FILL), "extracted netlist")).read()
    tie_to_vgnd = re.sub(r"^(R\w*\s+VPB\s+)VPWR\b", r"\1VGND", tap, flags=re.M)
    short = re.sub(r"^\.ends", "RSHORT VPWR VGND 1e6\n.ends", fill, flags=re.M)
    for cell, text, r_ohm in ((TAP, tie_to_vgnd, float(m.group(1))), (FILL, short, 1e6)):
        net = tmp_path / f"{cell}_damaged.spice"
        net.write_text(text)
        meas = run_bench.measure_physical(corner, cell, str(net), run_dir=str(tmp_path / cell), cache=False)
        assert meas["leakage_nw"] == pytest.approx(vdd * vdd / r_ohm * 1e9, rel=1e-3)
        rows = check_lib.check_physical(check_lib.read_physical(regenerated(corner), cell), meas,
                                        run_bench.PHYSICAL_CELLS[cell])
        assert phys_failed(rows) == {LEAK_ROW}
    net = tmp_path / "fill_with_a_pin.spice"
    net.write_text(re.sub(r"^(\.subckt\s+\S+.*)$", r"\1 A", fill, count=1, flags=re.M))
    with pytest.raises(common.SetupError, match="unexpected"):
        run_bench.measure_physical(corner, FILL, str(net), run_dir=str(tmp_path / "pin"), cache=False)


def test_check_lib_command_checks_every_cell(tmp_path):
    """`python3 -m bench.check_lib <corner>` checks the tap and the fill beside inv_1: on the
    regenerated Liberty every cell passes; on a copy whose tap leaks as much as inv_1 it exits
    1 and names the tap's cell_leakage_power, and nothing else."""
    path = regenerated(TT)
    inv = check_lib.read_cell(path)["cell_leakage"]
    bad = write(tmp_path, set_cell_leakage(open(path).read(), inv / lib_nw(path, TAP), TAP), "tap_leaks.lib")
    out_json = tmp_path / "out.json"
    r = run([sys.executable, "-m", "bench.check_lib", TT, path, bad, "--json", str(out_json)])
    assert r.returncode == 1, r.stdout
    out = json.loads(out_json.read_text())
    good_rows, bad_rows = out[path]["rows"], out[bad]["rows"]
    assert not check_lib.failures(good_rows)
    assert set(check_lib.BENCH_CELLS) <= {r["cell"] for r in good_rows if r["entry"] != "cells"}
    assert {(r["cell"], r["entry"]) for r in check_lib.failures(bad_rows)} == {(TAP, "cell_leakage_power")}
    assert re.search(r"^FAIL ondivra__tap_1\s+cell_leakage_power", r.stdout, re.M)


# ------------------------------------------------------------------ the comparison report
def test_bilinear_interpolation():
    i1, i2 = [0.0, 1.0, 3.0], [0.0, 2.0]
    rows = [[0.0, 2.0], [1.0, 3.0], [3.0, 5.0]]        # v = x + y
    assert compare.bilinear(i1, i2, rows, 0.5, 1.0) == pytest.approx(1.5)
    assert compare.bilinear(i1, i2, rows, 2.0, 0.5) == pytest.approx(2.5)
    assert compare.bilinear(i1, i2, rows, 1.0, 2.0) == pytest.approx(3.0)


def test_compare_report_is_committed_and_current(tmp_path):
    committed_md = os.path.join(REPO, "bench", "compare.md")
    text = open(common.need_file(committed_md, "bench/compare.md")).read()
    assert text.splitlines()[0] == common.header(compare.CMD, ">").rstrip()
    fresh = compare.render(compare.measure_all())
    nums = lambda t: [float(x) for x in re.findall(r"(?<![\w.])-?\d+\.\d+", t)]
    a, b = nums(text), nums(fresh)
    assert len(a) == len(b), "bench/compare.md is out of date: run python3 -m bench.compare"
    for x, y in zip(a, b):
        assert abs(x - y) <= max(0.01 * abs(y), 0.05), \
            f"bench/compare.md is out of date ({x} vs {y}): run python3 -m bench.compare"


@pytest.mark.parametrize("edges", [{"rise": 0.1775, "fall": 0.2012}, {"fall": 0.2012, "rise": 0.1775},
                                   {"rise": 0.2012, "fall": 0.1775}])
def test_load_limit_is_the_smaller_edge_in_either_order(edges):
    assert run_bench.load_limit(edges) == min(edges.values()) == 0.1775
