* Independent bench, arc A -> Y of an inverting cell: delay, transition, internal energy and
* input charge at (input slew, load) points, one copy of the cell per point.
* Filled in by bench/run_bench.py ($$-names); every other line is this deck's own.
*
* Conventions (docs/signoff.yaml library.thresholds_pct):
*   delay      input_rise|fall % of A to output_rise|fall % of Y (filled in from the spec)
*   transition slew_lower..slew_upper % of Y (slew_derate_from_library 1.0: reported as measured)
*   input slew s is a slew_lower..slew_upper slew, so A is a linear ramp of full length s/span
* Each point: A rises at ta (Y falls: the "fall" event), A falls at tb (Y rises: "rise" event);
* each event window is long enough for every node to settle (checked by the driver).
* Time step: set by the local truncation error of every charge (trtol=1, chgtol=1e-18 C: the
* default 1e-14 C is more than a whole edge of this cell moves, and would let the steps grow
* through an edge), at most $TMAX; fine through every edge, long while all is settled.  A test
* runs the same points with a 1 ps step and compares (tests/test_bench.py).
$HEADER
.lib "$MODELS" $PROCESS
.include "$NETLIST"
.temp $TEMP
.param vdd=$VDD
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18 trtol=1 gmin=1e-15
.option seed=1
$POINTS
.tran $TSTEP $TSTOP 0 $TMAX
.control
set num_threads=1
run
quit
.endc
.end
