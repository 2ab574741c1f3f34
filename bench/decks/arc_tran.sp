* Independent bench, arc A -> Y of an inverting cell: delay, transition, internal energy and
* input charge at a few (input slew, load) points, one copy of the cell per point.
* Filled in by bench/run_bench.py ($$-names); every other line is this deck's own.
*
* Conventions (docs/signoff.yaml library.thresholds_pct):
*   delay      50% of A to 50% of Y
*   transition 20%..80% of Y (slew_derate_from_library 1.0: reported as measured)
*   input slew s is a 20-80 slew, so A is a linear ramp of full length s/0.6
* Each point: A rises at ta (Y falls: the "fall" event), A falls at tb (Y rises: "rise" event);
* each event window is long enough for every node to settle (checked by the driver).
$HEADER
.lib "$MODELS" $PROCESS
.include "$NETLIST"
.temp $TEMP
.param vdd=$VDD
.option reltol=1e-4 abstol=1e-15 gmin=1e-15
$POINTS
.tran $TSTEP $TSTOP
.control
set num_threads=1
run
quit
.endc
.end
