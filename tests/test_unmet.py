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


# ------------------------------------------------------------------ the figures row
# UNMET.md's "Figures not yet met" row of inv_1's FO4 delay types the figures of
# bench/compare.md (regenerated and compared by tests/test_bench.py); it is held to that file,
# so a change that moves the bench's figures cannot leave the row stale.
COMPARE_MD = os.path.join(REPO, "bench", "compare.md")
FO4_ROW = "| inv_1 FO4 delay"
OURS, HS, HD = "ondivra__inv_1", "sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hd__inv_1"


def md_tables(text):
    """Every markdown table of text as a list of {header: cell} rows ('**' taken off)."""
    out, cur = [], None
    for ln in text.splitlines() + [""]:
        if ln.startswith("|"):
            cells = [c.strip().replace("**", "") for c in ln.strip().strip("|").split("|")]
            if cur is None:
                cur = {"head": cells, "rows": []}
            elif not set("".join(cells)) <= set("-: "):
                cur["rows"].append(dict(zip(cur["head"], cells)))
        elif cur is not None:
            out.append(cur["rows"])
            cur = None
    return out


def compare_figures(text):
    """{cell: {'input_ff', 'fo4_ff', 'average_ps', 'leak_a0_nw'}} of bench/compare.md: the
    bench's simulated rows (the Liberty cross-check rows are not figures of the row)."""
    out = {}
    for rows in md_tables(text):
        for r in rows:
            if "FO4 load (fF)" in r and "netlist" in r:
                out.setdefault(r["cell"], {}).update(
                    input_ff=float(r["input (fF)"]), fo4_ff=float(r["FO4 load (fF)"]),
                    average_ps=float(r["average"]))
            elif "leakage A=0" in r:
                out.setdefault(r["cell"], {})["leak_a0_nw"] = float(r["leakage A=0"])
    for c in (OURS, HS, HD):
        if set(out.get(c, {})) != {"input_ff", "fo4_ff", "average_ps", "leak_a0_nw"}:
            raise AssertionError(f"bench/compare.md: no FO4 and leakage rows of {c}")
    return out


def figures_row(unmet_text):
    rows = [ln for ln in unmet_text.splitlines() if ln.startswith(FO4_ROW)]
    return rows[0] if len(rows) == 1 else None


def fo4_row_errors(unmet_text, compare_text):
    """How UNMET.md's FO4 row disagrees with bench/compare.md (a list of str): the row is there
    exactly while ours is slower than hs's inv_1, and every figure it types is the bench's."""
    f = compare_figures(compare_text)
    row = figures_row(unmet_text)
    met = f[OURS]["average_ps"] <= f[HS]["average_ps"]
    if met:
        return [] if row is None else [f"ours {f[OURS]['average_ps']} ps is no slower than hs "
                                       f"{f[HS]['average_ps']} ps: the figure is met, its row "
                                       f"must go"]
    if row is None:
        return [f"ours {f[OURS]['average_ps']} ps is slower than hs {f[HS]['average_ps']} ps, "
                f"and UNMET.md has no row '{FO4_ROW}'"]
    cols = [c.strip() for c in row.strip().strip("|").split("|")]
    if len(cols) != 4:
        return [f"the FO4 row has {len(cols)} columns, not figure | target | measured | why"]
    figure, target, measured = cols[:3]
    want = [
        (figure, f"ours {f[OURS]['fo4_ff']:.2f} fF"), (figure, f"hs {f[HS]['fo4_ff']:.2f} fF"),
        (target, f"{f[HS]['average_ps']:.1f} ps"),
        (measured, f"{f[OURS]['average_ps']:.1f} ps ("),
        (measured, f"on the same terms ({f[HD]['average_ps']:.1f} ps)"),
        (measured, f"{round(100 * (1 - f[OURS]['average_ps'] / f[HD]['average_ps']))} % faster"),
        (measured, f"{f[HS]['leak_a0_nw'] / f[OURS]['leak_a0_nw']:.1f} x less leakage with A "
                   f"low"),
    ]
    bad = [f"the FO4 row lacks '{w}' (bench/compare.md)" for col, w in want if w not in col]
    # every number with a unit that the row types is one of those, or the bench's input slew
    tok = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?) ?(ps|fF|x|%)(?!\w)")
    known = {m.groups() for _, w in want for m in tok.finditer(w)}
    slew = re.search(r"Input slew (\d+(?:\.\d+)?) ps", compare_text)
    if slew:
        known.add((slew.group(1), "ps"))
    for m in tok.finditer(" ".join(cols)):
        if m.groups() not in known:
            bad.append(f"the FO4 row types '{m.group(0)}', which is no figure of "
                       f"bench/compare.md")
    return bad


def test_fo4_row_is_the_bench_s():
    assert fo4_row_errors(open(os.path.join(REPO, "UNMET.md")).read(),
                          open(COMPARE_MD).read()) == []


def _moved(text, cell, col, new):
    """A copy of compare.md with one figure of one cell's simulated row replaced."""
    lines = text.splitlines()
    head = next(ln for ln in lines if ln.startswith("| cell | netlist"))
    k = [c.strip() for c in head.strip().strip("|").split("|")].index(col)
    for i, ln in enumerate(lines):
        if ln.startswith(f"| {cell} | extracted"):
            cells = ln.strip().strip("|").split("|")
            cells[k] = f" **{new}** " if "**" in cells[k] else f" {new} "
            lines[i] = "|" + "|".join(cells) + "|"
            return "\n".join(lines)
    raise AssertionError(cell)


@pytest.mark.parametrize("cell,col,new", [
    (OURS, "average", "79.0"),             # the bench moved ours: the row is stale
    (HS, "average", "75.9"),               # the target moved
    (HD, "average", "95.0"),               # the kit's hd figure moved
    (OURS, "FO4 load (fF)", "11.40"),      # the load moved
    (HS, "FO4 load (fF)", "11.60"),
])
def test_a_bench_figure_that_moved_makes_the_row_stale(cell, col, new):
    text = open(COMPARE_MD).read()
    assert fo4_row_errors(open(os.path.join(REPO, "UNMET.md")).read(),
                          _moved(text, cell, col, new)) != []


def test_a_stale_number_typed_in_the_row_fails():
    unmet = open(os.path.join(REPO, "UNMET.md")).read()
    row = figures_row(unmet)
    f = compare_figures(open(COMPARE_MD).read())
    bad = row.replace(f"{f[OURS]['average_ps']:.1f} ps", "77.9 ps")
    assert fo4_row_errors(unmet.replace(row, bad), open(COMPARE_MD).read()) != []
    extra = row.replace("| a faster inv_1", "| 60.0 ps with lvt; a faster inv_1")
    assert extra != row
    assert fo4_row_errors(unmet.replace(row, extra), open(COMPARE_MD).read()) != []


def test_a_met_figure_must_leave_the_list():
    """Ours just faster than hs (a copy of compare.md): the row must go; just slower: stay."""
    text = open(COMPARE_MD).read()
    unmet = open(os.path.join(REPO, "UNMET.md")).read()
    hs = compare_figures(text)[HS]["average_ps"]
    faster = _moved(text, OURS, "average", f"{hs - 0.1:.1f}")
    assert any("must go" in e for e in fo4_row_errors(unmet, faster))
    assert fo4_row_errors(unmet.replace(figures_row(unmet) + "\n", ""), faster) == []
    slower = _moved(text, OURS, "average", f"{hs + 0.1:.1f}")
    assert fo4_row_errors(unmet.replace(figures_row(unmet) + "\n", ""), slower) != []
