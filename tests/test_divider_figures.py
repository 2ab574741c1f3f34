"""The figures of the dividers' proof tables (cells/<cell>/report.md: division at 1 GHz and the
unused state; the speed figures are tests/test_speed_claims.py's) held against the independent
bench, bench/divider_figures.py: its own deck, reader, measurement and judgement, one ngspice
run per table row, on the cell's extracted R+C netlist.

* every row of both tables of the committed datasheet against the bench's run (the
  regenerated datasheet equals the committed one: tests/test_datasheet.py);
* the committed datasheets against the reference values of the independent-figures case
  (tests/fixtures/cases/c-divider-figures-independent.yaml);
* copies of the datasheet with a figure at 2 x or 0.5 x (all rows, and one row alone), rise and
  fall swapped, Q's high and low swapped, and each figure just past and just inside its
  tolerance on each side, against the same runs;
* the bench's measurement on synthetic waves, and its worst-value functions in both orders.

The bench's runs are kept per row in build/<cell>/bench/figures_runs/ under a key of the
netlists, the deck and the bench's code, so the copies reuse them."""
import fcntl
import hashlib
import json
import os
import numpy as np
import pytest
import yaml

from conftest import REPO
from bench import divider_figures as df
from bench import run_bench
from ondivra import common
from ondivra.proof import corners

CASE = os.path.join(REPO, "tests", "fixtures", "cases", "c-divider-figures-independent.yaml")
DIVIDERS = ["ondivra__tff_1", "ondivra__div23_1"]


def committed(cell):
    return open(df.report_path(cell)).read()


# ------------------------------------------------------------------ the bench's runs, kept
def _key(cell, tag):
    h = hashlib.sha256(tag.encode())
    for p in (run_bench.extracted_netlist(cell), run_bench.extracted_netlist(df.INV),
              df.__file__, os.path.join(run_bench.DECKS, "divider_waves.sp"), common.SPEC_FILE):
        with open(common.need_file(p, "bench input"), "rb") as f:
            h.update(hashlib.sha256(f.read()).digest())
    return h.hexdigest()[:20]


def kept(cell, tag, make):
    """make() once per (cell, tag, inputs): parallel workers wait on a lock for one run."""
    d = os.path.join(common.run_dir(cell, "bench"), "figures_runs")
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, f"{tag}_{_key(cell, tag)}.json")
    with open(path + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if os.path.exists(path):
                return json.load(open(path))
            r = make(os.path.join(d, tag))
            with open(path + ".tmp", "w") as f:
                json.dump(r, f)
            os.replace(path + ".tmp", path)
            return r
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def waves_run(cell, row, freq_ghz):
    tag = f"waves_{row['corner']}_mc{row['mc']}"
    return kept(cell, tag, lambda d: df.measure_row(cell, row["corner"], row["mc"],
                                                    row["ratio"], freq_ghz, d))


def forbidden_run(cell, row, freq_ghz):
    tag = f"forbidden_{row['corner']}"
    return kept(cell, tag, lambda d: df.measure_forbidden(cell, row["corner"], freq_ghz, d))


def all_runs(cell):
    c = df.claims(committed(cell))
    return ([waves_run(cell, r, c["freq_ghz"]) for r in c["waves"]],
            [forbidden_run(cell, r, c["freq_ghz"]) for r in c["forbidden"]])


# ------------------------------------------------------------------ every row, against a run
def waves_rows():
    out = []
    for cell in DIVIDERS:
        for r in df.claims(committed(cell))["waves"]:
            out.append(pytest.param(cell, r, id=f"{cell}-{r['corner']}-{r['mode']}"))
    return out


@pytest.mark.parametrize("cell,row", waves_rows())
def test_division_row_against_the_bench(cell, row):
    got = waves_run(cell, row, df.claims(committed(cell))["freq_ghz"])
    assert got["reasons"] == []
    assert df.figure_errors(cell, committed(cell), waves=[got]) == []


@pytest.mark.parametrize("corner", [r["corner"] for r in
                                    df.claims(committed("ondivra__div23_1"))["forbidden"]])
def test_unused_state_row_against_the_bench(corner):
    cell = "ondivra__div23_1"
    c = df.claims(committed(cell))
    row = next(r for r in c["forbidden"] if r["corner"] == corner)
    got = forbidden_run(cell, row, c["freq_ghz"])
    assert got["reasons"] == []
    assert df.figure_errors(cell, committed(cell), forbidden=[got]) == []


def modes(cell):
    """{(mc, ratio)} of the cell's divide entry in cell.yaml."""
    d = yaml.safe_load(open(os.path.join(REPO, "cells", cell, "cell.yaml")))["divide"]
    if "ratio" in d:
        return {(None, d["ratio"])}
    return {(1, d["ratio_mc_high"]), (0, d["ratio_mc_low"])}


@pytest.mark.parametrize("cell", DIVIDERS)
def test_the_tables_hold_every_margin_corner_and_mode(cell):
    """The rows the bench checks are all there: every margin corner in every mode of the cell
    (cell.yaml's divide entry), and the unused state at tt and ss for div23_1."""
    c = df.claims(committed(cell))
    got = sorted((r["corner"], r["mc"], r["ratio"]) for r in c["waves"])
    assert got == sorted((k, m, n) for k in (c["name"] for c in corners.margin_corners())
                          for m, n in modes(cell))
    assert sorted(r["corner"] for r in c["forbidden"]) == (
        ["ss_100C_1v60", "tt_025C_1v80"] if cell == "ondivra__div23_1" else [])


# ------------------------------------------------------------------ the case's reference
def case():
    return yaml.safe_load(open(CASE))["reference_values"]


def case_refs():
    """[(cell, corner, mc, key, value)] of the case's reference values."""
    mc_of = {"/2": None, "MC high /2": 1, "MC low /3": 0}
    out = []
    for e in case()["energy_per_clock_fj"]:
        for k in ("tt_025C_1v80", "ss_100C_1v60"):
            out.append((e["cell"], k, mc_of[e["mode"]], "energy_fj", float(e[k])))
    for e in case()["clk_pin_slew_ps_rise_fall"]:
        for k in ("tt_025C_1v80", "ss_100C_1v60"):
            for key, v in zip(("slew_rise_ps", "slew_fall_ps"), e[k]):
                out.append((e["cell"], k, mc_of[e.get("mode", "/2")], key, float(v)))
    return out


KIND = {k: kind for k, kind, _ in df.WAVES_FIGURES}


@pytest.mark.parametrize("cell,corner,mc,key,ref", case_refs(),
                         ids=lambda x: str(x))
def test_committed_datasheet_within_tolerance_of_the_case(cell, corner, mc, key, ref):
    row = next(r for r in df.claims(committed(cell))["waves"]
               if r["corner"] == corner and r["mc"] == mc)
    assert abs(row[key] - ref) <= df.allowed(KIND[key], ref, half_unit=row["half_unit"][key]), \
        (row[key], ref)


def test_the_case_names_every_cell_and_mode():
    got = {(c, m) for c, _, m, _, _ in case_refs()}
    assert got == {("ondivra__tff_1", None), ("ondivra__div23_1", 1), ("ondivra__div23_1", 0)}


# ------------------------------------------------------------------ damaged copies
def set_figure(text, table, corner, mode, col, which, value):
    """A copy of the datasheet with one printed figure replaced: the row of `corner` (and
    `mode`) of the table whose heading starts with `table`, the column that starts with `col`,
    the part `which` (0 or 1 of 'a / b', None for a single number)."""
    lines = text.splitlines()
    head = None
    in_table = False
    for i, ln in enumerate(lines):
        if ln.startswith("### "):
            in_table = ln.startswith("### " + table)
            head = None
            continue
        if not in_table or not ln.startswith("|"):
            continue
        cells = ln.split("|")
        if head is None:
            head = [c.strip() for c in cells]
            continue
        if cells[1].strip() != corner or (mode is not None and cells[2].strip() != mode):
            continue
        k = next(j for j, h in enumerate(head) if h.startswith(col))
        if which is None:
            cells[k] = f" {value} "
        else:
            parts = [p.strip() for p in cells[k].split("/")]
            parts[which] = str(value)
            cells[k] = " " + " / ".join(parts) + " "
        lines[i] = "|".join(cells)
        return "\n".join(lines) + "\n"
    raise AssertionError(f"no row {corner} {mode} in the table {table}")


COLUMNS = {"q_high_pct": ("Q high / low", 0), "q_low_pct": ("Q high / low", 1),
           "slew_rise_ps": ("CLK pin slew", 0), "slew_fall_ps": ("CLK pin slew", 1),
           "energy_fj": ("VPWR energy per clock", None), "power_uw": ("VPWR power", None)}


def scaled(text, cell, key, factor, rows=None):
    col, which = COLUMNS[key]
    for r in df.claims(text)["waves"]:
        if rows is None or (r["corner"], r["mc"]) in rows:
            text = set_figure(text, "Division at", r["corner"], r["mode"], col, which,
                              f"{r[key] * factor:.4f}")
    return text


def rows_named(errors):
    """The rows ('<cell> <corner> <mode>') an error list names."""
    return {e.split(":")[0] for e in errors}


def indistinct(cell, key, runs):
    """Rows whose figure lies so near zero that its double or half is within tolerance: only
    Q's low level may, and only under 3 x the level tolerance."""
    mode = {(x["corner"], x["mc"]): x["mode"] for x in df.claims(committed(cell))["waves"]}
    return {f"{cell} {r['corner']} {mode[(r['corner'], r['mc'])]}" for r in runs
            if key == "q_low_pct" and abs(r[key]) < 3 * df.LEVEL_TOL_PCT}


@pytest.mark.parametrize("cell", DIVIDERS)
@pytest.mark.parametrize("key", list(COLUMNS))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_column_at_2x_or_half_fails_at_every_row(cell, key, factor):
    """Every row of the copy fails but those whose figure is within tolerance of zero (Q low
    near 0 % VDD, listed by indistinct())."""
    waves, _ = all_runs(cell)
    text = committed(cell)
    bad = df.figure_errors(cell, scaled(text, cell, key, factor), waves=waves)
    all_rows = {f"{cell} {r['corner']} {r['mode']}" for r in df.claims(text)["waves"]}
    assert rows_named(bad) | indistinct(cell, key, waves) == all_rows
    assert all("prints" in e for e in bad)


@pytest.mark.parametrize("cell,row", waves_rows())
@pytest.mark.parametrize("key", ["energy_fj", "power_uw", "slew_rise_ps", "q_high_pct"])
def test_one_row_at_2x_fails_alone(cell, row, key):
    waves, _ = all_runs(cell)
    bad = df.figure_errors(cell, scaled(committed(cell), cell, key, 2.0,
                                        {(row["corner"], row["mc"])}), waves=waves)
    assert rows_named(bad) == {f"{cell} {row['corner']} {row['mode']}"}
    assert len(bad) == 1


def swapped(text, r, first, second):
    """A copy with the two figures `first` and `second` (keys of COLUMNS, one 'a / b' column)
    of row r printed the other way round."""
    col = COLUMNS[first][0]
    text = set_figure(text, "Division at", r["corner"], r["mode"], col, 0, r[second])
    return set_figure(text, "Division at", r["corner"], r["mode"], col, 1, r[first])


NAMES = {k: name.split(" (")[0] for k, _, name in df.WAVES_FIGURES}


@pytest.mark.parametrize("cell", DIVIDERS)
@pytest.mark.parametrize("pair", [("slew_rise_ps", "slew_fall_ps"), ("q_high_pct", "q_low_pct")],
                         ids=["rise-fall", "high-low"])
def test_a_pair_swapped_fails_at_every_row(cell, pair):
    """CLK pin slews rise and fall, or Q's high and low, printed the other way round in every
    row: both figures of every row fail."""
    waves, _ = all_runs(cell)
    text = committed(cell)
    for r in df.claims(text)["waves"]:
        text = swapped(text, r, *pair)
    bad = df.figure_errors(cell, text, waves=waves)
    for r in df.claims(text)["waves"]:
        for key in pair:
            assert any(e.startswith(f"{cell} {r['corner']} {r['mode']}: {NAMES[key]}")
                       for e in bad), (r["corner"], r["mode"], key)


@pytest.mark.parametrize("cell,row", waves_rows())
def test_rise_and_fall_swapped_in_one_row_fail_alone(cell, row):
    waves, _ = all_runs(cell)
    bad = df.figure_errors(cell, swapped(committed(cell), row, "slew_rise_ps", "slew_fall_ps"),
                           waves=waves)
    assert rows_named(bad) == {f"{cell} {row['corner']} {row['mode']}"}
    assert len(bad) == 2


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_an_unused_state_level_at_2x_or_half_fails_alone(factor, which, corner):
    cell = "ondivra__div23_1"
    _, forb = all_runs(cell)
    text = committed(cell)
    row = next(r for r in df.claims(text)["forbidden"] if r["corner"] == corner)
    v = row["q1b_pct" if which == 0 else "q2b_pct"]
    bad = df.figure_errors(cell, set_figure(text, "Unused state", corner, None,
                                            "Q1B / Q2B after edge 1", which,
                                            f"{v * factor:.4f}"), forbidden=forb)
    assert len(bad) == 1 and bad[0].startswith(f"{cell} {corner} unused state: Q"), bad


# just past and just inside each tolerance, on each side; for slews both the relative branch
# (div23_1's rise, above 40 ps) and the absolute floor (tff_1's fall at ff, under 40 ps)
LIMIT_CASES = [("ondivra__div23_1", "tt_025C_1v80", 1, "energy_fj"),
               ("ondivra__div23_1", "ss_100C_1v60", 0, "power_uw"),
               ("ondivra__div23_1", "tt_025C_1v80", 1, "slew_rise_ps"),
               ("ondivra__tff_1", "ff_n40C_1v95", None, "slew_fall_ps"),
               ("ondivra__tff_1", "tt_025C_1v80", None, "q_high_pct"),
               ("ondivra__div23_1", "ss_100C_1v60", 0, "q_low_pct")]


@pytest.mark.parametrize("cell,corner,mc,key", LIMIT_CASES)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("k,fails", [(1.1, True), (0.9, False)])
def test_each_tolerance_just_past_and_just_inside(cell, corner, mc, key, side, k, fails):
    waves, _ = all_runs(cell)
    got = next(r for r in waves if r["corner"] == corner and r["mc"] == mc)
    lim = df.allowed(KIND[key], got[key], half_unit=0.00005)
    text = scaled(committed(cell), cell, key, 1.0, {(corner, mc)})   # 4 decimals
    row = next(r for r in df.claims(text)["waves"] if r["corner"] == corner and r["mc"] == mc)
    col, which = COLUMNS[key]
    text = set_figure(text, "Division at", corner, row["mode"], col, which,
                      f"{got[key] + side * k * lim:.4f}")
    bad = [e for e in df.figure_errors(cell, text, waves=[got]) if "prints" in e]
    assert (len(bad) == 1) is fails, bad
    if key == "slew_fall_ps":
        assert lim == pytest.approx(df.tolerances()["slew_ps"][1] + 0.00005)   # the floor
    if key == "slew_rise_ps":
        assert lim > df.tolerances()["slew_ps"][1] + 0.01                      # the relative


def test_a_row_the_bench_did_not_run_is_named():
    cell = "ondivra__tff_1"
    got = {"corner": "tt_025C_1v80", "mc": 1, "ratio": 2, "reasons": []}
    assert "0 rows" in df.figure_errors(cell, committed(cell), waves=[got])[0]


def test_a_run_that_does_not_divide_is_no_reference():
    got = {"corner": "tt_025C_1v80", "mc": None, "ratio": 2, "reasons": ["Q rises 3 apart"]}
    bad = df.figure_errors("ondivra__tff_1", committed("ondivra__tff_1"), waves=[got])
    assert len(bad) == 1 and "no reference" in bad[0]


# ------------------------------------------------------------------ reading the datasheet
def test_a_datasheet_without_the_division_table_is_a_clear_error():
    with pytest.raises(common.SetupError, match="no division table"):
        df.claims("# a cell\n")


def test_a_missing_column_is_a_clear_error():
    text = committed("ondivra__tff_1").replace("VPWR energy per clock (fJ)", "energy")
    with pytest.raises(common.SetupError, match="VPWR energy per clock"):
        df.claims(text)


def test_a_figure_that_is_no_number_is_a_clear_error():
    text = set_figure(committed("ondivra__tff_1"), "Division at", "tt_025C_1v80", "/2",
                      "VPWR energy per clock", None, "n/a")
    with pytest.raises(common.SetupError, match="not a number"):
        df.claims(text)


@pytest.mark.parametrize("text,half", [("71.0", 0.05), ("193", 0.5), ("43.51", 0.005),
                                       ("-0.7", 0.05)])
def test_half_unit(text, half):
    assert df.half_unit(text) == pytest.approx(half)


@pytest.mark.parametrize("name,want", [("sf_025C_1v80", ("sf", 1.8, 25.0)),
                                       ("ff_n40C_1v95", ("ff", 1.95, -40.0))])
def test_corner_names(name, want):
    c = df.corner_of(name)
    assert (c["process"], c["voltage"], c["temperature"]) == want


def test_a_corner_not_in_the_spec_is_a_clear_error():
    with pytest.raises(common.SetupError, match="no corner"):
        df.corner_of("tt_026C_1v80")


# ------------------------------------------------------------------ the bench's measurement
@pytest.mark.parametrize("vals", [[101.0, 103.0, 102.0], [103.0, 102.0, 101.0]])
def test_lowest_top_and_highest_bottom_in_both_orders(vals):
    assert df.lowest_top(vals) == 101.0
    assert df.highest_bottom([-v for v in vals]) == -101.0


def synthetic(ratio=2, period=1e-9, vdd=1.8, i_amp=1e-4, rise_ps=60.0, fall_ps=30.0,
              dip=None):
    """Waves sampled every 1 ps: CLK with linear 0-100 % edges (20-80 % = 0.6 of them), Q high
    for the first half period of every ratio-th period (cycle 5's top at `dip` x VDD), and a
    constant cell current of -i_amp."""
    t = np.arange(0, period * (df.WARMUP + (df.CYCLES + 2) * ratio + 2), 1e-12)
    ph = (t % period) / period
    r, f = rise_ps / 0.6e12 / period, fall_ps / 0.6e12 / period
    clk = np.clip(np.where(ph < 0.5, ph / r, 1 - (ph - 0.5) / f), 0, 1)
    clk = np.where(ph < 0.5, np.clip(ph / r, 0, 1), np.clip(1 - (ph - 0.5) / f, 0, 1)) * vdd
    k = np.floor(t / period).astype(int)
    q = np.where((k % ratio == 0) & (ph < 0.5), clk, 0.0)
    if dip is not None:
        cyc = (k // ratio == df.WARMUP // ratio + 5) & (k % ratio == 0)
        q = np.where(cyc, q * dip, q)
    q = q + np.where(k % ratio == 1, -0.01 * vdd, 0.0)
    return t, {"t": t, "clk": clk, "q": q, "i_vcell": np.full_like(t, -i_amp)}


def test_waves_figures_on_synthetic_waves():
    t, w = synthetic()
    r = df.waves_figures(t, w, 1.8, 1e-9, 2)
    assert r["reasons"] == []
    assert r["slew_rise_ps"] == pytest.approx(60.0, abs=0.5)
    assert r["slew_fall_ps"] == pytest.approx(30.0, abs=0.5)
    assert r["energy_fj"] == pytest.approx(1.8 * 1e-4 * 1e-9 * 1e15, rel=1e-6)
    assert r["power_uw"] == pytest.approx(1.8 * 1e-4 * 1e6, rel=1e-6)
    assert r["q_high_pct"] == pytest.approx(100.0)
    assert r["q_low_pct"] == pytest.approx(-1.0)


def test_waves_figures_take_the_worst_cycle():
    t, w = synthetic(dip=0.95)
    assert df.waves_figures(t, w, 1.8, 1e-9, 2)["q_high_pct"] == pytest.approx(95.0)


def test_waves_figures_refuse_a_wrong_ratio():
    t, w = synthetic(ratio=2)
    assert df.waves_figures(t, w, 1.8, 1e-9, 3)["reasons"]
