# Ondivra

An open SKY130 (sky130A) standard-cell library for clock division: E-TSPC flip-flops and
divide-by-2/3 prescaler cells (coming next), with the inverters, buffers, clock buffers, tie,
tap and fill cells around them. Rows are 3.33 um high in the style of sky130_fd_sc_hs, on our
own SITE `ondivra_site` (0.48 x 3.33 um); met1 pitch 0.37 um. Every cell is drawn by our own
layout generator, checked in DRC (Magic drc(full) and the kit's KLayout decks) and LVS
(Magic extraction + netgen against the xschem schematic), simulated after RC extraction,
characterized with ngspice at three corners, and placed and routed in a real block with
OpenROAD-flow-scripts.

Cells today: `ondivra__inv_1`, `ondivra__tap_1`, `ondivra__fill_1`.

## Two commands on a fresh machine

Build the library (every cell, every view, every report, and the routed block) into `build/`:

    make deps && make -j"$(nproc)" all

Run the tests (builds first if needed, then pytest; this is what `.ci/run` calls):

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
| `ondivra/` | one Python module per job: `layout`, `netlist`, `drc`, `array`, `boundary`, `extract`, `lvs`, `funcsim`, `characterize`, `liberty`, `lef`, `verilog`, `xor`, `datasheet`, `block` |
| `bench/` | the independent ngspice bench (own decks) and the comparison with the kit's inverters |
| `flow/` | the routed test block (OpenROAD-flow-scripts on a platform built at run time from sky130hs with our SITE and LEF) |
| `docs/conventions.md` | rails, tracks, pins, wells, implants, tap policy |
| `docs/signoff.yaml` | byte-equal copy of the sign-off spec |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` files taken from elsewhere |
| `UNMET.md` | figures not yet met |

## What CI checks

`.ci/run` (with `CI=true`, any HOME) runs `make deps`, then `make -j"$(nproc)" test`: every cell
rebuilt from source; DRC (Magic drc(full) between two taps, KLayout `sky130A_mr.drc` with
feol/beol/offgrid and all its rules counted, the kit's pin-purpose deck); the abutment array
(3 rows, flipped, every ordered pair in every orientation); the boundary check; LVS (Magic
`extract unique`, pin shapes clipped to drawn metal, netgen against the xschem netlist); RC
extraction and functional simulation at tt and ss against the Verilog model; the tap's
well-tie and the fill's no-short DC tests; characterization at three corners into Liberty;
LEF, technology LEF and Verilog; the XOR against every kit cell; the independent bench
(`bench/`); OpenSTA reading the Liberty files; the routed block (`flow/`) with its DRC, LVS,
and sign-off STA at each corner-RC pair. Every gate has damaged copies just past its limit
that must fail. It prints `UNMET.md` and ends with pytest's summary line.

## Notes for users of the views

* OpenROAD names a LEF library after its file's stem: read `lib/ondivra.tlef` under another
  name (the block's platform copies it to `ondivra_tech.tlef`), or `lib/ondivra.lef` is
  dropped as a second library called `ondivra`.
* Liberty internal power follows the kit's split: `table + C_load * VDD^2 / 2` is the energy
  the supply gives on that output edge, so `fall_power` is negative at large loads.
* Tap and fill cells are physical-only in Liberty (`is_tap_cell`, `is_filler_cell`).

## Tools used, and substitutes

* The characterizer is our own (`ondivra/characterize.py`, ngspice driven from Python): the
  registry refused `lctime`, and CharLib simulates the wrong slew and writes no power.
* LVS of cells and of the routed block is Magic extraction + netgen: the flow's `make lvs`
  fails as installed.
* Layouts are KLayout Python (`klayout.db`), read by Magic for DRC and extraction.
