# Hook run by OpenROAD-flow-scripts after it reads our pre-mapped netlist (POST_SYNTH_TCL).
# Connect the power pins FIRST: `global_connect` skips dont_touch instances, so the
# order matters.  Then freeze every instance and net so no later stage may resize,
# buffer, remove or rewire them.
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set n_unconnected 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach it [$inst getITerms] {
    set t [[$it getMTerm] getSigType]
    if { ($t == "POWER" || $t == "GROUND") && [$it getNet] == "NULL" } {
      puts "ONDIVRA-ERROR: [$inst getName]/[[$it getMTerm] getName] has no net"
      incr n_unconnected
    }
  }
}
if { $n_unconnected > 0 } {
  error "ondivra: $n_unconnected power pins unconnected after global_connect"
}

set n_inst 0
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
  incr n_inst
}
set n_net 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] == "SIGNAL" } {
    $net setDoNotTouch 1
    incr n_net
  }
}
puts "ONDIVRA: power pins connected, dont_touch on $n_inst instances and $n_net signal nets"
