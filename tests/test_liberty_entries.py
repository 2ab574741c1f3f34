"""The Liberty entries that no deck simulates (bench/check_lib.check_entries), each against its
own reference: the spec (library name and corner, units, nom_* and operating conditions,
default_max_transition and every pin's max_transition, table templates), the bench's own rails
(voltage_map, pg_pin voltage_name) and load index, and the kit's own library of the corner
(the conventions the spec does not state).  Run on lib/ (committed) and build/lib/ (regenerated)
at every corner; damaged copies of the committed text, made here, must fail, each in the entry
damaged and nowhere else.  Text only: seconds."""
import os
import re

import pytest

from bench import check_lib, liberty_read, run_bench
from ondivra import common

CORNERS = [c["name"] for c in common.corners()]
TT = [c["name"] for c in common.corners() if c["process"] == "tt"][0]
SPEC_LIB = common.spec()["library"]
LIMIT = float(SPEC_LIB["default_max_transition_ns"])
INV = run_bench.CELL
REL = check_lib.ENTRY_REL
PAST, INSIDE = 2 * REL, 0.5 * REL        # just past the tolerance, just inside it


def committed(corner):
    return common.need_file(os.path.join(common.LIB_DIR, f"ondivra__{corner}.lib"),
                            "committed Liberty (make update-lib)")


def regenerated(corner):
    return common.need_file(os.path.join(common.BUILD, "lib", f"ondivra__{corner}.lib"),
                            f"regenerated Liberty (make build/lib/ondivra__{corner}.lib)")


def vdd(corner):
    return float(common.corner(corner)["voltage"])


def rows_of(text, corner):
    return check_lib.check_entries(liberty_read.parse_text(text, "copy"), corner)


def failed(text, corner):
    """{(cell, entry, where)} of the failing rows of a copy."""
    return {(r["cell"], r["entry"], r["where"]) for r in check_lib.failures(rows_of(text, corner))}


def failed_entries(text, corner):
    return {(c, e) for c, e, _ in failed(text, corner)}


# ------------------------------------------------------------------ editing a copy of the text
def span(text, head, start=0):
    """(start, end) of the group whose header matches the regex `head` at or after `start`."""
    m = re.compile(head + r"\s*\{").search(text, start)
    assert m, f"no group {head}"
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return m.start(), i + 1
        i += 1


def cell_span(text, cell=INV):
    return span(text, r'\bcell \("' + cell + r'"\)')


def pin_span(text, pin, cell=INV):
    return span(text, r'\bpin \("' + pin + r'"\)', cell_span(text, cell)[0])


def sub_in(text, where, pattern, repl):
    """One substitution of `pattern` inside text[where[0]:where[1]] (it must be there)."""
    s, e = where
    new, n = re.subn(pattern, repl, text[s:e], count=1)
    assert n == 1, f"{pattern} not found"
    return text[:s] + new + text[e:]


def header_end(text):
    return text.index("cell (")


def set_attr(text, attr, value):
    """The library-level simple attribute `attr : ...;` set to `value`."""
    return sub_in(text, (0, header_end(text)), r"(?m)^(\s*" + attr + r" : )[^;]*;",
                  lambda m: f"{m.group(1)}{value};")


def num_attr(text, attr, where=None):
    where = where or (0, header_end(text))
    return float(re.search(r"\b" + attr + r" : ([-0-9.eE]+);", text[where[0]:where[1]]).group(1))


def set_pin_max_transition(text, fn, pin="A", cell=INV):
    return sub_in(text, pin_span(text, pin, cell), r"(\bmax_transition : )([-0-9.eE]+);",
                  lambda m: f"{m.group(1)}{fn(float(m.group(2))):.9g};")


def set_voltage_map(text, supply, value):
    return sub_in(text, (0, header_end(text)), r'(voltage_map \("' + supply + r'", )[^)]*\)',
                  lambda m: f"{m.group(1)}{value:.9g})")


def set_operating(text, attr, value):
    return sub_in(text, span(text, r"\boperating_conditions \([^)]*\)"),
                  r"(\b" + attr + r" : )[^;]*;", lambda m: f"{m.group(1)}{value};")


# ------------------------------------------------------------------ the real files
EXPECTED_ENTRIES = {
    "library name", "units", "technology", *check_lib.KIT_SAME,
    *(f"operating_conditions {n}" for n in check_lib.KIT_SAME_OPERATING),
    "nom_voltage", "nom_temperature", "operating_conditions", "operating_conditions voltage",
    "operating_conditions temperature", "default_operating_conditions", "voltage_map",
    "pg_pin voltage_name", "default_max_transition", "max_transition", "template"}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("which", ["committed", "regenerated"])
def test_every_entry_holds_its_reference(corner, which):
    path = committed(corner) if which == "committed" else regenerated(corner)
    rows = check_lib.check_entries(liberty_read.parse_file(path), corner)
    assert not check_lib.failures(rows), check_lib.report(check_lib.failures(rows))
    assert {r["entry"] for r in rows} == EXPECTED_ENTRIES
    # not a silent empty read: four supplies, twelve pg_pins, inv_1's two pins, two templates
    count = lambda e: sum(r["entry"] == e for r in rows)
    assert count("voltage_map") == 4 and count("pg_pin voltage_name") == 12
    assert {r["where"] for r in rows if r["entry"] == "max_transition"} == {
        "pin A (its own, ns): the spec's default_max_transition_ns",
        "pin A (ns): within the slews of every table of its arcs",
        "pin Y (the library's default, ns): the spec's default_max_transition_ns"}
    assert count("template") == 10


def test_the_kit_reference_is_the_corners_own():
    """The conventions come from the kit's library of the same corner: its name and its
    operating conditions are the corner's."""
    for corner in CORNERS:
        kit = check_lib.kit_library(corner)
        assert kit.name == f"sky130_fd_sc_hd__{corner}"
        assert kit.attr("default_operating_conditions") == corner
        assert float(kit.attr("nom_voltage")) == pytest.approx(vdd(corner))


def test_a_corner_not_in_the_spec_fails_clearly():
    text = open(committed(TT)).read()
    with pytest.raises(common.SetupError, match="no corner named nokit"):
        rows_of(text, "nokit")


# ------------------------------------------------------------------ max_transition
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5, 1 + PAST, 1 - PAST, 1.01, 0.99])
def test_input_max_transition_off_fails(corner, factor):
    """Pin A's max_transition at 2 x the spec's default_max_transition_ns (3.0 ns), 0.5 x
    (0.75 ns), 1 % and just past the tolerance (rel 2e-4 for ENTRY_REL 1e-4) on each side:
    fails in pin A's row, nowhere else (Y keeps the library default); above the spec's value it
    also leaves the tables' slews."""
    text = open(committed(corner)).read()
    assert num_attr(text, "max_transition", pin_span(text, "A")) == LIMIT
    bad = set_pin_max_transition(text, lambda v: v * factor)
    got = failed(bad, corner)
    want = {(INV, "max_transition", "pin A (its own, ns): the spec's default_max_transition_ns")}
    if factor > 1:
        want.add((INV, "max_transition", "pin A (ns): within the slews of every table of its arcs"))
    assert got == want


@pytest.mark.parametrize("factor", [1 + INSIDE, 1 - INSIDE, 1.0])
def test_input_max_transition_just_inside_passes(factor):
    text = open(committed(TT)).read()
    assert failed(set_pin_max_transition(text, lambda v: v * factor), TT) == set()


def test_input_max_transition_left_to_the_default():
    """Without its own max_transition pin A takes the library's default: the spec's value
    passes; the default doubled then fails in A and in Y (which has none of its own)."""
    text = open(committed(TT)).read()
    no_own = sub_in(text, pin_span(text, "A"), r"\n\s*max_transition : [^;]*;", "")
    assert failed(no_own, TT) == set()
    doubled = set_attr(no_own, "default_max_transition", 2 * LIMIT)
    assert failed_entries(doubled, TT) == {("library", "default_max_transition"),
                                           (INV, "max_transition")}
    assert {w for _, e, w in failed(doubled, TT) if e == "max_transition"} == {
        "pin A (the library's default, ns): the spec's default_max_transition_ns",
        "pin A (ns): within the slews of every table of its arcs",
        "pin Y (the library's default, ns): the spec's default_max_transition_ns"}


@pytest.mark.parametrize("factor", [2.0, 0.5, 1 + PAST, 1 - PAST])
def test_default_max_transition_off_fails(factor):
    """The library default off (pin A keeps its own): the default and Y's limit fail."""
    text = open(committed(TT)).read()
    bad = set_attr(text, "default_max_transition", f"{LIMIT * factor:.9g}")
    assert failed_entries(bad, TT) == {("library", "default_max_transition"), (INV, "max_transition")}
    assert {w for _, e, w in failed(bad, TT) if e == "max_transition"} == {
        "pin Y (the library's default, ns): the spec's default_max_transition_ns"}


@pytest.mark.parametrize("factor,fails", [(1 - PAST, True), (1 - INSIDE, False), (0.5, True)])
@pytest.mark.parametrize("table", ["cell_rise", "fall_power"])
def test_one_table_short_of_the_pin_limit(table, factor, fails):
    """One table of six (its own index_1) ends below pin A's limit while the others reach it:
    the reach row fails (just past the tolerance), just inside passes."""
    text = open(committed(TT)).read()
    c0, _ = cell_span(text)
    s, e = span(text, r"\b" + table + r' \("[^"]*"\)', c0)

    def last_slew(m):
        vals = [x.strip() for x in m.group(2).split(",")]
        vals[-1] = f"{float(vals[-1]) * factor:.9g}"
        return f'{m.group(1)}"{", ".join(vals)}")'
    bad = sub_in(text, (s, e), r'(\bindex_1 \()"([^"]*)"\)', last_slew)
    got = failed(bad, TT)
    assert got == ({(INV, "max_transition", "pin A (ns): within the slews of every table of its arcs")}
                   if fails else set())


def test_table_slew_reach_is_the_least_of_the_largest():
    """Unequal tables in both orders (and an index not in order): the least of the largest
    slews.  With min and max in each other's place it would give 0.2 or 3.0, not 1.0."""
    a, b = [0.2, 3.0], [1.0, 0.5]
    assert check_lib.table_slew_reach([a, b]) == 1.0
    assert check_lib.table_slew_reach([b, a]) == 1.0
    assert check_lib.table_slew_reach([[0.1, 1.5]]) == 1.5


# ------------------------------------------------------------------ voltage_map and pg_pins
@pytest.mark.parametrize("corner", [c for c in CORNERS if c != TT])
def test_supplies_at_1v8_in_another_corner_fail(corner):
    """VPWR and VPB at 1.8 V in the ss and ff libraries (the corner's voltage is 1.60 / 1.95 V):
    both rows fail, VGND and VNB pass."""
    text = open(committed(corner)).read()
    bad = set_voltage_map(set_voltage_map(text, "VPWR", 1.8), "VPB", 1.8)
    assert failed(bad, corner) == {
        ("library", "voltage_map", "VPWR (V): the bench's rail at the spec corner's voltage"),
        ("library", "voltage_map", "VPB (V): the bench's rail at the spec corner's voltage")}


def test_one_corner_wrong_the_others_right():
    """The ss library alone with VPWR at 1.8 V: ss fails, tt and ff pass."""
    texts = {c: open(committed(c)).read() for c in CORNERS}
    ss = [c for c in CORNERS if common.corner(c)["process"] == "ss"][0]
    texts[ss] = set_voltage_map(texts[ss], "VPWR", 1.8)
    got = {c: failed(t, c) for c, t in texts.items()}
    assert got[ss] == {("library", "voltage_map", "VPWR (V): the bench's rail at the spec corner's voltage")}
    assert all(got[c] == set() for c in CORNERS if c != ss)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("supply", ["VPWR", "VGND", "VPB", "VNB"])
@pytest.mark.parametrize("shift,fails", [(PAST, True), (-PAST, True), (INSIDE, False), (-INSIDE, False)])
def test_supply_just_past_and_just_inside(corner, supply, shift, fails):
    """Each supply moved by 2e-4 x VDD fails (VGND and VNB: a nonzero voltage), by 5e-5 x VDD
    passes."""
    text = open(committed(corner)).read()
    rail = run_bench.supply_rails(vdd(corner))[supply]
    bad = set_voltage_map(text, supply, rail + shift * vdd(corner))
    want = {("library", "voltage_map", f"{supply} (V): the bench's rail at the spec corner's voltage")}
    assert failed(bad, corner) == (want if fails else set())


@pytest.mark.parametrize("supply,value", [("VGND", 0.1), ("VNB", "vdd"), ("VPB", 0.0)])
def test_supply_on_the_wrong_rail_fails(supply, value):
    text = open(committed(TT)).read()
    bad = set_voltage_map(text, supply, vdd(TT) if value == "vdd" else value)
    assert failed_entries(bad, TT) == {("library", "voltage_map")}


def test_voltage_map_unknown_twice_or_missing_fails():
    text = open(committed(TT)).read()
    h = header_end(text)
    extra = text[:h] + 'voltage_map ("KAPWR", 1.8);\n  ' + text[h:]
    assert failed(extra, TT) == {("library", "voltage_map",
                                  "KAPWR (V): the bench's rail at the spec corner's voltage")}
    twice = text[:h] + 'voltage_map ("VPWR", 1.8);\n  ' + text[h:]
    assert failed_entries(twice, TT) == {("library", "voltage_map")}
    gone = sub_in(text, (0, h), r'\n\s*voltage_map \("VNB", [^)]*\);', "")
    # no voltage_map for VNB: every cell's VNB pg_pin names a voltage that is not there
    assert failed(gone, TT) == {(c, "pg_pin voltage_name", "VNB: a voltage_map on its own rail")
                                for c in check_lib.BENCH_CELLS}


@pytest.mark.parametrize("name", ["VGND", "VDDX"])
def test_pg_pin_voltage_name_wrong_fails(name):
    """inv_1's VPB pg_pin on VGND's voltage (0 V for the n-well) or on a voltage not mapped:
    that row alone fails (the tap and fill keep theirs)."""
    text = open(committed(TT)).read()
    s, _ = cell_span(text)
    bad = sub_in(text, span(text, r'\bpg_pin \("VPB"\)', s), r'voltage_name : "VPB";',
                 f'voltage_name : "{name}";')
    assert failed(bad, TT) == {(INV, "pg_pin voltage_name", "VPB: a voltage_map on its own rail")}


# ------------------------------------------------------------------ the corner
def test_another_corners_library_fails():
    """The tt library checked as ss (or ss as ff): its name, nominal and operating conditions
    and supplies are another corner's."""
    for lib_corner, as_corner in ((TT, CORNERS[1]), (CORNERS[1], CORNERS[2])):
        got = failed_entries(open(committed(lib_corner)).read(), as_corner)
        assert {e for _, e in got} == {
            "library name", "nom_voltage", "nom_temperature", "operating_conditions",
            "operating_conditions voltage", "operating_conditions temperature",
            "default_operating_conditions", "voltage_map"}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("attr", ["nom_voltage", "nom_temperature"])
@pytest.mark.parametrize("shift,fails", [(PAST, True), (-PAST, True), (INSIDE, False), (-INSIDE, False)])
def test_nominal_just_past_and_just_inside(corner, attr, shift, fails):
    text = open(committed(corner)).read()
    v = num_attr(text, attr)
    bad = set_attr(text, attr, f"{v * (1 + shift):.9g}")
    assert failed_entries(bad, corner) == ({("library", attr)} if fails else set())


@pytest.mark.parametrize("attr", ["voltage", "temperature"])
@pytest.mark.parametrize("shift,fails", [(PAST, True), (-PAST, True), (INSIDE, False)])
def test_operating_conditions_just_past(attr, shift, fails):
    corner = CORNERS[1]
    text = open(committed(corner)).read()
    v = num_attr(text, attr, span(text, r"\boperating_conditions \([^)]*\)"))
    bad = set_operating(text, attr, f"{v * (1 + shift):.9g}")
    assert failed_entries(bad, corner) == ({("library", f"operating_conditions {attr}")} if fails else set())


def test_corner_names_wrong_fail():
    text = open(committed(TT)).read()
    other = CORNERS[1]
    name = text.replace(f'library ("ondivra__{TT}")', f'library ("ondivra__{other}")', 1)
    assert failed_entries(name, TT) == {("library", "library name")}
    op = text.replace(f'operating_conditions ("{TT}")', f'operating_conditions ("{other}")', 1)
    assert failed_entries(op, TT) == {("library", "operating_conditions")}
    default = set_attr(text, "default_operating_conditions", f'"{other}"')
    assert failed_entries(default, TT) == {("library", "default_operating_conditions")}
    s, e = span(text, r"\boperating_conditions \([^)]*\)")
    second = text[:e] + "\n  " + text[s:e].replace(TT, other) + text[e:]
    assert ("library", "operating_conditions") in failed_entries(second, TT)


# ------------------------------------------------------------------ units and conventions
@pytest.mark.parametrize("attr,value", [
    ("time_unit", '"1ps"'), ("voltage_unit", '"1mV"'), ("current_unit", '"1uA"'),
    ("leakage_power_unit", '"1pW"'), ("pulling_resistance_unit", '"1ohm"')])
def test_unit_other_than_the_spec_fails(attr, value):
    text = open(committed(TT)).read()
    got = failed(set_attr(text, attr, value), TT)
    assert ("library", "units", next(r["where"] for r in rows_of(text, TT)
                                     if r["where"].startswith(attr + ":"))) in got


def test_capacitive_load_unit_other_than_the_spec_fails():
    text = open(committed(TT)).read()
    bad = text.replace('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");', 1)
    assert bad != text
    assert ("library", "units", "capacitive_load_unit: the spec's units.capacitance") in failed(bad, TT)


@pytest.mark.parametrize("attr,value", [
    ("delay_model", '"polynomial"'), ("bus_naming_style", '"%s<%d>"'),
    ("default_cell_leakage_power", "1"), ("default_fanout_load", "0.1"),
    ("default_inout_pin_cap", "0.002"), ("default_input_pin_cap", "0.002"),
    ("default_output_pin_cap", "0.002"), ("default_leakage_power_density", "1"),
    ("nom_process", "2")])
def test_convention_other_than_the_kits_fails(attr, value):
    text = open(committed(TT)).read()
    assert failed_entries(set_attr(text, attr, value), TT) == {("library", attr)}


@pytest.mark.parametrize("attr,value", [("process", "2"), ("tree_type", "worst_case_tree")])
def test_operating_convention_other_than_the_kits_fails(attr, value):
    text = open(committed(TT)).read()
    assert failed_entries(set_operating(text, attr, value), TT) == {
        ("library", f"operating_conditions {attr}")}


def test_technology_other_than_the_kits_fails():
    text = open(committed(TT)).read()
    bad = text.replace('technology ("cmos");', 'technology ("fpga");', 1)
    assert bad != text
    assert failed_entries(bad, TT) == {("library", "technology")}


# ------------------------------------------------------------------ templates
def template_index(text, kind, which, fn):
    s, e = span(text, r"\b" + kind + r' \("[^"]*"\)')

    def rep(m):
        vals = fn([x.strip() for x in m.group(2).split(",")])
        return f'{m.group(1)}"{", ".join(vals)}")'
    return sub_in(text, (s, e), r'(\b' + which + r' \()"([^"]*)"\)', rep)


@pytest.mark.parametrize("kind", ["lu_table_template", "power_lut_template"])
def test_template_damaged_fails(kind):
    """A template's last slew x 1.3, one load changed (0.07368 written as 0.1105), one entry
    dropped: each fails in the templates' rows alone.  Its variables swapped: the template's
    rows fail, and pin A's reach (its tables then hold no input slew)."""
    text = open(committed(TT)).read()
    last = lambda v: v[:-1] + [f"{float(v[-1]) * 1.3:.6g}"]
    load = lambda v: v[:5] + ["0.1105"] + v[6:]
    cases = {
        "index_1 (ns): the spec's slews": template_index(text, kind, "index_1", last),
        "index_2 (pF): the bench's loads": template_index(text, kind, "index_2", load),
        "size": template_index(text, kind, "index_2", lambda v: v[:-1]),
    }
    s, e = span(text, r"\b" + kind + r' \("[^"]*"\)')
    g = text[s:e]
    v1, v2 = re.search(r"variable_1 : (\w+);", g).group(1), re.search(r"variable_2 : (\w+);", g).group(1)
    cases["variable_1"] = text[:s] + g.replace(f"variable_1 : {v1};", f"variable_1 : {v2};").replace(
        f"variable_2 : {v2};", f"variable_2 : {v1};") + text[e:]
    for what, bad in cases.items():
        got = failed(bad, TT)
        also = {"max_transition"} if what == "variable_1" else set()
        assert {e for _, e, _ in got} == {"template"} | also, (what, got)
        assert any(w.startswith(kind) and w.endswith(what) for _, _, w in got), (what, got)
