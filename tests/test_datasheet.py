"""The committed one-page reports (cells/<cell>/report.md) agree with the regenerated ones
(build/reports/<cell>.md): same text, every number within the Liberty gate (1 %, or the
absolute floor for tiny values)."""
import os
import re

import pytest
import yaml

from conftest import REPO

CELLS = ["ondivra__inv_1", "ondivra__tap_1", "ondivra__fill_1"]
NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
SPEC = yaml.safe_load(open(os.path.join(REPO, "docs", "signoff.yaml")))
REL = SPEC["gates"]["liberty_regenerated"]["rel"]
ABS = 1e-6      # numbers below this are noise (leakage of a cell with no device)


def compare(committed, regenerated):
    """Return a list of differences; empty when the two reports agree."""
    diffs = []
    a_lines, b_lines = committed.splitlines(), regenerated.splitlines()
    if len(a_lines) != len(b_lines):
        return [f"line count {len(a_lines)} != {len(b_lines)}"]
    for n, (a, b) in enumerate(zip(a_lines, b_lines), 1):
        if NUM.sub("#", a) != NUM.sub("#", b):
            diffs.append(f"line {n}: text differs:\n  {a}\n  {b}")
            continue
        for x, y in zip(NUM.findall(a), NUM.findall(b)):
            fx, fy = float(x), float(y)
            if abs(fx - fy) > max(ABS, REL * max(abs(fx), abs(fy))):
                diffs.append(f"line {n}: {x} != {y}")
    return diffs


@pytest.mark.parametrize("cell", CELLS)
def test_committed_report_matches_regenerated(cell):
    committed = open(os.path.join(REPO, "cells", cell, "report.md")).read()
    regenerated = open(os.path.join(REPO, "build", "reports", f"{cell}.md")).read()
    assert compare(committed, regenerated) == []


def _damage(text, factor):
    """Scale the first delay figure of the timing table by factor."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("| tt_025C_1v80 | 0.05313 | 0.01 |"):
            cells = ln.split("|")
            cells[4] = f" {float(cells[4]) * factor:.6g} "
            lines[i] = "|".join(cells)
            return "\n".join(lines)
    raise AssertionError("timing row not found")


@pytest.mark.parametrize("factor", [1.012, 0.988])
def test_damaged_report_figure_is_caught(factor):
    regenerated = open(os.path.join(REPO, "build", "reports", "ondivra__inv_1.md")).read()
    assert compare(_damage(regenerated, factor), regenerated) != []


@pytest.mark.parametrize("factor", [1.008, 0.992])
def test_figure_inside_the_gate_passes(factor):
    regenerated = open(os.path.join(REPO, "build", "reports", "ondivra__inv_1.md")).read()
    assert compare(_damage(regenerated, factor), regenerated) == []


def test_changed_text_is_caught():
    regenerated = open(os.path.join(REPO, "build", "reports", "ondivra__inv_1.md")).read()
    assert compare(regenerated.replace("negative_unate", "positive_unate"), regenerated) != []
