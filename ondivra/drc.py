"""DRC of a GDS with Magic drc(full), the kit's sky130A_mr.drc and its pin-purpose deck.

Run: python -m ondivra.drc <cell>   (make build/<cell>/drc/drc.ok)

A cell is checked between two ondivra__tap_1 cells (Magic's LU.2/LU.3 and nwell.4 rules
fail any cell that is checked alone, see docs/conventions.md), placed side by side by
their prBoundary (235/4) outlines; the KLayout decks also run on the cell's own GDS as-is.
The three functions magic_drc, klayout_drc and pin_deck take any GDS and top cell (the
routed block reuses them); each one fails with a clear error when it cannot check
(missing file or top cell, empty checked area, a deck that stopped early), and otherwise
returns its counts.  drc.ok is written only when every count is zero.
"""
import json
import os
import re
import time
import xml.etree.ElementTree as ET

import klayout.db as db

from ondivra import common, layout
from ondivra.layout import L

MR_DECK = ("libs.tech", "klayout", "drc", "sky130A_mr.drc")
PIN_DECK = ("libs.tech", "klayout", "drc", "pin_label_purposes_overlapping_drawing.rb.drc")
# sky130A_mr.drc runs no rule unless these switches are on: they are always given.
MR_SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1"}
# the deck's other switches at their defaults (we never pass them)
MR_DEFAULTS = {"SEAL": False, "FLOATING_MET": False, "SRAM_EXCLUDE": True}
PRBOUNDARY = L["prBoundary"]
ORIENT = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180}


# ------------------------------------------------------------------ GDS helpers
def read_gds(gds, top):
    """Read a GDS, check that `top` is in it; return (layout, top cell)."""
    return layout.read_gds(gds, top)


def outline(ly, cell, gds="?"):
    """The cell's prBoundary box (235/4), in dbu."""
    li = ly.find_layer(*PRBOUNDARY)
    box = cell.bbox_per_layer(li) if li is not None else db.Box()
    if box.empty():
        common.fail(f"cell {cell.name} in {gds} has no prBoundary ({PRBOUNDARY[0]}/{PRBOUNDARY[1]})")
    return box


def place(top, child, x, y, orient, gds="?"):
    """Insert `child` into `top` so that its prBoundary, turned by `orient` (R0, MY, MX,
    R180), has its lower-left corner at (x, y) dbu.  Returns the placed outline."""
    t = db.Trans(ORIENT[orient], 0, 0)
    ob = outline(top.layout(), child, gds).transformed(t)
    t = db.Trans(ORIENT[orient], x - ob.left, y - ob.bottom)
    top.insert(db.CellInstArray(child.cell_index(), t))
    return outline(top.layout(), child, gds).transformed(t)


def merge_gds(gds_by_cell, ly=None):
    """Read every cell's GDS into one layout; each file must hold its cell."""
    ly = ly or db.Layout()
    ly.dbu = 0.001
    for cell, gds in gds_by_cell.items():
        if ly.has_cell(cell):
            continue
        sub, _ = read_gds(gds, cell)
        if abs(sub.dbu - ly.dbu) > 1e-12:
            common.fail(f"{gds}: dbu {sub.dbu} um, expected {ly.dbu} um")
        target = ly.create_cell(cell)
        target.copy_tree(sub.cell(cell))
    return ly


def between_taps(cell, cell_gds, tap_gds, out_gds):
    """GDS with tap | cell | tap placed side by side by their prBoundary outlines."""
    tap = common.TAP_CELL
    ly = merge_gds({cell: cell_gds, tap: tap_gds})
    topname = f"drc_{cell}"
    top = ly.create_cell(topname)
    x = 0
    for name, gds in ((tap, tap_gds), (cell, cell_gds), (tap, tap_gds)):
        x = place(top, ly.cell(name), x, 0, "R0", gds).right
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(out_gds, opt)
    return topname


def copy_pins_to_drawing(gds, top, out_gds, datatype_pin=16, datatype_drawing=20):
    """Copy of a GDS with every metal pin shape (li1..met5, datatype 16) also drawn on 20.
    The flow's GDS carries pins on datatype 16 only; the KLayout deck reads 20."""
    ly, _ = read_gds(gds, top)
    for layer in range(67, 73):
        src = ly.find_layer(layer, datatype_pin)
        if src is None:
            continue
        dst = ly.layer(layer, datatype_drawing)
        for c in ly.each_cell():
            for s in c.shapes(src).each(db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths):
                c.shapes(dst).insert(s)
    ly.write(out_gds)
    return out_gds


# ------------------------------------------------------------------ Magic
MAGIC_TCL = r"""%(header)s# Magic DRC, style drc(full), on a flattened copy of the top cell.
if {[catch {gds read {%(gds)s}} msg]} { puts "ONDIVRA_FAIL gds read: $msg"; quit -noprompt }
if {[lsearch -exact [cellname list allcells] {%(top)s}] < 0} {
    puts "ONDIVRA_NOTOP"; quit -noprompt
}
load {%(top)s}
# Errors inside subcells are stored per subcell, checked as if each stood alone (a logic
# cell then fails the tap rules); a flat copy is checked in the context of its neighbours.
flatten ondivra_drc_flat
load ondivra_drc_flat
drc euclidean on
drc style drc(full)
puts "ONDIVRA_STYLE [drc list style]"
select top cell
puts "ONDIVRA_BOX [box values]"
select area
puts "ONDIVRA_LAYERS [lindex [what -list] 0]"
select clear
puts "ONDIVRA_SCALE [cif scale out]"
drc check
drc catchup
puts "ONDIVRA_COUNT [drc list count total]"
foreach {why boxes} [drc listall why] {
    set b [lindex $boxes 0]
    puts "ONDIVRA_WHY [llength $boxes]\t$b\t$why"
}
puts "ONDIVRA_DONE"
quit -noprompt
"""


def magic_drc(gds, top, rundir):
    """Magic drc(full) on a flat copy of `top`.  Returns dict(count, checked_area_um2,
    errors=[{rule, count, first_box_um}], drc_count_total).  Fails when the GDS or the top
    cell is missing, when Magic dropped shapes of an unknown layer, or the area is empty."""
    t0 = time.time()
    gds = os.path.abspath(gds)
    read_gds(gds, top)
    os.makedirs(rundir, exist_ok=True)
    tcl = os.path.join(rundir, f"{top}.magic.tcl")
    with open(tcl, "w") as f:
        f.write(MAGIC_TCL % {"gds": gds, "top": top,
                             "header": common.header(f"ondivra.drc.magic_drc('{gds}', '{top}')")})
    log = os.path.join(rundir, f"{top}.magic.log")
    out = common.run([common.tool("magic"), "-dnull", "-noconsole", "-rcfile", common.magicrc(), tcl],
                     cwd=rundir, log=log)
    if "ONDIVRA_NOTOP" in out:
        common.fail(f"Magic: top cell '{top}' not found in {gds} (log {log})")
    if "ONDIVRA_FAIL" in out or "ONDIVRA_DONE" not in out:
        common.fail(f"Magic DRC did not finish on {gds} (log {log})")
    dropped = [ln for ln in out.splitlines() if "Unknown layer/datatype" in ln]
    if dropped:
        common.fail(f"Magic dropped shapes on layers it does not know while reading {gds} "
                    f"(log {log}): {dropped[0]}")
    vals = dict(re.findall(r"^ONDIVRA_(STYLE|BOX|SCALE|COUNT|LAYERS) ?(.*)$", out, re.M))
    if "drc(full)" not in vals.get("STYLE", ""):
        common.fail(f"Magic DRC style is not drc(full) ({vals.get('STYLE')!r}; log {log})")
    scale = float(vals["SCALE"])
    x0, y0, x1, y1 = (int(v) for v in vals["BOX"].split())
    area = (x1 - x0) * (y1 - y0) * scale * scale
    layers = vals.get("LAYERS", "").split()
    if area <= 0 or not layers:
        common.fail(f"Magic checked an empty area in {top} of {gds} "
                    f"(box {vals['BOX']}, layers {layers}; log {log})")
    errors = []
    for n, box, why in re.findall(r"^ONDIVRA_WHY (\d+)\t(.*?)\t(.*)$", out, re.M):
        b = [round(int(v) * scale, 3) for v in box.split()]
        errors.append({"rule": why, "count": int(n), "first_box_um": b})
    total = vals.get("COUNT", "").strip()
    return {"count": sum(e["count"] for e in errors), "drc_count_total": total,
            "checked_area_um2": round(area, 4),
            "checked_box_um": [round(v * scale, 3) for v in (x0, y0, x1, y1)], "layers": layers,
            "errors": errors, "seconds": round(time.time() - t0, 2), "log": log}


# ------------------------------------------------------------------ sky130A_mr.drc
_OUTPUT = re.compile(r"""\.output\(\s*["']([^"']+)["']""")


def mr_rules_defined(deck, switches=None):
    """Names of the rules that sky130A_mr.drc outputs with `switches` on (the deck's other
    switches at their defaults), read from the deck's if/else/end structure."""
    sw = dict(MR_SWITCHES if switches is None else switches)
    flags = {"FEOL": sw.get("feol") in ("1", "true"), "BEOL": sw.get("beol") in ("1", "true"),
             "OFFGRID": sw.get("offgrid") in ("1", "true"), **MR_DEFAULTS}
    stack = []          # True / False / None (unknown condition)
    names = set()
    with open(deck) as f:
        lines = f.read().splitlines()
    for n, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = re.match(r"if\s+(.*?)\s*(#.*)?$", line)
        if m:
            cond = m.group(1)
            if cond in flags:
                stack.append(flags[cond])
            elif re.fullmatch(r"backend_flow\s*=\s*AL", cond):    # an assignment: always true
                stack.append(True)
            else:
                stack.append(None)
            continue
        if re.match(r"else\b", line):
            if not stack:
                common.fail(f"{deck}:{n}: 'else' outside a block")
            stack[-1] = (not stack[-1]) if stack[-1] is not None else None
            continue
        if re.match(r"end\b", line):
            if not stack:
                common.fail(f"{deck}:{n}: 'end' outside a block")
            stack.pop()
            continue
        if re.match(r"elsif\b", line):
            stack[-1] = None
            continue
        opener = re.match(r"(class|def|begin|unless|while|case)\b", line)
        if opener or re.search(r"\bdo\s*(\|[^|]*\|)?\s*$", line):
            stack.append(None if opener and opener.group(1) in ("unless", "while", "case") else True)
            continue
        for name in _OUTPUT.findall(line):
            if None in stack:
                common.fail(f"{deck}:{n}: cannot tell whether rule {name} runs (unknown condition)")
            if all(stack):
                names.add(name)
    if stack:
        common.fail(f"{deck}: unbalanced if/end ({len(stack)} open)")
    return names


def read_lyrdb(path):
    """Return (category names, item count, items per category) of a KLayout report."""
    common.need_file(path, "KLayout report")
    root = ET.parse(path).getroot()
    cats = [c.findtext("name") for c in root.find("categories").findall("category")]
    per = {}
    for it in root.find("items").findall("item"):
        cat = it.findtext("category").strip("'")
        per[cat] = per.get(cat, 0) + 1
    return cats, sum(per.values()), per


def klayout_drc(gds, top, rundir, switches=None, threads=1):
    """The kit's sky130A_mr.drc on `top` of `gds` (feol, beol, offgrid on).  Returns
    dict(violations, rules_run, rules_defined, per_rule).  Fails when fewer rules ran than
    the deck defines with feol, beol and offgrid on, or when the deck did not finish."""
    t0 = time.time()
    gds = os.path.abspath(gds)
    read_gds(gds, top)
    os.makedirs(rundir, exist_ok=True)
    deck = common.pdk_path(*MR_DECK)
    defined = mr_rules_defined(deck, MR_SWITCHES)
    if not defined:
        common.fail(f"{deck} defines no rule with {MR_SWITCHES}")
    sw = MR_SWITCHES if switches is None else switches
    report = os.path.join(rundir, f"{top}.mr.lyrdb")
    log = os.path.join(rundir, f"{top}.mr.log")
    if os.path.exists(report):
        os.remove(report)
    cmd = [common.tool("klayout"), "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", f"thr={threads}"]
    for k, v in sw.items():
        cmd += ["-rd", f"{k}={v}"]
    out = common.run(cmd, cwd=rundir, log=log)
    if not re.search(r"^release \S+", out, re.M):
        common.fail(f"sky130A_mr.drc did not finish on {gds} (log {log})")
    cats, n, per = read_lyrdb(report)
    ran = defined & set(cats)
    if len(ran) < len(defined):
        missing = sorted(defined - ran)
        common.fail(f"sky130A_mr.drc ran {len(ran)} of the {len(defined)} rules it defines with "
                    f"feol, beol and offgrid on, on {gds} (missing: {', '.join(missing[:8])}"
                    f"{' ...' if len(missing) > 8 else ''}; log {log})")
    return {"violations": n, "rules_run": len(ran), "rules_defined": len(defined),
            "per_rule": per, "report": report, "seconds": round(time.time() - t0, 2)}


# ------------------------------------------------------------------ pin deck
def pin_checks_defined(deck):
    """How many pin/label checks the pin deck runs: one per non-drawing purpose in each
    pinCheck( ... ) call."""
    n = 0
    with open(deck) as f:
        for line in f:
            m = re.match(r"\s*pinCheck\(\s*(.*)\)\s*$", line)
            if m:
                args = [a.strip() for a in m.group(1).split(",")]
                n += (len(args) - 3) // 2
    return n


def pin_deck(gds, top, rundir):
    """The kit's pin_label_purposes_overlapping_drawing.rb.drc: every pin or label purpose
    shape must lie on its drawn layer.  Returns the number of violations; fails when the
    deck did not run all its checks."""
    gds = os.path.abspath(gds)
    read_gds(gds, top)
    os.makedirs(rundir, exist_ok=True)
    deck = common.pdk_path(*PIN_DECK)
    expected = pin_checks_defined(deck)
    report = os.path.join(rundir, f"{top}.pin.lyrdb")
    log = os.path.join(rundir, f"{top}.pin.log")
    if os.path.exists(report):
        os.remove(report)
    out = common.run([common.tool("klayout"), "-b", "-r", deck, "-rd", f"input={gds}",
                      "-rd", f"top_cell_name={top}", "-rd", f"report={report}", "-rd", "threads=1"],
                     cwd=rundir, log=log, check=False)
    m = re.search(r"^\s*(\d+) total error\(s\) among (\d+) error type\(s\), (\d+) checks", out, re.M)
    if not m or "Writing report" not in out:
        common.fail(f"pin deck did not finish on {gds} (log {log})")
    if int(m.group(3)) < expected or expected == 0:
        common.fail(f"pin deck ran {m.group(3)} checks, the deck defines {expected} (log {log})")
    _, n, _ = read_lyrdb(report)
    return max(n, int(m.group(1)))      # report items and the deck's own total


# ------------------------------------------------------------------ one cell
def check_cell(cell, cell_gds=None, tap_gds=None, rundir=None):
    """All three checks for one cell: tap|cell|tap (Magic, mr deck, pin deck) and the lone
    cell's GDS (mr deck, pin deck).  Returns the summary dict (ok True only on all zero)."""
    cell_gds = cell_gds or common.gds_path(cell)
    tap_gds = tap_gds or common.gds_path(common.TAP_CELL)
    rundir = rundir or common.run_dir(cell, "drc")
    os.makedirs(rundir, exist_ok=True)
    t0 = time.time()
    read_gds(cell_gds, cell)
    read_gds(tap_gds, common.TAP_CELL)
    taps_gds = os.path.join(rundir, f"drc_{cell}.gds")
    top = between_taps(cell, cell_gds, tap_gds, taps_gds)
    s = {"cell": cell, "gds": cell_gds, "between_taps_gds": taps_gds,
         "magic_between_taps": magic_drc(taps_gds, top, rundir),
         "mr_between_taps": klayout_drc(taps_gds, top, rundir),
         "pin_between_taps": pin_deck(taps_gds, top, rundir),
         "mr_alone": klayout_drc(cell_gds, cell, rundir),
         "pin_alone": pin_deck(cell_gds, cell, rundir)}
    s["errors"] = (s["magic_between_taps"]["count"] + s["mr_between_taps"]["violations"]
                   + s["pin_between_taps"] + s["mr_alone"]["violations"] + s["pin_alone"])
    s["ok"] = s["errors"] == 0
    s["seconds"] = round(time.time() - t0, 2)
    return s


def summary_line(s):
    m, k, ka = s["magic_between_taps"], s["mr_between_taps"], s["mr_alone"]
    return (f"{s['cell']}: Magic drc(full) {m['count']} on {m['checked_area_um2']} um2, "
            f"mr deck {k['violations']} ({k['rules_run']}/{k['rules_defined']} rules), "
            f"pin deck {s['pin_between_taps']} (tap|cell|tap); alone: mr {ka['violations']} "
            f"({ka['rules_run']}/{ka['rules_defined']}), pin {s['pin_alone']}; {s['seconds']} s")


def write_result(s, rundir, ok_name, cmd, line):
    """Write the summary json beside the .ok file; write the .ok file (with `line`) only
    on zero errors, else fail."""
    ok = os.path.join(rundir, ok_name)
    if os.path.exists(ok):
        os.remove(ok)
    js = os.path.join(rundir, ok_name.replace(".ok", ".json"))
    with open(js, "w") as f:
        json.dump(s, f, indent=1)
    print(line)
    if not s["ok"]:
        common.fail(f"DRC errors ({s['errors']}): see {js}")
    with open(ok, "w") as f:
        f.write(common.header(cmd))
        f.write(line + "\n")


def main(argv):
    cell = common.cell_arg(argv, "drc")
    rundir = common.run_dir(cell, "drc")
    ok = os.path.join(rundir, "drc.ok")
    if os.path.exists(ok):
        os.remove(ok)
    s = check_cell(cell, rundir=rundir)
    write_result(s, rundir, "drc.ok", f"python3 -m ondivra.drc {cell}", summary_line(s))


if __name__ == "__main__":
    common.cli(main)
