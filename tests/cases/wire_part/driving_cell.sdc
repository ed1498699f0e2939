# ---------------------------------------------------------------------------
# driving_cell.sdc   the loads context with a set_driving_cell line
# ---------------------------------------------------------------------------

set_input_transition 0.1   [get_ports A_W]
set_input_delay      0     [get_ports A_W]
set_driving_cell -lib_cell pair [get_ports A_W]
set_load             0.004 [get_ports Y_W]
set_output_delay     0     [get_ports Y_W]
set_load             0.008 [get_ports Y_E]
set_output_delay     0     [get_ports Y_E]
