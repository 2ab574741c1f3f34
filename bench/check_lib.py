"""Check each Liberty entry type of every cell of the Liberty against the independent bench.

    python3 -m bench.check_lib <corner> [LIBERTY ...] [--netlist FILE] [--json OUT]

With no LIBERTY, checks build/lib/ondivra__<corner>.lib and lib/ondivra__<corner>.lib.
Exits 1 when any entry lies outside docs/signoff.yaml gates.independent_bench, 2 on bad input.
--netlist replaces inv_1's extracted netlist (the tap and fill cells are read from build/).

The cells (check_inventory): the Liberty lists exactly BENCH_CELLS (inv_1, tap_1, fill_1), each
once; every cell of the library (common.CELLS and the folders of cells/) is one of them or
listed in NOT_CHARACTERIZED (the sequential cells: no Liberty yet), and those are absent.

The cells without signal pins, ondivra__tap_1 and ondivra__fill_1 (check_physical, against
run_bench.measure_physical on their extracted netlists, deck dc_supply.sp):

* is_tap_cell true on the tap (is_filler_cell absent or false), is_filler_cell true on the fill
  (is_tap_cell absent or false); dont_touch and dont_use true;
* no pin, bus or bundle group; the pg_pins are exactly the netlist's ports (the supplies the
  bench drove), each with its pg_type (VPWR primary_power, VGND primary_ground, VPB nwell,
  VNB pwell);
* cell_leakage_power (and every leakage_power group, which may carry no `when`: the cell has
  one state) within the leakage tolerance of P = -sum(V * I) over every supply, with the
  bench's floor (as inv_1's states).

What is checked of ondivra__inv_1 (arc A -> Y), every figure converted from the Liberty's own
units (time_unit, capacitive_load_unit, voltage_unit, leakage_power_unit; internal energy in
capacitive_load_unit * voltage_unit^2, as STA tools read it):

* the header's thresholds and slew derate equal the spec's (the bench measures at those);
* the edge of each table (cell_rise, cell_fall, rise_transition, fall_transition, rise_power,
  fall_power): 7 x 7, variable_1 the input transition, variable_2 the output load, index_1 the
  slews the bench simulated (the spec's index), index_2 the loads the bench simulated (its own
  load index, run_bench.LOADS): a Liberty cannot state a point that was not simulated;
* the bench's coverage: its points hold every row, every column and the four corners of the
  table (every point at tt), or the check fails;
* cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power at every point
  the bench simulated, each against the bench's own measurement at that slew and load, where
  the bench measures both output edges and matches each to its own table (output rising <-> rise);
* Y's max_capacitance: not above the bench's load limit (the smaller of rise and fall, at the
  largest index slew and the spec's max_transition) and not more than 5 % below it, and inside
  the load index;
* pin A capacitance (and rise_/fall_capacitance if given);
* leakage_power per `when` state and cell_leakage_power (the average of the two states), each
  within the spec's relative tolerance, with the bench's own floor (run_bench.LEAK_FLOOR_NW,
  below the spec's abs_nw: see bench/README.md);
* timing_sense from the bench's DC transfer curve, related_pin A, the function of Y.

The library's own entries, which no deck simulates (check_entries, text only, every cell), each
against its own reference, never against the writer's output:

* the library's name `<spec library.name>__<corner>`; time, voltage, current, leakage power,
  resistance and capacitive load units equal the spec's `library.units`;
* nom_voltage, nom_temperature, the one operating_conditions group (named after the corner,
  its voltage and temperature) and default_operating_conditions: the spec's corner;
* voltage_map: each supply at the voltage the bench drives it at (run_bench.supply_rails of
  the corner's voltage: VPWR and VPB at VDD, VGND and VNB at 0), each named once; each pg_pin's
  voltage_name a voltage_map on the pg_pin's own rail;
* default_max_transition and every pin's max_transition (its own, or the library's default
  where it has none) equal the spec's `library.default_max_transition_ns`; an input pin's never
  beyond the largest slew that every table of its arcs holds (table_slew_reach; an input with
  no table fails);
* every lu_table_template and power_lut_template: its variables (input transition, output
  load), index_1 the spec's slews, index_2 the bench's own loads, the spec's table_size;
* what the spec leaves to convention (technology, delay_model, bus_naming_style, the default_*
  values, nom_process, the operating conditions' process and tree_type): as in the kit's own
  library of the same corner (sky130_fd_sc_hd__<corner>.lib), whose cells ours sit beside.
Numbers equal their reference within ENTRY_REL (relative; of VDD for a voltage; exactly for a
reference of 0).
"""
import argparse
import json
import os

from bench import liberty_read as lr
from bench import run_bench
from ondivra import common

CELL = run_bench.CELL
# Every cell of the library is either checked here or listed as not yet characterized (and then
# absent from the Liberty); a Liberty lists exactly the cells the bench checks.
BENCH_CELLS = (CELL,) + tuple(run_bench.PHYSICAL_CELLS)
NOT_CHARACTERIZED = {
    "ondivra__tff_1": "sequential: no Liberty yet (timing views not built: UNMET.md, view.liberty)",
    "ondivra__div23_1": "sequential: no Liberty yet (timing views not built: UNMET.md, view.liberty)",
}
# The pg_pins of a cell and what each is: the supplies the bench drives, at the rails of
# run_bench.supply_rails() (VPB at VDD into the nwell, VNB at 0 into the p-well)
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
# What a cell without signal pins must say it is (a Liberty boolean is true or false)
KIND_FLAGS = {"tap": {"is_tap_cell": True, "is_filler_cell": False},
              "fill": {"is_tap_cell": False, "is_filler_cell": True}}
# Both are physical-only: never picked by synthesis (dont_use), never removed or resized by an
# optimizer (dont_touch)
PHYSICAL_FLAGS = {"dont_touch": True, "dont_use": True}
# Y's max_capacitance may lie this far below the bench's load limit (and never above it)
MAX_CAP_BELOW = 0.05
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
VAR1 = ("input_net_transition", "input_transition_time")
VAR2 = ("total_output_net_capacitance",)

_TIME = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1, "1ns": 1.0}
_VOLT = {"1v": 1.0, "1mv": 1e-3}
_CAP = {"pf": 1.0, "ff": 1e-3}
_POWER_NW = {"1mw": 1e6, "100uw": 1e5, "10uw": 1e4, "1uw": 1e3, "100nw": 100.0, "10nw": 10.0,
             "1nw": 1.0, "100pw": 0.1, "10pw": 0.01, "1pw": 1e-3}


def _unit(table, value, what, where):
    key = (value or "").replace(" ", "").lower()
    if key not in table:
        common.fail(f"{where}: {what} '{value}' is not a unit the bench knows ({sorted(table)})")
    return table[key]


def units(lib, where):
    """Scale factors from the library's units to ns, pF, V, pJ and nW."""
    cap = lib.complex_attr("capacitive_load_unit")
    if not cap or len(cap) != 2:
        common.fail(f"{where}: capacitive_load_unit missing")
    c = float(cap[0]) * _unit(_CAP, cap[1], "capacitive_load_unit", where)
    t = _unit(_TIME, lib.attr("time_unit", "1ns"), "time_unit", where)
    v = _unit(_VOLT, lib.attr("voltage_unit", "1V"), "voltage_unit", where)
    p = _unit(_POWER_NW, lib.attr("leakage_power_unit"), "leakage_power_unit", where)
    return {"ns": t, "pf": c, "v": v, "pj": c * v * v, "nw": p}


def _template(lib, name, kind):
    for g in lib.subgroups(kind):
        if g.name == name:
            return g
    return None


def read_cell(path, cell=CELL):
    """The Liberty figures the bench checks, in ns, pF, pJ and nW, with each table's axes."""
    lib = lr.parse_file(path, cell)
    u = units(lib, path)
    c = lib.subgroup("cell", cell, path)
    pin_a = c.subgroup("pin", "A", path)
    pin_y = c.subgroup("pin", "Y", path)
    timing = [t for t in pin_y.subgroups("timing") if t.attr("related_pin") == "A"]
    power = [p for p in pin_y.subgroups("internal_power") if p.attr("related_pin") == "A"]
    if len(timing) != 1:
        common.fail(f"{path}: expected one timing group A -> Y in {cell}, found {len(timing)}")
    if len(power) != 1:
        common.fail(f"{path}: expected one internal_power group A -> Y in {cell}, found {len(power)}")
    tables = {}
    for group, names, kind, scale in ((timing[0], TIMING_TABLES, "lu_table_template", u["ns"]),
                                      (power[0], POWER_TABLES, "power_lut_template", u["pj"])):
        for n in names:
            t = group.subgroup(n, None, path)
            i1, i2, rows = lr.table(t, f"{path}: {n}")
            tmpl = _template(lib, t.name, kind) or _template(lib, t.name, "lu_table_template")
            if tmpl is not None:
                if i1 is None and tmpl.complex_attr("index_1"):
                    i1 = lr.numbers(tmpl.complex_attr("index_1"), path)
                if i2 is None and tmpl.complex_attr("index_2"):
                    i2 = lr.numbers(tmpl.complex_attr("index_2"), path)
            tables[n] = {
                "template": t.name,
                "variable_1": tmpl.attr("variable_1") if tmpl is not None else None,
                "variable_2": tmpl.attr("variable_2") if tmpl is not None else None,
                "index_1": [x * u["ns"] for x in i1] if i1 else None,
                "index_2": [x * u["pf"] for x in i2] if i2 else None,
                "values": [[x * scale for x in r] for r in rows],
            }
    leak = {}
    for g in c.subgroups("leakage_power"):
        leak[(g.attr("when") or "").replace(" ", "")] = float(g.attr("value")) * u["nw"]
    cap = lambda name: (float(pin_a.attr(name)) * u["pf"]) if pin_a.attr(name) is not None else None
    return {
        "path": path, "units": u,
        "thresholds": {k: lib.attr(k) for k in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")},
        "timing_sense": timing[0].attr("timing_sense"),
        "timing_type": timing[0].attr("timing_type", "combinational"),
        "function": pin_y.attr("function"),
        "max_capacitance": (float(pin_y.attr("max_capacitance")) * u["pf"]
                            if pin_y.attr("max_capacitance") is not None else None),
        "cap": cap("capacitance"), "rise_cap": cap("rise_capacitance"), "fall_cap": cap("fall_capacitance"),
        "leakage": leak,
        "cell_leakage": (float(c.attr("cell_leakage_power")) * u["nw"]
                         if c.attr("cell_leakage_power") is not None else None),
        "tables": tables,
    }


def _close_list(a, b, rel=1e-4, abs_=1e-9):
    return a is not None and len(a) == len(b) and all(abs(x - y) <= max(rel * abs(y), abs_) for x, y in zip(a, b))


def _at(table, i, j):
    try:
        return table["values"][i][j]
    except (IndexError, TypeError):
        return None


def _ok(v, ref, allowed):
    return v is not None and abs(v - ref) <= allowed


def coverage(points, corner, size):
    """What the bench's points miss of the table: rows, columns and corners not simulated, and
    (at the corners where the bench simulates every point) the points left out."""
    n, m = size
    have = {(p["i"], p["j"]) for p in points}
    miss = {"rows": sorted(set(range(n)) - {i for i, _ in have}),
            "columns": sorted(set(range(m)) - {j for _, j in have}),
            "corners": sorted({(0, 0), (0, m - 1), (n - 1, 0), (n - 1, m - 1)} - have)}
    if corner is not None:
        miss["points"] = sorted(set(run_bench.table_points(corner)) - have)
    return {k: v for k, v in miss.items() if v}


def check(lib, meas):
    """Rows (entry, where, liberty, bench, allowed, ok) for one parsed Liberty against the bench."""
    spec = run_bench.spec()
    tol = spec["gates"]["independent_bench"]
    size = spec["library"]["table_size"]
    slews = meas["slews_ns"]          # what the bench simulated
    loads = meas["loads_pf"]
    rows = []

    def row(entry, where, libv, benchv, allowed, ok):
        rows.append({"cell": CELL, "entry": entry, "where": where, "liberty": libv, "bench": benchv,
                     "allowed": allowed, "ok": bool(ok)})

    # header thresholds: the bench measures at the spec's (run_bench.thresholds())
    th = spec["library"]["thresholds_pct"]
    want = {"input_threshold_pct_rise": th["input_rise"], "input_threshold_pct_fall": th["input_fall"],
            "output_threshold_pct_rise": th["output_rise"], "output_threshold_pct_fall": th["output_fall"],
            "slew_lower_threshold_pct_rise": th["slew_lower"], "slew_lower_threshold_pct_fall": th["slew_lower"],
            "slew_upper_threshold_pct_rise": th["slew_upper"], "slew_upper_threshold_pct_fall": th["slew_upper"],
            "slew_derate_from_library": spec["library"]["slew_derate_from_library"]}
    for k, w in want.items():
        v = lib["thresholds"].get(k)
        try:
            ok = v is not None and abs(float(v) - float(w)) < 1e-9
        except ValueError:
            ok = False
        row("header", k, v, w, "equal", ok)

    # the bench's own coverage of the table
    miss = coverage(meas["points"], meas.get("corner"), size)
    row("bench coverage", f"{len(meas['points'])} points", None, None,
        "every row, column and corner (every point at tt)", not miss)
    if miss:
        rows[-1]["liberty"] = f"missing {miss}"

    # the edge of each table: its indexes are exactly what the bench simulated
    for name, t in lib["tables"].items():
        shape = [len(t["values"])] + sorted({len(r) for r in t["values"]})
        row("table edge", f"{name} size", shape, size, "equal", shape == list(size))
        if t["variable_1"] is not None:
            row("table edge", f"{name} variable_1", t["variable_1"], VAR1[0], "input transition",
                t["variable_1"] in VAR1)
            row("table edge", f"{name} variable_2", t["variable_2"], VAR2[0], "output load",
                t["variable_2"] in VAR2)
        row("table edge", f"{name} index_1 (ns)", t["index_1"], slews, "the simulated slews, rel 1e-4",
            _close_list(t["index_1"], slews))
        row("table edge", f"{name} index_2 (pF)", t["index_2"], loads,
            f"the simulated loads, rel {run_bench.INDEX_REL:g}",
            _close_list(t["index_2"], loads, rel=run_bench.INDEX_REL))

    # table values at every bench point (measured at the bench's own slew and load)
    for p in meas["points"]:
        i, j = p["i"], p["j"]
        where = f"[{i}][{j}] slew {slews[i]:.4g} ns load {loads[j]:.4g} pF"
        for name in TIMING_TABLES:
            kind = "delay" if name.startswith("cell_") else "transition"
            v = _at(lib["tables"][name], i, j)
            allowed = max(tol[kind]["rel"] * abs(p[name]), tol[kind]["abs_ns"])
            row(name, where, v, p[name], allowed, _ok(v, p[name], allowed))
        for name in POWER_TABLES:
            v = _at(lib["tables"][name], i, j)
            event = abs(p[name]) + p["half_cv2_pj"]
            allowed = tol["internal_power"]["rel_of_event_energy"] * event
            row(name, where, v, p[name], allowed, _ok(v, p[name], allowed))

    # the output's load limit
    mc = lib.get("max_capacitance")
    bm = meas.get("max_cap")
    if bm is None:
        row("max_capacitance", "pin Y (pF)", mc, None, "the bench's load limit", False)
    else:
        lo = (1 - MAX_CAP_BELOW) * bm["pf"]
        row("max_capacitance", f"pin Y (pF): transition {bm['max_transition_ns']} ns at slew "
            f"{bm['slew_ns']} ns (rise {bm['rise_pf']:.5g}, fall {bm['fall_pf']:.5g})",
            mc, bm["pf"], f"[{lo:.5g}, {bm['pf']:.5g}]", mc is not None and lo <= mc <= bm["pf"])
    row("table edge", "max_capacitance of Y within index_2 (pF)", mc, loads[-1],
        "<= last load", mc is not None and 0 < mc <= loads[-1] * (1 + run_bench.INDEX_REL))

    # pin capacitance
    ct = tol["capacitance"]
    for name, key, benchv in (("capacitance", "cap", meas["c_in_pf"]),
                              ("rise_capacitance", "rise_cap", meas["c_in_rise_pf"]),
                              ("fall_capacitance", "fall_cap", meas["c_in_fall_pf"])):
        v = lib[key]
        if v is None and name != "capacitance":
            continue
        allowed = max(ct["rel"] * abs(benchv), ct["abs_pf"])
        row(name, "pin A (pF)", v, benchv, allowed, _ok(v, benchv, allowed))

    # leakage: the spec's relative tolerance, with the bench's own floor (far below the spec's
    # abs_nw, which is larger than the whole leakage with A low: a tightening, README)
    rel, floor = tol["leakage"]["rel"], min(run_bench.LEAK_FLOOR_NW, tol["leakage"]["abs_nw"])
    states = {"!A": meas["dc"]["leakage_nw"]["!A"], "A": meas["dc"]["leakage_nw"]["A"]}
    aliases = {"!A": ("!A", "A'", "(!A)"), "A": ("A", "(A)")}
    for st, benchv in states.items():
        found = [v for w, v in lib["leakage"].items() if w in aliases[st]]
        v = found[0] if len(found) == 1 else None
        allowed = max(rel * abs(benchv), floor)
        row("leakage_power", f"when {st} (nW)", v, benchv, allowed, _ok(v, benchv, allowed))
    benchv = meas["dc"]["leakage_avg_nw"]
    v = lib["cell_leakage"]
    allowed = max(rel * abs(benchv), floor)
    row("cell_leakage_power", "average of the states (nW)", v, benchv, allowed, _ok(v, benchv, allowed))

    # timing sense, type and function
    row("timing_sense", "A -> Y", lib["timing_sense"], meas["dc"]["timing_sense"], "equal",
        lib["timing_sense"] == meas["dc"]["timing_sense"])
    row("timing_type", "A -> Y", lib["timing_type"], "combinational", "equal",
        lib["timing_type"] == "combinational")
    f = (lib["function"] or "").replace(" ", "").replace('"', "")
    want_f = {(1, 0): ("!A", "(!A)", "A'"), (0, 1): ("A", "(A)")}.get(
        (meas["dc"]["function_y_at_a0"], meas["dc"]["function_y_at_a1"]), ())
    row("function", "pin Y", f, want_f[0] if want_f else "?", "equal", f in want_f)
    return rows


# ------------------------------------------------------------------ the cells of the library
def library_cells():
    """The cells of the library: the project's list and every folder under cells/ with a
    cell.yaml (a cell added to either is a cell the bench must check or list)."""
    found = {d for d in os.listdir(common.CELLS_DIR)
             if os.path.isfile(os.path.join(common.CELLS_DIR, d, "cell.yaml"))}
    return sorted(set(common.CELLS) | found)


def liberty_cells(path):
    """The names of the cells of a Liberty file, in order (a name written twice, twice)."""
    return [g.name for g in lr.parse_file(path).subgroups("cell")]


def check_inventory(lib_cells, library=None):
    """Rows: the Liberty lists exactly the cells the bench checks (BENCH_CELLS), each once; no
    cell listed as not yet characterized is in it; every cell of the library is one or the
    other."""
    library = library_cells() if library is None else list(library)
    rows = []

    def row(cell, where, libv, benchv, ok):
        rows.append({"cell": cell, "entry": "cells", "where": where, "liberty": libv, "bench": benchv,
                     "allowed": "equal", "ok": bool(ok)})

    have = list(lib_cells)
    for c in BENCH_CELLS:
        n = have.count(c)
        row(c, "checked by the bench: in the Liberty once", f"{n} x", "1 x", n == 1)
    for c in sorted(set(have) - set(BENCH_CELLS)):
        why = NOT_CHARACTERIZED.get(c)
        row(c, "in the Liberty, not checked by the bench", "present",
            f"absent (not yet characterized: {why})" if why else "absent (not a cell the bench checks)", False)
    for c in sorted(set(NOT_CHARACTERIZED) - set(have)):
        if c in library:
            row(c, "not yet characterized: absent from the Liberty", "absent", "absent", True)
        else:
            row(c, "listed as not yet characterized", "not a cell of the library",
                "a cell of the library", False)
    for c in sorted(set(library) - set(BENCH_CELLS) - set(NOT_CHARACTERIZED)):
        row(c, "a cell of the library", "neither checked by the bench nor listed as not yet characterized",
            "one or the other", False)
    return rows


# ------------------------------------------------------------------ cells without signal pins
def _bool(v):
    """A Liberty boolean: True, False, None (absent) or the text as written (not a boolean)."""
    if v is None:
        return None
    t = str(v).strip().lower()
    return {"true": True, "false": False}.get(t, v)


def _number(v, where):
    try:
        return float(v)
    except (TypeError, ValueError):
        common.fail(f"{where}: '{v}' is not a number")


def read_physical(path, cell):
    """What the bench checks of a cell without signal pins (tap, fill): its flags, its pins and
    pg_pins, and its leakage in nW."""
    lib = lr.parse_file(path, cell)
    u = units(lib, path)
    c = lib.subgroup("cell", cell, path)
    where = f"{path}: cell {cell}"
    return {
        "path": path, "cell": cell, "units": u,
        "flags": {k: c.attr(k) for k in (*KIND_FLAGS["tap"], *PHYSICAL_FLAGS)},
        "signal_pins": [f"{g.kind}({g.name})" for g in c.groups if g.kind in ("pin", "bus", "bundle")],
        "pg_pins": [(g.name, g.attr("pg_type")) for g in c.subgroups("pg_pin")],
        "cell_leakage": (_number(c.attr("cell_leakage_power"), where) * u["nw"]
                         if c.attr("cell_leakage_power") is not None else None),
        "leakage": [(g.attr("when"),
                     _number(g.attr("value"), where) * u["nw"] if g.attr("value") is not None else None)
                    for g in c.subgroups("leakage_power")],
    }


def check_physical(lib, meas, kind):
    """Rows for a cell without signal pins (kind 'tap' or 'fill') against the bench's DC deck
    (run_bench.measure_physical): what the cell says it is, no signal pin, its pg_pins the
    supplies the bench drove, and cell_leakage_power (and every leakage_power group) within
    the leakage tolerance of the bench's P = -sum(V * I), with the bench's floor."""
    cell = lib["cell"]
    rows = []

    def row(entry, where, libv, benchv, allowed, ok):
        rows.append({"cell": cell, "entry": entry, "where": where, "liberty": libv, "bench": benchv,
                     "allowed": allowed, "ok": bool(ok)})

    if meas.get("subckt") != cell:
        common.fail(f"bench result for {meas.get('subckt')} given to check {cell}")
    for k, want in {**KIND_FLAGS[kind], **PHYSICAL_FLAGS}.items():
        v = _bool(lib["flags"].get(k))
        ok = v is True if want else v in (None, False)
        row("cell kind" if k in KIND_FLAGS[kind] else "physical only", k, lib["flags"].get(k),
            "true" if want else "absent or false", "equal", ok)
    row("signal pins", "pin, bus and bundle groups", lib["signal_pins"], [], "none", not lib["signal_pins"])
    names = [n for n, _ in lib["pg_pins"]]
    ports = sorted(p.upper() for p in meas["ports"])
    row("pg_pin", "names: the netlist's ports (driven), each once", sorted(names),
        ports, "equal", sorted(names) == ports)
    for n, t in lib["pg_pins"]:
        row("pg_pin", f"{n} pg_type", t, PG_TYPES.get(n), "equal", PG_TYPES.get(n) == t)

    tol = run_bench.spec()["gates"]["independent_bench"]
    rel, floor = tol["leakage"]["rel"], min(run_bench.LEAK_FLOOR_NW, tol["leakage"]["abs_nw"])
    benchv = meas["leakage_nw"]
    allowed = max(rel * abs(benchv), floor)
    v = lib["cell_leakage"]
    row("cell_leakage_power", "every supply at its rail (nW)", v, benchv, allowed, _ok(v, benchv, allowed))
    for k, (when, v) in enumerate(lib["leakage"]):
        # a cell without signal pins has one state: a `when` names a pin it does not have
        row("leakage_power", f"group {k} (nW)", v, benchv, allowed, _ok(v, benchv, allowed))
        if when is not None:
            row("leakage_power", f"group {k} when", when, None, "no `when`: the cell has one state", False)
    return rows


# ------------------------------------------------------------------ the library's own entries
# A number equals its reference within this fraction of it: the writer's 6 significant digits
# round by at most 5e-6, a file written with 5 digits still passes, 1 % off fails by 100 x.
ENTRY_REL = 1e-4
UNIT_ATTRS = (("time", "time_unit"), ("voltage", "voltage_unit"), ("current", "current_unit"),
              ("leakage_power", "leakage_power_unit"), ("resistance", "pulling_resistance_unit"))
# Library attributes the spec does not state: as the kit's own library of the corner writes them
KIT_SAME = ("delay_model", "bus_naming_style", "default_cell_leakage_power", "default_fanout_load",
            "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap",
            "default_leakage_power_density", "nom_process")
KIT_SAME_OPERATING = ("process", "tree_type")


def same(v, ref, scale=None):
    """v equals ref within ENTRY_REL of scale (|ref| unless given; a scale of 0: exactly)."""
    scale = abs(ref) if scale is None else abs(scale)
    return v is not None and ref is not None and abs(v - ref) <= ENTRY_REL * scale


def table_slew_reach(indexes):
    """The largest input slew that every one of the tables holds (the least of their largest
    index slews): a pin's max_transition beyond it sends STA past the edge of a table."""
    return min(max(ix) for ix in indexes)


_KIT = {}


def kit_library(corner):
    """The kit's own Liberty of the corner (its header and its inv_1), parsed once."""
    if corner not in _KIT:
        from bench import anchor      # here, as in main(): anchor reads check_lib's units
        _KIT[corner] = lr.parse_file(anchor.kit_liberty(corner), anchor.KIT_CELL)
    return _KIT[corner]


def _float(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def _template_of(lib, table):
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.subgroups(kind):
            if g.name == table.name:
                return g
    return None


def _slew_axis(lib, table, where):
    """The input-slew index of one table (its own, or its template's), in the library's unit;
    None when neither names an input transition."""
    tmpl = _template_of(lib, table)
    for n, var in (("index_1", "variable_1"), ("index_2", "variable_2")):
        if tmpl is not None and tmpl.attr(var) in VAR1:
            ix = table.complex_attr(n) or tmpl.complex_attr(n)
            return lr.numbers(ix, where) if ix else None
    return None


def check_entries(lib, corner, kit=None):
    """Rows for the entries of one parsed Liberty (liberty_read.parse_file) that no deck
    simulates, each against its reference: the spec, the bench's rails and load index, and the
    kit's own library of the corner (`kit`, default kit_library(corner))."""
    spec = run_bench.spec()
    c = common.corner(corner)          # a corner not in the spec: a clear error
    kit = kit_library(corner) if kit is None else kit
    vdd, temp = float(c["voltage"]), float(c["temperature"])
    where0 = f"library {lib.name}"
    rows = []

    def row(cell, entry, where, libv, ref, allowed, ok):
        rows.append({"cell": cell, "entry": entry, "where": where, "liberty": libv, "bench": ref,
                     "allowed": allowed, "ok": bool(ok)})

    want = f"{spec['library']['name']}__{corner}"
    row("library", "library name", "the spec's library name and corner", lib.name, want, "equal",
        lib.name == want)

    # units: the spec's
    units_spec = spec["library"]["units"]
    norm = lambda t: (t or "").replace(" ", "").lower()
    for key, attr in UNIT_ATTRS:
        v = lib.attr(attr)
        row("library", "units", f"{attr}: the spec's units.{key}", v, units_spec[key], "equal",
            norm(v) == norm(units_spec[key]))
    cap = lib.complex_attr("capacitive_load_unit") or []
    v = f"{_float(cap[0]):g}{cap[1]}" if len(cap) == 2 and _float(cap[0]) is not None else ", ".join(cap)
    row("library", "units", "capacitive_load_unit: the spec's units.capacitance", v,
        units_spec["capacitance"], "equal", norm(v) == norm(units_spec["capacitance"]))
    u = units(lib, where0)

    def scaled(group, attr, factor=1.0):
        v = _float(group.attr(attr))
        return v * factor if v is not None else None

    # what the spec leaves to convention: the kit's own library of the corner
    tech, kit_tech = lib.complex_attr("technology"), kit.complex_attr("technology")
    row("library", "technology", "the kit's library of the corner", tech, kit_tech, "equal",
        tech is not None and tech == kit_tech)
    kit_op = [g for g in kit.subgroups("operating_conditions")
              if g.name == kit.attr("default_operating_conditions")]
    ours_op = lib.subgroups("operating_conditions")

    def as_kit(entry, v, ref):
        fv, fr = _float(v), _float(ref)
        ok = same(fv, fr) if fv is not None and fr is not None else v is not None and v == ref
        row("library", entry, "the kit's library of the corner", v, ref, "equal", ok)

    for n in KIT_SAME:
        as_kit(n, lib.attr(n), kit.attr(n))
    for n in KIT_SAME_OPERATING:
        as_kit(f"operating_conditions {n}", ours_op[0].attr(n) if len(ours_op) == 1 else None,
               kit_op[0].attr(n) if len(kit_op) == 1 else None)

    # the corner: nominal and operating conditions
    v = scaled(lib, "nom_voltage", u["v"])
    row("library", "nom_voltage", "the spec corner's voltage (V)", v, vdd, f"rel {ENTRY_REL:g}",
        same(v, vdd))
    v = scaled(lib, "nom_temperature")
    row("library", "nom_temperature", "the spec corner's temperature (C)", v, temp,
        f"rel {ENTRY_REL:g}", same(v, temp))
    row("library", "operating_conditions", "groups: one, named after the corner",
        [g.name for g in ours_op], [corner], "equal", [g.name for g in ours_op] == [corner])
    for g in ours_op:
        v = scaled(g, "voltage", u["v"])
        row("library", "operating_conditions voltage", f"{g.name}: the spec corner's voltage (V)",
            v, vdd, f"rel {ENTRY_REL:g}", same(v, vdd))
        v = scaled(g, "temperature")
        row("library", "operating_conditions temperature",
            f"{g.name}: the spec corner's temperature (C)", v, temp, f"rel {ENTRY_REL:g}", same(v, temp))
    row("library", "default_operating_conditions", "the spec's corner",
        lib.attr("default_operating_conditions"), corner, "equal",
        lib.attr("default_operating_conditions") == corner)

    # supplies: the voltage the bench drives each at
    rails = run_bench.supply_rails(vdd)
    vmap = [(a[0], _float(a[1]) * u["v"] if len(a) == 2 and _float(a[1]) is not None else None)
            for n, a in lib.complex if n == "voltage_map" and a]
    names = [n for n, _ in vmap]
    for n, v in vmap:
        ref = rails.get(n)
        row("library", "voltage_map", f"{n} (V): the bench's rail at the spec corner's voltage",
            v, ref, f"{ENTRY_REL:g} x VDD", same(v, ref, scale=vdd) and names.count(n) == 1)
    for cell in lib.subgroups("cell"):
        for pg in cell.subgroups("pg_pin"):
            vn = pg.attr("voltage_name")
            row(cell.name, "pg_pin voltage_name", f"{pg.name}: a voltage_map on its own rail", vn,
                pg.name, "same rail",
                vn in names and pg.name in rails and vn in rails and rails[vn] == rails[pg.name])

    # transition limits: the spec's, and inside every table of the pin's arcs
    limit = float(spec["library"]["default_max_transition_ns"])
    default = scaled(lib, "default_max_transition", u["ns"])
    row("library", "default_max_transition", "the spec's default_max_transition_ns (ns)",
        default, limit, f"rel {ENTRY_REL:g}", same(default, limit))
    for cell in lib.subgroups("cell"):
        pins = cell.subgroups("pin")
        for p in pins:
            has = p.attr("max_transition") is not None
            eff = scaled(p, "max_transition", u["ns"]) if has else default
            how = "its own" if has else "the library's default"
            row(cell.name, "max_transition", f"pin {p.name} ({how}, ns): the spec's default_max_transition_ns",
                eff, limit, f"rel {ENTRY_REL:g}", same(eff, limit))
            if p.attr("direction") != "input":
                continue
            axes = []
            for q in pins:
                for g in q.groups:
                    if g.kind in ("timing", "internal_power") and g.attr("related_pin") == p.name:
                        for t in g.groups:
                            if t.complex_attr("values") is not None:
                                ax = _slew_axis(lib, t, where0)
                                axes.append([x * u["ns"] for x in ax] if ax else [])
            reach = table_slew_reach(axes) if axes and all(axes) else None
            row(cell.name, "max_transition", f"pin {p.name} (ns): within the slews of every table of its arcs",
                eff, reach, "<= the least of their largest slews",
                eff is not None and reach is not None and eff <= reach * (1 + ENTRY_REL))

    # templates: the spec's slews and table size, the bench's own loads
    slews, loads = run_bench.slew_index(), run_bench.load_index()
    size = list(spec["library"]["table_size"])
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.subgroups(kind):
            w = f"{kind} {g.name}"
            row("library", "template", f"{w} variable_1", g.attr("variable_1"), VAR1[0],
                "input transition", g.attr("variable_1") in VAR1)
            row("library", "template", f"{w} variable_2", g.attr("variable_2"), VAR2[0],
                "output load", g.attr("variable_2") in VAR2)
            i1 = [x * u["ns"] for x in lr.numbers(g.complex_attr("index_1") or [], where0)]
            i2 = [x * u["pf"] for x in lr.numbers(g.complex_attr("index_2") or [], where0)]
            row("library", "template", f"{w} size", [len(i1), len(i2)], size, "equal",
                [len(i1), len(i2)] == size)
            row("library", "template", f"{w} index_1 (ns): the spec's slews", i1, slews, "rel 1e-4",
                _close_list(i1, slews))
            row("library", "template", f"{w} index_2 (pF): the bench's loads", i2, loads,
                f"rel {run_bench.INDEX_REL:g}", _close_list(i2, loads, rel=run_bench.INDEX_REL))
    return rows


def failures(rows):
    return [r for r in rows if not r["ok"]]


def _fmt(x):
    if isinstance(x, float):
        return f"{x:.5g}"
    if isinstance(x, list):
        return "[" + ", ".join(_fmt(y) for y in x) + "]"
    return str(x)


def report(rows):
    lines = []
    for r in rows:
        lines.append(f"{'ok  ' if r['ok'] else 'FAIL'} {r.get('cell', CELL):<16} {r['entry']:<20} "
                     f"{r['where']:<48} "
                     f"liberty {_fmt(r['liberty'])}  bench {_fmt(r['bench'])}  allowed {_fmt(r['allowed'])}")
    return "\n".join(lines)


def check_file(path, corner, netlist=None, meas_cache=None):
    """Parse a Liberty, run (or reuse) the bench at the corner, return (rows, meas)."""
    lib = read_cell(path)
    key = (corner, netlist)
    meas = meas_cache.get(key) if meas_cache is not None else None
    if meas is None:
        meas = run_bench.measure(corner, None, netlist)
        if meas_cache is not None:
            meas_cache[key] = meas
    return check(lib, meas), meas


def check_library(path, corner, netlist=None, meas_cache=None):
    """Every cell of one Liberty against the bench: the cells it lists (check_inventory), the
    library's own entries (check_entries), inv_1 (check), and each cell without signal pins
    (check_physical).  Returns (rows, {cell: bench
    result})."""
    meas_cache = {} if meas_cache is None else meas_cache
    names = liberty_cells(path)
    rows = check_inventory(names)        # a bench cell missing from the Liberty fails here
    rows += check_entries(lr.parse_file(path), corner)
    out = {}
    if CELL in names:
        rows_inv, out[CELL] = check_file(path, corner, netlist, meas_cache)
        rows += rows_inv
    for cell, kind in run_bench.PHYSICAL_CELLS.items():
        if cell not in names:
            continue
        key = (corner, cell)
        if key not in meas_cache:
            meas_cache[key] = run_bench.measure_physical(corner, cell)
        out[cell] = meas_cache[key]
        rows += check_physical(read_physical(path, cell), out[cell], kind)
    return rows, out


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m bench.check_lib")
    ap.add_argument("corner")
    ap.add_argument("libs", nargs="*")
    ap.add_argument("--netlist")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    common.corner(a.corner)
    # the kit's own anchor first: models that do not belong to this corner make every
    # comparison below meaningless (bench/anchor.py)
    from bench import anchor
    anchor_errors = anchor.check(a.corner)
    print(f"== anchor {a.corner} (kit hd inv_1 netlist vs kit hd Liberty): "
          f"{'ok' if not anchor_errors else 'FAILED'}")
    for e in anchor_errors:
        print("FAIL " + e)
    libs = a.libs or [os.path.join(common.BUILD, "lib", f"ondivra__{a.corner}.lib"),
                      os.path.join(common.LIB_DIR, f"ondivra__{a.corner}.lib")]
    cache, bad, out = {}, len(anchor_errors), {}
    for path in libs:
        rows, meas = check_library(path, a.corner, a.netlist, cache)
        nets = ", ".join(f"{c} {os.path.relpath(m['netlist'], common.REPO)}" for c, m in meas.items())
        print(f"== {path} ({a.corner}; netlists {nets})")
        print(report(rows))
        n = len(failures(rows))
        print(f"== {len(rows) - n} ok, {n} failed")
        bad += n
        out[path] = {"rows": rows, "bench": meas}
    if a.json:
        with open(a.json, "w") as f:
            json.dump(out, f, indent=1)
    return 1 if bad else 0


if __name__ == "__main__":
    common.cli(main)
