# Hook run by OpenROAD-flow-scripts before CTS (PRE_CTS_TCL).
# The spine block is timed against a virtual clock: no clock net, nothing to build.
# TritonCTS still stops when the library has no clock buffer, so skip it, but only
# while every clock is virtual; a block with a real clock gets the real CTS.
rename clock_tree_synthesis ondivra_orig_clock_tree_synthesis
proc clock_tree_synthesis { args } {
  foreach clk [all_clocks] {
    if { [llength [get_property $clk sources]] > 0 } {
      puts "ONDIVRA: clock [get_name $clk] has a source: running CTS"
      return [ondivra_orig_clock_tree_synthesis {*}$args]
    }
  }
  puts "ONDIVRA: CTS skipped (only virtual clocks: [get_name [all_clocks]])"
}
