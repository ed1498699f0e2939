# ---------------------------------------------------------------------------
# typical.sdc        P and Q driven, 50 ps edges, 5 fF on X
# ---------------------------------------------------------------------------

# Driven inputs
set_input_transition 0.05 [get_ports P]
set_input_delay      0    [get_ports P]
set_input_transition 0.05 [get_ports Q]
set_input_delay      0    [get_ports Q]

# Loaded output
set_load             0.005 [get_ports X]
set_output_delay     0     [get_ports X]
