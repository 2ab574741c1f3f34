# Sign-off constraints of the routed test block `ondivra_spine` (chains of cells between
# ports, no flip-flop).  Every value here is the one in docs/signoff.yaml
# (blocks.spine, derates, limits); tests/test_block_spec.py reads the constraints back
# from the run as the flow and the sign-off STA used them and compares each with the spec.
# max_capacitance is not set here: each output pin keeps its Liberty max_capacitance.

create_clock -name vclk -period 2.0
set_clock_uncertainty 0.05 [get_clocks vclk]

set_input_delay 0.2 -clock [get_clocks vclk] [all_inputs]
set_output_delay 0.2 -clock [get_clocks vclk] [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]

# derates: late 1.05, early 0.95, on cells and on nets
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# limits
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]
