"""The independent bench (bench/): its Liberty reader, its checker, and each Liberty entry type of
ondivra__inv_1 at every corner against its own ngspice decks, with damaged copies that must fail.

Two kinds of tests:
* reader/checker tests on a Liberty written by hand (tests/cases/bench_hand.lib, units ps/fF/pW)
  and a matching bench result (tests/cases/bench_hand_meas.json): no simulator;
* the real check: the bench's decks on the extracted netlist at tt, ss and ff against
  build/lib/ondivra__<corner>.lib (regenerated) and lib/ondivra__<corner>.lib (committed), and
  damaged copies of the regenerated Liberty made in tmp_path.
"""
import copy
import json
import os
import re

import pytest

from conftest import REPO
from bench import check_lib, compare, liberty_read, run_bench
from ondivra import common

CASES = os.path.join(REPO, "tests", "cases")
HAND_LIB = os.path.join(CASES, "bench_hand.lib")
HAND_MEAS = os.path.join(CASES, "bench_hand_meas.json")
CORNERS = [c["name"] for c in common.corners()]
TOL = common.spec()["gates"]["independent_bench"]
TABLES = check_lib.TIMING_TABLES + check_lib.POWER_TABLES


def hand():
    with open(HAND_MEAS) as f:
        return check_lib.read_cell(HAND_LIB), json.load(f)


def failed_entries(rows):
    return {r["entry"] for r in check_lib.failures(rows)}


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


def scale_table(text, table, factor):
    """Every value of `table` in the cell times `factor` (index_1/index_2 untouched)."""
    c0, _ = _cell_span(text)
    s, e = _group_span(text, table, c0)
    grp = text[s:e]
    v = grp.index("values")
    body = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                  lambda m: repr(float(m.group(0)) * factor), grp[v:])
    return text[:s] + grp[:v] + body + text[e:]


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


def write(tmp_path, text, name="damaged.lib"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


# ------------------------------------------------------------------ the reader
def test_reader_reads_the_hand_case():
    lib = liberty_read.parse_file(HAND_LIB)
    assert lib.name == "bench_hand"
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
    lib, _ = hand()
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


# ------------------------------------------------------------------ the checker on the hand case
def test_hand_case_passes():
    lib, meas = hand()
    rows = check_lib.check(lib, meas)
    assert not check_lib.failures(rows), check_lib.report(check_lib.failures(rows))
    assert {r["entry"] for r in rows} >= set(TABLES) | {"capacitance", "leakage_power",
                                                        "cell_leakage_power", "timing_sense", "table edge"}


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_hand_case_table_halved_or_doubled_fails(tmp_path, table, factor):
    _, meas = hand()
    p = write(tmp_path, scale_table(open(HAND_LIB).read(), table, factor))
    assert table in failed_entries(check_lib.check(check_lib.read_cell(p), meas))


@pytest.mark.parametrize("a,b", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                 ("rise_power", "fall_power")])
def test_hand_case_rise_fall_swapped_fails(tmp_path, a, b):
    _, meas = hand()
    p = write(tmp_path, swap_groups(open(HAND_LIB).read(), a, b))
    assert {a, b} <= failed_entries(check_lib.check(check_lib.read_cell(p), meas))


def test_hand_case_timing_sense_flipped_fails(tmp_path):
    _, meas = hand()
    p = write(tmp_path, flip_sense(open(HAND_LIB).read()))
    assert failed_entries(check_lib.check(check_lib.read_cell(p), meas)) == {"timing_sense"}


def _limits():
    """(entry, tolerance of the entry at a bench value) for each compared figure type."""
    return {
        "cell_rise": lambda v, p: max(TOL["delay"]["rel"] * abs(v), TOL["delay"]["abs_ns"]),
        "cell_fall": lambda v, p: max(TOL["delay"]["rel"] * abs(v), TOL["delay"]["abs_ns"]),
        "rise_transition": lambda v, p: max(TOL["transition"]["rel"] * abs(v), TOL["transition"]["abs_ns"]),
        "fall_transition": lambda v, p: max(TOL["transition"]["rel"] * abs(v), TOL["transition"]["abs_ns"]),
        "rise_power": lambda v, p: TOL["internal_power"]["rel_of_event_energy"] * (abs(v) + p["half_cv2_pj"]),
        "fall_power": lambda v, p: TOL["internal_power"]["rel_of_event_energy"] * (abs(v) + p["half_cv2_pj"]),
    }


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("k", range(len(check_lib.POINTS)))
def test_hand_case_just_past_the_limit(table, side, k):
    """One table entry at bench +- (allowed + 1%) fails; at bench +- (allowed - 1%) it passes."""
    lib, meas = hand()
    i, j = check_lib.POINTS[k]
    p = meas["points"][k]
    allowed = _limits()[table](p[table], p)
    for frac, must_fail in ((1.01, True), (0.99, False)):
        damaged = copy.deepcopy(lib)
        damaged["tables"][table]["values"][i][j] = p[table] + side * frac * allowed
        bad = failed_entries(check_lib.check(damaged, meas))
        assert (table in bad) == must_fail, (table, side, frac)
        assert bad <= {table}


@pytest.mark.parametrize("key,entry,bench_key", [
    ("cap", "capacitance", "c_in_pf"), ("rise_cap", "rise_capacitance", "c_in_rise_pf"),
    ("fall_cap", "fall_capacitance", "c_in_fall_pf")])
@pytest.mark.parametrize("side", [+1, -1])
def test_hand_case_capacitance_just_past_the_limit(key, entry, bench_key, side):
    lib, meas = hand()
    b = meas[bench_key]
    allowed = max(TOL["capacitance"]["rel"] * b, TOL["capacitance"]["abs_pf"])
    for frac, must_fail in ((1.01, True), (0.99, False)):
        damaged = copy.deepcopy(lib)
        damaged[key] = b + side * frac * allowed
        assert (entry in failed_entries(check_lib.check(damaged, meas))) == must_fail


@pytest.mark.parametrize("state", ["A", "!A"])
@pytest.mark.parametrize("side", [+1, -1])
def test_hand_case_leakage_just_past_the_limit(state, side):
    lib, meas = hand()
    b = meas["dc"]["leakage_nw"][state]
    allowed = max(TOL["leakage"]["rel"] * b, TOL["leakage"]["abs_nw"])
    for frac, must_fail in ((1.01, True), (0.99, False)):
        damaged = copy.deepcopy(lib)
        damaged["leakage"][state] = b + side * frac * allowed
        assert ("leakage_power" in failed_entries(check_lib.check(damaged, meas))) == must_fail


def test_hand_case_min_given_for_max_fails():
    """Each output edge's delay replaced by the smaller of the two (min given for max)."""
    lib, meas = hand()
    d = copy.deepcopy(lib)
    r, f = d["tables"]["cell_rise"]["values"], d["tables"]["cell_fall"]["values"]
    for i in range(7):
        for j in range(7):
            r[i][j] = f[i][j] = min(r[i][j], f[i][j])
    assert "cell_rise" in failed_entries(check_lib.check(d, meas))
    d = copy.deepcopy(lib)
    d["cell_leakage"] = min(d["leakage"].values())   # the smaller state for the average
    assert "cell_leakage_power" in failed_entries(check_lib.check(d, meas))


def test_hand_case_edges_fail():
    lib, meas = hand()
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
    # stated loads: index_2 must equal them when given
    rows = check_lib.check(lib, meas, stated_loads=[x * 1.02 for x in lib["tables"]["cell_rise"]["index_2"]])
    assert any("stated loads" in r["where"] for r in check_lib.failures(rows))
    # Y's max_capacitance past the last load of the tables
    d = copy.deepcopy(lib)
    d["max_capacitance"] = lib["tables"]["cell_rise"]["index_2"][-1] * 1.01
    assert failed_entries(check_lib.check(d, meas)) == {"table edge"}
    # a delay threshold other than 50%
    d = copy.deepcopy(lib)
    d["thresholds"]["output_threshold_pct_rise"] = "40"
    assert failed_entries(check_lib.check(d, meas)) == {"header"}


def test_hand_case_missing_entries_fail():
    lib, meas = hand()
    d = copy.deepcopy(lib)
    d["cap"], d["cell_leakage"], d["leakage"] = None, None, {}
    assert {"capacitance", "cell_leakage_power", "leakage_power"} <= failed_entries(check_lib.check(d, meas))
    d = copy.deepcopy(lib)
    d["function"] = "A"
    assert failed_entries(check_lib.check(d, meas)) == {"function"}


def test_energy_unit_follows_the_library_units(tmp_path):
    """The same energies written in pF/V (pJ) instead of fF/V (fJ) read the same."""
    text = open(HAND_LIB).read().replace("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, pf);")
    for t in check_lib.POWER_TABLES:
        text = scale_table(text, t, 1e-3)
    lib = check_lib.read_cell(write(tmp_path, text))
    ref, _ = hand()
    assert lib["tables"]["rise_power"]["values"][6][6] == pytest.approx(ref["tables"]["rise_power"]["values"][6][6])


# ------------------------------------------------------------------ the bench on the real cell
@pytest.fixture(scope="session")
def bench_cache():
    return {}


def regenerated(corner):
    return os.path.join(common.BUILD, "lib", f"ondivra__{corner}.lib")


def committed(corner):
    return os.path.join(common.LIB_DIR, f"ondivra__{corner}.lib")


def run_check(path, corner, cache, netlist=None):
    rows, meas = check_lib.check_file(path, corner, netlist, cache)
    return rows, meas


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("which", ["regenerated", "committed"])
def test_liberty_matches_the_bench(corner, which, bench_cache):
    path = regenerated(corner) if which == "regenerated" else committed(corner)
    rows, meas = run_check(path, corner, bench_cache)
    bad = check_lib.failures(rows)
    assert not bad, f"{path} vs the bench (netlist {meas['netlist']}):\n" + check_lib.report(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_and_fall_differ_past_the_tolerance_at_every_point(corner, bench_cache):
    """At the chosen points a swap of rise and fall cannot hide inside the tolerance."""
    _, meas = run_check(regenerated(corner), corner, bench_cache)
    lim = _limits()
    for p in meas["points"]:
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                     ("rise_power", "fall_power")):
            assert abs(p[a] - p[b]) > lim[a](p[a], p), (corner, p["slew_ns"], p["load_pf"], a)
            assert abs(p[a] - p[b]) > lim[b](p[b], p), (corner, p["slew_ns"], p["load_pf"], b)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_is_self_consistent(corner, bench_cache):
    _, meas = run_check(regenerated(corner), corner, bench_cache)
    # the input charge runs from settled state to settled state: the same at every point
    assert meas["c_in_spread_pf"] < 0.01 * meas["c_in_pf"]
    assert 0.001 < meas["c_in_pf"] < 0.01
    assert meas["dc"]["timing_sense"] == "negative_unate"
    assert meas["dc"]["leakage_nw"]["A"] > 0 and meas["dc"]["leakage_nw"]["!A"] > 0
    for p in meas["points"]:
        # rise: the supply also charges the load (C V^2), fall: it does not
        assert p["e_vpwr_rise_pj"] > 2 * p["half_cv2_pj"] > p["e_vpwr_fall_pj"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", TABLES)
def test_damaged_table_halved_fails(tmp_path, corner, table, bench_cache):
    p = write(tmp_path, scale_table(open(regenerated(corner)).read(), table, 0.5))
    rows, _ = run_check(p, corner, bench_cache)
    assert table in failed_entries(rows)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("a,b", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                 ("rise_power", "fall_power")])
def test_damaged_rise_fall_swapped_fails(tmp_path, corner, a, b, bench_cache):
    p = write(tmp_path, swap_groups(open(regenerated(corner)).read(), a, b))
    rows, _ = run_check(p, corner, bench_cache)
    bad = check_lib.failures(rows)
    assert {a, b} <= {r["entry"] for r in bad}
    # caught at every chosen point, not only at one
    for name in (a, b):
        assert len([r for r in bad if r["entry"] == name]) == len(check_lib.POINTS)


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_timing_sense_flipped_fails(tmp_path, corner, bench_cache):
    p = write(tmp_path, flip_sense(open(regenerated(corner)).read()))
    rows, _ = run_check(p, corner, bench_cache)
    assert failed_entries(rows) == {"timing_sense"}


def test_bench_sees_a_damaged_netlist(tmp_path, bench_cache):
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
    rows, _ = run_check(regenerated("tt_025C_1v80"), "tt_025C_1v80", {}, netlist=str(net))
    assert {"cell_fall", "fall_transition"} <= failed_entries(rows)


def test_bench_refuses_a_netlist_without_the_ports(tmp_path):
    net = tmp_path / "bad.spice"
    net.write_text(".subckt ondivra__inv_1 A Y VPWR VGND\n.ends\n")
    with pytest.raises(common.SetupError, match="missing"):
        run_bench.port_list(str(net), "ondivra__inv_1", {p: p for p in run_bench.PORTS})
    with pytest.raises(common.SetupError, match="no .subckt"):
        run_bench.port_list(str(net), "nokit__inv_1", {p: p for p in run_bench.PORTS})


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
