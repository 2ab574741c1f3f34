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
# Violations of each limit: the checks that report_check_types lists as VIOLATED when it
# lists every checked pin.  (sta's *_violation_count and -violators take a slack within
# 1e-15 of zero in sta's own units, seconds and farads, as zero: a slew up to 1 fs or a load
# up to 1 fF over its limit would not be counted.)
set ondivra_pins [expr {[llength [get_pins -hierarchical *]] + [llength [get_ports *]] + 1}]
proc ondivra_limit_checks {flag} {
  global ondivra_pins
  sta::redirect_string_begin
  set code [catch {report_check_types $flag -max_count $ondivra_pins} err]
  set text [sta::redirect_string_end]
  if {$code} { error $err }
  set checks [regexp -all {\((MET|VIOLATED)\)} $text]
  if {$checks >= $ondivra_pins} { error "report_check_types $flag: list cut at $checks checks" }
  return [list $checks [regexp -all {\(VIOLATED\)} $text]]
}
foreach {key flag} {MAX_SLEW -max_slew MAX_CAP -max_capacitance MAX_FANOUT -max_fanout} {
  lassign [ondivra_limit_checks $flag] checks violated
  puts "ONDIVRA_${key}_CHECKS $checks"
  puts "ONDIVRA_${key}_VIOLATIONS $violated"
}
puts "ONDIVRA_ENDPOINTS [sta::endpoint_count]"
# the check of each limit with the least slack (at one pin): its limit and slack in the
# report's units (slew ns, capacitance pF, fanout a count); the value there is limit - slack
foreach {key limit slack} {MAX_SLEW max_slew_check_limit max_slew_check_slack
                           MAX_CAP max_capacitance_check_limit max_capacitance_check_slack
                           MAX_FANOUT max_fanout_min_slack_limit max_fanout_min_slack} {
  puts "ONDIVRA_${key}_LIMIT [format %.9g [sta::$limit]]"
  puts "ONDIVRA_${key}_SLACK [format %.9g [sta::$slack]]"
}
puts "ONDIVRA_DONE"
