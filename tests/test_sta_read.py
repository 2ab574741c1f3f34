"""OpenSTA reads the three Liberty files (regenerated and committed) with no warning at all, and
times a chain of our cells with them.  sta's whole output is captured: any "Warning" or "Error"
fails.  Damaged copies (a syntax fault, a semantic fault) in tmp_path must fail.
Reads build/lib/ondivra__<corner>.lib (make views) and lib/ (committed)."""
import os
import re
import subprocess

import pytest

from ondivra import common

CORNERS = [c["name"] for c in common.corners()]
CHAIN = os.path.join(common.REPO, "tests", "cases", "char_chain.v")


def lib(where, corner):
    d = os.path.join(common.BUILD, "lib") if where == "build" else common.LIB_DIR
    return common.need_file(os.path.join(d, f"ondivra__{corner}.lib"),
                            f"{where} Liberty (make views / make update-lib)")


def sta(tmp_path, lines):
    """Run sta on a script; (clean, whole output). Clean: exit 0, no Warning, no Error."""
    script = tmp_path / "run.tcl"
    script.write_text("\n".join(lines) + "\n")
    p = subprocess.run([common.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                       cwd=str(tmp_path), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, stdin=subprocess.DEVNULL, env={**os.environ, "TMPDIR": "/tmp"})
    out = p.stdout
    clean = p.returncode == 0 and not re.search(r"warning|error", out, re.I)
    return clean, out


@pytest.mark.parametrize("where", ["build", "committed"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_without_warning(tmp_path, where, corner):
    path = lib(where, corner)
    clean, out = sta(tmp_path, [f"read_liberty {path}",
                                f"report_lib_cell ondivra__{corner}/ondivra__inv_1"])
    assert clean, out
    assert "A -> Y" in out, out


@pytest.mark.parametrize("where", ["build", "committed"])
def test_sta_reads_all_three_together(tmp_path, where):
    clean, out = sta(tmp_path, [f"read_liberty {lib(where, c)}" for c in CORNERS])
    assert clean, out


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_times_a_chain(tmp_path, corner):
    clean, out = sta(tmp_path, [
        f"read_liberty {lib('build', corner)}",
        f"read_verilog {CHAIN}",
        "link_design char_chain",
        "set_input_transition 0.05 [get_ports in]",
        "set_load 0.01 [get_ports out]",
        "report_checks -unconstrained -digits 4"])
    assert clean, out
    stages = re.findall(r"^\s*([0-9.]+)\s+[0-9.]+\s+[v^] u\d/Y \(ondivra__inv_1\)", out, re.M)
    assert len(stages) == 3, out
    assert all(0.005 < float(d) < 1.0 for d in stages), out
    arrival = float(re.search(r"([0-9.]+)\s+data arrival time", out).group(1))
    assert arrival == pytest.approx(sum(float(d) for d in stages), abs=2e-4)


def damaged(tmp_path, how):
    text = open(lib("build", "tt_025C_1v80")).read()
    if how == "syntax":                      # a group left open
        bad = text.replace('pin ("A") {', 'pin ("A") {{', 1)
    elif how == "missing_semicolon_brace":   # an attribute without value
        bad = text.replace("direction : input;", "direction : ;", 1)
    elif how == "unknown_direction":          # reads, but OpenSTA warns
        bad = text.replace("direction : input;", "direction : inpt;", 1)
    elif how == "unknown_template":           # a table naming no template
        bad = text.replace('cell_rise ("delay_7x7', 'cell_rise ("nodelay_7x7', 1)
    assert bad != text
    p = tmp_path / f"{how}.lib"
    p.write_text(bad)
    return str(p)


@pytest.mark.parametrize("how", ["syntax", "missing_semicolon_brace", "unknown_direction",
                                 "unknown_template"])
def test_damaged_liberty_fails(tmp_path, how):
    clean, out = sta(tmp_path, [f"read_liberty {damaged(tmp_path, how)}"])
    assert not clean, out
