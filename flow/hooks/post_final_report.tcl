# Hook run by OpenROAD-flow-scripts at the end of the final stage (POST_FINAL_REPORT_TCL).
# 6_final.v has no power pins and leaves out taps and fills; LVS needs both, so write
# the routed netlist again with power pins and every physical cell.
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_pwr.v
set n 0
set dt 0
foreach inst [[ord::get_db_block] getInsts] {
  incr n
  if { [$inst isDoNotTouch] } { incr dt }
}
puts "ONDIVRA: final instances $n, dont_touch $dt"
