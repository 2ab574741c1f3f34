"""The corners the proofs run at: docs/signoff.yaml's margin_corners, named as the Liberty
corners are (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, ...)."""
from ondivra import common


def name(c):
    t = int(round(float(c["temperature"])))
    v = f"{float(c['voltage']):.2f}".replace(".", "v")
    return f"{c['process']}_" + (f"n{-t:02d}" if t < 0 else f"{t:03d}") + f"C_{v}"


def margin_corners():
    out = []
    for c in common.spec().get("margin_corners") or []:
        for key in ("process", "voltage", "temperature"):
            if key not in c:
                common.fail(f"{common.SPEC_FILE}: margin corner {c} has no '{key}'")
        out.append({"name": name(c), "process": c["process"], "voltage": float(c["voltage"]),
                    "temperature": float(c["temperature"])})
    if not out:
        common.fail(f"{common.SPEC_FILE}: no margin_corners")
    return out


def by_process(processes):
    """The margin corners of `processes`, in that order (a clear error for one that is missing)."""
    have = {c["process"]: c for c in margin_corners()}
    missing = [p for p in processes if p not in have]
    if missing:
        common.fail(f"{common.SPEC_FILE}: no margin corner with process {', '.join(missing)}")
    return [have[p] for p in processes]
