"""Each routed block's SDC, derates, limits and corner-RC pairs, read back AS THE RUN USED
THEM (the constraints each sign-off STA run wrote back with write_sdc after reading them,
the flow's own final SDC, the Liberty, SPEF and rules file each run logged), compared
with docs/signoff.yaml.  The parsing here is the test's own, not the generator's.

Blocks: the spine (build/block/, every corner-RC pair of the spec) and the mixed block
(build/block_mixed/, our cells with sky130_fd_sc_hs cells: the spec's corners at which the
platform has hs Liberty too, each with its RC pair), both under blocks.spine."""
import glob
import json
import os
import re

import pytest
import yaml

from conftest import REPO, SHARED_SPEC, shared_spec
from ondivra import common
import sta_edges

SPEC_FILE = os.path.join(REPO, "docs", "signoff.yaml")
SHARED = SHARED_SPEC
# block name -> (run folder, the spec's blocks.<key> its SDC must carry)
BLOCKS = {"spine": (os.path.join(common.BUILD, "block"), "spine"),
          "mixed": (os.path.join(common.BUILD, "block_mixed"), "spine")}
HS_LIB = os.path.join("platforms", "sky130hs", "lib")


@pytest.fixture(scope="module")
def spec():
    with open(SPEC_FILE) as f:
        return yaml.safe_load(f)


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def blk(request, spec):
    """(run folder, summary, spec block key, corners the block must be signed off at)."""
    d, key = BLOCKS[request.param]
    path = os.path.join(d, "summary.json")
    assert os.path.exists(path), f"{path} missing: run `make block` first"
    summary = json.load(open(path))
    corners = spec["corners"]
    if request.param == "mixed":      # where the platform has hs Liberty too
        have = {re.match(r"sky130_fd_sc_hs__(.*)\.lib$", f).group(1)
                for f in os.listdir(os.path.join(common.flow_home(), HS_LIB))}
        corners = [c for c in corners if c["name"] in have]
        assert corners and len(corners) < len(spec["corners"])
    return d, summary, key, corners


SPEC_KEYS = {"signoff.yaml": ("corners", "blocks", "derates", "limits", "signoff_result"),
             "deliverables.yaml": ("release_1",)}


def spec_copy_errors(name, shared=SHARED, env=None, docs=os.path.join(REPO, "docs")):
    """Why docs/<name> is not the shared spec's copy (list of str): under CI the shared file
    must exist (conftest.shared_spec), where it exists the copy is byte-equal, and the copy
    holds the keys the tests read."""
    errs = []
    mine = open(os.path.join(docs, name), "rb").read()
    try:
        path = shared_spec(name, shared, env)
    except AssertionError as e:
        errs.append(str(e))
        path = None
    if path and open(path, "rb").read() != mine:
        errs.append(f"docs/{name} differs from {path}")
    y = yaml.safe_load(mine)
    errs += [f"docs/{name} lacks {k}" for k in SPEC_KEYS[name] if k not in (y or {})]
    return errs


@pytest.mark.parametrize("name", ["signoff.yaml", "deliverables.yaml"])
def test_spec_is_the_shared_copy(name):
    """docs/<name> is byte-equal to ../shared/spec/<name>; under CI that file must exist
    (CI lays shared/ beside the clone)."""
    assert spec_copy_errors(name) == []


@pytest.mark.parametrize("ci", ["true", "1", "True"])
@pytest.mark.parametrize("name", ["signoff.yaml", "deliverables.yaml"])
def test_missing_shared_spec_fails_under_ci(tmp_path, name, ci):
    errs = spec_copy_errors(name, str(tmp_path / "shared" / "spec"), {"CI": ci})
    assert any("missing" in e and name in e for e in errs), errs


@pytest.mark.parametrize("ci", [None, "false", ""])
def test_missing_shared_spec_outside_ci_reads_the_copy(tmp_path, ci):
    env = {} if ci is None else {"CI": ci}
    assert spec_copy_errors("signoff.yaml", str(tmp_path / "none"), env) == []


@pytest.mark.parametrize("name", ["signoff.yaml", "deliverables.yaml"])
def test_shared_spec_one_byte_off_fails(tmp_path, name):
    d = tmp_path / "spec"
    d.mkdir()
    text = open(os.path.join(REPO, "docs", name), "rb").read()
    (d / name).write_bytes(text + b"\n")
    errs = spec_copy_errors(name, str(d), {"CI": "true"})
    assert any("differs" in e for e in errs), errs
    (d / name).write_bytes(text)
    assert spec_copy_errors(name, str(d), {"CI": "true"}) == []


def test_deliverables_read_by_the_unmet_test_fail_under_ci_without_shared(tmp_path, monkeypatch):
    """tests/test_unmet.py reads the deliverables list through the same check: no silent
    fallback to docs/deliverables.yaml under CI."""
    import conftest
    import test_unmet
    monkeypatch.setattr(test_unmet, "shared_spec",
                        lambda name: conftest.shared_spec(name, str(tmp_path / "none"),
                                                          {"CI": "true"}))
    with pytest.raises(AssertionError, match="missing"):
        test_unmet.deliverables_path()


# ------------------------------------------------------------------ reading an SDC
def _num(x):
    return float(x)


def parse_sdc(text):
    """What an SDC file (as written by write_sdc or by hand) sets, in a flat dict."""
    text = re.sub(r"\\\n", " ", text)
    out = {"clocks": [], "input_delay": {}, "output_delay": {}, "input_transition": {},
           "load": {}, "derate": {}, "uncertainty": {}, "max_transition": None,
           "max_fanout": None, "max_capacitance": [], "other": []}
    for raw in text.splitlines():
        ln = raw.split("#")[0].strip()
        if not ln:
            continue
        w = ln.split()
        cmd = w[0]
        ports = re.findall(r"get_ports\s+\{?([^}\]]+)\}?", ln)
        ports = [p for grp in ports for p in grp.split()]
        if cmd == "create_clock":
            name = re.search(r"-name\s+(\S+)", ln).group(1)
            period = _num(re.search(r"-period\s+(\S+)", ln).group(1))
            src = ln.split("-period")[1].split()[1:] if len(ln.split("-period")[1].split()) > 1 else []
            src = [t for t in src if not t.startswith("-")]
            out["clocks"].append({"name": name, "period": period, "sources": src})
        elif cmd == "set_clock_uncertainty":
            out["uncertainty"][w[-1].strip("{}")] = _num(w[1])
        elif cmd in ("set_input_delay", "set_output_delay"):
            key = cmd[4:]
            val = _num(next(t for t in w[1:] if re.match(r"^-?[\d.]+$", t)))
            clk = re.search(r"-clock\s+\[?get_clocks\s+\{?(\w+)\}?\]?|-clock\s+(\w+)", ln)
            clk = clk.group(1) or clk.group(2)
            targets = ports or (["<all_inputs>"] if "all_inputs" in ln else
                                ["<all_outputs>"] if "all_outputs" in ln else [])
            for p in targets:
                out[key][p] = (val, clk, "-min" in w or "-max" in w)
        elif cmd == "set_input_transition":
            val = _num(next(t for t in w[1:] if re.match(r"^[\d.]+$", t)))
            for p in ports or ["<all_inputs>"]:
                out["input_transition"][p] = val
        elif cmd == "set_load":
            val = _num(next(t for t in w[1:] if re.match(r"^[\d.]+$", t)))
            for p in ports or ["<all_outputs>"]:
                out["load"][p] = val
        elif cmd == "set_timing_derate":
            val = _num(w[-1])
            kinds = [k for k in ("-cell_delay", "-net_delay", "-cell_check") if k in w]
            # write_sdc writes one line without a kind when cells and nets share the value
            for k in kinds or ["-cell_delay", "-net_delay"]:
                for e in [x for x in ("-early", "-late") if x in w] or ["-early", "-late"]:
                    out["derate"][(e[1:], k[1:])] = val
        elif cmd == "set_max_transition":
            out["max_transition"] = _num(w[1])
        elif cmd == "set_max_fanout":
            out["max_fanout"] = _num(w[1])
        elif cmd == "set_max_capacitance":
            out["max_capacitance"].append(ln)
        elif cmd in ("current_design",):
            pass
        else:
            out["other"].append(ln)
    return out


def compare_sdc(parsed, spec, inputs, outputs, block="spine"):
    """Every difference between the constraints in `parsed` and the spec's blocks.<block>
    (list of str)."""
    b = spec["blocks"][block]
    bad = []
    clk = b["clock"]
    if len(parsed["clocks"]) != 1:
        bad.append(f"clocks {parsed['clocks']}")
    else:
        c = parsed["clocks"][0]
        if c["name"] != clk["name"]:
            bad.append(f"clock name {c['name']}")
        if abs(c["period"] - clk["period_ns"]) > 1e-9:
            bad.append(f"period {c['period']}")
        if clk["virtual"] and c["sources"]:
            bad.append(f"clock not virtual: {c['sources']}")
    if parsed["uncertainty"] != {clk["name"]: clk["uncertainty_ns"]}:
        bad.append(f"uncertainty {parsed['uncertainty']}")
    for key, ports, val in (("input_delay", inputs, b["input_delay_ns"]),
                            ("output_delay", outputs, b["output_delay_ns"])):
        got = parsed[key]
        want = {p: (val, clk["name"], False) for p in ports}
        if got != want:
            bad.append(f"{key} {got}")
    if parsed["input_transition"] != {p: b["input_transition_ns"] for p in inputs}:
        bad.append(f"input_transition {parsed['input_transition']}")
    if parsed["load"] != {p: b["output_load_pf"] for p in outputs}:
        bad.append(f"load {parsed['load']}")
    d = spec["derates"]
    want = {(e, k): d[e] for e in ("early", "late") for k in ("cell_delay", "net_delay")}
    got = {k: v for k, v in parsed["derate"].items() if k[1] != "cell_check"}
    if got != want:
        bad.append(f"derates {parsed['derate']}")
    lim = spec["limits"]
    if parsed["max_transition"] != lim["max_transition_ns"]:
        bad.append(f"max_transition {parsed['max_transition']}")
    if parsed["max_fanout"] != lim["max_fanout"]:
        bad.append(f"max_fanout {parsed['max_fanout']}")
    if parsed["max_capacitance"]:
        bad.append(f"max_capacitance set in the SDC (the spec wants each pin's Liberty value): "
                   f"{parsed['max_capacitance']}")
    if parsed["other"]:
        bad.append(f"other commands {parsed['other']}")
    return bad


def block_ports(summary):
    from ondivra.block import netlist as block_netlist
    nl = block_netlist.read_verilog(summary["netlist"])
    return ([p for p, d in nl["ports"].items() if d == "input"],
            [p for p, d in nl["ports"].items() if d == "output"])


def log_value(path, key):
    m = re.search(rf"^{key} (.+)$", open(path).read(), re.M)
    assert m, f"{key} not in {path}"
    return m.group(1).strip()


def log_values(path, key):
    vals = [v.strip() for v in re.findall(rf"^{key} (.+)$", open(path).read(), re.M)]
    assert vals, f"{key} not in {path}"
    return vals


# ------------------------------------------------------------------ as the run used them
def test_corner_rc_pairs_as_used(blk):
    bdir, summary, _, corners = blk
    sdir = os.path.join(bdir, "signoff")
    ran = sorted(d for d in os.listdir(sdir) if os.path.isdir(os.path.join(sdir, d)))
    assert ran == sorted(c["name"] for c in corners)
    assert sorted(summary["sta"]) == ran
    for c in corners:
        d = os.path.join(sdir, c["name"])
        rcx_logs = glob.glob(os.path.join(d, "rcx_*.log"))
        assert len(rcx_logs) == 1
        rules = log_value(rcx_logs[0], "ONDIVRA_RCX_RULES")
        root, kit = common.pdk()
        assert rules == os.path.join(root, kit, "libs.tech", "openlane",
                                     f"rules.openrcx.sky130A.{c['rc']}.calibre")
        assert os.path.exists(rules)
        assert "ONDIVRA_RCX_DONE" in open(rcx_logs[0]).read()
        sta_log = os.path.join(d, "sta_signoff.log")
        libs = log_values(sta_log, "ONDIVRA_LIB")
        names = [os.path.basename(p) for p in libs]
        want = [f"ondivra__{c['name']}.lib"]
        if summary.get("kit_cells"):
            want.append(f"sky130_fd_sc_hs__{c['name']}.lib")
        assert names == want
        for lib in libs:
            text = open(lib).read()
            assert float(re.search(r"nom_voltage\s*:\s*([\d.]+)", text).group(1)) == pytest.approx(c["voltage"])
            temp = float(re.search(r"nom_temperature\s*:\s*(-?[\d.]+)", text).group(1))
            assert temp == pytest.approx(c["temperature"])
            assert re.search(r"^\s*library\s*\(\s*\"?" + os.path.basename(lib)[:-4], text, re.M)
        # the SPEF STA read is the one OpenRCX wrote with this pair's rules
        spef = log_value(sta_log, "ONDIVRA_SPEF")
        assert spef == os.path.join(d, f"{c['rc']}.spef")
        assert "Found 0 unannotated drivers" in open(sta_log).read()
        assert summary["sta"][c["name"]]["rc"] == c["rc"]


def test_sdc_derates_limits_as_used(spec, blk):
    bdir, summary, key, corners = blk
    inputs, outputs = block_ports(summary)
    assert inputs and outputs
    files = [os.path.join(bdir, "signoff", c["name"], "sta_signoff.applied.sdc") for c in corners]
    files.append(os.path.join(summary["results"], "6_final.sdc"))     # the flow's own
    for f in files:
        bad = compare_sdc(parse_sdc(open(f).read()), spec, inputs, outputs, key)
        assert not bad, f"{f}: {bad}"


def test_max_capacitance_is_the_liberty_value(blk):
    """No SDC override; the limit STA checked is the output pin's Liberty max_capacitance."""
    bdir, summary, _, corners = blk
    from ondivra.block import netlist as block_netlist
    insts = block_netlist.read_verilog(summary["netlist"])["insts"]
    for c in corners:
        log_path = os.path.join(bdir, "signoff", c["name"], "sta_signoff.log")
        log = open(log_path).read()
        m = re.search(r"^Pin (\S+)/(\S+) \S\s*\nmax capacitance\s+([\d.]+)", log, re.M)
        assert m, "no max capacitance check in the STA log"
        inst, pin, limit = m.group(1), m.group(2), float(m.group(3))
        master = insts[inst][0]
        bodies = []
        for lib_path in log_values(log_path, "ONDIVRA_LIB"):
            lib = open(lib_path).read()
            cell = re.search(r"cell\s*\(\s*\"?" + master + r"\"?\s*\)(.*?)\n\s*cell\s*\(|cell\s*\(\s*\"?"
                             + master + r"\"?\s*\)(.*)", lib, re.S)
            if cell:
                bodies.append(cell.group(1) or cell.group(2))
        assert len(bodies) == 1, (master, len(bodies))
        pm = re.search(r"pin\s*\(\s*\"?" + pin + r"\"?\s*\)(.*?)(?:\bpin\s*\(|$)", bodies[0], re.S)
        lib_limit = float(re.search(r"max_capacitance\s*:\s*([\d.eE+-]+)", pm.group(1)).group(1))
        assert limit == pytest.approx(lib_limit, abs=0.006)     # the log prints 2 decimals


def test_signoff_result_as_spec(spec, blk):
    _, summary, _, corners = blk
    want = spec["signoff_result"]
    key = {"setup_violations": "setup_violations", "hold_violations": "hold_violations",
           "max_slew_violations": "max_slew_violations", "max_cap_violations": "max_cap_violations",
           "max_fanout_violations": "max_fanout_violations"}
    assert set(want) == set(key)
    for c in corners:
        r = summary["sta"][c["name"]]
        for k, v in want.items():
            assert r[key[k]] == v, (c["name"], k)


# ------------------------------------------------------------------ the comparison can fail
@pytest.mark.parametrize("old,new", [
    (r"-period 2.000000", "-period 2.001000"),
    (r"set_clock_uncertainty 0.050000", "set_clock_uncertainty 0.040000"),
    (r"set_timing_derate -late 1.050000", "set_timing_derate -late 1.040000"),
    (r"set_timing_derate -early 0.950000", "set_timing_derate -early -cell_delay 0.950000"),
    (r"set_max_fanout 10.000000", "set_max_fanout 11.000000"),
    (r"set_max_transition 1.500000", "set_max_transition 1.000000"),
    (r"set_load -pin_load 0.005000 [get_ports {out0}]", "set_load -pin_load 0.006000 [get_ports {out0}]"),
    (r"set_input_delay 0.200000 -clock [get_clocks {vclk}] -add_delay [get_ports {in0}]", ""),
    (r"set_max_transition 1.500000 [current_design]",
     "set_max_transition 1.500000 [current_design]\nset_max_capacitance 0.2 [current_design]"),
])
def test_damaged_sdc_caught(spec, blk, old, new):
    bdir, summary, _, _ = blk
    inputs, outputs = block_ports(summary)
    f = os.path.join(bdir, "signoff", spec["corners"][0]["name"], "sta_signoff.applied.sdc")
    text = open(f).read()
    assert old in text
    assert compare_sdc(parse_sdc(text), spec, inputs, outputs) == []
    assert compare_sdc(parse_sdc(text.replace(old, new)), spec, inputs, outputs) != []


# each term's just-past copy (tests/sta_edges.py) -> the one constraint compare_sdc names
EDGE_DIFF = {"setup_violations": "period", "hold_violations": "output_delay",
             "max_slew_violations": "max_transition", "max_cap_violations": "max_capacitance",
             "max_fanout_violations": "max_fanout"}


@pytest.mark.parametrize("name,term", [("spine", t) for t in sta_edges.TERMS]
                         + [("mixed", "setup_violations")])
def test_edge_copies_differ_only_in_their_term(spec, name, term, tmp_path):
    """The SDC copy just past a term, as the sign-off STA applied it, differs from the spec
    in that term's constraint alone."""
    assert sorted(EDGE_DIFF) == sorted(sta_edges.TERMS)
    d, key = BLOCKS[name]
    summary = json.load(open(os.path.join(d, "summary.json")))
    inputs, outputs = block_ports(summary)
    e = sta_edges.edge(summary["sta"], term, os.path.join(summary["results"], "6_final.v"),
                       summary["design"], summary["sdc"], str(tmp_path), "past")
    bad = compare_sdc(parse_sdc(open(e["run"]["applied_sdc"]).read()), spec, inputs, outputs,
                      key)
    assert len(bad) == 1 and bad[0].startswith(EDGE_DIFF[term]), bad
