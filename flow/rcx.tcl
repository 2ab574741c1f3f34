# OpenRCX of the routed block for one sign-off RC corner (ondivra/block/sta.py runs it).
# env: ONDIVRA_ODB (routed design), ONDIVRA_RCX_RULES (the kit's
# rules.openrcx.sky130A.<rc>.calibre), ONDIVRA_SPEF_OUT.
puts "ONDIVRA_RCX_RULES $::env(ONDIVRA_RCX_RULES)"
read_db $::env(ONDIVRA_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ONDIVRA_RCX_RULES)
write_spef $::env(ONDIVRA_SPEF_OUT)
puts "ONDIVRA_RCX_DONE"
