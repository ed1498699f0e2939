# ---------------------------------------------------------------------------
# good.sdc           A driven from the west, Y loaded
# ---------------------------------------------------------------------------

set_input_transition 0.12 [get_ports A_W]
set_input_delay -clock clk -rise 0.3 [get_ports {A_W}]
set_input_delay -clock clk -fall 0.3 A_W
set_load -pin_load \
    0.005 [get_ports Y_S]
set_output_delay -clock clk -max 1.5 [get_ports Y_S]
