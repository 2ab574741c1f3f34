"""Write the Liberty library of one corner from the characterization results.

Run: python3 -m ondivra.liberty <corner> <out.lib> [--char-root DIR]
Reads <char-root>/<cell>/char/<corner>.json for every cell (char-root defaults to build/) and
writes the library `ondivra__<corner>`: units, thresholds, slew derate and default_max_transition
from docs/signoff.yaml, nominal and operating conditions of the corner, one lu_table_template and
one power_lut_template per load index, voltage_map for VPWR/VGND/VPB/VNB, and per cell its area
(LEF SIZE: sites x site width x row height), pg_pins, leakage, pins, timing and internal power.
Sequential cells (kind: sequential) are not in the Liberty yet: their arcs come in a later
issue (ondivra.characterize.in_liberty).  Tap and fill cells are physical-only: area, pg_pins,
zero leakage, dont_touch and dont_use, and is_tap_cell / is_filler_cell (OpenROAD's Liberty
reader knows both; OpenSTA ignores them).

Also a small Liberty reader (read_liberty) for the tests and the Verilog writer.
"""
import argparse
import json
import os
import re
from decimal import Decimal

from ondivra import common
from ondivra.characterize import cell_facts, liberty_cells

PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")


# --------------------------------------------------------------------------- numbers
def num(v, sig=6):
    """A number with `sig` significant digits, positional (no exponent), no trailing zeros."""
    v = float(v)
    if v == 0:
        return "0"
    s = format(Decimal(f"{v:.{sig}g}"), "f")
    if "." in s:
        s = s.rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def unit_pair(text):
    m = re.fullmatch(r"\s*([0-9.]+)\s*([A-Za-z]+)\s*", text)
    if not m:
        common.fail(f"unit '{text}' in {common.SPEC_FILE} is not <number><unit>")
    return m.group(1), m.group(2)


# --------------------------------------------------------------------------- writer
class W:
    def __init__(self):
        self.lines = []
        self.ind = 0

    def __call__(self, text):
        self.lines.append("  " * self.ind + text)

    def open(self, text):
        self(text + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def row(vals):
    return ", ".join(num(v) for v in vals)


def table(w, kind, template, index_1, index_2, values):
    w.open(f'{kind} ("{template}")')
    w(f'index_1 ("{row(index_1)}");')
    w(f'index_2 ("{row(index_2)}");')
    rows = [f'"{row(r)}"' for r in values]
    w("values (" + (", \\\n" + "  " * (w.ind + 4)).join(rows) + ");")
    w.close()


def load_char(char_root, cell, corner):
    p = os.path.join(char_root, cell, "char", f"{corner}.json")
    common.need_file(p, f"characterization of {cell} at {corner} "
                        f"(run `python3 -m ondivra.characterize {cell} {corner}`)")
    with open(p) as f:
        r = json.load(f)
    if r.get("cell") != cell or r.get("corner") != corner:
        common.fail(f"{p} holds {r.get('cell')} at {r.get('corner')}, not {cell} at {corner}")
    return r


def area(facts, spec):
    site = spec["library"]["site"]
    return facts["sites"] * site["width"] * site["height"]


def template_names(loads):
    key = "_".join(num(x).replace(".", "p") for x in loads[-1:])
    return f"delay_7x7_top{key}", f"energy_7x7_top{key}"


def pg_pins(w, facts):
    for p, t in facts["power"].items():
        if t not in PG_TYPES:
            common.fail(f"{facts['name']}: power pin {p} has pg_type '{t}' (want one of {PG_TYPES})")
        w.open(f'pg_pin ("{p}")')
        w(f'pg_type : "{t}";')
        w(f'voltage_name : "{p}";')
        w.close()


def rail_pins(facts):
    pw = [p for p, t in facts["power"].items() if t == "primary_power"]
    gd = [p for p, t in facts["power"].items() if t == "primary_ground"]
    if len(pw) != 1 or len(gd) != 1:
        common.fail(f"{facts['name']}: want one primary_power and one primary_ground pin")
    return pw[0], gd[0]


def write_cell(w, facts, r, spec):
    name = facts["name"]
    w.open(f'cell ("{name}")')
    w(f"area : {num(area(facts, spec))};")
    kind = facts["kind"]
    if kind in ("tap", "fill"):
        w("dont_touch : true;")
        w("dont_use : true;")
        w(f"{'is_tap_cell' if kind == 'tap' else 'is_filler_cell'} : true;")
    w(f"cell_leakage_power : {num(r['cell_leakage_power_nw'])};")
    for lk in r["leakage"]:
        if lk["when"]:
            w.open("leakage_power ()")
            w(f'when : "{lk["when"]}";')
            w(f"value : {num(lk['value_nw'])};")
            w.close()
    pg_pins(w, facts)
    if kind == "logic":
        vpwr, vgnd = rail_pins(facts)
        slews, loads = r["index_1_slew_ns"], r["index_2_load_pf"]
        dt, pt = template_names(loads)
        for p, d in r["pins"].items():
            w.open(f'pin ("{p}")')
            w(f"direction : {d['direction']};")
            w(f'related_power_pin : "{vpwr}";')
            w(f'related_ground_pin : "{vgnd}";')
            if d["direction"] == "input":
                w(f"capacitance : {num(d['capacitance'])};")
                w(f"rise_capacitance : {num(d['rise_capacitance'])};")
                w(f"fall_capacitance : {num(d['fall_capacitance'])};")
                w(f"max_transition : {num(spec['library']['default_max_transition_ns'])};")
            else:
                w(f'function : "{d["function"]}";')
                w(f"max_capacitance : {num(d['max_capacitance'])};")
                for t in d["timing"]:
                    w.open("timing ()")
                    w(f'related_pin : "{t["related_pin"]}";')
                    w(f"timing_sense : {t['timing_sense']};")
                    w(f"timing_type : {t['timing_type']};")
                    if t.get("when"):
                        w(f'when : "{t["when"]}";')
                        w(f'sdf_cond : "{t["when"]}";')
                    for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                        table(w, n, dt, slews, loads, t[n])
                    w.close()
                for ip in d["internal_power"]:
                    w.open("internal_power ()")
                    w(f'related_pin : "{ip["related_pin"]}";')
                    if ip.get("when"):
                        w(f'when : "{ip["when"]}";')
                    for n in ("rise_power", "fall_power"):
                        table(w, n, pt, slews, loads, ip[n])
                    w.close()
            w.close()
    w.close()


def build(corner, out, char_root=None, cmd=None):
    spec = common.spec()
    c = common.corner(corner)
    lib = spec["library"]
    char_root = char_root or common.BUILD
    # sequential cells are left out until their Liberty arcs come (not built yet: UNMET.md, view.liberty)
    cells = liberty_cells()
    results = {cell: load_char(char_root, cell, corner) for cell in cells}
    facts = {cell: cell_facts(cell) for cell in cells}
    vdd = float(c["voltage"])
    for cell, r in results.items():
        if abs(r["voltage"] - vdd) > 1e-9 or abs(r["temperature"] - c["temperature"]) > 1e-9 \
                or r["process"] != c["process"]:
            common.fail(f"{cell}: characterized at {r['process']} {r['voltage']} V "
                        f"{r['temperature']} C, corner {corner} wants {c['process']} {vdd} V "
                        f"{c['temperature']} C")
        if r["kind"] == "logic" and r["index_1_slew_ns"] != lib["input_slew_index_ns"]:
            common.fail(f"{cell} {corner}: slew index differs from {common.SPEC_FILE}")
        size = [len(r["index_1_slew_ns"]), len(r["index_2_load_pf"])]
        if r["kind"] == "logic" and size != lib["table_size"]:
            common.fail(f"{cell} {corner}: table size differs from {common.SPEC_FILE}")
    units = lib["units"]
    th = lib["thresholds_pct"]
    name = f"{lib['name']}__{corner}"
    w = W()
    cmd = cmd or f"python3 -m ondivra.liberty {corner} {out}"
    w(common.header(cmd, "/*").rstrip("\n") + " */")
    w.open(f'library ("{name}")')
    w('technology ("cmos");')
    w('delay_model : "table_lookup";')
    w('bus_naming_style : "%s[%d]";')
    w(f'time_unit : "{units["time"]}";')
    w(f'voltage_unit : "{units["voltage"]}";')
    w(f'current_unit : "{units["current"]}";')
    w(f'leakage_power_unit : "{units["leakage_power"]}";')
    w(f'pulling_resistance_unit : "{units["resistance"]}";')
    cv, cu = unit_pair(units["capacitance"])
    w(f'capacitive_load_unit ({cv}, "{cu}");')
    for edge in ("rise", "fall"):
        w(f"input_threshold_pct_{edge} : {num(th['input_' + edge])};")
        w(f"output_threshold_pct_{edge} : {num(th['output_' + edge])};")
        w(f"slew_lower_threshold_pct_{edge} : {num(th['slew_lower'])};")
        w(f"slew_upper_threshold_pct_{edge} : {num(th['slew_upper'])};")
    w(f"slew_derate_from_library : {num(lib['slew_derate_from_library'])};")
    w(f"default_max_transition : {num(lib['default_max_transition_ns'])};")
    w("default_cell_leakage_power : 0;")
    w("default_fanout_load : 1;")
    w("default_inout_pin_cap : 0;")
    w("default_input_pin_cap : 0;")
    w("default_output_pin_cap : 0;")
    w("default_leakage_power_density : 0;")
    w("nom_process : 1;")
    w(f"nom_voltage : {num(vdd)};")
    w(f"nom_temperature : {num(c['temperature'])};")
    w.open(f'operating_conditions ("{corner}")')
    w("process : 1;")
    w(f"voltage : {num(vdd)};")
    w(f"temperature : {num(c['temperature'])};")
    w("tree_type : balanced_tree;")
    w.close()
    w(f'default_operating_conditions : "{corner}";')
    volts = {"primary_power": vdd, "nwell": vdd, "primary_ground": 0.0, "pwell": 0.0}
    vmap = {}
    for cell in cells:
        for p, t in facts[cell]["power"].items():
            vmap.setdefault(p, volts[t])
    for p, v in vmap.items():
        w(f'voltage_map ("{p}", {num(v)});')
    done = set()
    for cell in cells:
        r = results[cell]
        if r["kind"] != "logic":
            continue
        dt, pt = template_names(r["index_2_load_pf"])
        if dt in done:
            continue
        done.add(dt)
        w.open(f'lu_table_template ("{dt}")')
        w("variable_1 : input_net_transition;")
        w("variable_2 : total_output_net_capacitance;")
        w(f'index_1 ("{row(r["index_1_slew_ns"])}");')
        w(f'index_2 ("{row(r["index_2_load_pf"])}");')
        w.close()
        w.open(f'power_lut_template ("{pt}")')
        w("variable_1 : input_transition_time;")
        w("variable_2 : total_output_net_capacitance;")
        w(f'index_1 ("{row(r["index_1_slew_ns"])}");')
        w(f'index_2 ("{row(r["index_2_load_pf"])}");')
        w.close()
    for cell in cells:
        write_cell(w, facts[cell], results[cell], spec)
    w.close()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write(w.text())
    return out


# --------------------------------------------------------------------------- reader
class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs = {}          # simple attributes  name : value ;
        self.complex = {}        # complex attributes name (args) ;
        self.groups = []

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind, arg=None):
        g = self.find(kind, arg)
        if len(g) != 1:
            common.fail(f"Liberty: want one {kind} {arg or ''} in {self.kind} {self.args}, found {len(g)}")
        return g[0]


_LTOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text, path):
    pos = 0
    n = len(text)
    while pos < n:
        m = _LTOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            common.fail(f"{path}: cannot read Liberty at offset {pos}: {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        if m.group(2):
            yield ("str", m.group(2)[1:-1].replace("\\\n", ""))
        elif m.group(3):
            yield ("p", m.group(3))
        else:
            yield ("w", m.group(5))


def read_liberty(path):
    """Parse a Liberty file into Group objects (the top `library` group is returned)."""
    common.need_file(path, "Liberty file")
    with open(path) as f:
        toks = list(_tokens(f.read(), path))
    i = 0

    def expect(p):
        nonlocal i
        if i >= len(toks) or toks[i] != ("p", p):
            got = toks[i] if i < len(toks) else "end of file"
            common.fail(f"{path}: Liberty syntax: want '{p}', got {got}")
        i += 1

    def body(g):
        nonlocal i
        while True:
            if i >= len(toks):
                common.fail(f"{path}: Liberty syntax: group {g.kind} not closed")
            t = toks[i]
            if t == ("p", "}"):
                i += 1
                return
            if t[0] not in ("w", "str"):
                common.fail(f"{path}: Liberty syntax: unexpected {t[1]!r}")
            name = t[1]
            i += 1
            if i < len(toks) and toks[i] == ("p", ":"):
                i += 1
                vals = []
                while i < len(toks) and toks[i] not in (("p", ";"), ("p", "}")):
                    vals.append(toks[i][1])
                    i += 1
                if i < len(toks) and toks[i] == ("p", ";"):
                    i += 1
                g.attrs.setdefault(name, " ".join(vals))
            elif i < len(toks) and toks[i] == ("p", "("):
                i += 1
                args = []
                while i < len(toks) and toks[i] != ("p", ")"):
                    if toks[i] != ("p", ","):
                        args.append(toks[i][1])
                    i += 1
                expect(")")
                if i < len(toks) and toks[i] == ("p", "{"):
                    i += 1
                    sub = Group(name, args)
                    g.groups.append(sub)
                    body(sub)
                else:
                    if i < len(toks) and toks[i] == ("p", ";"):
                        i += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                common.fail(f"{path}: Liberty syntax after '{name}'")

    if not toks or toks[0] != ("w", "library"):
        common.fail(f"{path}: does not start with a library group")
    i = 1
    expect("(")
    args = []
    while i < len(toks) and toks[i] != ("p", ")"):
        args.append(toks[i][1])
        i += 1
    expect(")")
    expect("{")
    top = Group("library", args)
    body(top)
    if i != len(toks):
        common.fail(f"{path}: text after the library group")
    return top


def floats(s):
    return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]


def table_values(g):
    """(index_1, index_2, rows) of a table group."""
    i1 = floats(g.complex["index_1"][0][0])
    i2 = floats(g.complex["index_2"][0][0])
    rows = [floats(r) for r in g.complex["values"][0]]
    return i1, i2, rows


TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def _walk(g, key, out):
    """Leaves of a library: {key: value}; a table value's key ends in (row, col)."""
    for a, v in g.attrs.items():
        out[key + (a,)] = v
    for a, lst in g.complex.items():
        for n, args in enumerate(lst):
            if g.kind in TIME_TABLES + POWER_TABLES and a == "values":
                for i, r in enumerate(args):
                    for j, x in enumerate(floats(r)):
                        out[key + (a, i, j)] = x
            else:
                out[key + (a, n)] = tuple(args)
    seen = {}
    for sub in g.groups:
        tag = (sub.kind,) + tuple(sub.args) + (sub.attrs.get("related_pin", ""),
                                                 sub.attrs.get("when", ""))
        seen[tag] = seen.get(tag, 0) + 1
        _walk(sub, key + (tag + (seen[tag],),), out)
    return out


def leaves(lib):
    return _walk(lib, (), {})


def _is_num(v):
    try:
        float(v)
        return True
    except (TypeError, ValueError):
        return False


def compare(committed, regenerated, rel=None, abs_ns=None):
    """Differences between two Liberty files, [] if equal within the spec's liberty_regenerated
    gate: a delay or transition within max(rel * |value|, abs_ns); an internal power value
    within rel of its event energy |value| + C_load * VDD^2 / 2; every other number within rel;
    every string and every index equal."""
    gate = common.spec()["gates"]["liberty_regenerated"]
    rel = gate["rel"] if rel is None else rel
    abs_ns = gate["abs_ns"] if abs_ns is None else abs_ns
    a_lib, b_lib = read_liberty(committed), read_liberty(regenerated)
    a, b = leaves(a_lib), leaves(b_lib)
    vdd = float(b_lib.attrs.get("nom_voltage", "nan"))
    diffs = [] if a_lib.args == b_lib.args else [f"library {a_lib.args} != {b_lib.args}"]
    for k in sorted(set(a) | set(b), key=str):
        if k not in a or k not in b:
            diffs.append(f"{'only in ' + regenerated if k in b else 'only in ' + committed}: {k}")
            continue
        va, vb = a[k], b[k]
        if k[-3:-2] == ("values",) and isinstance(vb, float):
            kind = k[-4][0]
            if kind in TIME_TABLES:
                tol = max(rel * abs(vb), abs_ns)
                what = f"{rel:g} rel or {abs_ns:g} ns"
            else:
                load = floats(b[k[:-3] + ("index_2", 0)][0])[k[-1]]
                tol = rel * (abs(vb) + 0.5 * load * vdd * vdd)
                what = f"{rel:g} of the event energy"
            if abs(va - vb) > tol:
                diffs.append(f"{k}: committed {va:g}, regenerated {vb:g} (tolerance {what})")
        elif isinstance(va, tuple) or not (_is_num(va) and _is_num(vb)):
            if va != vb:
                diffs.append(f"{k}: committed {va!r}, regenerated {vb!r}")
        else:
            fa, fb = float(va), float(vb)
            if abs(fa - fb) > rel * abs(fb):
                diffs.append(f"{k}: committed {fa:g}, regenerated {fb:g} (tolerance {rel:g} rel)")
    return diffs


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m ondivra.liberty")
    ap.add_argument("corner")
    ap.add_argument("out")
    ap.add_argument("--char-root", help="folder holding <cell>/char/<corner>.json (default build/)")
    a = ap.parse_args(argv)
    out_rel = os.path.relpath(os.path.abspath(a.out), common.REPO)
    if out_rel.startswith(".."):
        out_rel = a.out
    build(a.corner, a.out, a.char_root, cmd=f"python3 -m ondivra.liberty {a.corner} {out_rel}")
    print(f"wrote {a.out}")


if __name__ == "__main__":
    common.cli(main)
