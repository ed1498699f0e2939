# ---------------------------------------------------------------------------
# typical.sdc        A from the west, 50 ps edges, 5 fF loads
# ---------------------------------------------------------------------------

# Driven inputs
set_input_transition 0.05 [get_ports A_W]
set_input_delay      0    [get_ports A_W]
set_input_transition 0.05 [get_ports B]
set_input_delay      0    [get_ports B]
set_input_transition 0.05 [get_ports C]
set_input_delay      0    [get_ports C]
set_input_transition 0.05 [get_ports OE_B]
set_input_delay      0    [get_ports OE_B]

# Loaded outputs
set_load             0.005 [get_ports Z_W]
set_output_delay     0     [get_ports Z_W]
set_load             0.005 [get_ports Z_E]
set_output_delay     0     [get_ports Z_E]
set_load             0.005 [get_ports X]
set_output_delay     0     [get_ports X]
