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

## Tools used, and substitutes

The characterizer is our own (ngspice driven from Python): no Liberty characterization package
that the registries serve could be used here.
