"""The independent bench's driver: fill bench/decks/*.sp, run ngspice, read the .meas lines.

    python3 -m bench.run_bench <corner> [--netlist FILE] [--subckt NAME] [--point SLEW_NS,LOAD_PF ...]
                               [--out JSON]

Measures the arc A -> Y of an inverting cell (default: ondivra__inv_1, extracted RC netlist
build/ondivra__inv_1/extract/ondivra__inv_1.rc.spice).  With no --point it measures the bench's
own table points for the corner (table_points(): every point of the 7 x 7 table at the tt
corner, both diagonals elsewhere), at the spec's slews and the bench's own loads (LOADS_PF):

* delay and transition of Y for each output edge at the spec's thresholds (deck arc_tran.sp);
* energy drawn from VPWR over each output event, E_vpwr = -VDD * integral(i(VPWR)) over a window
  that ends with every node settled, and the internal energy of the event stated as
      internal(edge) = E_vpwr(edge) - C_load * VDD^2 / 2
  (the library's switching energy C_load*VDD^2/2 per output edge is added back by the STA tool,
  so rise + fall = the whole energy of a cycle minus C_load*VDD^2, the load's share);
* the charge into A over each input edge, C_in = |Q_A| / VDD (from settled state to settled
  state, so it holds every Miller and junction share and does not depend on slew or load);
* the output's load limit (deck maxcap_tran.sp): the load at which Y's transition, at the
  largest input slew of the index, reaches the spec's max_transition, for each output edge;
* from a DC sweep (deck dc.sp): the transfer curve Y(A) -> timing sense, and the leakage power
  in each input state P = -sum(V_source * I_source) over VPWR, VPB, VGND, VNB and A, with the
  deck's resolution measured beside it (gmin's share, a known resistor).

With --subckt ondivra__tap_1 or ondivra__fill_1 (PHYSICAL_CELLS: no signal pin) it measures
only the cell's leakage power (deck dc_supply.sp, measure_physical()): every supply on a source
of its own at its rail, P = -sum(V_source * I_source) over VPWR, VPB, VGND and VNB, with the
same resolution checks (gmin's share, abstol, the known resistor) as inv_1's states.

Results are in ns, pF, pJ and nW (converted by the checker into each Liberty's own units).
One ngspice process per deck, one thread each (`set num_threads=1` in the decks); the bench
fails on any ngspice error, any failed or missing .meas, and any node not settled.
"""
import argparse
import fcntl
import functools
import hashlib
import json
import os
import re
import string
import tempfile

from ondivra import common

HERE = os.path.dirname(os.path.abspath(__file__))
DECKS = os.path.join(HERE, "decks")
CELL = "ondivra__inv_1"
PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
# The cells without signal pins that the bench checks (their leakage, deck dc_supply.sp), and
# what each is: the Liberty must say so (is_tap_cell / is_filler_cell; bench/check_lib.py).
PHYSICAL_CELLS = {"ondivra__tap_1": "tap", "ondivra__fill_1": "fill"}
TA_NS = 1.0          # first input edge
WIN_NS = 30.0        # each event window after the input ramp (settling checked below)
TMAX_NS = 0.05       # largest time step; the steps themselves follow the truncation error
SETTLE_V = 1e-3      # |V(Y) - rail| / VDD at the end of each window
SETTLE_I = 1e-8      # |I(VPWR)| in A at the end of each window

# The bench's own load index (index_2 of every table of ondivra__inv_1): 7 loads spaced
# geometrically from 0.5 fF (under a fifth of the cell's own input, 2.8 fF) to 0.2 pF (above
# the bench's max_capacitance at every corner, so that STA never reads past the table below
# the limit; tests/test_bench.py checks both ends against the bench's own measurements).
LOAD_FIRST_PF, LOAD_LAST_PF, LOAD_COUNT = 0.0005, 0.2, 7
# a Liberty writes its index with a few digits: 4 significant digits are within 5e-4
INDEX_REL = 5e-4

# Leakage: the bench's floor for comparing leakage figures, in nW.  Far below the cell's
# smallest state (1e-5 nW, A low at ff) and far above what the DC deck resolves (RES_MAX of
# it: gmin's share, abstol times VDD, the known resistor's error; checked at every run).
LEAK_FLOOR_NW = 1e-7
LEAK_RES_MAX = 0.1
DC_GMIN = 1e-19      # S
DC_ABSTOL = 1e-18    # A
GMIN_STEP = 100.0    # the second DC run, at DC_GMIN * GMIN_STEP

# The output's load limit: secant steps on the load, each run bracketing the estimate by
# MC_STEP on either side, until the load is known to MC_REL; at most MC_RUNS runs.
MC_COARSE_PF = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8)
MC_STEP = 0.002
MC_REL = 0.005
MC_RUNS = 5
MC_WAIT_NS = 60.0    # time after the input ramp for the slowest coarse load to pass 80 %

CACHE_VERSION = "bench-1"


def extracted_netlist(cell=CELL):
    return os.path.join(common.BUILD, cell, "extract", f"{cell}.rc.spice")


# ------------------------------------------------------------------ the bench's own table points
@functools.lru_cache(maxsize=4)
def _spec_of(path, mtime_ns, size):
    return common.spec()


def spec():
    """common.spec(), read again only when docs/signoff.yaml changes (the checker asks often)."""
    st = os.stat(common.need_file(common.SPEC_FILE, "sign-off spec"))
    return _spec_of(common.SPEC_FILE, st.st_mtime_ns, st.st_size)


def _corner_entry(name):
    for c in spec()["corners"]:
        if c["name"] == name:
            return c
    return common.corner(name)          # the clear error


def slew_index():
    """The spec's input slew index (ns): the bench simulates exactly these."""
    return [float(s) for s in spec()["library"]["input_slew_index_ns"]]


def load_index():
    """The bench's own load index (pF), from its own rule above (not from any Liberty)."""
    r = (LOAD_LAST_PF / LOAD_FIRST_PF) ** (1.0 / (LOAD_COUNT - 1))
    return [LOAD_FIRST_PF * r ** k for k in range(LOAD_COUNT)]


def table_points(corner):
    """(slew index, load index) pairs the bench simulates at a corner: every one of the 7 x 7
    points at the tt corner; elsewhere both diagonals (13 points: every row, every column and
    the four corners of the table)."""
    n, m = spec()["library"]["table_size"]
    if n != m:
        common.fail(f"the bench's diagonals need a square table, the spec says {n} x {m}")
    if _corner_entry(corner)["process"] == "tt":
        return [(i, j) for i in range(n) for j in range(m)]
    return sorted({(i, i) for i in range(n)} | {(i, n - 1 - i) for i in range(n)})


def thresholds():
    """The spec's thresholds as fractions of VDD, for the decks."""
    lib = spec()["library"]
    th = lib["thresholds_pct"]
    if float(lib["slew_derate_from_library"]) != 1.0:
        common.fail(f"the bench measures transitions as they are (slew_derate_from_library 1.0); "
                    f"the spec says {lib['slew_derate_from_library']}")
    f = {k: float(th[v]) / 100.0 for k, v in (("IN_RISE", "input_rise"), ("IN_FALL", "input_fall"),
                                                ("OUT_RISE", "output_rise"), ("OUT_FALL", "output_fall"),
                                                ("SLEW_LO", "slew_lower"), ("SLEW_HI", "slew_upper"))}
    if not 0 < f["SLEW_LO"] < f["SLEW_HI"] < 1:
        common.fail(f"spec thresholds_pct: slew_lower {th['slew_lower']} and slew_upper {th['slew_upper']}")
    f["SLEW_SPAN"] = f["SLEW_HI"] - f["SLEW_LO"]
    f["SLEW_LO_PCT"], f["SLEW_HI_PCT"] = th["slew_lower"], th["slew_upper"]
    return f


def max_transition_ns():
    """The spec's output transition limit (the smaller of the STA limit and the default)."""
    s = spec()
    return min(float(s["limits"]["max_transition_ns"]), float(s["library"]["default_max_transition_ns"]))


# ------------------------------------------------------------------ netlist ports
def subckt_ports(path, subckt):
    """Port names of `.subckt <subckt> ...` in a SPICE file (with '+' continuation lines)."""
    common.need_file(path, "netlist under test")
    with open(path) as f:
        lines = f.read().splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == subckt:
            words = w[2:]
            for nxt in lines[i + 1:]:
                if nxt.startswith("+"):
                    words += nxt[1:].split()
                else:
                    break
            return [x for x in words if "=" not in x]
    common.fail(f"{path}: no .subckt {subckt}")


def port_list(path, subckt, nodes, want=PORTS):
    """The instance's node list in the .subckt's own port order, mapped by port name; the
    .subckt must have exactly the ports `want` (no more, no fewer)."""
    ports = subckt_ports(path, subckt)
    have = {p.upper(): p for p in ports}
    missing = [p for p in want if p not in have]
    extra = [p for p in ports if p.upper() not in want]
    if missing or extra:
        common.fail(f"{path}: .subckt {subckt} ports {ports}: "
                    f"missing {missing}, unexpected {extra} (want {list(want)})")
    return " ".join(nodes[p.upper()] for p in ports)


def _fill(deck, **kw):
    with open(os.path.join(DECKS, deck)) as f:
        return string.Template(f.read()).substitute(**kw)


def _corner(name):
    c = _corner_entry(name)
    return c["process"], float(c["voltage"]), float(c["temperature"])


# ------------------------------------------------------------------ running a deck
_MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
_MEAS_DECL = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.I | re.M)
# ngspice's words for a run that went wrong (it often exits 0 all the same)
_BAD = re.compile(r"^\s*error\b|failed|aborted|too small|singular|can't find|cannot|could not|"
                  r"unknown|undefined|no such|not found|fatal|out of interval", re.I)
# the kit's BSIM4 parameter notes at ff are not errors of the run
_BENIGN = re.compile(r"^warning: \w+ = \S+ is (negative|larger than)", re.I)


def _included(text):
    """Files a deck reads (.lib / .include), for the cache key."""
    out = []
    for m in re.finditer(r'^\s*\.(?:lib|include|inc)\s+"?([^"\s]+)"?', text, re.I | re.M):
        out.append(m.group(1))
    return out


def _cache_key(text, ngspice):
    h = hashlib.sha256()
    h.update(CACHE_VERSION.encode())
    st = os.stat(ngspice)
    h.update(f"{os.path.realpath(ngspice)} {st.st_size} {st.st_mtime_ns}".encode())
    # the header names the command, not the inputs: leave it out of the key
    h.update("\n".join(l for l in text.splitlines() if "Generated by" not in l).encode())
    for p in _included(text):
        try:
            with open(p, "rb") as f:
                h.update(hashlib.sha256(f.read()).digest())
        except OSError:
            h.update(b"missing " + p.encode())
    return h.hexdigest()[:32]


def cache_dir():
    d = os.path.join(common.BUILD, CELL, "bench", "cache")
    os.makedirs(d, exist_ok=True)
    return d


def parse_output(out, text, deck, log):
    """{meas name: value} from ngspice's output; fail on any error line, any failed .meas and
    any .meas of the deck that has no value."""
    bad = [l.strip() for l in out.splitlines() if _BAD.search(l) and not _BENIGN.search(l.strip())]
    if bad:
        common.fail(f"ngspice deck {deck}: {'; '.join(bad[:5])} (log {log})")
    meas = {}
    for line in out.splitlines():
        m = _MEAS.match(line.strip())
        if m:
            try:
                meas[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                common.fail(f"ngspice deck {deck}: '{line.strip()}' is not a number (log {log})")
    declared = [n.lower() for n in _MEAS_DECL.findall(text)]
    missing = [n for n in declared if n not in meas]
    if missing:
        common.fail(f"ngspice deck {deck}: no value for .meas {', '.join(missing[:5])}"
                    f"{' ...' if len(missing) > 5 else ''} (log {log})")
    return meas


def run_deck(text, run_dir, name, cache=False):
    """Run one deck in one ngspice process; return {meas name: value}.  Fails on a non-zero
    exit, any error line, any failed .meas and any .meas of the deck left without a value.
    With cache=True a deck whose text, included files and ngspice are byte-equal to an earlier
    good run reads that run's output (build/<cell>/bench/cache/; a lock makes parallel test
    workers wait for one run instead of running it twice); the output is checked the same way."""
    return run_decks([(text, name)], run_dir, cache)[0]


def _write(run_dir, name, text):
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    return deck, os.path.join(run_dir, name + ".log")


def _run_one(ngspice, text, deck, log):
    out = common.run([ngspice, deck], cwd=os.path.dirname(deck), log=log)
    return out, parse_output(out, text, deck, log)


def run_decks(jobs, run_dir, cache=False):
    """run_deck for each (text, name) of jobs, in order of the results.  With cache=True a deck
    that another process is running right now is left for later (non-blocking lock), so that
    parallel workers that need the same decks share them out instead of queueing on one."""
    ngspice = common.tool("ngspice")
    results = [None] * len(jobs)
    if not cache:
        for k, (text, name) in enumerate(jobs):
            deck, log = _write(run_dir, name, text)
            results[k] = _run_one(ngspice, text, deck, log)[1]
        return results
    cdir = cache_dir()
    pending = list(range(len(jobs)))
    for blocking in (False, True):
        later = []
        for k in pending:
            text, name = jobs[k]
            deck, log = _write(run_dir, name, text)
            key = _cache_key(text, ngspice)
            hit = os.path.join(cdir, key + ".out")
            with open(os.path.join(cdir, key + ".lock"), "w") as lock:
                try:
                    fcntl.flock(lock, fcntl.LOCK_EX | (0 if blocking else fcntl.LOCK_NB))
                except BlockingIOError:
                    later.append(k)
                    continue
                try:
                    if os.path.exists(hit):
                        with open(hit) as f:
                            out = f.read()
                        with open(log, "w") as f:
                            f.write(out)
                        results[k] = parse_output(out, text, deck, log)
                    else:
                        out, results[k] = _run_one(ngspice, text, deck, log)   # only good runs are kept
                        tmp = hit + f".{os.getpid()}"
                        with open(tmp, "w") as f:
                            f.write(out)
                        os.replace(tmp, hit)
                finally:
                    fcntl.flock(lock, fcntl.LOCK_UN)
        pending = later
    return results


def _need(meas, key, deck):
    if key not in meas:
        common.fail(f"bench deck {deck}: measurement '{key}' missing from ngspice's output")
    return meas[key]


# ------------------------------------------------------------------ the arc deck
def deck_groups(points, least=7):
    """The points split into decks: points of one input slew together (their time steps alike),
    consecutive slews merged until a deck holds at least `least` points (ngspice's start-up
    costs about as much as a few points).  Returns lists of indexes into points."""
    by_slew = {}
    for k, (slew, _) in enumerate(points):
        by_slew.setdefault(slew, []).append(k)
    groups, cur = [], []
    for slew in sorted(by_slew):
        cur += by_slew[slew]
        if len(cur) >= least:
            groups.append(cur)
            cur = []
    if cur:
        if groups and len(cur) < least:
            groups[-1] += cur
        else:
            groups.append(cur)
    return groups


def _arc_deck(corner, points, netlist, subckt, cmd, tmax_ns, win_ns):
    process, vdd, temp = _corner(corner)
    th = thresholds()
    blocks = []
    for k, (slew, load) in enumerate(points, 1):
        nodes = {"A": f"a{k}", "Y": f"y{k}", "VPWR": f"vp{k}", "VPB": f"vp{k}",
                 "VGND": "0", "VNB": "0"}
        blocks.append(_fill("arc_point.sp", K=k, SLEW_NS=repr(float(slew)), LOAD_PF=repr(float(load)),
                            TA_NS=TA_NS, WIN_NS=win_ns, SUBCKT=subckt,
                            PORTS=port_list(netlist, subckt, nodes), **th))
    ramp_min = min(s for s, _ in points) / th["SLEW_SPAN"]
    tstop = TA_NS + 2 * (max(s for s, _ in points) / th["SLEW_SPAN"] + win_ns) + 0.5
    tstep = min(1.0e-3, ramp_min / 20)      # ns: the first step and the print step
    return _fill("arc_tran.sp", HEADER=common.header(cmd, "*").rstrip(),
                 MODELS=common.models_lib(process, netlist), PROCESS=process,
                 NETLIST=os.path.abspath(netlist), TEMP=temp, VDD=vdd,
                 POINTS="\n".join(blocks), TSTEP=f"{tstep:.6g}n", TSTOP=f"{tstop:.6g}n",
                 TMAX=f"{tmax_ns:.6g}n")


def measure_arcs(corner, points, netlist, subckt, run_dir, tag="arc", cmd=None, cache=False,
                 tmax_ns=TMAX_NS, win_ns=WIN_NS):
    """Delay, transition, energy and input charge at each (slew_ns, load_pf) point (one deck per
    group of deck_groups(), one ngspice process each)."""
    process, vdd, temp = _corner(corner)
    points = list(points)
    if not points:
        common.fail("the bench needs at least one (slew, load) point")
    cmd = cmd or f"python3 -m bench.run_bench {corner}"
    groups = deck_groups(points)
    names = [f"{tag}_{corner}" if len(groups) == 1 else f"{tag}{n}_{corner}" for n in range(len(groups))]
    jobs = [(_arc_deck(corner, [points[k] for k in g], netlist, subckt, cmd, tmax_ns, win_ns), name)
            for g, name in zip(groups, names)]
    results = run_decks(jobs, run_dir, cache)
    out = [None] * len(points)
    for g, name, meas in zip(groups, names, results):
        for kk, k in enumerate(g, 1):
            out[k] = _arc_point(meas, kk, name, points[k], vdd)
    return out


def _arc_point(meas, k, name, point, vdd):
    slew, load = point
    g = lambda key: _need(meas, f"{key}{k}", name)
    for key, want in (("yend_fall", 0.0), ("yend_rise", vdd)):
        if abs(g(key) - want) > SETTLE_V * vdd:
            common.fail(f"bench deck {name}: point {k} (slew {slew} ns, load {load} pF): Y is "
                        f"{g(key):.4g} V at the end of its window, not settled at {want} V")
    for key in ("iend_fall", "iend_rise"):
        if abs(g(key)) > SETTLE_I:
            common.fail(f"bench deck {name}: point {k}: VPWR current {g(key):.3g} A at the end "
                        f"of its window, not settled")
    e_fall = -vdd * g("qpfall") * 1e12           # pJ drawn from VPWR, Y falling
    e_rise = -vdd * g("qprise") * 1e12           # pJ drawn from VPWR, Y rising
    half_cv2 = 0.5 * load * vdd * vdd            # pF * V^2 = pJ
    return {
        "slew_ns": slew, "load_pf": load,
        "cell_rise": g("drise") * 1e9, "cell_fall": g("dfall") * 1e9,
        "rise_transition": g("trise") * 1e9, "fall_transition": g("tfall") * 1e9,
        "e_vpwr_rise_pj": e_rise, "e_vpwr_fall_pj": e_fall,
        "rise_power": e_rise - half_cv2, "fall_power": e_fall - half_cv2,
        "half_cv2_pj": half_cv2,
        "c_in_rise_pf": -g("qafall") / vdd * 1e12,    # A rising: Y's fall window
        "c_in_fall_pf": g("qarise") / vdd * 1e12,     # A falling: Y's rise window
    }


# ------------------------------------------------------------------ the output's load limit
def _transitions(corner, loads, netlist, subckt, run_dir, name, cache):
    """{load: (rise_transition, fall_transition)} in ns at the largest index slew."""
    process, vdd, temp = _corner(corner)
    th = thresholds()
    slew = slew_index()[-1]
    blocks = []
    for k, load in enumerate(loads, 1):
        nf = {"A": "ar", "Y": f"yf{k}", "VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
        nr = {"A": "af", "Y": f"yr{k}", "VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
        blocks.append(_fill("maxcap_point.sp", K=k, LOAD_PF=repr(float(load)), SUBCKT=subckt,
                            PORTS_F=port_list(netlist, subckt, nf), PORTS_R=port_list(netlist, subckt, nr),
                            **th))
    ramp = slew / th["SLEW_SPAN"]
    text = _fill("maxcap_tran.sp", HEADER=common.header(f"python3 -m bench.run_bench {corner}", "*").rstrip(),
                 MODELS=common.models_lib(process, netlist), PROCESS=process,
                 NETLIST=os.path.abspath(netlist), TEMP=temp, VDD=vdd, SLEW_NS=repr(slew),
                 TA_NS=TA_NS, POINTS="\n".join(blocks), TSTEP="0.001n",
                 TSTOP=f"{TA_NS + ramp + MC_WAIT_NS:.6g}n", TMAX=f"{TMAX_NS:.6g}n", **th)
    meas = run_deck(text, run_dir, name, cache=cache)
    return {load: (_need(meas, f"trise{k}", name) * 1e9, _need(meas, f"tfall{k}", name) * 1e9)
            for k, load in enumerate(loads, 1)}


def _bracket(samples, target):
    """The closest loads (pF) on either side of the crossing: ((c_lo, t_lo), (c_hi, t_hi)) with
    t_lo <= target <= t_hi, or None.  The transition grows with the load."""
    below = [s for s in samples if s[1] <= target]
    above = [s for s in samples if s[1] >= target]
    if not below or not above:
        return None
    return max(below), min(above)


def _secant(a, b, target):
    (c0, t0), (c1, t1) = a, b
    if t1 == t0:
        return 0.5 * (c0 + c1)
    return c0 + (target - t0) * (c1 - c0) / (t1 - t0)


def load_limit(per_edge):
    """The output's load limit: the smaller of the loads at which each edge reaches the
    transition limit ({'rise': pF, 'fall': pF} -> pF)."""
    if not per_edge:
        common.fail("no edge's load limit to take the least of")
    return min(per_edge.values())


def measure_max_cap(corner, netlist, subckt, run_dir, cache=False):
    """The load (pF) at which the output transition reaches the spec's max_transition at the
    largest index slew, for each output edge: {'rise_pf', 'fall_pf', 'pf' (the smaller),
    'slew_ns', 'max_transition_ns', 'runs', 'samples'}.  A coarse run brackets it; then each
    run samples the secant estimate of each edge MC_STEP below and above, until the closest
    samples either side lie within MC_REL of each other (at most MC_RUNS runs)."""
    target = max_transition_ns()
    seen = {"rise": [], "fall": []}
    runs = 0

    def sample(loads):
        nonlocal runs
        got = _transitions(corner, loads, netlist, subckt, run_dir, f"maxcap{runs}_{corner}", cache)
        runs += 1
        for c, (tr, tf) in got.items():
            seen["rise"].append((c, tr))
            seen["fall"].append((c, tf))

    sample(MC_COARSE_PF)
    for edge in ("rise", "fall"):
        if _bracket(seen[edge], target) is None:
            common.fail(f"bench max_capacitance at {corner}: the {edge} transition at slew "
                        f"{slew_index()[-1]} ns does not reach {target} ns between {MC_COARSE_PF[0]} "
                        f"and {MC_COARSE_PF[-1]} pF: {sorted(seen[edge])}")
    done = {}
    while True:
        est = {}
        for edge in ("rise", "fall"):
            lo, hi = _bracket(seen[edge], target)
            mid = 0.5 * (lo[0] + hi[0])
            if hi[0] - lo[0] <= MC_REL * mid:
                done[edge] = _secant(lo, hi, target)
            elif runs == 1:
                est[edge] = _secant(lo, hi, target)
            else:   # the two samples closest to the target (the last run's), extrapolated if need be
                a, b = sorted(seen[edge], key=lambda s: abs(s[1] - target))[:2]
                est[edge] = min(max(_secant(a, b, target), lo[0]), hi[0])
        if len(done) == 2:
            break
        if runs >= MC_RUNS:
            common.fail(f"bench max_capacitance at {corner}: not within {MC_REL:.1%} after {runs} "
                        f"runs (last estimates {est}, samples {seen})")
        sample(sorted({round(c * (1 + s * MC_STEP), 9) for c in est.values() for s in (-1, 1)}))
    return {"rise_pf": done["rise"], "fall_pf": done["fall"], "pf": load_limit(done),
            "slew_ns": slew_index()[-1], "max_transition_ns": target, "runs": runs,
            "samples": {e: sorted(v) for e, v in seen.items()}}


# ------------------------------------------------------------------ DC: sense and leakage
def _dc_run(corner, netlist, subckt, run_dir, gmin, tag, cache):
    process, vdd, temp = _corner(corner)
    nodes = {p: p.lower() for p in PORTS}
    cmd = f"python3 -m bench.run_bench {corner}"
    text = _fill("dc.sp", HEADER=common.header(cmd, "*").rstrip(), MODELS=common.models_lib(process, netlist),
                 PROCESS=process, NETLIST=os.path.abspath(netlist), TEMP=temp, VDD=vdd,
                 SUBCKT=subckt, PORTS=port_list(netlist, subckt, nodes), GMIN=f"{gmin:.3g}",
                 ABSTOL=f"{DC_ABSTOL:.3g}", FLOOR_W=f"{LEAK_FLOOR_NW * 1e-9:.6g}")
    name = f"{tag}_{corner}"
    return run_deck(text, run_dir, name, cache=cache), name


def _leak(m, g, vdd):
    """Power delivered by the sources in each state, nW (i(V) is the current into the source's
    + node; VGND and VNB sit at 0 V)."""
    p_lo = -(vdd * g("ipwr_lo") + vdd * g("ipb_lo") + 0.0 * g("ia_lo")) * 1e9
    p_hi = -(vdd * g("ipwr_hi") + vdd * g("ipb_hi") + vdd * g("ia_hi")) * 1e9
    return {"!A": p_lo, "A": p_hi}


def _resolution(name, gmin_share, i_probe, vdd):
    """The DC deck's leakage resolution (nW) from gmin's share ({state: nW}), abstol on the two
    supplies at VDD and the known resistor (its source current i_probe, A): (probe nW,
    resolution nW).  Fails unless the resolution is below LEAK_RES_MAX x the floor and the
    resistor comes back within 1 %."""
    probe = -vdd * i_probe * 1e9
    probe_err = abs(probe - LEAK_FLOOR_NW)
    abstol_nw = 2 * vdd * DC_ABSTOL * 1e9
    resolution = max(max(gmin_share.values()) + abstol_nw, probe_err)
    if resolution > LEAK_RES_MAX * LEAK_FLOOR_NW or probe_err > 0.01 * LEAK_FLOOR_NW:
        common.fail(f"bench deck {name}: leakage resolution {resolution:.3g} nW (gmin share "
                    f"{gmin_share}, abstol {abstol_nw:.3g}, known resistor {probe:.4g} for "
                    f"{LEAK_FLOOR_NW:.3g} nW) is not below {LEAK_RES_MAX} x the floor {LEAK_FLOOR_NW} nW")
    return probe, resolution


def measure_dc(corner, netlist, subckt, run_dir, cache=False):
    """Transfer curve, timing sense, leakage per input state and the deck's leakage resolution."""
    process, vdd, temp = _corner(corner)
    m, name = _dc_run(corner, netlist, subckt, run_dir, DC_GMIN, "dc", cache)
    g = lambda key: _need(m, key, name)
    curve = [g(f"y{i:02d}") for i in range(11)]
    steps = [b - a for a, b in zip(curve, curve[1:])]
    tol = 1e-3 * vdd
    if curve[0] > 0.9 * vdd and curve[-1] < 0.1 * vdd and all(s <= tol for s in steps):
        sense = "negative_unate"
    elif curve[0] < 0.1 * vdd and curve[-1] > 0.9 * vdd and all(s >= -tol for s in steps):
        sense = "positive_unate"
    else:
        sense = "non_unate"
    leak = _leak(m, g, vdd)
    # the deck's resolution: gmin's share (a second run at GMIN_STEP x gmin), abstol on each of
    # the two supplies that count, and the known resistor drawing LEAK_FLOOR_NW
    m2, name2 = _dc_run(corner, netlist, subckt, run_dir, DC_GMIN * GMIN_STEP, "dc_gmin", cache)
    leak2 = _leak(m2, lambda key: _need(m2, key, name2), vdd)
    gmin_share = {s: abs(leak2[s] - leak[s]) / (GMIN_STEP - 1) for s in leak}
    probe, resolution = _resolution(name, gmin_share, g("irk"), vdd)
    return {"transfer_y_v": curve, "a_v": [vdd * i / 10 for i in range(11)],
            "switching_threshold_v": g("vm"), "timing_sense": sense,
            "function_y_at_a0": int(curve[0] > 0.5 * vdd), "function_y_at_a1": int(curve[-1] > 0.5 * vdd),
            "leakage_nw": leak, "leakage_avg_nw": 0.5 * (leak["!A"] + leak["A"]),
            "leakage_gmin_x100_nw": leak2, "leakage_gmin_share_nw": gmin_share,
            "leakage_probe_nw": probe, "leakage_resolution_nw": resolution,
            "leakage_floor_nw": LEAK_FLOOR_NW, "gmin_s": DC_GMIN, "abstol_a": DC_ABSTOL}


# ------------------------------------------------------------------ DC: cells without signal pins
def supply_rails(vdd):
    """The voltage of each supply in the bench's DC decks (V)."""
    return {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}


def _supply_run(corner, netlist, subckt, run_dir, gmin, tag, cache):
    process, vdd, temp = _corner(corner)
    nodes = {p: p.lower() for p in SUPPLIES}
    cmd = f"python3 -m bench.run_bench {corner} --subckt {subckt}"
    text = _fill("dc_supply.sp", HEADER=common.header(cmd, "*").rstrip(),
                 MODELS=common.models_lib(process, netlist), PROCESS=process,
                 NETLIST=os.path.abspath(netlist), TEMP=temp, VDD=vdd, SUBCKT=subckt,
                 PORTS=port_list(netlist, subckt, nodes, SUPPLIES), GMIN=f"{gmin:.3g}",
                 ABSTOL=f"{DC_ABSTOL:.3g}", FLOOR_W=f"{LEAK_FLOOR_NW * 1e-9:.6g}")
    name = f"{tag}_{subckt}_{corner}"
    return run_deck(text, run_dir, name, cache=cache), name


def _supply_power(m, name, vdd):
    """(P in nW, {supply: current in A}): P = -sum(V * I) over every supply (i(V) is the
    current into the source's + node)."""
    rails = supply_rails(vdd)
    cur = {s: _need(m, f"i{s.lower()}", name) for s in SUPPLIES}
    return -sum(rails[s] * cur[s] for s in SUPPLIES) * 1e9 + 0.0, cur     # + 0.0: no -0


def measure_physical(corner, cell, netlist=None, run_dir=None, cache=True):
    """The leakage power of a cell without signal pins (tap, fill) at a corner, on its extracted
    netlist (deck dc_supply.sp: every supply on its own source at its rail), with the deck's
    resolution measured beside it as for inv_1's states (gmin's share, abstol, the known
    resistor).  The netlist's .subckt must have exactly the four supplies as ports."""
    netlist = netlist or extracted_netlist(cell)
    common.need_file(netlist, f"netlist under test (the extraction of {cell}; make it first)")
    run_dir = run_dir or tempfile.mkdtemp(prefix=f"{corner}_", dir=common.run_dir(cell, "bench"))
    process, vdd, temp = _corner(corner)
    m, name = _supply_run(corner, netlist, cell, run_dir, DC_GMIN, "dcs", cache)
    p, cur = _supply_power(m, name, vdd)
    m2, name2 = _supply_run(corner, netlist, cell, run_dir, DC_GMIN * GMIN_STEP, "dcs_gmin", cache)
    p2, _ = _supply_power(m2, name2, vdd)
    gmin_share = abs(p2 - p) / (GMIN_STEP - 1)
    probe, resolution = _resolution(name, {"static": gmin_share}, _need(m, "irk", name), vdd)
    return {"corner": corner, "process": process, "vdd": vdd, "temperature": temp,
            "netlist": os.path.abspath(netlist), "subckt": cell,
            "ports": subckt_ports(netlist, cell), "supply_v": supply_rails(vdd),
            "supply_current_a": cur, "leakage_nw": p, "leakage_gmin_x100_nw": p2,
            "leakage_gmin_share_nw": gmin_share, "leakage_probe_nw": probe,
            "leakage_resolution_nw": resolution, "leakage_floor_nw": LEAK_FLOOR_NW,
            "gmin_s": DC_GMIN, "abstol_a": DC_ABSTOL}


# ------------------------------------------------------------------ everything at one corner
def measure(corner, points=None, netlist=None, subckt=CELL, run_dir=None, cache=True, max_cap=True):
    """Every measurement of the bench for one corner.  points: [(i, j)] into the bench's table
    (default table_points(corner))."""
    netlist = netlist or extracted_netlist(subckt)
    common.need_file(netlist, f"netlist under test (the extraction of {subckt}; make it first)")
    # a folder of its own for each call: parallel test workers never share a deck
    run_dir = run_dir or tempfile.mkdtemp(prefix=f"{corner}_", dir=common.run_dir(CELL, "bench"))
    process, vdd, temp = _corner(corner)
    slews, loads = slew_index(), load_index()
    idx = list(points) if points is not None else table_points(corner)
    arcs = measure_arcs(corner, [(slews[i], loads[j]) for i, j in idx], netlist, subckt, run_dir,
                        cache=cache)
    for (i, j), p in zip(idx, arcs):
        p["i"], p["j"] = i, j
    dc = measure_dc(corner, netlist, subckt, run_dir, cache=cache)
    cins = [p[k] for p in arcs for k in ("c_in_rise_pf", "c_in_fall_pf")]
    return {"corner": corner, "process": process, "vdd": vdd, "temperature": temp,
            "netlist": os.path.abspath(netlist), "subckt": subckt,
            "slews_ns": slews, "loads_pf": loads, "points": arcs, "dc": dc,
            "max_cap": measure_max_cap(corner, netlist, subckt, run_dir, cache=cache) if max_cap else None,
            "c_in_rise_pf": sum(p["c_in_rise_pf"] for p in arcs) / len(arcs),
            "c_in_fall_pf": sum(p["c_in_fall_pf"] for p in arcs) / len(arcs),
            "c_in_pf": sum(cins) / len(cins), "c_in_spread_pf": max(cins) - min(cins)}


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m bench.run_bench", description=__doc__.split("\n")[0])
    ap.add_argument("corner")
    ap.add_argument("--netlist")
    ap.add_argument("--subckt", default=CELL)
    ap.add_argument("--point", action="append", default=[], help="SLEW_NS,LOAD_PF (default: the bench's table points)")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    common.corner(a.corner)
    if a.subckt in PHYSICAL_CELLS:
        if a.point:
            common.fail(f"{a.subckt} has no signal pin: the bench measures only its leakage (no --point)")
        res = measure_physical(a.corner, a.subckt, a.netlist)
    elif a.point:
        netlist = a.netlist or extracted_netlist(a.subckt)
        common.need_file(netlist, "netlist under test")
        run_dir = tempfile.mkdtemp(prefix=f"{a.corner}_", dir=common.run_dir(CELL, "bench"))
        pts = [tuple(float(x) for x in p.split(",")) for p in a.point]
        res = {"corner": a.corner, "points": measure_arcs(a.corner, pts, netlist, a.subckt, run_dir)}
    else:
        res = measure(a.corner, None, a.netlist, a.subckt)
    text = json.dumps(res, indent=1)
    if a.out:
        with open(a.out, "w") as f:
            f.write(text + "\n")
    print(text)


if __name__ == "__main__":
    common.cli(main)
