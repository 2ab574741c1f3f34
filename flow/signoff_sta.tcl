# Sign-off STA of the routed block at one corner-RC pair (ondivra/block/sta.py runs it
# with OpenSTA).  env: ONDIVRA_LIB (the corner's Liberty files, ours first, then the kit's
# for a mixed block; one ONDIVRA_LIB line each in the log), ONDIVRA_NETLIST (routed
# netlist), ONDIVRA_DESIGN, ONDIVRA_SPEF (OpenRCX with the pair's rules), ONDIVRA_SDC
# (the block's SDC: clock, I/O, derates, limits), ONDIVRA_SDC_OUT (the constraints as
# this run applied them, written back by write_sdc).
foreach lib $::env(ONDIVRA_LIB) { puts "ONDIVRA_LIB $lib" }
puts "ONDIVRA_SPEF $::env(ONDIVRA_SPEF)"
puts "ONDIVRA_SDC $::env(ONDIVRA_SDC)"
foreach lib $::env(ONDIVRA_LIB) { read_liberty $lib }
read_verilog $::env(ONDIVRA_NETLIST)
link_design $::env(ONDIVRA_DESIGN)
read_spef $::env(ONDIVRA_SPEF)
read_sdc $::env(ONDIVRA_SDC)
write_sdc -digits 6 $::env(ONDIVRA_SDC_OUT)

report_parasitic_annotation

# standalone sta can crash counting max_fanout violations unless this runs first
report_check_types -max_fanout
report_check_types -max_slew -max_capacitance -max_fanout -verbose

report_checks -path_delay max -digits 4 -fields {slew cap input_pins} -format full_clock_expanded
report_checks -path_delay min -digits 4 -fields {slew cap input_pins} -format full_clock_expanded

# worst slacks in ns (sta's internal unit is the second)
puts "ONDIVRA_SETUP_WNS [format %.6f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "ONDIVRA_HOLD_WNS [format %.6f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
puts "ONDIVRA_SETUP_VIOLATIONS [sta::endpoint_violation_count max]"
puts "ONDIVRA_HOLD_VIOLATIONS [sta::endpoint_violation_count min]"
puts "ONDIVRA_MAX_SLEW_VIOLATIONS [sta::max_slew_violation_count]"
puts "ONDIVRA_MAX_CAP_VIOLATIONS [sta::max_capacitance_violation_count]"
puts "ONDIVRA_MAX_FANOUT_VIOLATIONS [sta::max_fanout_violation_count]"
puts "ONDIVRA_ENDPOINTS [sta::endpoint_count]"
puts "ONDIVRA_DONE"
