# ---------------------------------------------------------------------------
# driving_cell.sdc     a driving cell on A_W
# ---------------------------------------------------------------------------

set_input_transition 0.12 [get_ports A_W]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports A_W]
