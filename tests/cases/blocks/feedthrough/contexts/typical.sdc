# ---------------------------------------------------------------------------
# typical.sdc        IN from the west, 50 ps edge, 5 fF loads
# ---------------------------------------------------------------------------

# Driven inputs
set_input_transition 0.05 [get_ports IN_W]
set_input_delay      0    [get_ports IN_W]

# Loaded outputs
set_load             0.005 [get_ports OUT1]
set_output_delay     0     [get_ports OUT1]
set_load             0.005 [get_ports OUT2]
set_output_delay     0     [get_ports OUT2]
