# The independent bench

Checks each Liberty entry type of `ondivra__inv_1` against ngspice decks of its own. It shares
no code with the characterizer (`ondivra/characterize.py`, `ondivra/liberty.py`): it has its
own decks (`decks/`), its own Liberty reader (`liberty_read.py`) and its own measurement code,
and reads the Liberty files only as a user would. From `ondivra` it takes only `common`
(paths, the kit, the spec, running a tool, clear errors).

| file | job |
|---|---|
| `decks/arc_tran.sp`, `decks/arc_point.sp` | transient deck: one copy of the cell per (slew, load) point; `.meas` of delay, transition, supply charge and input charge |
| `decks/dc.sp` | DC sweep of A: transfer curve (timing sense, function) and leakage per input state |
| `run_bench.py` | fills the decks, runs ngspice (one process per deck, one thread), reads the `.meas` lines |
| `check_lib.py` | compares a Liberty with the bench within `docs/signoff.yaml` `gates.independent_bench` |
| `compare.py` | our inv_1 next to sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hs__inv_1: writes `compare.md` |

Commands (from the repository root, after `make all`):

    python3 -m bench.check_lib tt_025C_1v80          # build/lib and lib/ Liberty vs the bench; exit 1 on a miss
    python3 -m bench.run_bench ss_100C_1v60 --point 0.05,0.012   # the bench alone, JSON on stdout
    python3 -m bench.compare                          # regenerates bench/compare.md

## What is measured, and how

Netlist: `build/ondivra__inv_1/extract/ondivra__inv_1.rc.spice` (ports mapped by name from its
`.subckt` line). Models `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff>`,
voltage and temperature of the corner in `docs/signoff.yaml`. VPB is tied to VPWR, VNB to VGND
in the transient deck; every supply is separate in the DC deck.

* Points: the table entries [slew index][load index] = [0][0], [6][6] (two corners of the 7x7
  table) and [3][4] (inside), at the spec's slew and the Liberty's own load (index_2). At each,
  rise and fall differ by more than the tolerance (a test proves it at every corner), so a
  swap of rise and fall cannot hide.
* Input: a linear ramp of full length slew/0.6 (the index slews are 20-80 slews).
* Delay: 50% of A to 50% of Y. Transition: 20% to 80% of Y, reported as measured
  (slew_derate_from_library 1.0). Both output edges are measured; output rising goes to
  cell_rise / rise_transition / rise_power.
* Internal energy of an output edge:
  `E = -VDD * integral(i(VPWR)) over the edge's window - C_load * VDD^2 / 2`,
  the window running from before the input edge until every node has settled (checked: Y
  within 0.1% of its rail and |i(VPWR)| < 10 nA at the end). STA adds C_load*VDD^2/2 per output
  edge, so rise + fall = the whole energy of a cycle minus the load's C_load*VDD^2 (the kit's
  hd/hs libraries follow the same split: their fall_power goes negative with load).
  The Liberty's energy unit is capacitive_load_unit * voltage_unit^2 (pJ for pF and V).
* Input capacitance: the charge into A over a full input edge, from settled state to settled
  state, divided by VDD, both edges, at every point (it is a state function: the spread over
  the points is checked under 1%).
* Leakage: DC operating points with A low and A high, `P = -sum(V * I)` over VPWR, VPB, VGND,
  VNB and A, gmin 1e-15 S (the default 1e-12 S alone adds pA per junction); cell_leakage_power
  is compared with the average of the two states.
* Timing sense: from the DC transfer curve at 11 points: Y high at A=0, low at A=VDD, never
  rising (within 1 mV/V) -> negative_unate.
* Table edges: 7x7, variable_1 the input transition, variable_2 the output load, index_1 the
  spec's slew index, index_2 the same in all six tables.

Tolerances (`gates.independent_bench`): delay and transition max(5%, 2 ps); capacitance
max(10%, 0.1 fF); internal energy 10% of (|E| + C_load*VDD^2/2); leakage max(20%, 0.01 nW),
each relative to the bench's value.
