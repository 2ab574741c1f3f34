"""The abutment array: every ordered pair of library cells side by side in every
orientation, in normal and flipped rows, checked by Magic drc(full), sky130A_mr.drc and
the pin deck.

Run: python -m ondivra.array   (make build/array/drc/array.ok)

Rows follow docs/conventions.md: row 0 as drawn (R0), row 1 flipped (MX) sharing the VPWR
rail with row 0, row 2 as drawn sharing VGND with row 1.  Every row holds, for each
ordered pair (A, B) of ondivra.common.CELLS (tap and fill included) and each of the four
orientation pairs (R0|R0, R0|MY, MY|R0, MY|MY), A placed directly left of B; in the
flipped row the same cells turn into MX and R180.  A tap cell starts and ends every row
and sits at least every TAP_SPAN_UM, so that Magic's LU.2/LU.3 (a tap within 15 um of
every diffusion) and nwell.4 (a tap in every nwell) hold, as in a placed block.
"""
import os
import time

import klayout.db as db

from ondivra import common, drc
from ondivra.layout import ROW_H

TOP = "ondivra_array"
ROWS = 3
TAP_SPAN_UM = 28.0          # docs/conventions.md: a tap cell at least every 28 um
PAIR_ORIENTS = [("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY")]
FLIP = {"R0": "MX", "MY": "R180"}


def pairs(cells):
    """Every ordered pair of cells in every orientation pair: (A, oA, B, oB)."""
    return [(a, oa, b, ob) for a in cells for b in cells for oa, ob in PAIR_ORIENTS]


def row_sequence(cells, widths, tap, span):
    """One row as a list of (cell, orientation): a tap, then the pairs, a tap before a pair
    that would end more than `span` (dbu) from the last tap, and a closing tap."""
    seq = [(tap, "R0")]
    since = 0
    for a, oa, b, ob in pairs(cells):
        w = widths[a] + widths[b]
        if since + w > span:
            seq.append((tap, "R0"))
            since = 0
        seq += [(a, oa), (b, ob)]
        since += w
    seq.append((tap, "R0"))
    return seq


def covered(seq):
    """The (A, oA, B, oB) neighbour pairs that a row sequence holds."""
    return {(a, oa, b, ob) for (a, oa), (b, ob) in zip(seq, seq[1:])}


def build_array(gds_by_cell, out_gds, cells=None, tap=None, rows=ROWS):
    """Write the array GDS; return a description (rows, width, pairs covered)."""
    cells = list(cells or common.CELLS)
    tap = tap or common.TAP_CELL
    if tap not in cells:
        common.fail(f"the tap cell {tap} is not among the array's cells {cells}")
    if rows < 3:
        common.fail(f"the abutment array needs 3 rows or more, got {rows}")
    ly = drc.merge_gds({c: gds_by_cell[c] for c in cells})
    widths = {c: drc.outline(ly, ly.cell(c), gds_by_cell[c]).width() for c in cells}
    span = int(round(TAP_SPAN_UM / ly.dbu))
    seq = row_sequence(cells, widths, tap, span)
    missing = set(pairs(cells)) - covered(seq)
    if missing:      # a fault of this module, never of a cell
        common.fail(f"array row misses {len(missing)} pairs, e.g. {sorted(missing)[0]}")
    top = ly.create_cell(TOP)
    width = 0
    for r in range(rows):
        x = 0
        flipped = r % 2 == 1
        for c, o in seq:
            box = drc.place(top, ly.cell(c), x, r * ROW_H, FLIP[o] if flipped else o, gds_by_cell[c])
            x = box.right
        width = x
    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(out_gds, opt)
    taps = sum(1 for c, _ in seq if c == tap)
    return {"gds": out_gds, "top": TOP, "rows": rows, "flipped_rows": [r for r in range(rows) if r % 2],
            "cells": cells, "cells_per_row": len(seq), "taps_per_row": taps,
            "row_width_um": round(width * ly.dbu, 3), "pairs_per_row": len(pairs(cells)),
            "tap_span_um": TAP_SPAN_UM}


def check_array(gds_by_cell, rundir, cells=None):
    """Build the array in `rundir` and run the three DRC checks on it; return the summary."""
    t0 = time.time()
    os.makedirs(rundir, exist_ok=True)
    gds = os.path.join(rundir, f"{TOP}.gds")
    s = build_array(gds_by_cell, gds, cells)
    s["magic"] = drc.magic_drc(gds, TOP, rundir)
    s["mr"] = drc.klayout_drc(gds, TOP, rundir)
    s["pin"] = drc.pin_deck(gds, TOP, rundir)
    s["errors"] = s["magic"]["count"] + s["mr"]["violations"] + s["pin"]
    s["ok"] = s["errors"] == 0
    s["seconds"] = round(time.time() - t0, 2)
    return s


def summary_line(s):
    return (f"array {s['rows']} rows x {s['cells_per_row']} cells ({s['pairs_per_row']} ordered "
            f"pairs x orientations per row, rows {s['flipped_rows']} flipped, {s['row_width_um']} um): "
            f"Magic drc(full) {s['magic']['count']} on {s['magic']['checked_area_um2']} um2, "
            f"mr deck {s['mr']['violations']} ({s['mr']['rules_run']}/{s['mr']['rules_defined']} rules), "
            f"pin deck {s['pin']}; {s['seconds']} s")


def main(argv):
    if argv:
        common.fail("usage: python -m ondivra.array")
    rundir = common.run_dir("array", "drc")
    ok = os.path.join(rundir, "array.ok")
    if os.path.exists(ok):
        os.remove(ok)
    gds_by_cell = {c: common.gds_path(c) for c in common.CELLS}
    s = check_array(gds_by_cell, rundir)
    drc.write_result(s, rundir, "array.ok", "python3 -m ondivra.array", summary_line(s))


if __name__ == "__main__":
    common.cli(main)
