* Independent bench, the output's load limit: the output transition of an inverting cell at
* the largest input slew, for one output edge per copy of the cell, at a few loads.
* Filled in by bench/run_bench.py ($$-names); every other line is this deck's own.
*
* Each load has two copies of the cell, each starting from its DC operating point (settled):
*   copy f$$K: A rises at ta, Y falls -> tfall$$K
*   copy r$$K: A falls at ta, Y rises -> trise$$K
* transition slew_lower..slew_upper % of Y, input a linear ramp of full length slew/span.
* The driver finds, from these, the load at which each edge's transition reaches the spec's
* max_transition (secant steps on the load, a limited count of runs).
$HEADER
.lib "$MODELS" $PROCESS
.include "$NETLIST"
.temp $TEMP
.param vdd=$VDD
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18 trtol=1 gmin=1e-15
.option seed=1
VP vp 0 {vdd}
.param ramp={$SLEW_NS*1n/$SLEW_SPAN} ta={$TA_NS*1n}
VAR ar 0 PWL(0 0 {ta} 0 {ta+ramp} {vdd})
VAF af 0 PWL(0 {vdd} {ta} {vdd} {ta+ramp} 0)
$POINTS
.tran $TSTEP $TSTOP 0 $TMAX
.control
set num_threads=1
run
quit
.endc
.end
