"""LVS damages of the E-TSPC divider cells: MC and CLK swapped in ondivra__div23_1, an inner
node of ondivra__tff_1 cut (the switch's drain contact removed: tests/test_proof_switch.py);
each must fail, and the unchanged copies pass through the same path.  Every transistor
of both cells, alone, W or L just past netgen's tolerance in a copy of the schematic netlist
fails and just inside passes."""
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_lvs import (SIZE_STEPS, cut, damaged, devices, layer, run_fail,  # noqa: E402
                      run_pass, size_case, size_verdict_ok)
from test_lvs import tolerance  # noqa: E402,F401  (the fixture: t as netgen reads it back)

from ondivra import etspc  # noqa: E402

TFF, DIV23 = "ondivra__tff_1", "ondivra__div23_1"


def swap_labels(a, b):
    def edit(ly, top):
        for name in ("li1.label",):
            sh = top.shapes(layer(ly, name))
            for s in list(sh.each(db.Shapes.STexts)):
                t = s.text.string
                if t in (a, b):
                    new = s.text.dup()
                    new.string = b if t == a else a
                    sh.replace(s, new)
    return edit


def test_unchanged_copies_pass(tmp_path):
    for cell in (TFF, DIV23):
        run_pass(cell, damaged(cell, tmp_path, lambda ly, top: None), tmp_path / cell)


def test_div23_mc_and_clk_swapped(tmp_path):
    gds = damaged(DIV23, tmp_path, swap_labels("MC", "CLK"))
    r = run_fail(DIV23, gds, tmp_path)
    assert r["final"] != "Circuits match uniquely." or r["reasons"]


def test_div23_swap_of_unrelated_text_changes_nothing(tmp_path):
    """The swap edit itself is sound: swapping two names that are not there leaves a clean copy."""
    run_pass(DIV23, damaged(DIV23, tmp_path, swap_labels("NONE1", "NONE2")), tmp_path)


# S2's li1 run from its strap to the gate contact of P3a/P3b, cut between the two
S2_CUT = db.Box(etspc.X["c2"] + 85 + 90, etspc.Y_PAD_S2 - 200,
                etspc.X["c3"] - 85 - 90, etspc.Y_PAD_S2 + 200)


def test_tff_inner_node_s2_cut(tmp_path):
    gds = damaged(TFF, tmp_path, lambda ly, top: cut(ly, top, "li1", S2_CUT))
    run_fail(TFF, gds, tmp_path)


def parallel_share(cell, device):
    """How many transistors of the schematic share `device`'s class and nodes (drain and source
    in either order): netgen joins such a group and compares the sum of its W (`parallel {w add}`
    in the kit's setup), L is compared as it is."""
    devs = devices(cell)
    cls, nodes, _ = devs[device]

    def key(c, n):
        return (c, frozenset((n[0], n[2])), n[1], n[3])
    return sum(1 for c, n, _ in devs.values() if key(c, n) == key(cls, nodes))


def every_device():
    return [pytest.param(cell, d, id=f"{cell}-{d}") for cell in (TFF, DIV23)
            for d in sorted(devices(cell))]


@pytest.mark.parametrize("k", SIZE_STEPS, ids=lambda k: f"{k:+}t")
@pytest.mark.parametrize("prop", ["W", "L"])
@pytest.mark.parametrize("cell,device", every_device())
def test_every_device_size_at_tolerance(tmp_path, tolerance, cell, device, prop, k):
    """Each transistor of tff_1 and div23_1 alone, W or L times 1 + k t in a copy of the schematic
    netlist (t as netgen reads it back): past the tolerance LVS fails on the property alone,
    inside it passes.  For a transistor in a parallel group of n equal ones, W moves by n k t,
    so that the group's summed W, which netgen compares, moves by k t."""
    cls = devices(cell)[device][0]
    t = tolerance(cell)[(cls, prop)]
    n = parallel_share(cell, device) if prop == "W" else 1
    r = size_case(cell, device, prop, k, t, str(tmp_path), scale=n)
    assert size_verdict_ok(r, k), (device, prop, k, n, t, r["reasons"])
