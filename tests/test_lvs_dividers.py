"""LVS damages of the E-TSPC divider cells (issue 7): MC and CLK swapped in ondivra__div23_1,
an inner node of ondivra__tff_1 cut, and the switch's drain contact removed in div23_1's own
damaged copy; each must fail, and the unchanged copies pass through the same path."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_lvs import cut, damaged, layer, run_fail, run_pass  # noqa: E402

from ondivra import common, etspc  # noqa: E402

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


def test_div23_switch_drain_contact_removed(tmp_path):
    """The layout source's own damaged copy (proof.switch_drain uses it) fails LVS too."""
    out = tmp_path / "dmg.gds"
    common.run([sys.executable, os.path.join(common.cell_dir(DIV23), "layout.py"),
                "--damage", "switch_drain", str(out)], cwd=str(tmp_path),
               log=str(tmp_path / "layout.log"))
    run_fail(DIV23, str(out), tmp_path)
