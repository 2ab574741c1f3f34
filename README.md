# Ondivra

An open SKY130 (sky130A) standard-cell library for clock division: E-TSPC flip-flops and
divide-by-2/3 prescaler cells, with the inverters, buffers, clock buffers, tie, tap and fill
cells around them (most of those not built yet: `UNMET.md`). Rows are 3.33 um high in the style
of sky130_fd_sc_hs, on our own SITE `ondivra_site` (0.48 x 3.33 um); met1 pitch 0.37 um.

Cells today: the central cells `ondivra__tff_1` (E-TSPC toggle flip-flop, CLK / 2) and
`ondivra__div23_1` (E-TSPC divide-by-2/3, mode input MC), then `ondivra__inv_1`,
`ondivra__tap_1`, `ondivra__fill_1`. What each has:

* every cell: drawn by our own layout generator; clean in DRC (Magic drc(full) and the kit's
  KLayout decks) and LVS (Magic extraction + netgen against the xschem schematic); RC-extracted
  and simulated on the extracted netlist; abuts our cells and sky130_fd_sc_hs cells; LEF and
  datasheet.
* inv_1, tap_1, fill_1: also characterized with ngspice at three corners into Liberty (tap and
  fill as physical-only cells), in the Verilog (inv_1 with a specify block), and placed and
  routed in real blocks with OpenROAD-flow-scripts (`flow/`).
* tff_1 and div23_1: no Liberty, so no specify block and no place in the routed blocks (their
  timing views are not built: `UNMET.md`); their function is proven on the extracted netlist
  (`ondivra/proof`), and their datasheets state their speed figures with the CLK transitions
  those hold for.

## Two commands on a fresh machine

Build the library (every cell, every view, every report, and the routed block) into `build/`:

    make deps && make -j"$(nproc)" all

Run the tests (this is what `.ci/run` calls): first the central cells' steps (layout, DRC,
boundary, LVS, extraction, proofs, with what they need of the other cells) and their tests,
then everything else and the remaining tests (`tests/test_ci_order.py` holds the order):

    make deps && make -j"$(nproc)" test

`make deps` runs `apt-get update` and installs the apt packages named in the Makefile and the
Python packages of `requirements.txt`. The EDA tools (magic, netgen, klayout, xschem, ngspice,
openroad, sta, yosys, iverilog) and the kit are expected on the machine: `$PDK_ROOT/sky130A`
and `$FLOW_HOME` (OpenROAD-flow-scripts). With `PDK` set to anything but `sky130A`, or
`PDK_ROOT` unset, make stops at once with a message naming what is missing.

After a change that moves a figure, `make update-lib` copies the regenerated views
(`build/lib/*`) and reports over the committed ones; the tests compare them.

## Layout of the repository

| path | what |
|---|---|
| `cells/<cell>/` | one folder per cell: `<cell>.sch` (xschem), `layout.py` (KLayout Python layout source), `cell.yaml` (function, pins), `report.md` (one-page datasheet, generated) |
| `lib/` | committed views: `ondivra.tlef` (technology LEF with our SITE), `ondivra.lef`, `ondivra__tt_025C_1v80.lib`, `ondivra__ss_100C_1v60.lib`, `ondivra__ff_n40C_1v95.lib`, `ondivra.v` |
| `ondivra/` | one Python module per job: `layout`, `netlist`, `drc`, `array`, `hs`, `boundary`, `extract`, `lvs`, `funcsim`, `characterize`, `liberty`, `lef`, `verilog`, `xor`, `datasheet`; the package `block` (the routed test blocks, one module a step); the package `proof` (the sequential cells' proofs on their extracted netlists) |
| `bench/` | the independent checks, none importing a generator: the ngspice bench of every Liberty entry (own decks: every row and column of every table at each corner, every point at tt, max_capacitance, leakage, tap and fill), the entries no deck simulates against the spec, the bench's rails and the kit's library of the corner (`check_lib.check_entries`; `bench/README.md` maps every entry to its reference), the dividers' speed claims against a deck of its own (`divider_points.py`), the kit's anchor (`anchor.py`: the kit's hd inv_1 netlist against its own hd Liberty, so models of the wrong corner fail), the LEF against the GDS (`lef_gds.py`), and the comparison with the kit's inverters |
| `flow/` | the routed test blocks (OpenROAD-flow-scripts on a platform built at run time from sky130hs with our SITE and LEF): `spine.yaml` (our cells), `mixed.yaml` (our cells with sky130_fd_sc_hs cells) |
| `docs/conventions.md` | rails, tracks, pins, wells, implants, tap policy |
| `docs/signoff.yaml`, `docs/deliverables.yaml` | byte-equal copies of the sign-off spec and of the deliverables list (every deliverable by id), from `../shared/spec/` |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` files taken from elsewhere; `tests/damage.py` and `tests/sta_edges.py` make the damaged copies (edits on copies of a layout source, a netlist, an SDC) |
| `UNMET.md` | what is not done: every figure not met and every id of `docs/deliverables.yaml` not yet built and proven (`docs/proofs.yaml` names the tests that prove the built ones; `tests/test_unmet.py` holds the three together) |

## What CI checks

`.ci/run` (with `CI=true`, any HOME) runs `make deps`, then `make -j"$(nproc)" test` (pytest
spread over the cores with pytest-xdist, each test in its own run folder). It prints `UNMET.md`
and ends with pytest's summary lines. The central cells (tff_1, div23_1) go first: their
layout, DRC, LVS, extraction and extracted proofs and their tests, then the rest.

* Every cell rebuilt from source. DRC: Magic drc(full) between two taps, KLayout
  `sky130A_mr.drc` with feol/beol/offgrid and all its rules counted, the kit's pin-purpose deck.
  The abutment arrays: 3 rows, flipped, every ordered pair in every orientation, our cells
  alone and mixed with sky130_fd_sc_hs inv_1, clkbuf_4, dfxtp_1, conb_1, tapvpwrvgnd_1 and
  fill_1/2/4/8 read from `$FLOW_HOME` at run time. The boundary check. A user's plain Magic
  extraction of each GDS giving every LEF pin (VPB and VNB too) as a port.
* LVS: Magic `extract unique`, pin shapes clipped to drawn metal, netgen against the xschem
  netlist at the W/L tolerance t = 1e-4 that netgen reads back from its setup, and the `.subckt`
  port order checked against the cell's cell.yaml (a positional instance connects by it). Any
  two ports swapped in a copy of the schematic netlist fail; one transistor's W or L at
  1 +- 1.1 t fails and at 1 +- 0.9 t passes, for every transistor of inv_1, tff_1 and div23_1.
  Two parallel transistors are compared by their summed W, as the kit's netgen setup joins
  them, so one of the pair alone is held only through the sum.
* The XOR: KLayout XOR of diffusion (65/20), poly (66/20) and met1 (68/20) against every cell
  of sky130_fd_sc_hd and sky130_fd_sc_hs in four orientations, aligned on those layers alone,
  so shapes on other layers neither hide a copy nor move it (a kit cell copied with an extra
  li1 or tap shape is found, and fails the gate).
* RC extraction and functional simulation at tt and ss against the Verilog model; the tap's
  well-tie and the fill's no-short DC tests; characterization at three corners into Liberty;
  LEF, technology LEF and Verilog; OpenSTA reading the Liberty files.
* The independent bench (`bench/`): every Liberty entry type of every cell against its own
  ngspice decks, and every entry no deck simulates (the library's name, units, corner, supply
  voltages, transition limits, table templates) against the spec, the bench's own rails and
  loads, or the kit's own library of the same corner, on the committed and the regenerated
  Liberty at every corner (`bench/README.md` maps each entry to its reference and its test).
* The dividers' proofs on their extracted netlists (`ondivra/proof`): division and the
  Verilog model at every margin corner (1 GHz); the forced state 10, every state read for
  seven clock edges against the state table (tt, ss); the speed grid (below); and, made in the
  tests, a copy of div23_1's layout source without the switch's drain contact, which must fail
  divide-by-3 and LVS. Each proof over several corners has a case with one corner failing and
  the others passing. The speed figures the datasheets print are held against the bench's own
  deck (`bench/divider_points.py`) at both ends of each figure's CLK-transition range, and at
  points with fast and slow CLK edges near the figures. Every other figure of the proof tables
  (Q's worst high and low level, the CLK pin slews rise and fall, VPWR energy per clock and
  power, the unused state's Q1B and Q2B levels) is held, row by row at every corner, against
  the bench's own run of the bench the datasheets state (`bench/divider_figures.py`): slews
  within the spec's independent-bench transition tolerance, energy and power within its
  internal-power tolerance (10 %), levels within 0.1 % of VDD, each plus the rounding of the
  printed digit. Copies with a figure at 2 x or 0.5 x, rise and fall swapped, or Q's high and
  low swapped fail.
* `UNMET.md`'s inv_1 FO4 row is held to `bench/compare.md`: every figure it types is the
  bench's, and the row stands exactly while ours is slower than sky130_fd_sc_hs__inv_1.
* The routed blocks (`flow/`) with their DRC, LVS and sign-off STA: the spine at each
  corner-RC pair, the mixed block at the spec's corners where sky130_fd_sc_hs has Liberty too
  (tt_025C_1v80 with its RC pair). A block passes sign-off only with zero setup, hold, max
  slew, max capacitance and max fanout violations at every pair. For each of the five terms
  the tests edit a copy of the spine's SDC at the pair where the term is tightest and run
  sign-off STA on the SPEF the block run wrote: just past the limit (period or minimum output
  delay 1 ps, slew or load limit 1 % under the worst, fanout limit under the worst) that term
  alone fails, and with the other pairs clean the block's verdict fails; just inside, every
  count is zero. The mixed block has the setup case only.

What the gates do not hold: the speed grid is run at its grid points only (0.5 GHz apart) and
at one Q load; the LVS size cases of a parallel pair move the pair's sum; the proofs' own
limits (5 % spacing, 90 % / 10 % swing) have their just-past cases on synthetic waves; an
energy figure up to 10 % off passes (the spec's tolerance), and Q's low level at ff
(-0.1 to -0.5 % of VDD) is too near zero for its double or half to be told from it in every
row.

## Notes for users of the views

* **Our cells and sky130_fd_sc_hs cells in one block.** Both libraries are 3.33 um rows of
  0.48 um sites, and our wells, implants and npc meet hs's at the cell outline
  (`docs/conventions.md`), so the cells abut in one row on either side, in any orientation,
  with either library's tap and fills. A block needs one row site for both: our
  `lib/ondivra.tlef` declares `ondivra_site` only (it replaces hs's `unit`), so the hs cell
  LEF cannot be read with it as shipped. Re-site a copy of it: in
  `$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef`, take the MACROs you use
  and replace `SITE unit ;` by `SITE ondivra_site ;` (the same 0.48 x 3.33), then read
  `lib/ondivra.tlef`, `lib/ondivra.lef` and that copy, and both libraries' Liberty.
  `python3 -m ondivra.hs lef OUT CELL...` writes such a copy; the mixed test block
  (`flow/mixed.yaml`, `ondivra/block/platform.py`) builds its platform this way. hs's GDS
  cells carry no prBoundary; tools that place by outline need one of the LEF SIZE
  (`python3 -m ondivra.hs gds OUT CELL...`). hs has Liberty at tt_025C_1v80 and
  tt_100C_1v80 only in `$FLOW_HOME`, so a mixed block is timed at tt_025C_1v80.
* **Well pins.** VPB and VNB are pins in the GDS as in the kit's cells (nwell pin 64/16
  with a 64/5 label, pwell pin 122/16 with a 64/59 label), so your own Magic extraction of
  our GDS gives them as ports; the tap's wells are its rails.

* OpenROAD names a LEF library after its file's stem: read `lib/ondivra.tlef` under another
  name (the block's platform copies it to `ondivra_tech.tlef`), or `lib/ondivra.lef` is
  dropped as a second library called `ondivra`.
* **The dividers' speed figures** (datasheets, "Speed grid") hold at the grid points at and
  below the figure, for a CLK 20-80 % transition at the cell's pin from 10 ps to 122.4745 ps
  but at most T/4 (the spec's `divider_envelope`), with Q into 4 x ondivra__inv_1, at tt and ss.
  Outside that range nothing is claimed: at ss_100C_1v60 and 2.5 GHz, div23_1 with MC low and
  a 10 ps CLK edge divides by 2, and slower edges leave Q short of full swing.
* **Q of tff_1 and div23_1 is a pulse, not a clock**: Q = CLK & !state, high only in the
  CLK-high half after every N-th rising edge (a duty of 25 % at /2, 17 % at /3). A circuit
  that needs a held level or a 50 % duty must retime it (`UNMET.md`, proof.clean_output).
* Liberty internal power follows the kit's split: `table + C_load * VDD^2 / 2` is the energy
  the supply gives on that output edge, so `fall_power` is negative at large loads.
* Tap and fill cells are physical-only in Liberty (`is_tap_cell`, `is_filler_cell`).

## Tools used, and substitutes

* ngspice reads the kit's models cut to the devices a deck uses (`ondivra/models.py`: the
  kit's `libs.tech/combined/sky130.lib.spice` section with its includes expanded and the other
  `sky130_fd_pr__*` subcircuits left out, built at run time into `build/models/`): about 0.3 s
  a run instead of 4 s, with the same figures (`tests/test_models.py`, to 1e-6).
* Magic's R+C extraction (`extresist`) counts each coupling capacitance twice (as coupling and
  again as substrate capacitance of both nets); `ondivra/extract.py` writes the capacitors again
  from the `.ext`, each once, so each net's total equals a C-only extraction's
  (`tests/test_extract.py`, within 2 %).

* xschem makes `~/.xschem` at start-up and fails when another xschem made it a moment before
  (`Tcl_AppInit(): failure creating ~/.xschem`), as parallel netlist runs under a fresh HOME
  can; and the kit's xschemrc reads symbols from `~/.xschem/xschem_library`. Each netlist run
  gives xschem a HOME of its own in its run folder (`ondivra/netlist.py`), so the build never
  writes or reads your HOME's `.xschem` (`tests/test_netlist_home.py`: 20 trials of every
  cell's netlist at once, each under a new empty HOME).

* The characterizer is our own (`ondivra/characterize.py`, ngspice driven from Python): the
  registry refused `lctime`, and CharLib simulates the wrong slew and writes no power.
* LVS of cells and of the routed block is Magic extraction + netgen: the flow's `make lvs`
  fails as installed.
* OpenSTA 3.1's violation counts treat a slack within 1e-15 of zero (in seconds or farads) as
  passing, so a load up to 1 fF over its max_capacitance would not be counted.
  `flow/signoff_sta.tcl` counts instead the checks that `report_check_types`, listing every
  checked pin, marks VIOLATED (`tests/test_block.py::test_term_just_past_fails_just_inside_passes`:
  an overload of 0.06 fF).
* Layouts are KLayout Python (`klayout.db`), read by Magic for DRC and extraction.
