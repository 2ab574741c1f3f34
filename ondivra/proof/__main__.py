"""python3 -m ondivra.proof <cell> <proof> [options]: run one proof (see ondivra/proof/__init__.py).

Writes build/<cell>/proof/<proof>.json and .ok (or <run-dir>/... with --run-dir, which any
netlist or Verilog other than the build's own requires).  Exit 1 when the proof
fails (its reasons printed, the json kept), 2 on a setup error."""
import argparse
import sys

from ondivra import common
from ondivra.characterize import rel
from ondivra.proof import PROOFS
from ondivra.proof.run import MODULES, prove


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m ondivra.proof")
    ap.add_argument("cell")
    ap.add_argument("proof", choices=PROOFS)
    ap.add_argument("--netlist", help="netlist instead of build/<cell>/extract/<cell>.rc.spice")
    ap.add_argument("--inv-netlist", help="ondivra__inv_1 netlist instead of its extracted one")
    ap.add_argument("--verilog", help="library Verilog instead of build/lib/ondivra.v (waves)")
    ap.add_argument("--run-dir", help="folder for the json, .ok and runs instead of "
                                      "build/<cell>/proof (required with any other input)")
    a = ap.parse_args(argv)
    if (a.netlist or a.inv_netlist or a.verilog) and not a.run_dir:
        common.fail("--netlist/--inv-netlist/--verilog need --run-dir: "
                    "build/<cell>/proof/ is only for the build's own netlists and Verilog")
    cmd = "python3 -m ondivra.proof " + " ".join(argv)
    ok, path, res = prove(a.cell, a.proof, a.netlist, a.inv_netlist, a.verilog, a.run_dir, cmd)
    print("\n".join(MODULES[a.proof].summary(res)))
    if not ok:
        sys.stderr.write(f"FAILED: {a.cell} {a.proof} ({rel(path)}):\n  "
                         + "\n  ".join(res["failures"][:20]) + "\n")
        return 1
    print(f"ok: {a.cell} {a.proof} ({rel(path)}, {res['runtime_s']} s)")


if __name__ == "__main__":
    common.cli(main)
