# Cell library characterisation

Written by `degray cells` in run cells-9 with 2 workers. Corner tt_025C_1v80 from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, 1.8 V, 25 C.

## 1 Cells

The first table gives each cell's arcs, candidates and result, its ngspice runs and CPU time, and its runs a written table point. A cell's points are the entries and validation points of its tables, and its runs there count those that the cache served too. A cell left out shows a dash there, since the library holds none of its points.

| cell | result | arcs | tables | candidates | tabled | step test (ps) | ngspice runs | CPU (s) | runs a written point |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | written | 1 | 2 | 2 | 2 | 0.011 | 751 | 50.3 | 2.20 |
| sky130_fd_sc_hd__buf_1 | written | 1 | 2 | 2 | 2 | 0.012 | 282 | 53.3 | 1.97 |
| sky130_fd_sc_hd__nand2_1 | written | 2 | 4 | 4 | 4 | 0.010 | 1287 | 121.2 | 2.18 |
| sky130_fd_sc_hd__nor2_1 | written | 2 | 4 | 4 | 4 | 0.010 | 1134 | 100.6 | 2.13 |
| sky130_fd_sc_hd__a2bb2o_2 | written | 4 | 8 | 24 | 15 | 0.017 | 2391 | 856.0 | 4.49 |

The second table gives each cell's worst unseen-point error for each table kind, in ps and in % of ngspice, over twelve validation points a table. The bound is 5 % or 2 ps, whichever is larger. A dash marks a kind whose tables all failed before validation.

| cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.13, 0.33 | -1.31, -1.31 | 17.34, 1.92 | 0.56, 3.88 |
| sky130_fd_sc_hd__buf_1 | -2.21, -1.15 | -5.34, -1.66 | 0.19, 0.12 | 0.70, 0.97 |
| sky130_fd_sc_hd__nand2_1 | 0.11, 0.24 | -1.29, -0.41 | 17.23, 1.91 | 0.71, 1.44 |
| sky130_fd_sc_hd__nor2_1 | 0.34, 0.47 | -2.92, -1.50 | 13.93, 1.45 | 0.54, 3.78 |
| sky130_fd_sc_hd__a2bb2o_2 | -4.59, -1.06 | -7.29, -1.52 | 0.72, 0.59 | 4.09, 1.11 |

The cells left out, with the failures that left them out, are these.

- none

## 2 Maximum capacitance

The table gives each output's max_capacitance and the greatest slew that the written tables hold there at the first slew, which must lie within 2 % under default_max_transition.

| cell | pin | max_capacitance (fF) | slew there (ps) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | 141.587 | 1500.0 |
| sky130_fd_sc_hd__buf_1 | X | 112.297 | 1499.3 |
| sky130_fd_sc_hd__nand2_1 | Y | 140.375 | 1499.6 |
| sky130_fd_sc_hd__nor2_1 | Y | 70.158 | 1498.5 |
| sky130_fd_sc_hd__a2bb2o_2 | X | 282.904 | 1499.0 |

## 3 Runs

The table gives ngspice runs by stage, summed over the cells.

| stage | simulated | cached | failed | mean run time (s) | deck loads | load time (s) |
|---|---|---|---|---|---|---|
| maximum capacitance | 138 | 0 | 0 | 0.893 | 5 | 47.4 |
| probes | 292 | 0 | 0 | 0.649 | 1 | 9.5 |
| tables | 1100 | 0 | 0 | 0.207 | 0 | 0.0 |
| promotion | 484 | 0 | 0 | 0.250 | 0 | 0.0 |
| refinement | 3288 | 0 | 0 | 0.120 | 0 | 0.0 |
| validation | 432 | 0 | 0 | 0.140 | 0 | 0.0 |
| step test | 27 | 0 | 0 | 0.297 | 0 | 0.0 |
| pin capacitance | 84 | 0 | 0 | 0.016 | 0 | 0.0 |
| all | 5845 | 0 | 0 | 0.192 | 6 | 56.9 |

The largest resident set of a worker was 89 MB, against a budget of 2 GB.

## 4 Projection

This section projects the CPU time of the next step's cells from the runs of the 5 cells measured above, written or left out. It is a projection from these measured cells, not a measurement.

A cell's tables T number two for each input that an output's function depends on, and four more for each input that a three-state output's three_state expression depends on, for enable and disable at rise and fall. Its candidates K are those that enumerateCandidates finds on the function for each combinational arc and on the three_state expression for the three-state tables, where the count is an estimate. Its transistors N are the device lines of its subcircuit in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.

A projected cell takes T x R_t + (K - T) x R_k runs, and never fewer than T x R_t. R_t is the runs a table of the measured cells that have one candidate in every table. R_k is the runs of each further candidate of the other measured cells, their runs less T x R_t summed over the cells and divided by their summed K - T. A run takes t(N) = a + b N seconds, the least-squares line through the measured cells' mean run times against their transistor counts. Each projected cell and each of the 2 workers loads a deck once, at the measured mean load time. The CPU minutes are the runs times t(N) and the loads' seconds, summed and divided by 60, and the minutes on two cores are half of them.

The measured cells give the model these points.

| cell | tables T | candidates K | transistors N | runs | mean run time (s) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 2 | 2 | 2 | 751 | 0.0531 |
| sky130_fd_sc_hd__buf_1 | 2 | 2 | 4 | 282 | 0.1593 |
| sky130_fd_sc_hd__nand2_1 | 4 | 4 | 4 | 1287 | 0.0869 |
| sky130_fd_sc_hd__nor2_1 | 4 | 4 | 4 | 1134 | 0.0798 |
| sky130_fd_sc_hd__a2bb2o_2 | 8 | 24 | 14 | 2391 | 0.3503 |

The table gives the model's figures, fitted to these points.

| figure | value |
|---|---|
| runs a table, R_t | 287.8 |
| runs a further candidate, R_k | 5.5 |
| run time with no transistor, a (s) | 0.0089 |
| run time a transistor, b (s) | 0.02445 |
| deck load time (s) | 9.5 |

The table gives each projected cell's figures. The deck loads row holds 12 loads, and the total row the whole projection.

| cell | tables T | candidates K | transistors N | runs | CPU minutes |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 2 | 2 | 2 | 576 | 0.6 |
| sky130_fd_sc_hd__buf_1 | 2 | 2 | 4 | 576 | 1.0 |
| sky130_fd_sc_hd__nand2_1 | 4 | 4 | 4 | 1151 | 2.0 |
| sky130_fd_sc_hd__nor2_1 | 4 | 4 | 4 | 1151 | 2.0 |
| sky130_fd_sc_hd__a2bb2o_2 | 8 | 24 | 14 | 2391 | 14.0 |
| sky130_fd_sc_hd__mux4_1 | 12 | 128 | 26 | 4094 | 44.0 |
| sky130_fd_sc_hd__fa_1 | 12 | 36 | 28 | 3586 | 41.5 |
| sky130_fd_sc_hd__o311ai_4 | 10 | 34 | 40 | 3011 | 49.5 |
| sky130_fd_sc_hd__xnor3_1 | 6 | 24 | 22 | 1826 | 16.6 |
| sky130_fd_sc_hd__ebufn_8 | 6 | 8 | 38 | 1738 | 27.2 |
| deck loads | | | | | 1.9 |
| total | 66 | 266 | | 20101 | 200.3 |

On two cores the projection takes 100.2 minutes, over the CI budget of 60 minutes on two cores. Its 200.3 CPU minutes are over the cell library's share of that budget, the 25 CPU minutes that architecture section 7 gives it.

## 5 Sign-off

`signoff run signoff/cells.toml` judged this library in the same run.
Its figures line and its last line follow.

    figures: kit_median_error_tt_025C_1v80_extracted_pct=6.505
    SIGNOFF PASS cells: 5 passed; not applicable: lock, spec, goals, faults
