"""CI order (docs/deliverables.yaml ci.order): `make test`, the README's test command that .ci/run
calls, builds and tests the central cells' steps (common.CENTRAL_CELLS: layout, netlist, DRC,
boundary, LVS, extraction, proofs) before everything else, in a make of their own.

Read from the dry run `make -B -n test` (-B: every target out of date, so the plan does not
depend on what build/ holds): the commands before the first pytest (phase 1, `make central`)
must hold every central step and, of the other cells, only what those steps need (their
layout, extraction and characterization, the Liberty and the Verilog the proofs read); the
first pytest runs the tests of the central steps only; then `make all` (phase 2: every other
cell's checks, the arrays, the XOR, the LEF, the reports, the routed blocks) and a last pytest
over tests/ without the first run's tests.  Damaged copies of the Makefile (order swapped, one
pytest for all, central steps missing from phase 1) must fail."""
import os
import re
import shlex
import subprocess
import sys

import pytest

from ondivra import common

MAKEFILE = os.path.join(common.REPO, "Makefile")
CENTRAL = common.CENTRAL_CELLS
# what the central steps may need of another cell, per command kind
PREREQ_KINDS = {"layout", "extract", "characterize"}
PREREQ_VIEWS = {"liberty", "verilog"}
# the steps every central cell has in phase 1 whatever its kind
CENTRAL_STEPS = {"layout", "netlist", "drc", "boundary", "lvs", "extract"}
PER_CELL = {"netlist", "drc", "boundary", "lvs", "extract", "funcsim", "characterize", "proof",
            "datasheet"}
# a cell's steps (its report, which reads the library views, comes with the others)
STEP_KINDS = {"layout", "netlist", "drc", "boundary", "lvs", "extract", "funcsim",
              "proof"}


def clean_env():
    """The environment without an outer make's flags (pytest may run under `make test`)."""
    return {k: v for k, v in os.environ.items()
            if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def dry_run(makefile=MAKEFILE):
    p = subprocess.run(["make", "-f", makefile, "-B", "-n", "test"], cwd=common.REPO,
                       env=clean_env(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert p.returncode == 0, p.stdout[-3000:]
    return p.stdout


def classify(cmd):
    """(kind, cell or None) of one command line of the build."""
    if re.search(r"\s-m pytest\b", cmd):
        return "pytest", None
    m = re.match(r"\S*python\S*\s+cells/(\w+)/layout\.py\s+\S+$", cmd)
    if m:
        return "layout", m.group(1)
    m = re.match(r"\S*python\S*\s+-m\s+ondivra\.(\w+)(?:\.\w+)?(?:\s+(\S+))?", cmd)
    if m:
        kind, arg = m.group(1), m.group(2)
        if kind in PER_CELL:
            return kind, arg
        return kind, None
    return "other", None


def phases(out):
    """(phase 1 commands, first pytest, phase 2 commands, last pytest, commands after it)."""
    cmds = [ln.strip() for ln in out.splitlines()
            if ln.strip() and not re.match(r"make(\[\d+\])?[: ]|\S*/make\s", ln.strip())]
    tests = [i for i, c in enumerate(cmds) if classify(c)[0] == "pytest"]
    if len(tests) != 2:
        return None, tests
    a, b = tests
    return (cmds[:a], cmds[a], cmds[a + 1:b], cmds[b], cmds[b + 1:]), tests


def pytest_args(cmd):
    args = shlex.split(cmd)
    return args[args.index("pytest") + 1:]


def order_faults(out):
    """Every way the dry run of `make test` breaks the CI order (a list of str)."""
    ph, tests = phases(out)
    if ph is None:
        return [f"`make test` runs pytest {len(tests)} times, not twice (central tests first, "
                "then the rest)"]
    one, first, two, last, after = ph
    bad = []
    if after:
        bad.append(f"commands after the last pytest: {after[:3]}")
    kinds1 = [classify(c) for c in one]
    kinds2 = [classify(c) for c in two]
    # phase 1: every central step, and of the rest only the central steps' prerequisites
    for c in CENTRAL:
        have = {k for k, cell in kinds1 if cell == c}
        if CENTRAL_STEPS - have:
            bad.append(f"{c}: steps {sorted(CENTRAL_STEPS - have)} not in the central phase")
        if c in common.SEQUENTIAL_CELLS and "proof" not in have:
            bad.append(f"{c}: no proof in the central phase")
        later = [cmd for cmd, (k, cell) in zip(two, kinds2)
                 if cell == c and k in STEP_KINDS and cmd not in one]
        if later:
            bad.append(f"{c}: steps only after the central phase: {later[:3]}")
    for cmd, (k, cell) in zip(one, kinds1):
        if cell in CENTRAL:
            continue
        if (cell is not None and k in PREREQ_KINDS) or (cell is None and k in PREREQ_VIEWS):
            continue
        bad.append(f"in the central phase, before the central tests: {cmd}")
    # phase 2 is everything else: the other cells' checks and the routed blocks among them
    if not any(k == "block" for k, _ in kinds2):
        bad.append("no routed block after the central phase")
    for c in [c for c in common.CELLS if c not in CENTRAL]:
        if not any(cell == c and k == "drc" for k, cell in kinds2):
            bad.append(f"{c}: no DRC after the central phase")
    # the first pytest runs the central tests only; the last one the rest of tests/
    a1 = [x for x in pytest_args(first) if not x.startswith("-") and not x.isdigit()]
    if not a1 or "tests" in a1 or any(
            not (any(c in x for c in CENTRAL) or re.fullmatch(r"tests/test_\w+\.py", x))
            for x in a1):
        bad.append(f"the first pytest does not run the central cells' tests only: {a1}")
    a2 = pytest_args(last)
    if "tests" not in a2:
        bad.append(f"the last pytest does not run tests/: {a2}")
    desel = {x.split("=", 1)[1] for x in a2 if x.startswith("--deselect=")}
    if set(a1) != desel:
        bad.append(f"the last pytest deselects {sorted(desel)}, not the first run's tests")
    return bad


# ------------------------------------------------------------------ the Makefile as it is
def test_make_test_runs_the_central_cells_first():
    out = dry_run()
    assert order_faults(out) == [], out[:4000]


def test_central_tests_exist():
    """Each test the first pytest names is collected (a renamed test would drop silently)."""
    ph, _ = phases(dry_run())
    args = [x for x in pytest_args(ph[1]) if not x.startswith("-") and not x.isdigit()]
    assert args
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:xdist",
                        *args], cwd=common.REPO, env=clean_env(), stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout[-3000:]
    ids = [ln for ln in p.stdout.splitlines() if "::" in ln]
    for a in args:
        assert any(i == a or i.startswith(a.rstrip("/") + "::") for i in ids), (a, p.stdout[-2000:])
    for c in CENTRAL:
        assert any(c in i for i in ids), c


def test_cell_lists_are_commons():
    """make takes its cell lists from ondivra/common.py: the central cells come first."""
    assert common.CELLS[:len(CENTRAL)] == CENTRAL
    assert set(common.SEQUENTIAL_CELLS) <= set(common.CELLS)


# ------------------------------------------------------------------ damaged Makefiles
def damaged(tmp_path, old, new):
    text = open(MAKEFILE).read()
    assert text.count(old) == 1, old
    p = tmp_path / "Makefile"
    p.write_text(text.replace(old, new))
    return str(p)


SWAP = ("\t$(MAKE) -f $(SELF) central\n"
        "\t$(PYTHON) -m pytest -ra -n $(JOBS) $(foreach t,$(CENTRAL_TESTS),'$(t)')\n"
        "\t$(MAKE) -f $(SELF) all\n")


@pytest.mark.parametrize("old,new,what", [
    # the two makes swapped: everything else is built before the central tests
    (SWAP, SWAP.replace("central\n", "@@\n").replace(" all\n", " central\n").replace("@@", "all"),
     "in the central phase"),
    # the old recipe: build all, then one pytest
    (SWAP + "\t$(PYTHON) -m pytest -ra -n $(JOBS) $(foreach t,$(CENTRAL_TESTS),'--deselect=$(t)') tests\n",
     "\t$(MAKE) -f $(SELF) all\n\t$(PYTHON) -m pytest -ra -n $(JOBS) tests\n", "not twice"),
    # the central make without the proofs and the extraction
    ("central: $(foreach c,$(CENTRAL),$(call step_oks,$(c)))",
     "central: $(foreach c,$(CENTRAL),$(B)/$(c)/drc/drc.ok $(B)/$(c)/boundary/boundary.ok "
     "$(B)/$(c)/lvs/lvs.ok)", "no proof in the central phase"),
    # the first pytest runs every test
    ("\t$(PYTHON) -m pytest -ra -n $(JOBS) $(foreach t,$(CENTRAL_TESTS),'$(t)')\n",
     "\t$(PYTHON) -m pytest -ra -n $(JOBS) tests\n", "central cells' tests only"),
    # a routed block made part of the central phase
    ("central: $(foreach c,$(CENTRAL),$(call step_oks,$(c)))",
     "central: $(foreach c,$(CENTRAL),$(call step_oks,$(c))) $(B)/block/signoff.ok",
     "ondivra.block"),
])
def test_damaged_order_fails(tmp_path, old, new, what):
    faults = order_faults(dry_run(damaged(tmp_path, old, new)))
    assert any(what in f for f in faults), faults


def test_classify():
    assert classify("python3 cells/ondivra__tff_1/layout.py build/x.gds") == ("layout", "ondivra__tff_1")
    assert classify("python3 cells/ondivra__div23_1/layout.py b/x.gds") == \
        ("layout", "ondivra__div23_1")
    assert classify("python3 -m ondivra.proof ondivra__tff_1 waves") == ("proof", "ondivra__tff_1")
    assert classify("python3 -m ondivra.liberty tt_025C_1v80 build/lib/x.lib") == ("liberty", None)
    assert classify("python3 -m ondivra.block --block mixed") == ("block", None)
    assert classify("python3 -m pytest -ra -n 3 tests") == ("pytest", None)
    assert classify("cp a b") == ("other", None)
