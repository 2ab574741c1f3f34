# Hook run by OpenROAD-flow-scripts before placement's resize step (PRE_RESIZE_TCL).
# That step always calls repair_design (buffering and resizing); no flow variable turns
# it off, and our library has no buffer (repair_design stops with "no buffers found").
# The netlist is frozen, so replace the step's repair with a no-op that says so.
proc repair_design_helper { } {
  puts "ONDIVRA: repair_design skipped (pre-mapped netlist, dont_touch)"
}
