"""proof.switch_drain: a copy of div23_1 with the pMOS switch's drain contact removed fails
divide-by-3.

The copy is made here (tests/damage.py: the layout source copied with the line that draws the
drain contact taken out), extracted as the build extracts the cell (python3 -m ondivra.extract
--gds --run-dir) and run on the proof bench (ondivra/proof/measure.py: clock through 2 x
ondivra__inv_1, Q into 4 x ondivra__inv_1) at tt and ss, 1 GHz, in both modes.  It must fail
divide-by-3 with MC low (it divides by 2 instead) and still divide by 2 with MC high: the bench
sees the switch, and nothing else of the cell was lost.  The intact cell through the same
judgement fails it (it still divides by 3), and the copy fails LVS too."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damage  # noqa: E402
from conftest import REPO  # noqa: E402
from test_lvs import run_fail  # noqa: E402

from ondivra import common  # noqa: E402
from ondivra.characterize import netlist_path  # noqa: E402
from ondivra.proof import bench, cellinfo, corners, judge, measure  # noqa: E402

DIV = damage.DIV23
FREQ_HZ = 1e9
PROCESSES = ("tt", "ss")


def switch_failures(netlist, rundir, processes=PROCESSES):
    """Why `netlist` is not a div23_1 that lost its switch: MC low must NOT divide by 3 (and
    divides by 2 instead), MC high must divide by 2, at every corner of `processes`.  Returns
    (failures, records)."""
    jobs = [(c, m) for c in corners.by_process(processes) for m in cellinfo.modes(DIV)]

    def one(j):
        c, m = j
        rec, w = measure.run(DIV, netlist, c, FREQ_HZ, m,
                             os.path.join(rundir, f"{c['name']}_{m['name']}"))
        if m["mc"] == 0:
            rec["divides_by_2"] = judge.divides(w["t"], w["q"], c["voltage"], 1 / FREQ_HZ, 2,
                                                measure.edge(1 / FREQ_HZ, bench.WARMUP_CYCLES))
        return rec

    recs = bench.run_all(one, jobs)
    fails = []
    for r in recs:
        if r["mc"] == 0 and r["divides"]["ok"]:
            fails.append(f"{r['corner']}: still divides by {r['ratio']} with MC low")
        if r["mc"] == 0 and not r["divides_by_2"]["ok"]:
            fails.append(f"{r['corner']}: does not divide by 2 with MC low either")
        if r["mc"] == 1 and not r["divides"]["ok"]:
            fails.append(f"{r['corner']}: does not divide by {r['ratio']} with MC high")
    return fails, recs


@pytest.fixture(scope="module")
def damaged_cell(tmp_path_factory):
    """(GDS, extracted R+C netlist) of the copy without the switch's drain contact."""
    d = tmp_path_factory.mktemp("switch_drain")
    gds = damage.div23_switch_drain_open_gds(d)
    p = subprocess.run([sys.executable, "-m", "ondivra.extract", DIV, "--gds", gds,
                        "--run-dir", str(d / "rc")], cwd=REPO, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    assert p.returncode == 0, p.stdout
    return gds, str(d / "rc" / f"{DIV}.rc.spice")


def test_the_copy_differs_from_the_source_by_the_drain_contact_only():
    src = open(os.path.join(REPO, "cells", DIV, "layout.py")).read()
    copy = damage.patched_source(src, damage.SWITCH_DRAIN_LINE, "")
    assert len(src.splitlines()) - len(copy.splitlines()) == 0     # the line's text, not its \n
    assert [a for a, b in zip(src.splitlines(), copy.splitlines()) if a != b] == \
        [ln for ln in src.splitlines() if "# drain: B1" in ln]


def test_switch_drain_removed_fails_divide_by_3(damaged_cell, tmp_path):
    fails, recs = switch_failures(damaged_cell[1], str(tmp_path))
    assert fails == [], fails
    got = {(r["corner"], r["mc"]): r["divides"]["ok"] for r in recs}
    assert got == {(c, mc): mc == 1 for c in ("tt_025C_1v80", "ss_100C_1v60") for mc in (1, 0)}


def test_intact_cell_is_not_taken_for_the_damaged_one(tmp_path):
    real = common.need_file(netlist_path(DIV), f"extracted netlist of {DIV} (make all)")
    fails, _ = switch_failures(real, str(tmp_path), processes=("tt",))
    assert fails == ["tt_025C_1v80: still divides by 3 with MC low",
                     "tt_025C_1v80: does not divide by 2 with MC low either"]


def test_netlist_switch_drain_open_is_seen_too(tmp_path):
    """The same fault made on the extracted netlist (the switch's B1 terminal opened)."""
    real = common.need_file(netlist_path(DIV), f"extracted netlist of {DIV} (make all)")
    bad = tmp_path / "open.spice"
    bad.write_text(damage.open_switch_drain(real))
    assert bad.read_text().count(damage.OPEN_NODE) == 1
    fails, _ = switch_failures(str(bad), str(tmp_path / "runs"), processes=("tt",))
    assert fails == []


def test_switch_drain_removed_fails_lvs(damaged_cell, tmp_path):
    run_fail(DIV, damaged_cell[0], tmp_path)
