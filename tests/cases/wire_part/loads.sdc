# ---------------------------------------------------------------------------
# loads.sdc          A_W driven, 4 fF on Y_W, 8 fF on Y_E
# ---------------------------------------------------------------------------

set_input_transition 0.1   [get_ports A_W]
set_input_delay      0     [get_ports A_W]
set_load             0.004 [get_ports Y_W]
set_output_delay     0     [get_ports Y_W]
set_load             0.008 [get_ports Y_E]
set_output_delay     0     [get_ports Y_E]
