# Ondivra

An open SKY130 (sky130A) standard-cell library for clock division: E-TSPC flip-flops and
divide-by-2/3 prescaler cells (coming next), with the inverters, buffers, clock buffers, tie,
tap and fill cells around them. Rows are 3.33 um high in the style of sky130_fd_sc_hs, on our
own SITE `ondivra_site` (0.48 x 3.33 um); met1 pitch 0.37 um. Every cell is drawn by our own
layout generator, checked in DRC (Magic drc(full) and the kit's KLayout decks) and LVS
(Magic extraction + netgen against the xschem schematic), simulated after RC extraction,
characterized with ngspice at three corners, and placed and routed in a real block with
OpenROAD-flow-scripts.

Cells today: the central cells `ondivra__tff_1` (E-TSPC toggle flip-flop, CLK / 2) and
`ondivra__div23_1` (E-TSPC divide-by-2/3, mode input MC), then `ondivra__inv_1`,
`ondivra__tap_1`, `ondivra__fill_1`. The two sequential cells have every view but Liberty
(and so no specify block and no place in the routed blocks) until their timing views come in
a later issue; their function is proven on the extracted netlist (`ondivra/proof`).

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
| `bench/` | the independent checks, none importing a generator: the ngspice bench of every Liberty entry (own decks: every row and column of every table at each corner, every point at tt, max_capacitance, leakage, tap and fill), the kit's anchor (`anchor.py`: the kit's hd inv_1 netlist against its own hd Liberty, so models of the wrong corner fail), the LEF against the GDS (`lef_gds.py`), and the comparison with the kit's inverters |
| `flow/` | the routed test blocks (OpenROAD-flow-scripts on a platform built at run time from sky130hs with our SITE and LEF): `spine.yaml` (our cells), `mixed.yaml` (our cells with sky130_fd_sc_hs cells) |
| `docs/conventions.md` | rails, tracks, pins, wells, implants, tap policy |
| `docs/signoff.yaml`, `docs/brief.yaml` | byte-equal copies of the sign-off spec and of the brief (every deliverable by id) |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` files taken from elsewhere |
| `UNMET.md` | what is not done: every figure not met and every id of `docs/brief.yaml` not yet built and proven (`docs/proofs.yaml` names the tests that prove the built ones; `tests/test_unmet.py` holds the three together) |

## What CI checks

`.ci/run` (with `CI=true`, any HOME) runs `make deps`, then `make -j"$(nproc)" test` (pytest
spread over the cores with pytest-xdist, each test in its own run folder): every cell
rebuilt from source; DRC (Magic drc(full) between two taps, KLayout `sky130A_mr.drc` with
feol/beol/offgrid and all its rules counted, the kit's pin-purpose deck); the abutment arrays
(3 rows, flipped, every ordered pair in every orientation: our cells, and our cells mixed with
sky130_fd_sc_hs inv_1, clkbuf_4, dfxtp_1, conb_1, tapvpwrvgnd_1 and fill_1/2/4/8 read from
`$FLOW_HOME` at run time); the boundary check; a user's plain Magic extraction of each GDS
giving every LEF pin (VPB and VNB too) as a port; LVS (Magic
`extract unique`, pin shapes clipped to drawn metal, netgen against the xschem netlist); RC
extraction and functional simulation at tt and ss against the Verilog model; the tap's
well-tie and the fill's no-short DC tests; characterization at three corners into Liberty;
LEF, technology LEF and Verilog; the XOR against every kit cell; the independent bench
(`bench/`); OpenSTA reading the Liberty files; the routed blocks (`flow/`) with their DRC,
LVS and sign-off STA: the spine at each corner-RC pair, the mixed block at the spec's corners
where sky130_fd_sc_hs has Liberty too (tt_025C_1v80 with its RC pair). Every gate has damaged copies just past its limit
that must fail. The central cells (tff_1, div23_1) go first: their layout, DRC, LVS, extraction
and extracted proofs (`ondivra/proof`: division at every margin corner, the forbidden state,
the switch drain, the speed grid) and their tests, then the rest. It prints `UNMET.md` and ends
with pytest's summary lines.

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

* The characterizer is our own (`ondivra/characterize.py`, ngspice driven from Python): the
  registry refused `lctime`, and CharLib simulates the wrong slew and writes no power.
* LVS of cells and of the routed block is Magic extraction + netgen: the flow's `make lvs`
  fails as installed.
* Layouts are KLayout Python (`klayout.db`), read by Magic for DRC and extraction.
