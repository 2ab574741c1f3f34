* Independent bench, a divider cell as its datasheet's proof tables state their bench: a clock
* source (PWL, 50 ps 20-80 % linear edges, i.e. 0-100 % in 50 ps / 0.6) through two
* ondivra__inv_1 (their extracted netlist) onto the cell's CLK, MC on an ideal level, Q into
* four ondivra__inv_1 inputs (outputs open).  The cell's VPWR on a source of its own (VCELL,
* whose current gives the cell's own supply energy), VPB on another (VCELLB); every other rail
* on VSUP.  An optional .ic forces inner nodes of the cell.
* Filled in by bench/divider_figures.py ($$-names); every other line is this deck's own.
* The driver reads time, v(clk), v(q), the probed nodes and i(vcell) from $$WAVE (wrdata).
$HEADER
.lib "$MODELS" $PROCESS
.include "$NETLIST"
.include "$INV_NETLIST"
.temp $TEMP
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18
.option seed=1
VSUP vsup 0 $VDD
VCELL vcell 0 $VDD
VCELLB vcellb 0 $VDD
VGND vgnd 0 0
VSRC src 0 PWL($CLOCK)
$MC_SOURCE
XS1 $S1_NODES ondivra__inv_1
XS2 $S2_NODES ondivra__inv_1
XDUT $DUT_NODES $CELL
XL1 $L1_NODES ondivra__inv_1
XL2 $L2_NODES ondivra__inv_1
XL3 $L3_NODES ondivra__inv_1
XL4 $L4_NODES ondivra__inv_1
$IC
.control
set num_threads=1
set wr_singlescale
tran $TSTEP $TSTOP 0 $TMAX
wrdata $WAVE $VECTORS
quit
.endc
.end
