"""A wrong kit name or a missing PDK_ROOT stops the build with a clear message."""
import sys

import pytest

from conftest import run

CASES = [
    ({"PDK": "nokit"}, "nokit"),
    ({"PDK_ROOT": None}, "PDK_ROOT is not set"),
    ({"PDK_ROOT": "/nonexistent/pdkroot"}, "/nonexistent/pdkroot/sky130A"),
]


@pytest.mark.parametrize("env,needle", CASES, ids=["nokit", "no-PDK_ROOT", "missing-kit-folder"])
def test_make_stops_with_clear_message(env, needle):
    # -n: if the check did not stop make, it would print the whole build plan and exit 0
    p = run(["make", "-n", "all"], env=env)
    assert p.returncode != 0, p.stdout[-2000:]
    assert needle in p.stdout
    assert "error" in p.stdout.lower()
    assert len(p.stdout.splitlines()) <= 3, "make must stop before building anything:\n" + p.stdout


@pytest.mark.parametrize("env,needle", CASES, ids=["nokit", "no-PDK_ROOT", "missing-kit-folder"])
@pytest.mark.parametrize("module", [
    ["ondivra.env"],
    ["ondivra.characterize", "ondivra__inv_1", "tt_025C_1v80"],
    ["ondivra.drc", "ondivra__inv_1"],
    ["ondivra.lvs", "ondivra__inv_1"],
])
def test_module_stops_with_clear_message(env, needle, module):
    p = run([sys.executable, "-m"] + module, env=env)
    assert p.returncode == 2, p.stdout[-2000:]
    assert needle in p.stdout
    assert "Traceback" not in p.stdout


def test_good_kit_passes_the_check():
    p = run([sys.executable, "-m", "ondivra.env"])
    assert p.returncode == 0, p.stdout
    assert "sky130A" in p.stdout


def test_missing_tool_is_named(tmp_path):
    # PATH without the EDA tools: the check names the first missing one
    p = run([sys.executable, "-m", "ondivra.env"], env={"PATH": "/usr/bin:/bin"})
    assert p.returncode == 2
    assert "not found on PATH" in p.stdout
