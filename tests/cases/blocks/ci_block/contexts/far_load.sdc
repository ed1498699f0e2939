# ---------------------------------------------------------------------------
# far_load.sdc       A from the east, 200 ps edges, 60 fF on Z_E
# ---------------------------------------------------------------------------

# Driven inputs
set_input_transition 0.2  [get_ports A_E]
set_input_delay      0    [get_ports A_E]
set_input_transition 0.2  [get_ports B]
set_input_delay      0    [get_ports B]
set_input_transition 0.2  [get_ports CI]
set_input_delay      0    [get_ports CI]
set_input_transition 0.2  [get_ports D]
set_input_delay      0    [get_ports D]
set_input_transition 0.2  [get_ports S]
set_input_delay      0    [get_ports S]
set_input_transition 0.2  [get_ports OE_B]
set_input_delay      0    [get_ports OE_B]

# Loaded outputs
set_load             0.002 [get_ports Z_W]
set_output_delay     0     [get_ports Z_W]
set_load             0.060 [get_ports Z_E]
set_output_delay     0     [get_ports Z_E]
set_load             0.020 [get_ports CO]
set_output_delay     0     [get_ports CO]
