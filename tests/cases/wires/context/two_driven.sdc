# ---------------------------------------------------------------------------
# two_driven.sdc     A driven from both edges
# ---------------------------------------------------------------------------

set_input_transition 0.12 [get_ports A_W]
set_load 0.005 [get_ports Y_S]
set_input_delay 0.3 [get_ports A_E]
