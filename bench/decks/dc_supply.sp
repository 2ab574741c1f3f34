* Independent bench, DC: the leakage power of a cell without signal pins (tap, fill), every
* supply on a source of its own at its rail: P = -sum(V * I) over VPWR, VPB, VGND and VNB.
* A tap's ties (VPB to VPWR, VNB to VGND) then carry only what the cell really leaks between
* its rails; a tie to the wrong rail, or a short, draws VDD^2 / R and shows.
* Filled in by bench/run_bench.py ($$-names); every other line is this deck's own.
$HEADER
.lib "$MODELS" $PROCESS
.include "$NETLIST"
.temp $TEMP
.param vdd=$VDD
* Resolution, as in dc.sp: the driver runs this deck at its gmin (run_bench.DC_GMIN) and at
* 100 x that; the difference, over 99, is gmin's share.  abstol bounds each source current's error.
.option reltol=1e-6 abstol=$ABSTOL gmin=$GMIN
.option seed=1
* a known resistor, on its own source, drawing the bench's leakage floor: the driver checks that
* the deck gives it back (the sign and the units of the power sum, at the floor)
.param rprobe={vdd*vdd/($FLOOR_W)}
VRK rk 0 {vdd}
RK rk 0 {rprobe}
VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0
X1 $PORTS $SUBCKT
* .meas needs a sweep: a source of its own, on a resistor of its own, that nothing of the cell
* sees (two steps past its first point: a .meas at the very last point of a sweep fails)
VSW sw 0 0
RSW sw 0 1k
.dc VSW 0 1 0.5
.meas dc ivpwr find i(VPWR) at=0
.meas dc ivpb find i(VPB) at=0
.meas dc ivgnd find i(VGND) at=0
.meas dc ivnb find i(VNB) at=0
.meas dc irk find i(VRK) at=0
.control
set num_threads=1
run
quit
.endc
.end
