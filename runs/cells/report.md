# Cell library characterisation

Written by `degray cells` in run cells-12 with 8 workers. Corner tt_025C_1v80 from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, 1.8 V, 25 C.

## 1 Cells

The first table gives each cell's arcs, candidates and result, its ngspice runs and CPU time, and its runs a written table point. A cell's points are the entries and validation points of its tables, and its runs there count those that the cache served too. A cell left out shows a dash there, since the library holds none of its points.

| cell | result | arcs | tables | candidates | tabled | step test (ps) | ngspice runs | CPU (s) | runs a written point |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | written | 1 | 2 | 2 | 2 | 0.011 | 751 | 54.6 | 2.20 |
| sky130_fd_sc_hd__buf_1 | written | 1 | 2 | 2 | 2 | 0.012 | 282 | 67.1 | 1.97 |
| sky130_fd_sc_hd__nand2_1 | written | 2 | 4 | 4 | 4 | 0.010 | 1287 | 143.1 | 2.18 |
| sky130_fd_sc_hd__nor2_1 | written | 2 | 4 | 4 | 4 | 0.010 | 1134 | 116.4 | 2.13 |
| sky130_fd_sc_hd__ebufn_8 | written | 3 | 6 | 6 | 6 | 0.016 | 1024 | 762.7 | 1.95 |
| sky130_fd_sc_hd__a2bb2o_2 | written | 4 | 8 | 24 | 15 | 0.017 | 2391 | 792.7 | 4.49 |
| sky130_fd_sc_hd__mux4_1 | written | 6 | 12 | 128 | 70 | 0.018 | 13198 | 5271.9 | 15.75 |
| sky130_fd_sc_hd__fa_1 | written | 6 | 12 | 36 | 22 | 0.016 | 3237 | 2153.1 | 4.04 |
| sky130_fd_sc_hd__o311ai_4 | written | 5 | 10 | 34 | 22 | 0.013 | 7216 | 2933.8 | 7.70 |
| sky130_fd_sc_hd__xnor3_1 | written | 3 | 6 | 24 | 11 | 0.021 | 2293 | 971.2 | 5.30 |

The second table gives each cell's worst unseen-point error for each table kind, in ps and in % of ngspice, over twelve validation points a table. The bound is 5 % or 2 ps, whichever is larger. A dash marks a kind whose tables all failed before validation.

| cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.13, 0.33 | -1.31, -1.31 | 17.34, 1.92 | 0.56, 3.88 |
| sky130_fd_sc_hd__buf_1 | -2.21, -1.15 | -5.34, -1.66 | 0.19, 0.12 | 0.70, 0.97 |
| sky130_fd_sc_hd__nand2_1 | 0.11, 0.24 | -1.29, -0.41 | 17.23, 1.91 | 0.71, 1.44 |
| sky130_fd_sc_hd__nor2_1 | 0.34, 0.47 | -2.92, -1.50 | 13.93, 1.45 | 0.54, 3.78 |
| sky130_fd_sc_hd__ebufn_8 | -2.53, -1.58 | -6.26, -1.77 | 13.84, 1.66 | 2.09, 1.99 |
| sky130_fd_sc_hd__a2bb2o_2 | -4.59, -1.06 | -7.29, -1.52 | 0.72, 0.59 | 4.09, 1.11 |
| sky130_fd_sc_hd__mux4_1 | -6.77, -1.14 | -4.13, -1.11 | 1.56, 0.43 | -1.13, -0.79 |
| sky130_fd_sc_hd__fa_1 | -4.36, -0.90 | -13.33, -1.20 | 0.66, 0.81 | -2.21, -1.61 |
| sky130_fd_sc_hd__o311ai_4 | -8.67, -1.42 | -11.62, -2.34 | 13.98, 1.48 | 1.81, 2.16 |
| sky130_fd_sc_hd__xnor3_1 | -11.96, -0.93 | -15.36, -1.53 | 0.80, 0.50 | -1.19, -1.08 |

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
| sky130_fd_sc_hd__ebufn_8 | Z | 562.238 | 1499.3 |
| sky130_fd_sc_hd__a2bb2o_2 | X | 282.904 | 1499.0 |
| sky130_fd_sc_hd__mux4_1 | X | 141.205 | 1500.0 |
| sky130_fd_sc_hd__fa_1 | COUT | 141.212 | 1499.8 |
| sky130_fd_sc_hd__fa_1 | SUM | 141.043 | 1499.8 |
| sky130_fd_sc_hd__o311ai_4 | Y | 172.828 | 1499.5 |
| sky130_fd_sc_hd__xnor3_1 | X | 141.329 | 1500.0 |

## 3 Runs

The table gives ngspice runs by stage, summed over the cells.

| stage | simulated | cached | failed | mean run time (s) | deck loads | load time (s) |
|---|---|---|---|---|---|---|
| output capacitance | 4 | 0 | 0 | 0.069 | 1 | 16.4 |
| maximum capacitance | 310 | 0 | 4 | 3.460 | 10 | 154.1 |
| probes | 1689 | 0 | 5 | 1.170 | 3 | 26.2 |
| tables | 5832 | 0 | 3 | 0.401 | 0 | 0.0 |
| promotion | 6171 | 0 | 1 | 0.353 | 1 | 6.6 |
| refinement | 14808 | 0 | 2 | 0.309 | 3 | 24.6 |
| validation | 3154 | 0 | 5 | 0.237 | 0 | 0.0 |
| step test | 161 | 0 | 3 | 0.774 | 0 | 0.0 |
| pin capacitance | 684 | 0 | 0 | 0.031 | 0 | 0.0 |
| all | 32813 | 0 | 23 | 0.397 | 18 | 227.8 |

The largest resident set of a worker was 117 MB, against a budget of 2 GB.

## 5 Sign-off

`signoff run signoff/cells.toml` judged this library in the same run.
Its figures line and its last line follow.

    figures: kit_median_error_tt_025C_1v80_extracted_pct=8.0558
    SIGNOFF OPEN cells (not signed off): 5 passed; open: arcs; not applicable: lock, spec, goals
