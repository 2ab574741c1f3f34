* The kit's own anchor: the kit's pre-layout netlist of sky130_fd_sc_hd__inv_1 at a few points of
* its own Liberty tables, one copy of the cell per point (bench/anchor.py).
* Filled in by bench/anchor.py ($$-names); every other line is this deck's own.
*
* Conventions (the kit's hd Liberty header, checked by the driver):
*   delay      50% of A to 50% of Y
*   transition 20%..80% of Y
*   input slew s is a 20-80 slew, so A is a linear ramp of full length s/0.6
* One edge per point: A rises at ta, Y falls from VPWR (the anchor uses the fall tables only);
* Y must start at its rail and end at the other (checked by the driver).
$HEADER
.lib "$MODELS" $SECTION
.include "$NETLIST"
.temp $TEMP
.param vdd=$VDD
.option reltol=1e-4 abstol=1e-15 gmin=1e-15 seed=1
VPWR vpwr 0 {vdd}
$POINTS
.tran $TSTEP $TSTOP
.control
set num_threads=1
run
quit
.endc
.end
