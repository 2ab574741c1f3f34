"""Sign-off STA of the routed block at every corner-RC pair of docs/signoff.yaml.

For each pair: OpenRCX (openroad) with the kit's
$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre writes a SPEF;
OpenSTA (sta) reads the corner's Liberty, the routed netlist, that SPEF and the block's
SDC (flow/spine.sdc: clock, I/O, derates, limits; max_capacitance stays the Liberty's),
writes the constraints back as it applied them (write_sdc), counts setup, hold,
max_slew, max_capacitance and max_fanout violations and gives, for each of the three
limits, the limit and slack of its check with the least slack.  The block passes
(verdict) only on zero of each count at every pair (docs/signoff.yaml signoff_result).

Run: python3 -m ondivra.block.sta ODB NETLIST.v DESIGN [--views DIR]
"""
import argparse
import os
import re
import time

from ondivra import common
from ondivra.block import paths as block_paths

RCX_TCL = os.path.join(block_paths.FLOW_DIR, "rcx.tcl")
STA_TCL = os.path.join(block_paths.FLOW_DIR, "signoff_sta.tcl")
COUNTS = ["SETUP_VIOLATIONS", "HOLD_VIOLATIONS", "MAX_SLEW_VIOLATIONS", "MAX_CAP_VIOLATIONS",
          "MAX_FANOUT_VIOLATIONS", "ENDPOINTS"]
# the limits whose checks sta lists: result keys <limit>_checks (pins checked), and of the
# check with the least slack <limit>_limit, <limit>_slack and <limit>_value (= limit - slack:
# the slew in ns, the load in pF or the fanout there)
LIMITS = ["MAX_SLEW", "MAX_CAP", "MAX_FANOUT"]


def rules_file(rc):
    return common.pdk_path("libs.tech", "openlane", f"rules.openrcx.sky130A.{rc}.calibre")


def rcx(odb, rc, rundir):
    """OpenRCX with the kit's rules for RC corner `rc`; returns the SPEF path."""
    os.makedirs(rundir, exist_ok=True)
    spef = os.path.join(rundir, f"{rc}.spef")
    if os.path.exists(spef):
        os.remove(spef)
    log = os.path.join(rundir, f"rcx_{rc}.log")
    out = common.run([common.tool("openroad"), "-no_splash", "-exit", "-threads", "1", RCX_TCL],
                     cwd=rundir, log=log,
                     env={"ONDIVRA_ODB": os.path.abspath(common.need_file(odb, "routed design")),
                          "ONDIVRA_RCX_RULES": rules_file(rc), "ONDIVRA_SPEF_OUT": spef})
    m = re.search(r"Extract (\d+) nets", out)
    if "ONDIVRA_RCX_DONE" not in out or not m or int(m.group(1)) == 0 or not os.path.exists(spef):
        common.fail(f"OpenRCX ({rc}) wrote no parasitics for {odb} (log {log})")
    return spef


def sta(lib, netlist, design, spef, sdc, rundir, tag):
    """One OpenSTA run with the Liberty file `lib` (or a list: ours, then the kit's).
    Returns the parsed results (slacks in ns, violation counts)."""
    libs = [os.path.abspath(common.need_file(p, "Liberty"))
            for p in ([lib] if isinstance(lib, str) else lib)]
    os.makedirs(rundir, exist_ok=True)
    log = os.path.join(rundir, f"sta_{tag}.log")
    sdc_out = os.path.join(rundir, f"sta_{tag}.applied.sdc")
    if os.path.exists(sdc_out):
        os.remove(sdc_out)
    out = common.run([common.tool("sta"), "-no_splash", "-exit", STA_TCL], cwd=rundir, log=log,
                     env={"ONDIVRA_LIB": " ".join(libs),
                          "ONDIVRA_NETLIST": os.path.abspath(common.need_file(netlist, "netlist")),
                          "ONDIVRA_DESIGN": design,
                          "ONDIVRA_SPEF": os.path.abspath(common.need_file(spef, "SPEF")),
                          "ONDIVRA_SDC": os.path.abspath(common.need_file(sdc, "SDC")),
                          "ONDIVRA_SDC_OUT": sdc_out})
    if "ONDIVRA_DONE" not in out:
        common.fail(f"sta did not finish (log {log})")
    bad = [ln for ln in out.splitlines() if re.match(r"\s*(Error|Warning)\b", ln)]
    if bad:
        common.fail(f"sta reported {bad[:3]} (log {log})")
    m = re.search(r"Found (\d+) unannotated drivers", out)
    if not m or int(m.group(1)) != 0:
        common.fail(f"SPEF {spef} does not annotate every driver (log {log})")
    r = {"log": log, "applied_sdc": sdc_out, "liberty": libs,
         "spef": os.path.abspath(spef), "sdc": os.path.abspath(sdc)}
    for key in ("SETUP_WNS", "HOLD_WNS"):
        m = re.search(rf"^ONDIVRA_{key} (\S+)$", out, re.M)
        if not m:
            common.fail(f"sta printed no {key} (log {log})")
        r[key.lower()] = float(m.group(1))
    for key in COUNTS:
        m = re.search(rf"^ONDIVRA_{key} (\d+)$", out, re.M)
        if not m:
            common.fail(f"sta printed no {key} (log {log})")
        r[key.lower()] = int(m.group(1))
    for key in LIMITS:
        for part, kind in (("CHECKS", int), ("LIMIT", float), ("SLACK", float)):
            m = re.search(rf"^ONDIVRA_{key}_{part} (\S+)$", out, re.M)
            if not m:
                common.fail(f"sta printed no {key}_{part} (log {log})")
            r[f"{key}_{part}".lower()] = kind(m.group(1))
        k = key.lower()
        r[f"{k}_value"] = round(r[f"{k}_limit"] - r[f"{k}_slack"], 9)
    if r["endpoints"] == 0:
        common.fail(f"sta found no timing endpoint (log {log})")
    r["violations"] = sum(r[k.lower()] for k in COUNTS if k != "ENDPOINTS")
    r["ok"] = r["violations"] == 0
    return r


def signoff(odb, netlist, design, libs, rundir, sdc=None, corners=None):
    """Every corner-RC pair of the spec (or of `corners`, the spec's corner entries).
    `libs`: {corner name: Liberty file or list of files}.  Returns {corner: result}."""
    sdc = sdc or block_paths.SDC
    res = {}
    for c in corners or common.corners():
        t0 = time.time()
        d = os.path.join(rundir, c["name"])
        spef = rcx(odb, c["rc"], d)
        t1 = time.time()
        if c["name"] not in libs:
            common.fail(f"no Liberty given for corner {c['name']} (have {sorted(libs)})")
        r = sta(libs[c["name"]], netlist, design, spef, sdc, d, "signoff")
        r.update({"corner": c["name"], "rc": c["rc"], "rules": rules_file(c["rc"]),
                  "rcx_seconds": round(t1 - t0, 2), "sta_seconds": round(time.time() - t1, 2)})
        res[c["name"]] = r
    return res


def worst_pair(results, key="setup_wns"):
    """The pair's result (of {pair: result}) with the least `key`: the worst setup slack by
    default, or the least slack of another term (hold_wns, max_slew_slack, ...)."""
    if not results:
        common.fail("no corner-RC pair to choose the worst of")
    return min(results.values(), key=lambda r: r[key])


def failing_pairs(results):
    """{pair: {term: count}} of every count of docs/signoff.yaml signoff_result that is over
    its allowed value (zero) at a pair; empty when every pair passes."""
    allowed = common.spec()["signoff_result"]
    bad = {}
    for name, r in results.items():
        over = {k: r[k] for k, n in allowed.items() if r[k] > n}
        if over:
            bad[name] = over
    return bad


def verdict(results):
    """The block's sign-off from its per-pair results: True only with at least one pair and
    no count over its allowed value at any pair."""
    return bool(results) and not failing_pairs(results)


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m ondivra.block.sta")
    ap.add_argument("odb")
    ap.add_argument("netlist")
    ap.add_argument("design")
    ap.add_argument("--views")
    a = ap.parse_args(argv)
    views = block_paths.views(a.views)
    rundir = os.path.join(block_paths.block_dir(), "signoff")
    libs = {c["name"]: views[f"ondivra__{c['name']}.lib"] for c in common.corners()}
    res = signoff(a.odb, a.netlist, a.design, libs, rundir)
    for c, r in res.items():
        print(f"{c}/{r['rc']}: setup {r['setup_wns']:+.4f} ns, hold {r['hold_wns']:+.4f} ns, "
              f"violations {r['violations']}")
    print(f"verdict: {'PASS' if verdict(res) else 'FAIL'} {failing_pairs(res) or ''}".strip())


if __name__ == "__main__":
    common.cli(main)
