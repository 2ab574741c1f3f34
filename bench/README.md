# The independent bench

Checks each Liberty entry type of `ondivra__inv_1`, and the leakage and the kind of the tap and
fill cells (`ondivra__tap_1`, `ondivra__fill_1`), against ngspice decks of its own, that the
Liberty lists exactly the cells it checks, and every entry that no deck simulates (the library's
name, units, corner, supplies, transition limits and templates) against its own reference. It
shares
no code with the characterizer (`ondivra/characterize.py`, `ondivra/liberty.py`): it has its
own decks (`decks/`), its own Liberty reader (`liberty_read.py`) and its own measurement code,
and reads the Liberty files only as a user would. From `ondivra` it takes only `common`
(paths, the kit, the spec, running a tool, clear errors).

For the divider cells, which have no Liberty yet, it holds the figures their datasheets print:
the speed figures at the grid points they claim (`divider_points.py`) and every other figure of
the proof tables, row by row at every corner (`divider_figures.py`), each with a deck of its own.

| file | job |
|---|---|
| `decks/arc_tran.sp`, `decks/arc_point.sp` | transient deck: one copy of the cell per (slew, load) point; `.meas` of delay, transition, supply charge and input charge |
| `decks/maxcap_tran.sp`, `decks/maxcap_point.sp` | transient deck at the largest index slew: two copies of the cell per load (Y falling, Y rising, each from its DC state); `.meas` of each transition |
| `decks/dc.sp` | DC sweep of A: transfer curve (timing sense, function), leakage per input state, a known resistor at the leakage floor |
| `decks/dc_supply.sp` | DC deck of a cell without signal pins (tap, fill): every supply on its own source at its rail, the current of each, a known resistor at the leakage floor |
| `run_bench.py` | fills the decks, runs ngspice (one process per deck, one thread), reads the `.meas` lines; fails on any ngspice error |
| `check_lib.py` | compares a Liberty with the bench within `docs/signoff.yaml` `gates.independent_bench`: its list of cells, inv_1, the tap and the fill; and the entries no deck simulates with the spec, the bench's rails and loads, and the kit's library of the corner (`check_entries`) |
| `compare.py` | our inv_1 next to sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hs__inv_1: writes `compare.md` |
| `decks/divider_tran.sp`, `divider_points.py` | a divider cell at one speed-grid point (ideal clock on CLK): the datasheets' speed figures at the points they claim |
| `decks/divider_waves.sp`, `divider_figures.py` | a divider cell in the bench its datasheet's proof tables state (clock source through 2 x inv_1, Q into 4 x inv_1, the cell's VPWR on its own source): every other figure of those tables, row by row (Q's worst high and low level, CLK pin slews, VPWR energy per clock and power, the unused state's levels) |
| `lef_gds.py` | the cell LEF against the GDS without ondivra/lef.py: its own LEF reader, the kit's layer names (sky130A.lyp); pins on GDS pin shapes of their net, OBS over all drawn metal, SIZE = prBoundary, antenna areas within 5 % (KLayout LayoutToNetlist) |

Commands (from the repository root, after `make all`):

    python3 -m bench.check_lib tt_025C_1v80          # build/lib and lib/ Liberty vs the bench; exit 1 on a miss
    python3 -m bench.run_bench ss_100C_1v60 --point 0.05,0.012   # the bench alone, JSON on stdout
    python3 -m bench.run_bench ff_n40C_1v95 --subckt ondivra__tap_1   # the tap's (or fill's) leakage alone
    python3 -m bench.compare                          # regenerates bench/compare.md
    python3 -m bench.lef_gds                          # lib/ and build/lib/ ondivra.lef vs the GDS; exit 1 on a miss
    python3 -m bench.divider_figures ondivra__div23_1 # its datasheet's proof-table figures vs the bench; exit 1 on a miss

## What is measured, and how

Netlist: `build/ondivra__inv_1/extract/ondivra__inv_1.rc.spice` (ports mapped by name from its
`.subckt` line). Models `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff>`,
voltage and temperature of the corner in `docs/signoff.yaml`. VPB is tied to VPWR, VNB to VGND
in the transient decks; every supply is separate in the DC deck. Every deck: `set
num_threads=1`, `.option seed=1`.

### Points: what the bench simulates at each corner

The slews are the spec's `input_slew_index_ns`; the loads are the bench's **own** load index
(`run_bench.load_index()`: 7 loads spaced geometrically from 0.5 fF to 0.2 pF). Neither
`cells/ondivra__inv_1/cell.yaml`, `docs/signoff.yaml` nor the spec states a rule for the load
index, so the bench states its own and checks it against its own measurements: the last load
lies above the bench's load limit at every corner (STA never reads past the table below
max_capacitance) and the first below a fifth of the cell's own input capacitance. A Liberty
must state exactly these loads (and the spec's slews) in the index_1/index_2 of each of its six
tables (within 5e-4 relative: the rounding of a 4-digit index): it cannot state a point that
the bench did not simulate.

| corner | table points (slew index, load index) | arc deck | load-limit deck | DC |
|---|---|---|---|---|
| tt_025C_1v80 | all 49 of the 7 x 7 | 7 decks (one per slew), 7 copies each | 3 runs, 14 loads x 2 edges | 2 runs |
| ss_100C_1v60 | both diagonals: 13 (every row, every column, the four corners) | 1 deck, 13 copies | 3 runs, 14 loads x 2 edges | 2 runs |
| ff_n40C_1v95 | both diagonals: 13 | 1 deck, 13 copies | 3 runs, 12 loads x 2 edges | 2 runs |

Each table point gives six entries (cell_rise, cell_fall, rise_transition, fall_transition,
rise_power, fall_power): 294 compared entries at tt, 78 at ss and at ff. The checker fails
("bench coverage") if a bench result misses a row, a column or a corner of the table, or at
tt any point. A swap of rise and fall cannot hide: at every point but one ([5][1] at ss, delay)
rise and fall differ by more than the tolerance (a test proves it at every corner).

### How

* Input: a linear ramp of full length slew / (slew_upper - slew_lower) (the index slews are
  20-80 slews); thresholds filled into the decks from the spec's `thresholds_pct`.
* Delay: 50% of A to 50% of Y. Transition: 20% to 80% of Y, reported as measured
  (slew_derate_from_library 1.0; the bench refuses another). Both output edges are measured;
  output rising goes to cell_rise / rise_transition / rise_power. The header's thresholds and
  slew derate must equal the spec's.
* Time step: the local truncation error of every charge sets it (`trtol=1`, `chgtol=1e-18`:
  the default 1e-14 C is more than a whole edge of this cell moves), at most 50 ps. Against a
  1 ps step at the four table corners and the middle, every figure agrees within 0.2 %, a tenth
  of its gate or better (`test_step_control_matches_a_fine_step`). Points of one slew share a
  deck (their steps alike; `run_bench.deck_groups`, at least 7 points a deck): 0.35 s a deck
  at tt, 0.85 s for the 13 points at ss or ff, on one core.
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
* max_capacitance of Y (the load limit): the load at which Y's 20-80 transition, at the
  largest index slew (1.5 ns), reaches the spec's max_transition (`limits.max_transition_ns`
  and `library.default_max_transition_ns`, the smaller: 1.5 ns), for Y rising and for Y
  falling. A coarse run (0.025 to 0.8 pF, factor 2) brackets it; each further run samples the
  secant estimate 0.2 % below and above, until the closest samples on either side lie within
  0.5 % (at most 5 runs, or the bench fails). The Liberty's value must not exceed the smaller
  of the two edges and must lie within 5 % below it.
* Leakage: DC operating points with A low and A high, `P = -sum(V * I)` over VPWR, VPB, VGND,
  VNB and A; cell_leakage_power is compared with the average of the two states. See below.
* Timing sense: from the DC transfer curve at 11 points: Y high at A=0, low at A=VDD, never
  rising (within 1 mV/V) -> negative_unate.
* Table edges: 7x7, variable_1 the input transition, variable_2 the output load, index_1 and
  index_2 the slews and loads simulated.

### Leakage: the bench's floor, and why it is a tightening

The cell leaks 1.0e-5 nW (ff), 2.6e-4 nW (tt) and 6.6e-3 nW (ss) with A low: every value is
below the spec's `abs_nw` of 0.01 nW. With max(20 %, 0.01 nW) a state with A low could be off
by 30 x or more and pass. So the bench compares each state, and cell_leakage_power, with the
spec's relative tolerance (20 %) and a floor of its own, `LEAK_FLOOR_NW` = 1e-7 nW (0.1 fW):

* at most 1/100 of the smallest state at any corner (1.0e-5 nW, A low at ff), so the 20 %
  applies everywhere and a 2x error in either state is caught at every corner;
* at least 10 x what the DC deck resolves, measured at every run (the bench fails otherwise):
  gmin's share (the deck runs at gmin 1e-19 S and again at 1e-17 S; the difference over 99:
  at most 4e-10 nW), abstol (1e-18 A, times VDD on the two supplies: 3.9e-9 nW), and a known
  resistor on its own source drawing exactly the floor, given back within 1 %. Resolution at
  every corner: about 4e-9 nW.

This is not a loosening of the spec's gate: the bench's allowed difference,
max(20 % x value, 1e-7 nW), is never larger than the spec's max(20 % x value, 0.01 nW), so every
Liberty that the bench passes also passes the spec's gate; the bench only refuses more.

gmin: SPICE puts gmin across every junction. The default 1e-12 S alone gives ~2 pA at 1.8 V,
and even 1e-15 S adds ~2 fA from Y to the p-well through the nfet's drain junction with A low
(Y high): at ff that is about 37 % on top of the cell's 5.3 fA (`test_leakage_sees_gmin`).

Tolerances (`gates.independent_bench`): delay and transition max(5%, 2 ps); capacitance
max(10%, 0.1 fF); internal energy 10% of (|E| + C_load*VDD^2/2); leakage 20% with the
bench's floor above; max_capacitance in [0.95, 1.0] x the bench's load limit; each relative to
the bench's value.

### The cells of the Liberty

`check_lib.check_inventory`: the Liberty lists exactly the cells the bench checks
(`check_lib.BENCH_CELLS`: inv_1, tap_1, fill_1), each once. Every cell of the library (the
project's list `ondivra.common.CELLS` and every folder of `cells/` with a `cell.yaml`) is either
one of them or listed in `check_lib.NOT_CHARACTERIZED` (ondivra__tff_1 and ondivra__div23_1,
sequential: no Liberty yet), and a cell so listed must be absent from the Liberty and present in
the library. A cell added to the library, or to the Liberty, without the bench fails.

### The tap and fill cells (`run_bench.measure_physical`, `check_lib.check_physical`)

Netlists: `build/ondivra__tap_1/extract/ondivra__tap_1.rc.spice` (its ties: a resistor VPB-VPWR,
about 320 ohm, and one VNB-VGND, about 1 kohm, and a capacitor) and
`build/ondivra__fill_1/extract/ondivra__fill_1.rc.spice` (capacitors only: no device); the
`.subckt` must have exactly the four supplies as ports. Deck `dc_supply.sp`: VPWR and VPB at VDD,
VGND and VNB at 0, each on a source of its own (as in `dc.sp`), so a tap's tie carries only what
really flows between its rails, and a tie to the wrong rail or a short draws VDD^2/R and shows
(`test_bench_sees_a_damaged_physical_netlist`: the tap's n-well tie moved to VGND gives 10 mW at
tt, a 1 Mohm short in the fill 3.24 uW, each within 0.1 % of VDD^2/R). Leakage
`P = -sum(V * I)` over VPWR, VPB, VGND and VNB, with the same resolution checks as inv_1's
states (the deck again at 100 x gmin, abstol on the two supplies at VDD, the known resistor
given back within 1 %; the bench fails otherwise).

Measured (ngspice-45, every corner, tap and fill alike): P = 0 (every supply current 0 A, at
gmin 1e-19 and 1e-17 S), resolution 3.6e-9 nW (tt), 3.2e-9 (ss), 3.9e-9 (ff); the Liberty writes
`cell_leakage_power : 0`. Their gate is therefore the bench's floor: |Liberty - P| <= 1e-7 nW
(max(20 % x P, floor) with P = 0). The extracted netlists hold no n-well/p-substrate junction
(Magic does not extract it, for any cell), so neither the bench nor the Liberty counts that
junction's leakage.

Checked beside the leakage: the tap says `is_tap_cell : true` and not `is_filler_cell`, the
fill `is_filler_cell : true` and not `is_tap_cell`; both `dont_touch : true` and
`dont_use : true` (physical only: synthesis never picks them, an optimizer never removes or
resizes them); no pin, bus or bundle group; the pg_pins are exactly the netlist's ports, with
pg_type VPWR primary_power, VGND primary_ground, VPB nwell, VNB pwell (the rails the bench drove
them at); every leakage_power group (none today) within the same tolerance and without `when`
(the cell has one state). Area is compared with the LEF SIZE by `tests/test_liberty_facts.py`.

### Failing loudly

`run_bench.run_deck` fails on a non-zero exit of ngspice, on any line of its output that
reports an error, a failed or out-of-interval `.meas`, a singular matrix, a too-small time step,
an aborted run, an unknown model or subcircuit or a missing file (ngspice exits 0 on several of
these), and on any `.meas` of the deck that has no value; the driver fails on a measurement it
needs that is missing, on a node not settled, and on a load limit not found. The tests feed it
such decks (`test_run_deck_fails_on_ngspice_errors`).

### Run time, and the cache

At each corner the bench runs 8 to 14 ngspice processes for inv_1 and 4 for the tap and the
fill (two runs each, about 0.2 s each), one thread each: about 3.7 s at tt and 2.1 s at ss and
at ff on one core for inv_1, 1.1 s for the tap and fill at all three corners together
(ngspice-45). `tests/test_bench.py` (303 tests besides the compare report; 50 of them on the
tap, the fill and the list of cells) with `-n 2` on 2 cores: from an empty cache 18-24 s on a
machine under a load of 4 (the tests without the tap and fill: 21 s in the same conditions,
13 s on an idle machine); with the cache filled 9-10 s (4 s of it the compare report), 18 s
under a load of 12. `tests/test_liberty_entries.py` (150 tests, text only, no simulation):
3-4 s with `-n 2`.
`run_deck(..., cache=True)` (what `measure()` and `measure_physical()` use) keeps each good
run's ngspice output under `build/ondivra__inv_1/bench/cache/`, keyed by the deck's
text, the bytes of every file it includes (the model subset, the netlist) and the ngspice binary;
a lock makes parallel test workers wait for one run of a deck instead of each running it. A
failed run is never kept, and the kept output is parsed and checked like a fresh one.

### Damaged copies that must fail (`tests/test_bench.py`, on the regenerated Liberty of each corner)

(The entries no deck simulates: `tests/test_liberty_entries.py`, on copies of the committed
Liberty of each corner, each damage failing in its own entry and nowhere else; see the map
above and `check_lib.check_entries`.)

Every table entry the bench simulated 1.2 x its tolerance over and under (each caught at its own
point; 0.8 x passes); each table doubled and halved; each whole row (input slews, e.g. 0.65 ns)
and each whole column (loads) x 1.3, and the whole table x 1.3; rise and fall swapped (delay,
transition, power; caught at every point where they differ past the tolerance); timing sense
flipped; pin A capacitance (and rise_/fall_) 1.2 x tolerance over and under, doubled, halved;
each leakage state and cell_leakage_power 1.2 x tolerance over and under, doubled, halved, the
states swapped; max_capacitance 1.01 x and 0.94 x the bench's limit, 1.05 x, doubled, halved,
taken from the smallest slew's row (min for max), taken from the fall transitions only; one
load of index_2 changed (0.07368 pF written as 0.1105) in one table or in all, one slew of
index_1 changed; a copy of the netlist with a narrower nfet. On `tests/cases/bench_fixed.lib`:
each of the eight thresholds and the slew derate other than the spec's, and timing_type
`rising_edge`, each failing in its own row alone.

Tap and fill, at every corner: cell_leakage_power at 2 x the bench's floor (either sign), at 1.2 x
its tolerance over and under the bench (0.8 x passes), at inv_1's own cell_leakage_power (a
realistic wrong value), and removed; a leakage_power group at 2 x the floor, at inv_1's value, or
with a `when` (at the bench's value it passes); is_tap_cell removed from the tap, set false, or
`yes`; the tap marked as a filler (is_filler_cell added) or written as one; the same for the
fill; dont_use false, dont_touch removed; a signal pin added; a pg_pin removed; VPWR and VGND
pg_types swapped; on bench results made up in the test (one leaking 1e-3 nW, one not) the
leakage 1.01 x its tolerance over and under (0.99 x passes). The list of cells: the tap deleted from the
Liberty, a bench cell written twice, a sequential cell or an unknown cell in the Liberty, a
library cell neither checked nor listed, a listed cell not in the library. Netlists: the tap's
n-well tie moved to VGND, a short in the fill, a signal port in the fill's `.subckt`.
`python3 -m bench.check_lib tt_025C_1v80` on a copy whose tap leaks as much as inv_1: exit 1,
naming only the tap's cell_leakage_power.

## Every entry of the Liberty and its reference

Every attribute and group our Liberty files hold (the three corners hold the same kinds), the
reference it is held against (never the writer's own output: `tests/test_liberty.py`'s
committed-vs-regenerated comparison comes on top of these), the check, and the tests. Each
check runs on `lib/` (committed) and `build/lib/` (regenerated) at every corner. Test files:
`bench` = `tests/test_bench.py`, `entries` = `tests/test_liberty_entries.py`, `facts` =
`tests/test_liberty_facts.py`.

| entry | reference | check | tests (the real files; damaged copies) |
|---|---|---|---|
| `library (name)` | spec `library.name` + `__` + the corner's name | `check_entries` | entries `test_every_entry_holds_its_reference`; `test_corner_names_wrong_fail`, `test_another_corners_library_fails` |
| `time_unit`, `voltage_unit`, `current_unit`, `leakage_power_unit`, `pulling_resistance_unit`, `capacitive_load_unit` | spec `library.units` (and every figure the bench compares is converted from them) | `check_entries` (`check_lib.units`) | entries `test_unit_other_than_the_spec_fails`, `test_capacitive_load_unit_other_than_the_spec_fails`; bench `test_energy_unit_follows_the_library_units` |
| `input_/output_threshold_pct_rise/fall`, `slew_lower/upper_threshold_pct_rise/fall`, `slew_derate_from_library` | spec `thresholds_pct`, `slew_derate_from_library` (the decks measure at them) | `check` (header) | bench `test_liberty_matches_the_bench`; `test_fixed_case_header_entry_damaged_fails`, `test_fixed_case_edges_fail` |
| `technology`, `delay_model`, `bus_naming_style` | the kit's `sky130_fd_sc_hd__<corner>.lib` (the spec does not state them) | `check_entries` | entries `test_technology_other_than_the_kits_fails`, `test_convention_other_than_the_kits_fails` |
| `default_cell_leakage_power`, `default_fanout_load`, `default_inout_pin_cap`, `default_input_pin_cap`, `default_output_pin_cap`, `default_leakage_power_density`, `nom_process` | the kit's library of the corner (0, 1, 0, 0, 0, 0, 1) | `check_entries` | entries `test_convention_other_than_the_kits_fails` |
| `default_max_transition` | spec `library.default_max_transition_ns` | `check_entries` | entries `test_default_max_transition_off_fails`, `test_input_max_transition_left_to_the_default` |
| `nom_voltage`, `nom_temperature` | spec `corners[].voltage`, `.temperature` | `check_entries` | entries `test_nominal_just_past_and_just_inside`, `test_another_corners_library_fails` |
| `operating_conditions` (one group, its name), `voltage`, `temperature`; `default_operating_conditions` | the spec's corner | `check_entries` | entries `test_operating_conditions_just_past`, `test_corner_names_wrong_fail` |
| `operating_conditions` `process`, `tree_type` | the kit's library of the corner (1, balanced_tree) | `check_entries` | entries `test_operating_convention_other_than_the_kits_fails` |
| `voltage_map` (VPWR, VGND, VPB, VNB) | the rail the bench drives each supply at (`run_bench.supply_rails`: VPWR, VPB at the spec corner's voltage; VGND, VNB at 0); each named once, none unknown | `check_entries` | entries `test_supplies_at_1v8_in_another_corner_fail`, `test_one_corner_wrong_the_others_right`, `test_supply_just_past_and_just_inside`, `test_supply_on_the_wrong_rail_fails`, `test_voltage_map_unknown_twice_or_missing_fails`; bench `test_check_library_holds_the_library_entries` |
| `lu_table_template`, `power_lut_template`: `variable_1`, `variable_2`, `index_1`, `index_2`, size | spec `input_slew_index_ns`, `table_size`; the bench's own load index | `check_entries` | entries `test_template_damaged_fails` |
| the list of cells | `BENCH_CELLS`, `NOT_CHARACTERIZED`, the cells of the library | `check_inventory` | bench `test_liberty_lists_exactly_the_bench_cells`; `test_damaged_inventory_fails`, `test_damaged_liberty_cells_fail` |
| `area` | LEF `SIZE` W x H | facts `area_errors` | facts `test_area_equals_lef_size`; `test_damaged_area_fails`, `test_cell_without_macro_fails` |
| `cell_leakage_power`, `leakage_power` (`when`, `value`) | bench DC deck per state (inv_1), every supply at its rail (tap, fill) | `check`, `check_physical` | bench `test_liberty_matches_the_bench`, `test_physical_cell_matches_the_bench`; `test_damaged_leakage_fails`, `test_damaged_leakage_states_swapped_fails`, `test_damaged_physical_leakage_fails`, `test_damaged_physical_leakage_group_fails` |
| `is_tap_cell`, `is_filler_cell`, `dont_use`, `dont_touch` | cell.yaml `kind` (logic: none; tap, fill: their own flag, dont_use, dont_touch) | facts `kind_errors`; `check_physical` | facts `test_cell_kind_is_cell_yaml`, `test_damaged_cell_kind_fails`; bench `test_damaged_cell_kind_fails` |
| `pg_pin` names, `pg_type` | cell.yaml `power`; the extracted netlist's ports (tap, fill) | facts `pg_errors`; `check_physical` | facts `test_pg_types_are_cell_yaml_power`, `test_pg_types_swapped_fail`, `test_pg_pin_missing_fails`; bench `test_damaged_physical_pins_fail` |
| `pg_pin` `voltage_name` | a `voltage_map` on the pin's own rail (`run_bench.supply_rails`) | `check_entries` | entries `test_pg_pin_voltage_name_wrong_fails`, `test_voltage_map_unknown_twice_or_missing_fails` |
| `pin` names (no bus or bundle), `direction` | cell.yaml `pins` | facts `pin_errors` | facts `test_pins_and_arcs_are_cell_yaml`, `test_damaged_pins_fail`, `test_a_pin_in_the_tap_fails` |
| `related_power_pin`, `related_ground_pin` | cell.yaml `power` (primary power and ground) | facts `pg_errors` | facts `test_related_power_pin_swapped_fails` |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | bench: input charge over each input edge / VDD | `check` | bench `test_damaged_capacitance_fails`, `test_fixed_case_capacitance_just_past_the_limit` |
| `max_transition` (input pin: its own; output pin: the library's default) | spec `library.default_max_transition_ns`, equal; an input's never past the least of the largest `index_1` slews of its arcs' tables (`table_slew_reach`) | `check_entries` | entries `test_input_max_transition_off_fails`, `test_input_max_transition_just_inside_passes`, `test_one_table_short_of_the_pin_limit`, `test_table_slew_reach_is_the_least_of_the_largest`; bench `test_check_library_holds_the_library_entries` |
| `function` | bench DC transfer curve; cell.yaml `pins` | `check`; facts `pin_errors` | bench `test_fixed_case_missing_entries_fail`; facts `test_damaged_pins_fail` |
| `max_capacitance` | bench load limit at the largest slew and the spec's max_transition | `check` | bench `test_damaged_max_capacitance_fails`, `test_damaged_max_capacitance_from_falls_only_fails` |
| `timing` / `internal_power` `related_pin` | the inputs cell.yaml's function names, each once | facts `pin_errors` (and `check` reads the A -> Y groups) | facts `test_damaged_pins_fail` |
| `timing_sense` | bench DC transfer curve | `check` | bench `test_damaged_timing_sense_flipped_fails` |
| `timing_type` | combinational (a logic cell, cell.yaml `kind`) | `check` | bench `test_fixed_case_timing_type_fails` |
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`, `rise_power`, `fall_power` values | bench at every simulated point | `check` | bench `test_damaged_entry_just_past_the_tolerance`, `test_damaged_table_halved_fails`, `test_damaged_table_doubled_fails`, `test_damaged_row_column_or_table_fails`, `test_damaged_rise_fall_swapped_fails` |
| each table's template, `index_1`, `index_2`, size | the slews and loads the bench simulated, spec `table_size` | `check` (table edge) | bench `test_damaged_index_fails`, `test_fixed_case_edges_fail` |

A template's name (`delay_7x7_top0p2`) is a label with no value of its own: a table naming a
template that does not exist is OpenSTA's warning (`tests/test_sta_read.py`).

### The library's own entries (`check_lib.check_entries`, text only)

`check_lib.check_library` (and so `python3 -m bench.check_lib`) runs it beside the bench;
`tests/test_liberty_entries.py` runs it alone on every Liberty in about 3 s.

* Numbers equal their reference within `ENTRY_REL` = 1e-4 relative (of VDD for a supply; a
  default of 0 exactly): the writer's 6 significant digits round by at most 5e-6, a file
  written with 5 digits still passes, and a value 1 % off fails by 100 x. Damaged copies move
  each number by 2e-4 (fails) and 5e-5 (passes) of its reference, on each side.
* **max_transition.** A pin's limit (its own, or `default_max_transition` where it has none)
  must equal the spec's `default_max_transition_ns` (1.5 ns), not only stay below it: the spec
  states one transition limit for the library and none per pin; above it STA accepts input
  slews that no table holds (1.5 ns is the largest index slew), below it STA flags slews the
  spec allows and the tables hold, and the bench's max_capacitance is the load at that very
  transition. (A divider's CLK pin must carry `divider_envelope.clk_transition_ns[1]` or more:
  1.5 ns is that.) An input pin's limit must also lie within the slews of every table of its
  arcs (`table_slew_reach`: the least of their largest `index_1` slews), so a table cut short
  fails even when the pin's value is the spec's. 2 x (3.0 ns) and 0.5 x (0.75 ns) fail, as do
  1.01 x, 0.99 x and 1 +- 2e-4; 1 +- 5e-5 passes.
* **Supplies.** `voltage_map` of each supply equals the rail the bench drives it at in every
  deck (`run_bench.supply_rails` of the spec corner's voltage: VPWR and VPB at VDD, VGND and
  VNB at 0); a supply the bench does not know, or one named twice, fails. Each `pg_pin`'s
  `voltage_name` must name a `voltage_map` on the pin's own rail.
* **The corner.** The library's name, `nom_voltage`, `nom_temperature`, the one
  `operating_conditions` group (its name, voltage, temperature) and `default_operating_conditions`
  are the spec corner's. The spec's `process` is a name (the model section, which the bench and
  the anchor simulate); Liberty's `process` and `nom_process` are a derating factor, held with
  the other conventions below.
* **Conventions the spec does not state** (`technology`, `delay_model`, `bus_naming_style`,
  the `default_*` values, `nom_process`, the operating conditions' `process` and `tree_type`)
  are held against the kit's own library of the same corner
  (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner>.lib`, read with
  `liberty_read`): our cells sit beside the kit's in one block and STA must read both alike.
  The defaults of 0 apply to nothing (every cell states its leakage, every input pin its
  capacitance: checked above), and an output pin capacitance would count twice what the
  tables already hold.
* **Templates.** Every `lu_table_template` and `power_lut_template`: input transition and
  output load as its variables, `index_1` the spec's slews (rel 1e-4), `index_2` the bench's
  own loads (rel 5e-4), the spec's `table_size`.

## The kit's own anchor (`anchor.py`, `decks/anchor_tran.sp`, `decks/anchor_point.sp`)

The bench compares our Liberty with simulations on the same models, so models mislabelled in
the kit (tt really ff) would pass it. The anchor simulates the kit's own pre-layout netlist of
`sky130_fd_sc_hd__inv_1` (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`,
read at run time) with the corner's section, voltage and temperature and compares it with the
kit's own `sky130_fd_sc_hd__<corner>.lib`, at two grid points of its cell_fall table:

    python3 -m bench.anchor tt_025C_1v80                 # exit 0 ok, 1 the models do not match, 2 setup error
    python3 -m bench.anchor tt_025C_1v80 --section ff    # the same corner with another section's models: fails

`anchor.check(corner)` returns the list of errors. One deck, one instance per point, one
output edge (Y falls), 50 % delay with a linear input ramp of slew/0.6; about 1.2 s per corner
(models subset cached). Pass: |Liberty - sim| <= tolerance x sim. Numbers in ps, deviation
(Liberty - sim) / sim, ngspice-45, every other section at the corner's own V and T:

| corner, tolerance | point (slew, load) | Liberty | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80, 8 % | cell_fall [1][6] (23.1 ps, 181.3 fF) | 621.2 | **596.8 (+4.1 %)** | 699.0 (-11.1 %) | 501.6 (+23.8 %) | 537.7 (+15.5 %) | 669.2 (-7.2 %) |
| | cell_fall [6][5] (1500 ps, 67.9 fF) | 715.5 | **676.7 (+5.7 %)** | 782.6 (-8.6 %) | 551.7 (+29.7 %) | 556.8 (+28.5 %) | 798.4 (-10.4 %) |
| ss_100C_1v60, 29 % | cell_fall [1][6] (28.2 ps, 409.7 fF) | 2569.0 | 1699.0 (+51.2 %) | **2021.6 (+27.1 %)** | 1402.0 (+83.2 %) | 1495.5 (+71.8 %) | 1957.6 (+31.2 %) |
| | cell_fall [3][6] (223.6 ps, 409.7 fF) | 2666.3 | 1779.0 (+49.9 %) | **2105.6 (+26.6 %)** | 1476.5 (+80.6 %) | 1567.9 (+70.1 %) | 2045.2 (+30.4 %) |
| ff_n40C_1v95, 3.5 % | cell_fall [1][6] (23.1 ps, 237.1 fF) | 554.8 | 645.5 (-14.1 %) | 746.7 (-25.7 %) | **550.8 (+0.7 %)** | 590.7 (-6.1 %) | 710.8 (-22.0 %) |
| | cell_fall [3][6] (122.5 ps, 237.1 fF) | 583.2 | 681.4 (-14.4 %) | 784.8 (-25.7 %) | **583.3 (-0.0 %)** | 623.2 (-6.4 %) | 750.1 (-22.3 %) |

Margins (points of the simulated value): tt own 2.3 / nearest other section (fs) 2.4; ss own
1.9 / fs 2.2; ff own 2.8 / sf 2.9 (`tests/test_anchor.py` holds each at 1 or more). A section
fails if any one point fails. Why these points: all 49 grid points of cell_fall,
fall_transition, cell_rise and rise_transition were simulated with every section at every
corner; the drive-limited points (large load) show each section's nfet most plainly.
Found on the way, facts of the kit, not of our bench:
* Rise cannot anchor: at its drive-limited points the kit's hd Liberty is 21-23 % below the
  simulation of its own netlist on cell_rise at tt, 35-37 % at ff and 16 % at ss (the
  pfet_01v8_hvt), with the corner's own models.
* The kit's ss hd Liberty is 27 % above (slower than) the same netlist with the kit's ss models
  on fall at every drive-limited point (ss_n40C_1v60: 15-16 %), while tt_100C_1v80 and
  ff_100C_1v95 agree within 5.2 % and 4 %: hence the ss tolerance of 29 %, which still fails fs
  (+31 %) and tt (+51 %). On fall, ss and fs differ by only 4 %: the ss margin is the thinnest.
* Checked: (0.2 ns, 20 fF) and (0.2 ns, 50 fF) at tt, bilinear in the Liberty: tt models
  145.1 / 242.8 ps, ff models 124.7 / 210.0 ps, Liberty 148.8 / 253.2 ps.
