# ============================================================================
# adder_multiplier.sdc : virtual clock, input transitions and output loads
# ============================================================================

create_clock -name vclk -period 5.0

set_input_delay  0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]

set_input_transition 0.05  [all_inputs]
set_load             0.005 [all_outputs]
