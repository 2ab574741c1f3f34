"""UNMET.md is the one list of what is not done: every id of the deliverables list
(../shared/spec/deliverables.yaml where it exists, else its byte-equal copy
docs/deliverables.yaml) is either proven by the
tests that docs/proofs.yaml names, or a row of UNMET.md, never both.  An id of views_per_cell
or signoff_per_cell is proven only for the cells proofs.yaml names; while a cell in lib/ (a
MACRO of lib/ondivra.lef) lacks it, UNMET.md lists the id with exactly the cells that lack it.
Each kind of mismatch has a damaged copy here that must fail."""
import ast
import os
import re

import pytest
import yaml

from conftest import REPO, shared_spec

PER_CELL = ("views_per_cell", "signoff_per_cell")


def deliverables_path():
    """../shared/spec/deliverables.yaml; outside CI, where that is absent, its copy
    docs/deliverables.yaml (under CI a missing shared spec fails: conftest.shared_spec)."""
    return shared_spec("deliverables.yaml") or os.path.join(REPO, "docs", "deliverables.yaml")


def deliverable_ids(spec):
    """{id: group} for every entry of the deliverables list that has an id (group: the list it
    is in)."""
    out = {}

    def walk(node, group):
        if isinstance(node, dict):
            if "id" in node:
                out[node["id"]] = group
            for k, v in node.items():
                walk(v, k)
        elif isinstance(node, list):
            for v in node:
                walk(v, group)
    walk(spec, None)
    return out


def lib_cells(lef_text):
    return sorted(re.findall(r"^MACRO (\S+)", lef_text, re.M))


def unmet_rows(text):
    """{id: the rest of its row} of the table of deliverable ids in UNMET.md."""
    sec = text.split("## Deliverables not yet built and proven", 1)
    if len(sec) != 2:
        return None
    body = sec[1].split("\n## ", 1)[0]
    return {m.group(1): m.group(2) for m in re.finditer(r"^\|\s*`([\w.]+)`\s*\|(.*)$", body, re.M)}


def lacking_in_row(row):
    """The cells a per-cell row says lack the id ('lacking: a, b')."""
    m = re.search(r"lacking:\s*([^|]*)", row)
    return sorted(re.findall(r"ondivra__\w+", m.group(1))) if m else []


def names_a_test(spec, repo=REPO):
    """Whether tests/<file>.py::<function> names a test function defined in that file."""
    m = re.fullmatch(r"(tests/test_\w+\.py)::(test_\w+)", spec)
    if not m:
        return False
    path = os.path.join(repo, m.group(1))
    if not os.path.exists(path):
        return False
    tree = ast.parse(open(path).read())
    return any(isinstance(n, ast.FunctionDef) and n.name == m.group(2) for n in tree.body)


def mismatches(ids, proofs, rows, cells, repo=REPO):
    """Every way the deliverables list, docs/proofs.yaml and UNMET.md disagree (a list of str)."""
    bad = []
    if rows is None:
        return ["UNMET.md has no section '## Deliverables not yet built and proven'"]
    for i in sorted(set(proofs) - set(ids)):
        bad.append(f"proofs.yaml names {i}, which is not an id of the deliverables list")
    for i in sorted(set(rows) - set(ids)):
        bad.append(f"UNMET.md lists {i}, which is not an id of the deliverables list")
    for i, group in sorted(ids.items()):
        p = proofs.get(i)
        if p is not None:
            tests = p.get("tests") or []
            if not tests:
                bad.append(f"{i}: proofs.yaml names no test")
            for t in tests:
                if not names_a_test(t, repo):
                    bad.append(f"{i}: mapped test {t} does not exist")
        if group in PER_CELL:
            proven = set((p or {}).get("cells") or [])
            if p is not None and not proven:
                bad.append(f"{i}: a per-cell id mapped without its cells")
            lacking = sorted(set(cells) - proven)
            if lacking:
                if i not in rows:
                    bad.append(f"{i}: lacking for {lacking}, and not in UNMET.md")
                elif lacking_in_row(rows[i]) != lacking:
                    bad.append(f"{i}: UNMET.md says lacking {lacking_in_row(rows[i])}, "
                               f"the cells without it are {lacking}")
            elif i in rows:
                bad.append(f"{i}: UNMET.md lists it, and it is proven for every cell in lib/")
            continue
        if p is None and i not in rows:
            bad.append(f"{i}: neither proven in proofs.yaml nor listed in UNMET.md")
        if p is not None and i in rows:
            bad.append(f"{i}: proven in proofs.yaml and listed in UNMET.md")
    return bad


@pytest.fixture(scope="module")
def inputs():
    ids = deliverable_ids(yaml.safe_load(open(deliverables_path())))
    proofs = yaml.safe_load(open(os.path.join(REPO, "docs", "proofs.yaml")))
    rows = unmet_rows(open(os.path.join(REPO, "UNMET.md")).read())
    cells = lib_cells(open(os.path.join(REPO, "lib", "ondivra.lef")).read())
    return ids, proofs, rows, cells


def test_deliverables_proofs_and_unmet_agree(inputs):
    ids, proofs, rows, cells = inputs
    assert len(ids) > 40 and cells
    assert mismatches(ids, proofs, rows, cells) == []


def test_an_id_in_neither_fails(inputs):
    ids, proofs, rows, cells = inputs
    gone = next(i for i in rows if ids[i] not in PER_CELL)
    bad = mismatches(ids, proofs, {k: v for k, v in rows.items() if k != gone}, cells)
    assert bad == [f"{gone}: neither proven in proofs.yaml nor listed in UNMET.md"]
    gone = next(i for i in proofs if ids[i] not in PER_CELL)
    bad = mismatches(ids, {k: v for k, v in proofs.items() if k != gone}, rows, cells)
    assert bad == [f"{gone}: neither proven in proofs.yaml nor listed in UNMET.md"]


def test_a_mapped_test_that_does_not_exist_fails(inputs):
    ids, proofs, rows, cells = inputs
    i = "cell.inv_1"
    t = proofs[i]["tests"][0]
    for wrong in (t + "x", t.replace("tests/test_", "tests/test_no_"), t.split("::")[0]):
        damaged = dict(proofs, **{i: {"tests": [wrong] + proofs[i]["tests"][1:]}})
        assert mismatches(ids, damaged, rows, cells) == [f"{i}: mapped test {wrong} does not exist"]


def test_a_mapped_id_in_unmet_fails(inputs):
    ids, proofs, rows, cells = inputs
    bad = mismatches(ids, proofs, dict(rows, **{"cell.inv_1": " not built | 5 |"}), cells)
    assert bad == ["cell.inv_1: proven in proofs.yaml and listed in UNMET.md"]


def test_a_cell_in_lib_without_a_per_cell_proof_fails(inputs):
    """A new cell in lib/ that a per-cell id is not proven for: its UNMET row must name it."""
    ids, proofs, rows, cells = inputs
    new = "ondivra__newcell_1"
    bad = mismatches(ids, proofs, rows, cells + [new])
    per_cell = sorted(i for i, g in ids.items() if g in PER_CELL)
    assert len(bad) == len(per_cell) and all(new in b for b in bad)
    # rows that name it make it pass again
    fixed = dict(rows)
    for i in per_cell:
        have = lacking_in_row(rows.get(i, ""))
        fixed[i] = f" lacking: {', '.join(sorted(have + [new]))} | 7 |"
    assert mismatches(ids, proofs, fixed, cells + [new]) == []


def test_a_per_cell_row_for_a_proven_id_fails(inputs):
    ids, proofs, rows, cells = inputs
    i = next(i for i, g in ids.items() if g in PER_CELL and i not in rows)
    bad = mismatches(ids, proofs, dict(rows, **{i: f" lacking: {cells[0]} | 5 |"}), cells)
    assert bad == [f"{i}: UNMET.md lists it, and it is proven for every cell in lib/"]


def test_unknown_ids_fail(inputs):
    ids, proofs, rows, cells = inputs
    assert mismatches(ids, dict(proofs, **{"cell.nosuch": {"tests": []}}), rows, cells)
    assert mismatches(ids, proofs, dict(rows, **{"cell.nosuch": " x |"}), cells)
