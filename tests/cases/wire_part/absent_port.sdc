# ---------------------------------------------------------------------------
# absent_port.sdc    the loads context with a load on Q
# ---------------------------------------------------------------------------

set_input_transition 0.1   [get_ports A_W]
set_input_delay      0     [get_ports A_W]
set_load             0.004 [get_ports Y_W]
set_output_delay     0     [get_ports Y_W]
set_load             0.008 [get_ports Y_E]
set_output_delay     0     [get_ports Y_E]
set_load             0.002 [get_ports Q]
set_output_delay     0     [get_ports Q]
