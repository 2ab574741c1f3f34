"""The extracted proof bench of the E-TSPC divider cells.

Run: python3 -m ondivra.proof <cell> <proof> [--netlist N.spice --run-dir DIR] [...]
Makes build/<cell>/proof/<proof>.json (always, with the reasons of a failure) and, when the proof
holds, build/<cell>/proof/<proof>.ok; one run folder per ngspice run under
build/<cell>/proof/<proof>/.  Exit 1 when the proof fails, 2 on a setup error.

The bench (bench.py): an ideal PWL clock source with 50 ps (20-80 %) edges drives two
ondivra__inv_1 in series (their extracted netlist); the second one's output is the cell's CLK.
Q loads four ondivra__inv_1 (extracted).  The cell's VPWR and VPB have their own sources (VDUT,
VDUTB); the inverters and MC another (VDD).  The clock starts low; source edge k starts at
T/2 + k*T.  Edges 0..5 are the warm-up (6 cycles from the DC point), the output window starts at
edge 6, and the run lasts 9*N + 1 clock periods beyond it (8 whole output cycles of a divide by
N, whatever Q's phase).  One thread, .option seed=1, the kit's models cut to the devices used
(common.models_lib); at most 2 ngspice processes at a time.

The judgement (judge.py): a run divides by N when its first 9 rising 50 % crossings of Q after
the warm-up are N clock periods apart, each within 5 %, and Q goes above 90 % and under 10 % of
VDD between each pair of them (every output cycle).  measure.py adds the cell's VPWR energy per
clock and the clock's 20-80 % times and swing at the CLK pin.

These cells' Q is low while CLK is low (model.py says why): the stage-3 nodes hold the state
only while CLK is high, so the model comparison reads the state and Q against the clock edges
as they reach the cell's pin, before rising and before falling edges.

Proofs (one module each):
  waves      every margin corner of docs/signoff.yaml, 1 GHz, every mode: divides by the mode's N,
             and Q equals the behavioural Verilog model's (model.py) before every clock edge
             after the warm-up
  forbidden  div23_1 forced into (Q1B, Q2B) = 10 by .ic (CLK high), MC low: every state read
             follows the state table (11 by the end of the first clock cycle, then divide by 3)
             (tt, ss)
  speed      grid 1, 1.5, ... 6 GHz at tt and ss, each mode: pass/fail per point; the speed
             figure is the highest grid clock at and below which every point divides
run.py runs one proof and writes its files (store.py); report.py writes the datasheet section
from the json files.
"""
PROOFS = ("waves", "forbidden", "speed")
