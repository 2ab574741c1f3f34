"""Liberty facts against the other views, read here with a small reader of our own (not
ondivra/liberty.py's writer): each cell's `area` equals SIZE W x H of its LEF MACRO (lib/ Liberty
against lib/ondivra.lef, build/lib/ against build/lib/ondivra.lef), and each pg_pin's pg_type
(and each signal pin's related power and ground pin) is the one cells/<cell>/cell.yaml `power`
gives.  Damaged copies (a doubled area, an area one site wide off, VPWR and VGND pg_types
swapped, a pg_pin missing) must fail."""
import glob
import os
import re

import pytest
import yaml

from ondivra import common

PG_KINDS = {"primary_power", "primary_ground", "nwell", "pwell"}


# ------------------------------------------------------------------ a small Liberty reader
def _block(text, start):
    """The text between the '{' at or after `start` and its matching '}'."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise ValueError("unbalanced braces")


def groups(text, kind):
    """[(name, body)] of the groups `kind ("name") { ... }` directly in `text` (nested groups
    of the same kind inside them are not listed twice)."""
    out, pos = [], 0
    pat = re.compile(rf'\b{kind}\s*\(\s*"?([^")]*)"?\s*\)\s*\{{')
    while True:
        m = pat.search(text, pos)
        if not m:
            return out
        body = _block(text, m.end() - 1)
        out.append((m.group(1), body))
        pos = m.end() + len(body)


def attr(body, name):
    """The simple attribute `name : value;` at the top level of a group body (nested groups
    removed first), or None."""
    flat, depth = [], 0
    for ch in body:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        elif depth == 0:
            flat.append(ch)
    m = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", "".join(flat), re.M)
    return m.group(1).strip() if m else None


def read_liberty(text):
    """{cell: {"area": float, "pg": {pin: pg_type}, "related": {pin: (power, ground)}}}."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    out = {}
    for cell, body in groups(text, "cell"):
        area = attr(body, "area")
        out[cell] = {
            "area": None if area is None else float(area),
            "pg": {p: attr(b, "pg_type") for p, b in groups(body, "pg_pin")},
            "related": {p: (attr(b, "related_power_pin"), attr(b, "related_ground_pin"))
                        for p, b in groups(body, "pin")},
        }
    return out


def lef_sizes(text):
    """{macro: (W, H)} in um from the SIZE statement of each MACRO."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", text, re.M | re.S):
        s = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(2), re.M)
        out[m.group(1)] = (float(s.group(1)), float(s.group(2))) if s else None
    return out


def cell_power(cell):
    with open(os.path.join(common.cell_dir(cell), "cell.yaml")) as f:
        return yaml.safe_load(f).get("power") or {}


# ------------------------------------------------------------------ the checks
def area_errors(lib_text, lef_text):
    errs = []
    sizes = lef_sizes(lef_text)
    for cell, c in read_liberty(lib_text).items():
        if cell not in sizes or sizes[cell] is None:
            errs.append(f"{cell}: no MACRO with a SIZE in the LEF")
            continue
        w, h = sizes[cell]
        if c["area"] is None:
            errs.append(f"{cell}: no area")
        elif abs(c["area"] - w * h) > 1e-6:
            errs.append(f"{cell}: area {c['area']} differs from the LEF SIZE {w} x {h} = "
                        f"{w * h:.6f}")
    return errs


def pg_errors(lib_text, power_of=cell_power):
    errs = []
    for cell, c in read_liberty(lib_text).items():
        power = power_of(cell)
        if not power:
            errs.append(f"{cell}: cells/{cell}/cell.yaml has no power pins")
            continue
        if set(c["pg"]) != set(power):
            errs.append(f"{cell}: pg_pins {sorted(c['pg'])} differ from cell.yaml's "
                        f"{sorted(power)}")
        for pin, kind in sorted(power.items()):
            if kind not in PG_KINDS:
                errs.append(f"{cell}: cell.yaml power {pin}: {kind} is no pg_type")
            if pin in c["pg"] and c["pg"][pin] != kind:
                errs.append(f"{cell}: pg_pin {pin} pg_type {c['pg'][pin]!r}, cell.yaml says "
                            f"{kind!r}")
        want = (next((p for p, k in power.items() if k == "primary_power"), None),
                next((p for p, k in power.items() if k == "primary_ground"), None))
        for pin, rel in sorted(c["related"].items()):
            if rel != want:
                errs.append(f"{cell}: pin {pin} related power/ground {rel}, cell.yaml gives "
                            f"{want}")
    return errs


def lib_pairs():
    """(Liberty, the LEF of the same folder) for lib/ and build/lib/."""
    out = []
    for d in (common.LIB_DIR, os.path.join(common.BUILD, "lib")):
        for lib in sorted(glob.glob(os.path.join(d, "ondivra__*.lib"))):
            out.append((lib, os.path.join(d, "ondivra.lef")))
    return out


PAIRS = lib_pairs()
IDS = [os.path.relpath(lib, common.REPO) for lib, _ in PAIRS]
COMMITTED_LIB = os.path.join(common.LIB_DIR, "ondivra__tt_025C_1v80.lib")
COMMITTED_LEF = os.path.join(common.LIB_DIR, "ondivra.lef")


def test_every_liberty_is_found():
    """Three corners in lib/ and three in build/lib/ (make all), so the checks below run."""
    assert len([p for p in IDS if p.startswith("lib/")]) == 3, IDS
    assert len([p for p in IDS if p.startswith("build/")]) == 3, IDS


@pytest.mark.parametrize("lib,lef", PAIRS, ids=IDS)
def test_area_equals_lef_size(lib, lef):
    text = open(lib).read()
    cells = read_liberty(text)
    assert cells and all(c["area"] for c in cells.values())
    assert area_errors(text, open(common.need_file(lef, "LEF")).read()) == []


@pytest.mark.parametrize("lib,lef", PAIRS, ids=IDS)
def test_pg_types_are_cell_yaml_power(lib, lef):
    text = open(lib).read()
    assert all(len(c["pg"]) == 4 for c in read_liberty(text).values())
    assert pg_errors(text) == []


def set_area(text, cell, fn):
    def sub(m):
        return f"{m.group(1)}{fn(float(m.group(2))):.6g};"
    pat = rf'(cell \("{cell}"\) \{{\s*area : )([\d.]+);'
    new = re.sub(pat, sub, text, count=1)
    assert new != text
    return new


@pytest.mark.parametrize("cell", ["ondivra__inv_1", "ondivra__tap_1", "ondivra__fill_1"])
@pytest.mark.parametrize("how", ["doubled", "one site wider", "one grid wider", "halved"])
def test_damaged_area_fails(cell, how):
    lef = open(COMMITTED_LEF).read()
    w, h = lef_sizes(lef)[cell]
    fn = {"doubled": lambda a: 2 * a, "halved": lambda a: a / 2,
          "one site wider": lambda a: (w + 0.48) * h,
          "one grid wider": lambda a: (w + 0.005) * h}[how]
    bad = set_area(open(COMMITTED_LIB).read(), cell, fn)
    errs = area_errors(bad, lef)
    assert any(e.startswith(f"{cell}: area") for e in errs), errs


def test_cell_without_macro_fails():
    lef = open(COMMITTED_LEF).read()
    m = re.search(r"^MACRO ondivra__fill_1\n.*?^END ondivra__fill_1\n", lef, re.M | re.S)
    errs = area_errors(open(COMMITTED_LIB).read(), lef[:m.start()] + lef[m.end():])
    assert any("ondivra__fill_1: no MACRO" in e for e in errs), errs


def swap_pg_types(text, cell, a, b):
    c0 = text.index(f'cell ("{cell}")')
    body = _block(text, c0)
    start = text.index("{", c0) + 1
    ta = re.search(rf'pg_pin \("{a}"\) \{{\s*pg_type : "(\w+)";', body).group(1)
    tb = re.search(rf'pg_pin \("{b}"\) \{{\s*pg_type : "(\w+)";', body).group(1)
    new = re.sub(rf'(pg_pin \("{a}"\) \{{\s*pg_type : )"\w+";', rf'\1"{tb}";', body)
    new = re.sub(rf'(pg_pin \("{b}"\) \{{\s*pg_type : )"\w+";', rf'\1"{ta}";', new)
    assert new != body
    return text[:start] + new + text[start + len(body):]


@pytest.mark.parametrize("cell", ["ondivra__inv_1", "ondivra__tap_1", "ondivra__fill_1"])
@pytest.mark.parametrize("a,b", [("VPWR", "VGND"), ("VPB", "VNB"), ("VPWR", "VPB")])
def test_pg_types_swapped_fail(cell, a, b):
    bad = swap_pg_types(open(COMMITTED_LIB).read(), cell, a, b)
    # the set of pg_types is unchanged: only a per-pin comparison sees the swap
    assert sorted(read_liberty(bad)[cell]["pg"].values()) == \
        sorted(read_liberty(open(COMMITTED_LIB).read())[cell]["pg"].values())
    errs = pg_errors(bad)
    assert any(f"{cell}: pg_pin {a}" in e for e in errs), errs
    assert any(f"{cell}: pg_pin {b}" in e for e in errs), errs


def test_pg_pin_missing_fails():
    text = open(COMMITTED_LIB).read()
    bad = re.sub(r'\n    pg_pin \("VNB"\) \{[^}]*\}', "", text, count=1)
    assert bad != text
    assert any("pg_pins" in e for e in pg_errors(bad))


def test_related_power_pin_swapped_fails():
    text = open(COMMITTED_LIB).read()
    bad = text.replace('related_power_pin : "VPWR";\n      related_ground_pin : "VGND";',
                       'related_power_pin : "VGND";\n      related_ground_pin : "VPWR";', 1)
    assert bad != text
    assert any("related power/ground ('VGND', 'VPWR')" in e for e in pg_errors(bad))


def test_reader_reads_the_cells():
    """The reader finds each cell with its area and its four pg_pins (not a silent empty
    read): inv_1 is two sites (0.96 x 3.33 = 3.1968 um^2)."""
    cells = read_liberty(open(COMMITTED_LIB).read())
    assert sorted(cells) == ["ondivra__fill_1", "ondivra__inv_1", "ondivra__tap_1"]
    assert cells["ondivra__inv_1"]["area"] == pytest.approx(3.1968, abs=1e-9)
    assert cells["ondivra__inv_1"]["pg"] == {"VPWR": "primary_power", "VGND": "primary_ground",
                                             "VPB": "nwell", "VNB": "pwell"}
    assert cells["ondivra__inv_1"]["related"] == {"A": ("VPWR", "VGND"), "Y": ("VPWR", "VGND")}
