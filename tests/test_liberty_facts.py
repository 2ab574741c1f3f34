"""Liberty facts against the other views, read with the bench's own Liberty reader
(bench/liberty_read.py, not ondivra/liberty.py's writer): each cell's `area` equals SIZE W x H of
its LEF MACRO (lib/ Liberty against lib/ondivra.lef, build/lib/ against build/lib/ondivra.lef);
and against cells/<cell>/cell.yaml: each pg_pin's pg_type (and each signal pin's related power
and ground pin) is the one `power` gives, the signal pins are exactly `pins` with their
direction and function, each output's timing and internal_power arcs come from exactly the
inputs of its function, and what the cell says it is (is_tap_cell, is_filler_cell, dont_use,
dont_touch) follows `kind`.  Damaged copies (a doubled area, an area one site wide off, VPWR and
VGND pg_types swapped, a pg_pin missing, a pin's direction or function changed, a pin added, an
arc from the wrong pin, a logic cell marked dont_use or as a tap) must fail."""
import glob
import os
import re

import pytest
import yaml

from bench import liberty_read
from ondivra import common

PG_KINDS = {"primary_power", "primary_ground", "nwell", "pwell"}
# what a cell of each cell.yaml kind says it is (every other flag absent or false)
KIND_FLAGS = {"logic": set(), "tap": {"is_tap_cell", "dont_use", "dont_touch"},
              "fill": {"is_filler_cell", "dont_use", "dont_touch"}}
FLAGS = ("is_tap_cell", "is_filler_cell", "dont_use", "dont_touch")


def _block(text, start):
    """The text between the '{' at or after `start` and its matching '}' (to edit a copy)."""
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


def read_liberty(text):
    """{cell: {"area", "pg": {pin: pg_type}, "related": {pin: (power, ground)}, "pins": {pin:
    {"direction", "function", "timing": [related_pin], "power": [related_pin]}}, "flags":
    {flag: value}}}, read with bench/liberty_read.py."""
    lib = liberty_read.parse_text(text, "liberty copy")
    out = {}
    for c in lib.subgroups("cell"):
        area = c.attr("area")
        pins = {p.name: p for p in c.subgroups("pin")}
        out[c.name] = {
            "area": None if area is None else float(area),
            "pg": {g.name: g.attr("pg_type") for g in c.subgroups("pg_pin")},
            "related": {n: (p.attr("related_power_pin"), p.attr("related_ground_pin"))
                        for n, p in pins.items()},
            "pins": {n: {"direction": p.attr("direction"), "function": p.attr("function"),
                         "timing": [g.attr("related_pin") for g in p.subgroups("timing")],
                         "power": [g.attr("related_pin") for g in p.subgroups("internal_power")]}
                     for n, p in pins.items()},
            "other_pins": [f"{g.kind}({g.name})" for g in c.groups if g.kind in ("bus", "bundle")],
            "flags": {f: c.attr(f) for f in FLAGS},
        }
    return out


def lef_sizes(text):
    """{macro: (W, H)} in um from the SIZE statement of each MACRO."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", text, re.M | re.S):
        s = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(2), re.M)
        out[m.group(1)] = (float(s.group(1)), float(s.group(2))) if s else None
    return out


def cell_yaml(cell):
    with open(os.path.join(common.cell_dir(cell), "cell.yaml")) as f:
        return yaml.safe_load(f)


def cell_power(cell):
    return cell_yaml(cell).get("power") or {}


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


def _inputs_of(function, inputs):
    """The input pins a Liberty function names (whole words), in cell.yaml order."""
    return [p for p in inputs if re.search(rf"(?<![\w]){re.escape(p)}(?![\w])", function or "")]


def pin_errors(lib_text, facts_of=cell_yaml):
    """The signal pins against cell.yaml `pins`: the same names (no bus or bundle), each
    direction and function as written there (spaces aside), and in a logic cell each output's
    timing and internal_power groups related to exactly the inputs its function names, each
    once, and no arc on an input."""
    errs = []
    for cell, c in read_liberty(lib_text).items():
        facts = facts_of(cell)
        want = facts.get("pins") or {}
        if set(c["pins"]) != set(want) or c["other_pins"]:
            errs.append(f"{cell}: pins {sorted(c['pins']) + c['other_pins']} differ from "
                        f"cell.yaml's {sorted(want)}")
        if c["pins"] and facts.get("kind") != "logic":
            errs.append(f"{cell}: the arcs of a {facts.get('kind')} cell have no check here yet")
        inputs = [p for p, d in want.items() if d.get("direction") == "input"]
        for pin, d in sorted(want.items()):
            got = c["pins"].get(pin)
            if got is None:
                continue
            if got["direction"] != d.get("direction"):
                errs.append(f"{cell}: pin {pin} direction {got['direction']}, cell.yaml says "
                            f"{d.get('direction')}")
            norm = lambda f: None if f is None else re.sub(r"\s", "", f)
            if norm(got["function"]) != norm(d.get("function")):
                errs.append(f"{cell}: pin {pin} function {got['function']!r}, cell.yaml says "
                            f"{d.get('function')!r}")
            arcs = sorted(_inputs_of(d.get("function"), inputs)) if d.get("function") else []
            for kind in ("timing", "power"):
                if sorted(got[kind]) != arcs:
                    errs.append(f"{cell}: pin {pin} {kind} arcs from {sorted(got[kind])}, its "
                                f"cell.yaml function gives {arcs}")
    return errs


def kind_errors(lib_text, facts_of=cell_yaml):
    """What a cell says it is against cell.yaml `kind` (KIND_FLAGS): those flags true, every
    other one absent or false."""
    errs = []
    for cell, c in read_liberty(lib_text).items():
        kind = facts_of(cell).get("kind")
        if kind not in KIND_FLAGS:
            errs.append(f"{cell}: cell.yaml kind {kind!r} has no rule here")
            continue
        for flag in FLAGS:
            v = c["flags"][flag]
            ok = v == "true" if flag in KIND_FLAGS[kind] else v in (None, "false")
            if not ok:
                errs.append(f"{cell}: {flag} {v!r} for a {kind} cell (cell.yaml)")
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


@pytest.mark.parametrize("lib,lef", PAIRS, ids=IDS)
def test_pins_and_arcs_are_cell_yaml(lib, lef):
    text = open(lib).read()
    cells = read_liberty(text)
    assert cells["ondivra__inv_1"]["pins"] == {
        "A": {"direction": "input", "function": None, "timing": [], "power": []},
        "Y": {"direction": "output", "function": "!A", "timing": ["A"], "power": ["A"]}}
    assert pin_errors(text) == []


@pytest.mark.parametrize("lib,lef", PAIRS, ids=IDS)
def test_cell_kind_is_cell_yaml(lib, lef):
    assert kind_errors(open(lib).read()) == []


def in_cell(text, cell, fn):
    """A copy with fn applied to the text of one cell's group."""
    c0 = text.index(f'cell ("{cell}")')
    body = _block(text, c0)
    start = text.index("{", c0) + 1
    new = fn(body)
    assert new != body
    return text[:start] + new + text[start + len(body):]


def first(old, new):
    return lambda body: body.replace(old, new, 1)


@pytest.mark.parametrize("what,fn,needle", [
    ("A an output", first("direction : input;", "direction : output;"), "pin A direction output"),
    ("Y an inout", first("direction : output;", "direction : inout;"), "pin Y direction inout"),
    ("Y a buffer", first('function : "!A";', 'function : "A";'), "pin Y function 'A'"),
    ("Y without function", first('function : "!A";\n', ""), "pin Y function None"),
    ("A with a function", first("direction : input;", 'direction : input;\n      function : "1";'),
     "pin A function '1'"),
    ("a pin B added", first('pin ("A") {', 'pin ("B") {\n      direction : input;\n    }\n    pin ("A") {'),
     "pins ['A', 'B', 'Y']"),
    ("timing from Y", first('timing () {\n        related_pin : "A";', 'timing () {\n        related_pin : "Y";'),
     "pin Y timing arcs from ['Y']"),
    ("power from B", first('internal_power () {\n        related_pin : "A";',
                           'internal_power () {\n        related_pin : "B";'),
     "pin Y power arcs from ['B']"),
])
def test_damaged_pins_fail(what, fn, needle):
    bad = in_cell(open(COMMITTED_LIB).read(), "ondivra__inv_1", fn)
    errs = pin_errors(bad)
    assert any(e.startswith("ondivra__inv_1: ") and needle in e for e in errs), (what, errs)
    assert not any(not e.startswith("ondivra__inv_1: ") for e in errs), errs


def test_a_pin_in_the_tap_fails():
    bad = in_cell(open(COMMITTED_LIB).read(), "ondivra__tap_1",
                  first("cell_leakage_power", 'pin ("A") {\n      direction : input;\n    }\n    cell_leakage_power'))
    errs = pin_errors(bad)
    assert any("ondivra__tap_1: pins ['A']" in e for e in errs), errs
    assert any("ondivra__tap_1: the arcs of a tap cell" in e for e in errs), errs


@pytest.mark.parametrize("cell,fn,needle", [
    ("ondivra__inv_1", first("area : 3.1968;", "area : 3.1968;\n    dont_use : true;"), "dont_use 'true'"),
    ("ondivra__inv_1", first("area : 3.1968;", "area : 3.1968;\n    dont_touch : true;"), "dont_touch 'true'"),
    ("ondivra__inv_1", first("area : 3.1968;", "area : 3.1968;\n    is_tap_cell : true;"), "is_tap_cell 'true'"),
    ("ondivra__tap_1", first("is_tap_cell : true;", "is_filler_cell : true;"), "is_tap_cell None"),
    ("ondivra__fill_1", first("dont_use : true;", "dont_use : false;"), "dont_use 'false'"),
    ("ondivra__fill_1", first("is_filler_cell : true;", "is_filler_cell : yes;"), "is_filler_cell 'yes'"),
])
def test_damaged_cell_kind_fails(cell, fn, needle):
    bad = in_cell(open(COMMITTED_LIB).read(), cell, fn)
    errs = kind_errors(bad)
    assert errs and all(e.startswith(f"{cell}: ") for e in errs), errs
    assert any(needle in e for e in errs), errs


def test_inputs_of_a_function():
    assert _inputs_of("!(A & B)", ["A", "B", "C"]) == ["A", "B"]
    assert _inputs_of("A1 | A", ["A", "A1", "B"]) == ["A", "A1"]
    assert _inputs_of("!A", ["B"]) == []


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
