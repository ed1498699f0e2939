# ---------------------------------------------------------------------------
# slow_heavy.sdc     A from the west, 800 ps edges, heavy loads
# ---------------------------------------------------------------------------

# Driven inputs
set_input_transition 0.8  [get_ports A_W]
set_input_delay      0.1  [get_ports A_W]
set_input_transition 0.8  [get_ports B]
set_input_delay      0.1  [get_ports B]
set_input_transition 0.8  [get_ports C]
set_input_delay      0.1  [get_ports C]
set_input_transition 0.8  [get_ports OE_B]
set_input_delay      0.1  [get_ports OE_B]

# Loaded outputs
set_load             0.100 [get_ports Z_W]
set_output_delay     0.5   [get_ports Z_W]
set_load             0.050 [get_ports Z_E]
set_output_delay     0.5   [get_ports Z_E]
set_load             0.100 [get_ports X]
set_output_delay     0.5   [get_ports X]
