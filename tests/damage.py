"""Damaged copies that the tests make: edits on copies of the built netlists and of the layout
sources, never options of the product.

div23_switch_drain_open_gds(): a copy of cells/ondivra__div23_1/layout.py with the line that
draws the pMOS switch's drain contact (the licon on B1's side) taken out, run into a GDS.
open_switch_drain(): the same fault on a netlist: the switch (the one pfet inside
`.subckt <cell>` whose gate is on MC) has its terminal on B1 moved to a node nothing else
touches.  edit_devices() applies any such edit to every device line of a subcircuit."""
import os
import re
import subprocess
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DIV23 = "ondivra__div23_1"
OPEN_NODE = "SWITCH_DRAIN_OPEN"
# the one line of the div23_1 layout source that draws the switch's drain contact
SWITCH_DRAIN_LINE = re.compile(r'^\s*c\.rect\("licon1", SW_CD - H, .*# drain: B1\s*$', re.M)


def net(token):
    """The net of an extracted netlist's terminal token (`B1.t2` is on net B1)."""
    return re.sub(r"\.[a-z]+\d+$", "", token, flags=re.I)


def patched_source(src_text, pattern, new="", count=1):
    """src_text with `pattern` (a compiled regex) replaced by `new`; it must match exactly
    `count` times, so an edit that no longer applies fails loudly."""
    hits = pattern.findall(src_text)
    assert len(hits) == count, f"{pattern.pattern}: {len(hits)} matches, not {count}"
    return pattern.sub(new, src_text)


def div23_switch_drain_open_gds(tmp_path):
    """GDS of a copy of the div23_1 layout source without the switch's drain contact."""
    src = os.path.join(REPO, "cells", DIV23, "layout.py")
    text = patched_source(open(src).read(), SWITCH_DRAIN_LINE, "")
    copy = os.path.join(str(tmp_path), "layout_switch_drain_open.py")
    with open(copy, "w") as f:
        f.write(text)
    out = os.path.join(str(tmp_path), f"{DIV23}.gds")
    env = dict(os.environ, PYTHONPATH=REPO, TMPDIR="/tmp")
    p = subprocess.run([sys.executable, copy, out], cwd=str(tmp_path), env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0 and os.path.exists(out), p.stdout
    return out


def edit_devices(path, cell, fn):
    """The netlist's text with fn(tokens) applied to every device line inside .subckt cell."""
    out, inside = [], False
    for ln in open(path).read().splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            inside = True
        elif w and w[0].lower() == ".ends":
            inside = False
        elif inside and w and w[0][:1] in "Xx" and len(w) > 5:
            ln = " ".join(fn(w))
        out.append(ln)
    return "\n".join(out) + "\n"


def open_switch_drain(path, cell=DIV23):
    """The netlist's text with the switch's B1 terminal on OPEN_NODE (exactly one switch)."""
    hits = []

    def fn(w):
        if "pfet" in w[5].lower() and net(w[2]) == "MC":
            ends = [i for i in (1, 3) if net(w[i]) == "B1"]
            assert len(ends) == 1, f"switch {' '.join(w)} has no single terminal on B1"
            w[ends[0]] = OPEN_NODE
            hits.append(w)
        return w
    text = edit_devices(path, cell, fn)
    assert len(hits) == 1, f"{path}: {len(hits)} pfets with gate on MC in {cell}, not one"
    return text


def cut_gate(node):
    """Every gate on `node` cut from it and held at VGND (a floating gate leaves ngspice no DC
    operating point): the gates `node` drives see a stuck 0."""
    def fn(w):
        if net(w[2]) == node:
            w[2] = "VGND"
        return w
    return fn


def cut_pfet_ends(node):
    """Every pfet's drain or source on `node` moved to a floating node."""
    def fn(w):
        if "pfet" in w[5]:
            for i in (1, 3):
                if net(w[i]) == node:
                    w[i] = f"{node}_CUT"
        return w
    return fn


def leak_at_low_supply(path, cell, node, below_v=1.7, ron="5k"):
    """The netlist's text with a switch inside .subckt cell from `node` to VGND that closes (ron)
    only while VPWR - VGND is under `below_v`: a node that leaks at one supply corner only
    (of the margin corners, ss at 1.60 V), so one corner fails while the others pass."""
    lines = open(path).read().splitlines()
    inside, at = False, None
    for k, ln in enumerate(lines):
        w = ln.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            inside = True
            assert {"VPWR", "VGND"} <= set(w[2:]), f"{path}: {cell} has no VPWR/VGND ports"
        elif inside and w and w[0].lower() == ".ends":
            at = k
            break
    assert at is not None, f"{path}: no .subckt {cell}"
    lines[at:at] = [f"SLEAK {node} VGND VGND VPWR lowsupply",
                    f".model lowsupply sw vt={-below_v:g} vh=0 ron={ron} roff=1e12"]
    return "\n".join(lines) + "\n"
