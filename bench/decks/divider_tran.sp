* Independent bench, a divider cell at one point: an ideal clock straight on the cell's CLK
* pin (PWL, linear edges: 20-80 % in the point's transition, so 0-100 % in transition / 0.6;
* low first, rising edges at T/2 + k T), MC on an ideal level, Q into four ondivra__inv_1
* inputs (their extracted netlist, outputs open), every rail ideal.
* Filled in by bench/divider_points.py ($$-names); every other line is this deck's own.
* The driver reads v(q) from $$WAVE (ngspice's wrdata) and judges it.
$HEADER
.lib "$MODELS" $PROCESS
.include "$NETLIST"
.include "$INV_NETLIST"
.temp $TEMP
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18
.option seed=1
VPWR vpwr 0 $VDD
VGND vgnd 0 0
VCLK clk 0 PWL($CLOCK)
$MC_SOURCE
XDUT $DUT_NODES $CELL
XL1 $L1_NODES ondivra__inv_1
XL2 $L2_NODES ondivra__inv_1
XL3 $L3_NODES ondivra__inv_1
XL4 $L4_NODES ondivra__inv_1
.control
set num_threads=1
set wr_singlescale
tran $TSTEP $TSTOP 0 $TMAX
wrdata $WAVE v(q)
quit
.endc
.end
