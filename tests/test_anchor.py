"""The kit's own anchor (bench/anchor.py): the kit's hd inv_1 netlist, simulated with the models
a bench run loads, against the kit's own hd Liberty of the corner the run names.

* each spec corner passes with its own model section, and fails with every other FET section
  of the kit (tt, ss, ff, sf, fs at the corner's voltage and temperature), each side by at
  least MARGIN from the tolerance;
* a Liberty value just past the tolerance on either side fails, just inside passes (in memory
  at every point, and through a written Liberty file at every corner);
* a netlist with a narrowed nfet fails (the anchor simulates the netlist it is given);
* a missing kit file, the wrong kit name `nokit`, a Liberty measured at other thresholds, an
  ngspice error and a failed measurement each stop with a clear error, never a silent pass.
"""
import re
import sys

import pytest

from conftest import run
from bench import anchor
from bench import liberty_read
from ondivra import common

CORNERS = [c["name"] for c in common.corners()]
OWN = {c["name"]: c["process"] for c in common.corners()}
WRONG = [(c, s) for c in CORNERS for s in anchor.SECTIONS if s != OWN[c]]
MARGIN = 0.01       # each measured deviation stays this far (of the simulated value) from the tolerance


@pytest.fixture(scope="session")
def runs():
    return {}


def rows_of(runs, corner, section):
    if (corner, section) not in runs:
        runs[(corner, section)] = anchor.run(corner, section)
    return runs[(corner, section)]


def sims_of(rows):
    return [{"slew_ns": r["slew_ns"], "load_pf": r["load_pf"], r["table"]: r["sim"]} for r in rows]


# ------------------------------------------------------------------ the choice of points
def test_every_spec_corner_has_an_anchor():
    assert set(anchor.ANCHOR) == set(CORNERS)
    for corner, a in anchor.ANCHOR.items():
        assert a["points"] and 0 < a["rel"] < 0.5, corner
        for table, i, j in a["points"]:
            assert table in anchor.TABLES and 0 <= i < 7 and 0 <= j < 7


def test_a_corner_outside_the_spec_fails():
    with pytest.raises(common.SetupError, match="no corner named"):
        anchor.check("tt_100C_1v80")
    with pytest.raises(common.SetupError, match="no FET section"):
        anchor.check("tt_025C_1v80", section="xx")


# ------------------------------------------------------------------ right and wrong models
@pytest.mark.parametrize("corner", CORNERS)
def test_own_models_pass(corner, runs):
    rows = rows_of(runs, corner, OWN[corner])
    assert anchor.errors(rows, corner, OWN[corner]) == [], anchor.report(rows)
    rel = anchor.ANCHOR[corner]["rel"]
    worst = max(abs(r["dev"]) for r in rows)
    assert worst <= rel - MARGIN, f"{corner}: own models {worst:.2%} too close to {rel:.1%}\n" + anchor.report(rows)


@pytest.mark.parametrize("corner,section", WRONG, ids=[f"{c}-{s}" for c, s in WRONG])
def test_other_sections_fail(corner, section, runs):
    """The corner's name with another section's models (same voltage and temperature) fails."""
    rows = rows_of(runs, corner, section)
    errs = anchor.errors(rows, corner, section)
    assert errs, f"{corner} with {section} models passes the anchor:\n" + anchor.report(rows)
    assert all(f"do not match the corner {corner}" in e for e in errs)
    rel = anchor.ANCHOR[corner]["rel"]
    worst = max(abs(r["dev"]) for r in rows)
    assert worst >= rel + MARGIN, f"{corner}/{section}: {worst:.2%} too close to {rel:.1%}\n" + anchor.report(rows)


def test_check_is_the_run():
    """check() gives the same verdict as the rows the other tests read (own: none, wrong: some)."""
    assert anchor.check("tt_025C_1v80") == []
    errs = anchor.check("tt_025C_1v80", section="ff")
    assert len(errs) == len(anchor.ANCHOR["tt_025C_1v80"]["points"])
    assert "ff models" in errs[0] and "tt_025C_1v80" in errs[0]


# ------------------------------------------------------------------ just past the tolerance
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", [+1, -1])
def test_liberty_value_just_past_the_tolerance(corner, side, runs):
    rows = rows_of(runs, corner, OWN[corner])
    rel = anchor.ANCHOR[corner]["rel"]
    sims = sims_of(rows)
    for k, r in enumerate(rows):
        for frac, must_fail in ((1.01, True), (0.99, False)):
            pts = [{key: x[key] for key in ("table", "i", "j", "slew_ns", "load_pf", "liberty")} for x in rows]
            pts[k]["liberty"] = r["sim"] * (1 + side * frac * rel)
            bad = [x for x in anchor.compare(pts, sims, rel) if not x["ok"]]
            assert [(x["i"], x["j"]) for x in bad] == ([(r["i"], r["j"])] if must_fail else []), \
                (corner, side, frac, k)


def _cut_liberty(corner, entries, tmp_path):
    """The kit's Liberty of `corner` cut to its header and inv_1, with cell_fall entries
    {(i, j): value in ns} replaced; written in tmp_path (the kit's file is never changed)."""
    src = anchor.kit_liberty(corner)
    text = liberty_read._one_cell(open(src).read(), anchor.KIT_CELL, src)
    assert re.search(r'time_unit\s*:\s*"1ns"', text)
    m = re.search(r"cell_fall\s*\([^)]*\)\s*\{", text)
    v0 = text.index("values", m.end())
    v1 = text.index(");", v0)
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', text[v0:v1])]
    assert len(rows) == 7 and all(len(r) == 7 for r in rows)
    for (i, j), v in entries.items():
        rows[i][j] = v
    body = "values(" + ", \\\n".join('"' + ", ".join(f"{x:.10f}" for x in r) + '"' for r in rows)
    path = tmp_path / f"kit_{corner}.lib"
    path.write_text(text[:v0] + body + text[v1:])
    return str(path)


@pytest.mark.parametrize("corner", CORNERS)
def test_written_liberty_just_past_the_tolerance(corner, runs, tmp_path):
    """Through a Liberty file: the first point just above the tolerance and the second just
    below both fail, each by name; both just inside passes."""
    rows = rows_of(runs, corner, OWN[corner])
    rel = anchor.ANCHOR[corner]["rel"]
    assert len(rows) >= 2
    for frac, n_bad in ((1.01, 2), (0.99, 0)):
        lib = _cut_liberty(corner, {(rows[0]["i"], rows[0]["j"]): rows[0]["sim"] * (1 + frac * rel),
                                    (rows[1]["i"], rows[1]["j"]): rows[1]["sim"] * (1 - frac * rel)},
                           tmp_path)
        errs = anchor.check(corner, liberty=lib)
        assert len(errs) == n_bad, (frac, errs)
        for r, e in zip(rows[:n_bad], errs):
            assert f"[{r['i']}][{r['j']}]" in e


# ------------------------------------------------------------------ the netlist is simulated
def _kit_cell_text():
    return anchor.subckt_text(anchor.kit_netlist())


def test_a_narrowed_nfet_fails(tmp_path):
    """nfet W 0.65 -> 0.42 um in a copy of the kit's inv_1 (in tmp_path): fall slows, the anchor fails."""
    text = _kit_cell_text()
    assert len(re.findall(r"sky130_fd_pr__nfet_01v8 w=650000u", text)) == 1
    net = tmp_path / "inv_1_nfet_narrow.spice"
    net.write_text(text.replace("sky130_fd_pr__nfet_01v8 w=650000u", "sky130_fd_pr__nfet_01v8 w=420000u"))
    errs = anchor.check("tt_025C_1v80", netlist=str(net))
    assert len(errs) == len(anchor.ANCHOR["tt_025C_1v80"]["points"]), errs


# ------------------------------------------------------------------ clear errors, never a pass
def test_wrong_kit_name_fails_clearly(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(common.SetupError, match="no kit named 'nokit'"):
        anchor.check("tt_025C_1v80")


def test_wrong_kit_name_cli():
    p = run([sys.executable, "-m", "bench.anchor", "tt_025C_1v80"], env={"PDK": "nokit"})
    assert p.returncode == 2, p.stdout
    assert "nokit" in p.stdout and "Traceback" not in p.stdout


def test_missing_kit_files_fail_clearly(tmp_path, monkeypatch):
    """A kit folder without the hd Liberty, then with it but without the hd SPICE netlist."""
    real_lib = anchor.kit_liberty("tt_025C_1v80")          # the real kit's, read before PDK_ROOT moves
    kit = tmp_path / "sky130A"
    kit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(common.SetupError, match=r"kit file missing: .*sky130_fd_sc_hd__tt_025C_1v80\.lib"):
        anchor.check("tt_025C_1v80")
    lib_dir = kit / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib_dir.mkdir(parents=True)
    (lib_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib").symlink_to(real_lib)
    with pytest.raises(common.SetupError, match=r"kit file missing: .*sky130_fd_sc_hd\.spice"):
        anchor.check("tt_025C_1v80")


def test_missing_kit_cli(tmp_path):
    (tmp_path / "sky130A").mkdir()
    p = run([sys.executable, "-m", "bench.anchor", "ff_n40C_1v95"], env={"PDK_ROOT": str(tmp_path)})
    assert p.returncode == 2, p.stdout
    assert "kit file missing" in p.stdout and "sky130_fd_sc_hd__ff_n40C_1v95.lib" in p.stdout
    assert "Traceback" not in p.stdout


def test_liberty_at_other_thresholds_fails(tmp_path):
    src = anchor.kit_liberty("tt_025C_1v80")
    text = liberty_read._one_cell(open(src).read(), anchor.KIT_CELL, src)
    bad, n = re.subn(r"(output_threshold_pct_fall\s*:\s*)[0-9.]+", r"\g<1>40.0", text)
    assert n == 1
    p = tmp_path / "thresholds.lib"
    p.write_text(bad)
    with pytest.raises(common.SetupError, match="output_threshold_pct_fall"):
        anchor.check("tt_025C_1v80", liberty=str(p))


def test_ngspice_error_fails(tmp_path):
    """An instance of a subcircuit nobody defines: ngspice stops; the anchor says so."""
    text = _kit_cell_text().replace(".ends", "X9 A Y undefined_subckt\n.ends")
    net = tmp_path / "inv_1_unknown_subckt.spice"
    net.write_text(text)
    with pytest.raises(common.SetupError, match="unknown subckt"):
        anchor.check("tt_025C_1v80", netlist=str(net))
    p = run([sys.executable, "-m", "bench.anchor", "tt_025C_1v80", "--netlist", str(net)])
    assert p.returncode == 2 and "unknown subckt" in p.stdout and "Traceback" not in p.stdout


def test_failed_measurement_fails(tmp_path):
    """The nfet's drain moved off Y: Y never falls, the .meas fails, the anchor fails."""
    text = _kit_cell_text()
    damaged, n = re.subn(r"^(X\d+ VGND A )Y( VNB sky130_fd_pr__nfet_01v8)", r"\1nodrain\2", text, flags=re.M)
    assert n == 1
    net = tmp_path / "inv_1_no_pulldown.spice"
    net.write_text(damaged)
    with pytest.raises(common.SetupError, match="dfall1.*failed"):
        anchor.check("tt_025C_1v80", netlist=str(net))


def test_cli_exit_codes():
    ok = run([sys.executable, "-m", "bench.anchor", "ff_n40C_1v95"])
    assert ok.returncode == 0, ok.stdout
    assert "2 ok, 0 failed" in ok.stdout
    bad = run([sys.executable, "-m", "bench.anchor", "ff_n40C_1v95", "--section", "tt"])
    assert bad.returncode == 1, bad.stdout
    assert "FAIL" in bad.stdout and "0 ok, 2 failed" in bad.stdout
