"""The committed one-page reports (cells/<cell>/report.md) agree with the regenerated ones
(build/reports/<cell>.md): same text, every number within the Liberty gate (1 %, or the
absolute floor for tiny values)."""
import os
import re

import pytest
import yaml

from conftest import REPO
from ondivra import common, datasheet

CELLS = common.CELLS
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


# ------------------------------------------------------------------ sequential cells' page
SEQ = common.SEQUENTIAL_CELLS


def test_kit_dff_areas_from_their_lef():
    """hd dfxtp_1 7.36 x 2.72 = 20.02 um2, hs dfxtp_1 8.16 x 3.33 = 27.17 um2 (LEF SIZE)."""
    got = {n: (w, h) for n, _, w, h in datasheet.kit_dff_areas()}
    assert got == {"sky130_fd_sc_hd__dfxtp_1": (7.36, 2.72), "sky130_fd_sc_hs__dfxtp_1": (8.16, 3.33)}
    assert round(7.36 * 2.72, 2) == 20.02 and round(8.16 * 3.33, 2) == 27.17


def test_kit_dff_missing_from_the_lef_is_a_clear_error(tmp_path, monkeypatch):
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO other\n  SIZE 1.000 BY 2.720 ;\nEND other\n")
    monkeypatch.setattr(datasheet, "kit_lef_path", lambda where, parts: str(lef))
    with pytest.raises(common.SetupError, match="no MACRO sky130_fd_sc_hd__dfxtp_1"):
        datasheet.kit_dff_areas()


def sch_transistors(cell):
    """Independent count: the nfet/pfet symbols placed in the xschem schematic."""
    text = open(os.path.join(REPO, "cells", cell, f"{cell}.sch")).read()
    return len(re.findall(r"^C \{sky130_fd_pr/[np]fet_\w+\.sym\}", text, re.M))


@pytest.mark.parametrize("cell", SEQ)
def test_transistor_count_from_the_schematic_netlist(cell):
    n = datasheet.transistor_count(cell)
    assert n == sch_transistors(cell) > 0


def test_transistor_count_of_a_damaged_netlist(tmp_path):
    cell = SEQ[0]
    src = os.path.join(common.BUILD, cell, "netlist", f"{cell}.spice")
    lines = open(src).read().splitlines()
    i = next(k for k, ln in enumerate(lines) if "sky130_fd_pr__" in ln)
    (tmp_path / "a.spice").write_text("\n".join(lines[:i] + lines[i + 1:]) + "\n")
    (tmp_path / "b.spice").write_text("\n".join(
        lines[:i] + [lines[i].replace(" m=1", " m=2")] + lines[i + 1:]) + "\n")
    n = sch_transistors(cell)
    assert datasheet.transistor_count(cell, str(tmp_path / "a.spice")) == n - 1
    assert datasheet.transistor_count(cell, str(tmp_path / "b.spice")) == n + 1


def test_proof_section_missing_package_fails_clearly(monkeypatch):
    import sys
    import ondivra.proof
    monkeypatch.setitem(sys.modules, "ondivra.proof.report", None)
    monkeypatch.delattr(ondivra.proof, "report", raising=False)   # imported by another test
    with pytest.raises(common.SetupError, match="proof package"):
        datasheet.proof_section(SEQ[0])


@pytest.mark.parametrize("cell", SEQ)
def test_sequential_page_regenerated(cell):
    """The page of a sequential cell: area = sites x 0.48 x 3.33, the transistor count, both
    kit flip-flops, the nodes with their devices, the checks and the proof section."""
    text = open(os.path.join(REPO, "build", "reports", f"{cell}.md")).read()
    import yaml as _y
    facts = _y.safe_load(open(os.path.join(REPO, "cells", cell, "cell.yaml")))
    assert f"area {facts['sites'] * 0.48 * 3.33:.4f} um2; {sch_transistors(cell)} transistors" in text
    assert "sky130_fd_sc_hd__dfxtp_1 7.36 x 2.72 = 20.02 um2" in text
    assert "sky130_fd_sc_hs__dfxtp_1 8.16 x 3.33 = 27.17 um2" in text
    for node in facts["nodes"]:
        assert re.search(rf"^\| {node} \|", text, re.M), node
    for h in ("## Behaviour", "## Power-up", "## Nodes", "## Checks", "## Proofs"):
        assert h in text
    assert "Magic drc(full), between two tap cells | 0 errors" in text
    assert "Circuits match uniquely." in text and "Magic R+C extraction" in text



@pytest.mark.parametrize("d", [1, -1])
def test_sequential_page_refuses_a_size_that_is_not_the_sites(d):
    import yaml as _y
    cell = SEQ[0]
    facts = _y.safe_load(open(os.path.join(REPO, "cells", cell, "cell.yaml")))
    w, _ = datasheet.lef_size(cell, os.path.join(common.BUILD, "lib", "ondivra.lef"))
    facts["sites"] = round(w / 0.48) + d
    with pytest.raises(common.SetupError, match=f"is not {facts['sites']} sites"):
        datasheet.sequential_page(cell, facts, os.path.join(common.BUILD, "lib", "ondivra.lef"))
