* Independent bench, DC: the transfer curve Y(A) (timing sense) and the leakage power in each
* input state (own operating points, every supply separate).
* Filled in by bench/run_bench.py ($$-names); every other line is this deck's own.
$HEADER
.lib "$MODELS" $PROCESS
.include "$NETLIST"
.temp $TEMP
.param vdd=$VDD
* Resolution.  SPICE puts gmin across every junction: at the default 1e-12 S that alone is
* ~2 pA at 1.8 V, and even 1e-15 S adds ~2 fA through the nfet's drain junction with A low,
* over a third of the cell's own leakage at ff (5.3 fA).  The driver runs this deck twice, at
* its gmin (run_bench.DC_GMIN) and at 100 x that; the difference, over 99, is gmin's share
* (required far below the bench's leakage floor).  abstol bounds each source current's error.
.option reltol=1e-6 abstol=$ABSTOL gmin=$GMIN
.option seed=1
* a known resistor, on its own source, drawing the bench's leakage floor: the driver checks that
* the deck gives back VDD^2/R for it (the sign and the units of the power sum, at the floor)
.param rprobe={vdd*vdd/($FLOOR_W)}
VRK rk 0 {vdd}
RK rk 0 {rprobe}
VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0
VA a 0 DC 0
X1 $PORTS $SUBCKT
* (the sweep runs two steps past VDD: a .meas at the very last point of a sweep fails)
.dc VA 0 {vdd*1.01} {vdd/200}
* the transfer curve at eleven points
.meas dc y00 find v(y) at=0
.meas dc y01 find v(y) at={0.1*vdd}
.meas dc y02 find v(y) at={0.2*vdd}
.meas dc y03 find v(y) at={0.3*vdd}
.meas dc y04 find v(y) at={0.4*vdd}
.meas dc y05 find v(y) at={0.5*vdd}
.meas dc y06 find v(y) at={0.6*vdd}
.meas dc y07 find v(y) at={0.7*vdd}
.meas dc y08 find v(y) at={0.8*vdd}
.meas dc y09 find v(y) at={0.9*vdd}
.meas dc y10 find v(y) at={vdd}
.meas dc ymax max v(y)
.meas dc ymin min v(y)
.meas dc vm when v(y)=v(a)
* supply currents with A low (state !A) and A high (state A)
.meas dc ipwr_lo find i(VPWR) at=0
.meas dc ipb_lo find i(VPB) at=0
.meas dc ia_lo find i(VA) at=0
.meas dc ipwr_hi find i(VPWR) at={vdd}
.meas dc ipb_hi find i(VPB) at={vdd}
.meas dc ia_hi find i(VA) at={vdd}
.meas dc ignd_lo find i(VGND) at=0
.meas dc ignd_hi find i(VGND) at={vdd}
.meas dc ivnb_lo find i(VNB) at=0
.meas dc ivnb_hi find i(VNB) at={vdd}
.meas dc irk find i(VRK) at=0
.control
set num_threads=1
run
quit
.endc
.end
