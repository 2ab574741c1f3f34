"""The abutment arrays: every ordered pair of cells side by side in every orientation, in
normal and flipped rows, checked by Magic drc(full), sky130A_mr.drc and the pin deck.

Run: python -m ondivra.array          (make build/array/drc/array.ok): our cells
     python -m ondivra.array mixed    (make build/array/mixed/array.ok): our cells and the
                                      kit's sky130_fd_sc_hs cells of ondivra.hs.ARRAY_CELLS,
                                      read at run time from $FLOW_HOME (ondivra.hs)

Rows follow docs/conventions.md: row 0 as drawn (R0), row 1 flipped (MX) sharing the VPWR
rail with row 0, row 2 as drawn sharing VGND with row 1; the row count is odd, so the top
row's VPWR rail is shared with nothing.  Every row holds, for each ordered pair (A, B) of the
cells and each of the four orientation pairs (R0|R0, R0|MY, MY|R0, MY|MY), A placed
directly left of B; in the flipped row the same cells turn into MX and R180.  A row is an
Eulerian circuit of the complete graph on (cell, orientation), so each cell is both a left
and a right neighbour and no pair costs two cells of its own.  A tap cell starts and ends
every row, and one is put in wherever the row would run more than TAP_SPAN_UM without a
tap (our tap or the kit's), so that Magic's LU.2/LU.3 (a tap within 15 um of every
diffusion) and nwell.4 (a tap in every nwell) hold, as in a placed block; the neighbour
pairs such a tap splits are placed again at the end of the row.
"""
import os
import time

import klayout.db as db

from ondivra import common, drc, hs
from ondivra.layout import ROW_H

TOP = "ondivra_array"
ROWS = 3
TAP_SPAN_UM = 28.0          # docs/conventions.md: a tap cell at least every 28 um
ORIENTS = ("R0", "MY")
PAIR_ORIENTS = [("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY")]
FLIP = {"R0": "MX", "MY": "R180"}


def pairs(cells):
    """Every ordered pair of cells in every orientation pair: (A, oA, B, oB)."""
    return [(a, oa, b, ob) for a in cells for b in cells for oa, ob in PAIR_ORIENTS]


def euler_circuit(nodes):
    """An Eulerian circuit of the complete directed graph (loops included) on `nodes`,
    from nodes[0] back to it (Hierholzer): every ordered pair of nodes once."""
    nxt = {v: 0 for v in nodes}
    stack, circuit = [nodes[0]], []
    while stack:
        v = stack[-1]
        if nxt[v] < len(nodes):
            stack.append(nodes[nxt[v]])
            nxt[v] += 1
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def row_sequence(cells, widths, tap, span, taps=None):
    """One row as a list of (cell, orientation): the Eulerian circuit from (tap, R0), a tap
    (R0) put in before a cell that would end more than `span` (dbu) after the last tap of
    `taps` (default: `tap` alone), the pairs so split placed again at the end, and a
    closing tap."""
    taps = set(taps or [tap]) | {tap}
    nodes = [(c, o) for c in cells for o in ORIENTS]
    nodes.remove((tap, "R0"))
    circuit = euler_circuit([(tap, "R0")] + nodes)
    seq, split, since = [circuit[0]], [], 0

    def put(node):
        """Append `node`, with a tap before it where the span needs one; True if a tap
        went in."""
        nonlocal since
        w = widths[node[0]]
        tapped = node[0] not in taps and since + w > span
        if tapped:
            seq.append((tap, "R0"))
            since = 0
        since = 0 if node[0] in taps else since + w
        seq.append(node)
        return tapped

    for prev, node in zip(circuit, circuit[1:]):
        if put(node):
            split.append((prev, node))
    for a, b in split:
        if since + sum(widths[n[0]] for n in (a, b) if n[0] not in taps) > span:
            seq.append((tap, "R0"))
            since = 0
        if put(a) or put(b):     # two cells wider than the span
            common.fail(f"cells {a[0]} and {b[0]} do not fit between two taps {span} apart")
    if seq[-1] != (tap, "R0"):
        seq.append((tap, "R0"))
    return seq


def covered(seq):
    """The (A, oA, B, oB) neighbour pairs that a row sequence holds."""
    return {(a, oa, b, ob) for (a, oa), (b, ob) in zip(seq, seq[1:])}


def build_array(gds_by_cell, out_gds, cells=None, tap=None, rows=ROWS, taps=None):
    """Write the array GDS; return a description (rows, width, pairs covered)."""
    cells = list(cells or common.CELLS)
    tap = tap or common.TAP_CELL
    if tap not in cells:
        common.fail(f"the tap cell {tap} is not among the array's cells {cells}")
    if rows < 3 or rows % 2 == 0:
        common.fail(f"the abutment array needs an odd number of rows, 3 or more, got {rows}")
    ly = drc.merge_gds({c: gds_by_cell[c] for c in cells})
    widths = {c: drc.outline(ly, ly.cell(c), gds_by_cell[c]).width() for c in cells}
    span = int(round(TAP_SPAN_UM / ly.dbu))
    seq = row_sequence(cells, widths, tap, span, taps)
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
    tapset = set(taps or [tap]) | {tap}
    return {"gds": out_gds, "top": TOP, "rows": rows, "flipped_rows": [r for r in range(rows) if r % 2],
            "cells": cells, "cells_per_row": len(seq),
            "taps_per_row": sum(1 for c, _ in seq if c in tapset),
            "row_width_um": round(width * ly.dbu, 3), "pairs_per_row": len(pairs(cells)),
            "tap_span_um": TAP_SPAN_UM}


def check_array(gds_by_cell, rundir, cells=None, taps=None, threads=1):
    """Build the array in `rundir` and run the three DRC checks on it; return the summary."""
    t0 = time.time()
    os.makedirs(rundir, exist_ok=True)
    gds = os.path.join(rundir, f"{TOP}.gds")
    s = build_array(gds_by_cell, gds, cells, taps=taps)
    s["magic"] = drc.magic_drc(gds, TOP, rundir)
    s["mr"] = drc.klayout_drc(gds, TOP, rundir, threads=threads)
    s["pin"] = drc.pin_deck(gds, TOP, rundir)
    s["errors"] = s["magic"]["count"] + s["mr"]["violations"] + s["pin"]
    s["ok"] = s["errors"] == 0
    s["seconds"] = round(time.time() - t0, 2)
    return s


def mixed_inputs(rundir, gds_by_cell=None):
    """Cells, GDS files and tap cells of the mixed array: ours (built) and the kit's hs cells
    of hs.ARRAY_CELLS (a run-time copy in `rundir`)."""
    gds_by_cell = dict(gds_by_cell or {c: common.gds_path(c) for c in common.CELLS})
    gds_by_cell.update(hs.gds(hs.ARRAY_CELLS, os.path.join(rundir, "hs_cells.gds")))
    return list(gds_by_cell), gds_by_cell, [common.TAP_CELL, hs.TAP]


def summary_line(s):
    return (f"array {s['rows']} rows x {s['cells_per_row']} cells ({len(s['cells'])} cells, "
            f"{s['pairs_per_row']} ordered pairs x orientations per row, rows {s['flipped_rows']} "
            f"flipped, {s['row_width_um']} um): "
            f"Magic drc(full) {s['magic']['count']} on {s['magic']['checked_area_um2']} um2, "
            f"mr deck {s['mr']['violations']} ({s['mr']['rules_run']}/{s['mr']['rules_defined']} rules), "
            f"pin deck {s['pin']}; {s['seconds']} s")


def main(argv):
    if argv not in ([], ["mixed"]):
        common.fail("usage: python -m ondivra.array [mixed]")
    mixed = argv == ["mixed"]
    rundir = common.run_dir("array", "mixed" if mixed else "drc")
    ok = os.path.join(rundir, "array.ok")
    if os.path.exists(ok):
        os.remove(ok)
    if mixed:
        from ondivra.block import paths as block_paths
        cells, gds_by_cell, taps = mixed_inputs(rundir)
        s = check_array(gds_by_cell, rundir, cells, taps, threads=block_paths.num_cores())
    else:
        s = check_array({c: common.gds_path(c) for c in common.CELLS}, rundir)
    cmd = "python3 -m ondivra.array" + (" mixed" if mixed else "")
    drc.write_result(s, rundir, "array.ok", cmd, summary_line(s))


if __name__ == "__main__":
    common.cli(main)
