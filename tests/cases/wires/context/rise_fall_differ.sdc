# ---------------------------------------------------------------------------
# rise_fall_differ.sdc     different rise and fall transitions on A_W
# ---------------------------------------------------------------------------

set_input_transition -rise 0.12 [get_ports A_W]
set_input_transition -fall 0.15 [get_ports A_W]
