# Power grid of the ondivra test block (the platform builder copies this file into the
# run-time platform as its pdn.tcl).  The met1 follow-pin stripes are 0.48 um wide,
# the width of our cells' met1 rails (docs/conventions.md: VGND at y = -0.24..0.24,
# VPWR at 3.09..3.57, rows 3.33 um high, alternate rows flipped), so the stripes lie
# exactly on the rails.  Nets carry the cells' own pin names.
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {6.66} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {13.570} -offset {6.785}
add_pdn_connect -grid {grid} -layers {met1 met4}
