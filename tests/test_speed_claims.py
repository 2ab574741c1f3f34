"""The dividers' speed figures as their committed datasheets state them (cells/<cell>/report.md:
each figure with the CLK transitions it holds for), held against the independent bench
(bench/divider_points.py: its own deck, an ideal clock straight on CLK, Q into 4 x
ondivra__inv_1, the extracted netlist, its own judgement).

Points: the clock-edge case (tests/fixtures/cases/c-clock-edge-at-speed-figure.yaml: seven
points near the figures, with fast and slow CLK edges), and each row's figure at both ends of
its stated transition range.  A point the datasheet claims must divide by the mode's ratio with
full swing; a point outside the claim is recorded only.  The claim reading and the judgement
each have cases just past their limits."""
import os

import numpy as np
import pytest
import yaml

from conftest import REPO
from bench import divider_points as dp
from ondivra import common

CASE = os.path.join(REPO, "tests", "fixtures", "cases", "c-clock-edge-at-speed-figure.yaml")
DIVIDERS = ["ondivra__tff_1", "ondivra__div23_1"]


def report(cell):
    return open(dp.report_path(cell)).read()


def case_points():
    return yaml.safe_load(open(CASE))["points"]


def run_point(cell, corner, ghz, edge_ps, mc, tmp_path):
    row = dp.claim_for(dp.claims(report(cell)), corner, mc)
    r = dp.point(cell, corner, ghz, edge_ps, mc, row["ratio"], run_dir=str(tmp_path))
    return row, r


@pytest.mark.parametrize("p", case_points(),
                         ids=lambda p: f"{p['cell']}-mc{p.get('mc')}-{p['corner']}-{p['ghz']}GHz-"
                                       f"{p['edge_ps']}ps")
def test_case_point_against_the_datasheet(p, tmp_path):
    row, r = run_point(p["cell"], p["corner"], p["ghz"], p["edge_ps"], p.get("mc"), tmp_path)
    assert dp.claim_errors(p["cell"], report(p["cell"]), [r]) == []
    if dp.claimed(row, p["ghz"], p["edge_ps"]):
        assert r["divides"], r["reasons"]


def edge_points():
    out = []
    for cell in DIVIDERS:
        for row in dp.claims(report(cell)):
            f = row["figure_ghz"]
            top = min(row["hi_ps"], row["max_period"] * 1000.0 / f)
            for edge in (row["lo_ps"], top):
                out.append(pytest.param(cell, row["corner"], row["mc"], f, edge,
                                        id=f"{cell}-{row['corner']}-mc{row['mc']}-{f}GHz-"
                                           f"{edge:.4g}ps"))
    return out


@pytest.mark.parametrize("cell,corner,mc,ghz,edge_ps", edge_points())
def test_each_figure_holds_at_both_ends_of_its_range(cell, corner, mc, ghz, edge_ps, tmp_path):
    row, r = run_point(cell, corner, ghz, edge_ps, mc, tmp_path)
    assert dp.claimed(row, ghz, edge_ps)
    assert r["divides"], (r["reasons"], r["intervals"], r["q_max_pct"])


@pytest.mark.parametrize("cell", DIVIDERS)
def test_the_stated_range_is_the_spec_envelope(cell):
    e = common.spec()["divider_envelope"]
    rows = dp.claims(report(cell))
    assert len(rows) == 2 * (2 if cell == "ondivra__div23_1" else 1)
    for row in rows:
        assert row["lo_ps"] == pytest.approx(e["clk_transition_ns"][0] * 1000, rel=1e-6)
        assert row["hi_ps"] == pytest.approx(e["clk_transition_ns"][1] * 1000, rel=1e-6)
        assert row["max_period"] == pytest.approx(e["clk_transition_max_period"])
        assert row["figure_ghz"] is not None


# ------------------------------------------------------------------ the claim, read and judged
ROW = {"corner": "ss_100C_1v60", "mc": 0, "ratio": 3, "figure_ghz": 2.0, "lo_ps": 10.0,
       "hi_ps": 122.4745, "max_period": 0.25}


@pytest.mark.parametrize("ghz,edge,want", [
    (2.0, 10.0, True), (2.0, 122.4745, True), (1.0, 122.4745, True), (1.0, 10.0, True),
    (2.002, 10.0, False),                       # clock just past the figure
    (2.0, 9.99, False),                         # edge just under the range
    (1.0, 122.6, False),                        # edge just over the range's upper end
])
def test_claimed_limits(ghz, edge, want):
    assert dp.claimed(ROW, ghz, edge) is want


def test_claimed_t4_bound():
    row = dict(ROW, figure_ghz=3.0)
    top = 0.25 * 1000 / 3.0                     # 83.3 ps: T/4 under the envelope's upper end
    assert dp.claimed(row, 3.0, top * 0.999) and not dp.claimed(row, 3.0, top * 1.001)


def test_a_raised_figure_is_caught():
    """The datasheet's ss MC low figure raised to 2.5 GHz (a copy): the point seen to divide by 2
    there (10 ps edge) is then claimed, and the check fails; the real datasheet does not claim
    it."""
    text = report("ondivra__div23_1")
    line = next(ln for ln in text.splitlines()
                if ln.startswith("| ss_100C_1v60 | MC low /3 |") and "at most T/" in ln)
    cells = line.split("|")
    cells[-3] = " 2.5 "
    bad = text.replace(line, "|".join(cells))
    seen = {"corner": "ss_100C_1v60", "mc": 0, "ghz": 2.5, "edge_ps": 10.0, "ratio": 3,
            "divides": False, "reasons": ["Q rises 2.000 periods apart, not 3"]}
    assert dp.claim_errors("ondivra__div23_1", text, [seen]) == []
    errs = dp.claim_errors("ondivra__div23_1", bad, [seen])
    assert len(errs) == 1 and "claimed up to 2.5 GHz" in errs[0]


def test_a_widened_range_is_caught():
    """The stated range widened on a copy (to 200 ps, at most T/2): a slow edge that fails is
    claimed."""
    text = report("ondivra__tff_1")
    bad = text.replace("10 to 122.4745 ps, at most T/4", "10 to 200 ps, at most T/2")
    assert bad != text
    row = dp.claim_for(dp.claims(text), "ss_100C_1v60", None)
    f = row["figure_ghz"]
    seen = {"corner": "ss_100C_1v60", "mc": None, "ghz": f, "edge_ps": 0.3 * 1000 / f,
            "ratio": 2, "divides": False, "reasons": ["Q spans 0 .. 80 % of VDD in a cycle"]}
    assert dp.claim_errors("ondivra__tff_1", text, [seen]) == []
    assert len(dp.claim_errors("ondivra__tff_1", bad, [seen])) == 1


def test_datasheet_without_speed_table_is_a_clear_error():
    with pytest.raises(common.SetupError, match="no speed table"):
        dp.claims("# a cell\n")


# ------------------------------------------------------------------ the bench's judgement
T = 1e-9


def q_wave(ratio, shift=0.0, high=1.0, low=0.0, vdd=1.8):
    """Q rising at (k + 1) N T (cycle 4 moved by shift N T, topping at high, falling to low)."""
    t, v = [0.0], [0.0]
    for k in range(10):
        c = (k + 1 + (shift if k == 4 else 0)) * ratio * T
        hi = high if k == 4 else 1.0
        lo = low if k == 4 else 0.0
        t += [c - 20e-12, c + 20e-12, c + ratio * T / 2 - 20e-12, c + ratio * T / 2 + 20e-12]
        v += [v[-1], hi * vdd, hi * vdd, lo * vdd]
    return np.array(t), np.array(v)


@pytest.mark.parametrize("kw,ok", [
    ({}, True),
    ({"shift": 0.045}, True), ({"shift": -0.045}, True),
    ({"shift": 0.055}, False), ({"shift": -0.055}, False),
    ({"high": 0.91}, True), ({"high": 0.89}, False),
    ({"low": 0.09}, True), ({"low": 0.11}, False),
])
def test_bench_judge_limits(kw, ok):
    t, q = q_wave(3, **kw)
    r = dp.judge(t, q, 1.8, T, 3, 0.5 * T)
    assert r["divides"] is ok, r["reasons"]
    assert dp.judge(t, q, 1.8, T, 2, 0.5 * T)["divides"] is False
