"""Damaged copies of a routed block's SDC, each just past or just inside one term of the
block's sign-off verdict, and the sign-off STA (ondivra.block.sta.sta) on them with the
Liberty and the SPEF the block run already used at that corner-RC pair.  Edits on copies
made by the tests, never options of the product.

Each term is a count of docs/signoff.yaml signoff_result; its margin is read from the
passing run at the pair where it is least (block_sta.worst_pair on the term's slack):
  setup_violations       create_clock -period: the period the worst path needs (period -
                         worst setup slack) 1 ps under / 1 ps over
  hold_violations        set_output_delay -min added: the SDC's output delay - worst hold
                         slack, 1 ps under / over, so the worst hold slack is -1 ps / +1 ps
                         (every endpoint is an output port: all hold slacks move alike)
  max_slew_violations    set_max_transition [current_design]: 1 % under / over the slew of
                         the least-slack slew check
  max_cap_violations     set_max_capacitance [current_design] added (the SDC sets none, each
                         pin keeps its Liberty value): 1 % under / over the load of the
                         least-slack capacitance check
  max_fanout_violations  set_max_fanout: 1 % under the fanout of the least-slack fanout check
                         / equal to it (a fanout equal to its limit passes)"""
import os
import re

from ondivra.block import sta as block_sta

# term -> the result key of its slack (the least is where the term is tightest)
SLACK = {"setup_violations": "setup_wns", "hold_violations": "hold_wns",
         "max_slew_violations": "max_slew_slack", "max_cap_violations": "max_cap_slack",
         "max_fanout_violations": "max_fanout_slack"}
TERMS = list(SLACK)
STEP_NS = 0.001            # setup and hold: 1 ps
STEP_REL = 0.01            # slew and capacitance: 1 %; fanout: 1 % under, equal over
SIDES = ("past", "inside")

_PERIOD = re.compile(r"(create_clock\b[^\n]*-period\s+)([\d.]+)")
_OUT_DELAY = re.compile(r"^set_output_delay\s+([\d.]+)\s+(-clock\b.*)$", re.M)
_MAX_TRANSITION = re.compile(r"^(set_max_transition\s+)([\d.]+)", re.M)
_MAX_FANOUT = re.compile(r"^(set_max_fanout\s+)([\d.]+)", re.M)
_MAX_CAP = re.compile(r"^\s*set_max_capacitance\b", re.M)


def _one(pattern, text, what):
    hits = pattern.findall(text)
    assert len(hits) == 1, f"SDC must have exactly one {what} (found {len(hits)})"
    return hits[0]


def sdc_period(text):
    """The clock period (ns) of an SDC text with exactly one create_clock -period."""
    return float(_one(_PERIOD, text, "create_clock -period")[1])


def edited(text, term, r, side):
    """(SDC text, value set) just `side` ("past" or "inside") of `term` at the pair whose
    passing result is `r`."""
    assert side in SIDES, side
    sign = -1 if side == "past" else 1
    if term == "setup_violations":
        v = sdc_period(text) - r["setup_wns"] + sign * STEP_NS
        return _PERIOD.sub(rf"\g<1>{v:.6f}", text), v
    if term == "hold_violations":
        delay, rest = _one(_OUT_DELAY, text, "set_output_delay without -min/-max")
        v = float(delay) - r["hold_wns"] + sign * STEP_NS
        return text.rstrip("\n") + f"\nset_output_delay -min {v:.6f} {rest}\n", v
    if term == "max_slew_violations":
        _one(_MAX_TRANSITION, text, "set_max_transition")
        v = r["max_slew_value"] * (1 + sign * STEP_REL)
        return _MAX_TRANSITION.sub(rf"\g<1>{v:.9g}", text), v
    if term == "max_cap_violations":
        assert not _MAX_CAP.search(text), "the SDC sets max_capacitance already"
        v = r["max_cap_value"] * (1 + sign * STEP_REL)
        return text.rstrip("\n") + f"\nset_max_capacitance {v:.9g} [current_design]\n", v
    if term == "max_fanout_violations":
        _one(_MAX_FANOUT, text, "set_max_fanout")
        v = r["max_fanout_value"] * (1 - STEP_REL if side == "past" else 1)
        return _MAX_FANOUT.sub(rf"\g<1>{v:.9g}", text), v
    raise AssertionError(f"no edit for {term}")


def at_pair(r, netlist, design, sdc, rundir, tag):
    """Sign-off STA of `sdc` at the pair of the block's result `r` (its Liberty, its SPEF)."""
    out = block_sta.sta(r["liberty"], netlist, design, r["spef"], sdc, rundir, tag)
    out.update(corner=r["corner"], rc=r["rc"])
    return out


def edge(results, term, netlist, design, sdc, rundir, side):
    """At the pair of `results` (the block's passing run) where `term` is tightest: the copy
    of `sdc` just `side` of it and STA on it.  Returns dict(pair (the passing result there),
    value (set in the copy), sdc (the copy), run (the STA result))."""
    pair = block_sta.worst_pair(results, SLACK[term])
    text, v = edited(open(sdc).read(), term, pair, side)
    os.makedirs(rundir, exist_ok=True)
    path = os.path.join(rundir, f"{term}_{side}.sdc")
    with open(path, "w") as f:
        f.write(text)
    return {"pair": pair, "value": v, "sdc": path,
            "run": at_pair(pair, netlist, design, path, rundir, f"{term}_{side}")}


def with_pair(results, r):
    """The per-pair results with the one of r's pair replaced by r."""
    assert r["corner"] in results, r["corner"]
    return {c: (r if c == r["corner"] else x) for c, x in results.items()}
