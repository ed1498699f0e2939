# ---------------------------------------------------------------------------
# typical.sdc        P from the west, 50 ps edges, 5 fF loads
# ---------------------------------------------------------------------------

# Driven inputs
set_input_transition 0.05 [get_ports P_W]
set_input_delay      0    [get_ports P_W]
set_input_transition 0.05 [get_ports Q]
set_input_delay      0    [get_ports Q]
set_input_transition 0.05 [get_ports R]
set_input_delay      0    [get_ports R]
set_input_transition 0.05 [get_ports CI]
set_input_delay      0    [get_ports CI]
set_input_transition 0.05 [get_ports T]
set_input_delay      0    [get_ports T]
set_input_transition 0.05 [get_ports U]
set_input_delay      0    [get_ports U]
set_input_transition 0.05 [get_ports V]
set_input_delay      0    [get_ports V]
set_input_transition 0.05 [get_ports W]
set_input_delay      0    [get_ports W]
set_input_transition 0.05 [get_ports M0]
set_input_delay      0    [get_ports M0]
set_input_transition 0.05 [get_ports OE_B]
set_input_delay      0    [get_ports OE_B]

# Loaded outputs
set_load             0.005 [get_ports CO]
set_output_delay     0     [get_ports CO]
set_load             0.005 [get_ports S1]
set_output_delay     0     [get_ports S1]
set_load             0.005 [get_ports Z]
set_output_delay     0     [get_ports Z]
