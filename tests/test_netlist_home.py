"""The schematic netlist step does not depend on the user's HOME: several at once under a HOME
with no .xschem yet (as make -j runs them on a fresh machine, or in a CI job with an empty
HOME) every run writes its netlist, whichever xschem starts first, and the HOME is left as it
was (ondivra/netlist.py gives each xschem run a HOME of its own).

The fresh-HOME case (tests/fixtures/cases/c-xschem-fresh-home.yaml): TRIALS trials, each a new
empty HOME and a new build folder, each `make -j` of every cell's schematic netlist (the
project's own step and command line).  And the cause itself, made certain: xschem under a HOME
where ~/.xschem cannot be made fails at start-up; the project's step under that HOME passes."""
import os
import subprocess

import pytest

from conftest import REPO, run
from ondivra import common, netlist

TRIALS = 20
NO_OUTER_MAKE = {"MAKEFLAGS": None, "MFLAGS": None, "MAKELEVEL": None, "MAKEOVERRIDES": None}


def netlist_targets(build):
    return [os.path.join(build, c, "netlist", f"{c}.spice") for c in common.CELLS]


def test_parallel_netlist_steps_under_fresh_homes(tmp_path):
    for k in range(TRIALS):
        home, build = tmp_path / f"home{k}", tmp_path / f"build{k}"
        home.mkdir()
        targets = netlist_targets(str(build))
        p = run(["make", "-j", str(len(targets)), f"B={build}"] + targets,
                env=dict(NO_OUTER_MAKE, HOME=str(home), ONDIVRA_BUILD=str(build)))
        assert p.returncode == 0, f"trial {k}:\n{p.stdout[-2000:]}"
        for t, c in zip(targets, common.CELLS):
            assert netlist.parse_subckt(t, c) is not None, f"trial {k}: {t}"
        assert list(home.iterdir()) == [], f"trial {k}: the step wrote into HOME"


def test_the_step_passes_where_xschem_alone_cannot_make_its_folder(tmp_path):
    """HOME a plain file: ~/.xschem cannot be made.  xschem run there (the project's command
    line, the kit's xschemrc) fails at start-up and writes no netlist; the project's step, with
    its own HOME, writes it."""
    home = tmp_path / "not_a_folder"
    home.write_text("")
    cell = "ondivra__tff_1"
    sch = os.path.join(REPO, "cells", cell, f"{cell}.sch")
    bare = tmp_path / "bare"
    bare.mkdir()
    rc = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.tech",
                      "xschem", "xschemrc")
    p = subprocess.run([common.tool("xschem"), "-r", "-n", "-s", "-q", "-x", "--rcfile", rc,
                        "--tcl", netlist.XSCHEM_TCL, "-o", str(bare), "--netlist_filename",
                        "x.spice", sch], cwd=bare, env=dict(os.environ, HOME=str(home)),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       stdin=subprocess.DEVNULL)
    assert "failure creating" in p.stdout and not (bare / "x.spice").exists()
    build = tmp_path / "build"
    q = run(["python3", "-m", "ondivra.netlist", cell],
            env={"HOME": str(home), "ONDIVRA_BUILD": str(build)})
    assert q.returncode == 0, q.stdout
    assert netlist.parse_subckt(str(build / cell / "netlist" / f"{cell}.spice"), cell)
    assert home.read_text() == ""


@pytest.mark.parametrize("cell", common.CELLS)
def test_each_run_has_a_home_of_its_own(cell, tmp_path):
    out = netlist.xschem_netlist(os.path.join(REPO, "cells", cell, f"{cell}.sch"), cell,
                                 str(tmp_path / "run"))
    assert os.path.isdir(tmp_path / "run" / "home" / ".xschem")
    assert netlist.parse_subckt(out, cell) is not None
