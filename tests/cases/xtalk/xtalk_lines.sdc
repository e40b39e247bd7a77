# No clock is propagated on the victim lines (their CLK pins are driven like data): the check
# needs only the aggressors' slews, from these input transitions and loads.
current_design xtalk_lines
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
