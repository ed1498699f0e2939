# Cell library characterisation

Written by `degray cells` in run cells-22a with 2 workers. Corner tt_025C_1v80 from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, 1.8 V, 25 C.

## 1 Cells

The first table gives each cell's arcs, candidates and result, its ngspice runs and CPU time, and its runs a written table point. A cell's points are the entries and validation points of its tables, and its runs there count those that the cache served too. A cell left out shows a dash there, since the library holds none of its points.

| cell | result | arcs | tables | candidates | tabled | ngspice runs | CPU (s) | CPU a run (s) | runs a written point |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | written | 1 | 2 | 2 | 2 | 753 | 34.7 | 0.031 | 2.21 |
| sky130_fd_sc_hd__buf_1 | written | 1 | 2 | 2 | 2 | 284 | 19.9 | 0.047 | 1.99 |
| sky130_fd_sc_hd__nand2_1 | written | 2 | 4 | 4 | 4 | 1290 | 50.7 | 0.032 | 2.18 |
| sky130_fd_sc_hd__nor2_1 | written | 2 | 4 | 4 | 4 | 1138 | 52.0 | 0.038 | 2.14 |
| sky130_fd_sc_hd__ebufn_8 | written | 3 | 6 | 6 | 6 | 1030 | 449.0 | 0.425 | 1.96 |
| sky130_fd_sc_hd__a2bb2o_2 | written | 4 | 8 | 24 | 14 | 2379 | 395.1 | 0.163 | 4.47 |
| sky130_fd_sc_hd__mux4_1 | written | 6 | 12 | 128 | 72 | 14122 | 3779.4 | 0.267 | 16.85 |
| sky130_fd_sc_hd__fa_1 | written | 6 | 12 | 36 | 22 | 3209 | 1057.3 | 0.326 | 4.00 |
| sky130_fd_sc_hd__o311ai_4 | written | 5 | 10 | 34 | 22 | 8259 | 1872.9 | 0.225 | 8.81 |
| sky130_fd_sc_hd__xnor3_1 | written | 3 | 6 | 24 | 11 | 2315 | 505.6 | 0.212 | 5.35 |

The step test halves the largest step of every tabled candidate at each table's fastest corner (first slew and load) and slowest corner (last slew and load). A move of delay or slew fails above 0.1 ps or 0.1 % of the figure, whichever is larger. The table gives each cell's worst move at each corner, in ps, with the larger share of its limit. A dash marks a corner that no table reached.

| cell | fastest: delay (ps) | slew (ps) | share of limit | slowest: delay (ps) | slew (ps) | share of limit |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.0048 | 0.0017 | 0.05 | 0.0197 | 0.1027 | 0.13 |
| sky130_fd_sc_hd__buf_1 | 0.0038 | 0.0014 | 0.04 | 0.0464 | 0.0509 | 0.08 |
| sky130_fd_sc_hd__nand2_1 | 0.0085 | 0.0021 | 0.09 | 0.0084 | 0.0612 | 0.06 |
| sky130_fd_sc_hd__nor2_1 | 0.0017 | 0.0031 | 0.03 | 0.0049 | 0.0400 | 0.07 |
| sky130_fd_sc_hd__ebufn_8 | 0.0110 | 0.0000 | 0.11 | 0.0706 | 0.0734 | 0.14 |
| sky130_fd_sc_hd__a2bb2o_2 | 0.0146 | 0.0016 | 0.06 | 0.0459 | 0.0691 | 0.11 |
| sky130_fd_sc_hd__mux4_1 | 0.0266 | 0.0256 | 0.26 | 0.0748 | 0.0856 | 0.13 |
| sky130_fd_sc_hd__fa_1 | 0.0107 | 0.0048 | 0.09 | 0.0016 | 0.0900 | 0.14 |
| sky130_fd_sc_hd__o311ai_4 | 0.0121 | 0.0235 | 0.16 | 0.0155 | 0.1203 | 0.19 |
| sky130_fd_sc_hd__xnor3_1 | 0.0274 | 0.0207 | 0.21 | 0.1139 | 0.0568 | 0.14 |

The second table gives each cell's worst unseen-point error for each table kind, in ps and in % of ngspice, over twelve validation points a table. The bound is 5 % or 2 ps, whichever is larger. A dash marks a kind whose tables all failed before validation.

| cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.13, 0.33 | -1.31, -1.31 | 17.34, 1.92 | 0.56, 3.88 |
| sky130_fd_sc_hd__buf_1 | -2.21, -1.15 | -5.34, -1.66 | 0.20, 0.12 | 0.71, 0.99 |
| sky130_fd_sc_hd__nand2_1 | 0.11, 0.25 | -3.19, -0.41 | 17.23, 1.91 | 0.71, 1.44 |
| sky130_fd_sc_hd__nor2_1 | 0.31, 0.43 | -2.93, -1.51 | 13.92, 1.45 | 0.53, 3.75 |
| sky130_fd_sc_hd__ebufn_8 | -2.50, -1.56 | -6.25, -1.77 | 14.48, 1.73 | 2.10, 2.01 |
| sky130_fd_sc_hd__a2bb2o_2 | -4.56, -1.05 | -7.28, -1.52 | 0.71, 0.59 | 4.10, 1.12 |
| sky130_fd_sc_hd__mux4_1 | -6.80, -1.15 | -4.17, -1.12 | 1.55, 0.42 | -1.13, -0.80 |
| sky130_fd_sc_hd__fa_1 | -4.36, -0.90 | -13.33, -1.20 | 0.65, 0.80 | -2.21, -1.61 |
| sky130_fd_sc_hd__o311ai_4 | -8.66, -1.42 | -11.62, -2.34 | 13.98, 1.48 | 1.81, 2.16 |
| sky130_fd_sc_hd__xnor3_1 | -11.96, -0.93 | -15.37, -1.53 | 0.77, 0.48 | -1.19, -1.08 |

The cells left out, with the failures that left them out, are these.

- none

## 2 Maximum capacitance

The table gives each output's max_capacitance and the greatest slew that the written tables hold there at the first slew, which must lie within 2 % under default_max_transition.

| cell | pin | max_capacitance (fF) | slew there (ps) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | 141.587 | 1500.0 |
| sky130_fd_sc_hd__buf_1 | X | 112.297 | 1499.3 |
| sky130_fd_sc_hd__nand2_1 | Y | 140.375 | 1499.6 |
| sky130_fd_sc_hd__nor2_1 | Y | 70.157 | 1498.5 |
| sky130_fd_sc_hd__ebufn_8 | Z | 562.235 | 1499.3 |
| sky130_fd_sc_hd__a2bb2o_2 | X | 282.891 | 1498.9 |
| sky130_fd_sc_hd__mux4_1 | X | 141.203 | 1500.0 |
| sky130_fd_sc_hd__fa_1 | COUT | 141.224 | 1500.0 |
| sky130_fd_sc_hd__fa_1 | SUM | 141.042 | 1499.8 |
| sky130_fd_sc_hd__o311ai_4 | Y | 172.828 | 1499.5 |
| sky130_fd_sc_hd__xnor3_1 | X | 141.327 | 1500.0 |

## 3 Runs

The table gives ngspice runs by stage, summed over the cells.

| stage | simulated | cached | failed | mean run time (s) | deck loads | load time (s) |
|---|---|---|---|---|---|---|
| output capacitance | 4 | 0 | 0 | 0.061 | 1 | 11.2 |
| maximum capacitance | 311 | 0 | 5 | 0.359 | 9 | 85.7 |
| probes | 2072 | 1 | 6 | 0.297 | 1 | 7.1 |
| tables | 5994 | 0 | 4 | 0.235 | 0 | 0.0 |
| promotion | 6326 | 0 | 2 | 0.246 | 0 | 0.0 |
| refinement | 15848 | 0 | 1 | 0.231 | 0 | 0.0 |
| validation | 3222 | 0 | 5 | 0.185 | 0 | 0.0 |
| step test | 318 | 0 | 0 | 0.449 | 0 | 0.0 |
| pin capacitance | 684 | 0 | 0 | 0.033 | 0 | 0.0 |
| all | 34779 | 1 | 23 | 0.233 | 11 | 103.9 |

The largest resident set of a worker was 426 MB, against a budget of 2 GB.

## 5 Sign-off

`signoff run signoff/cells.toml` judged this library in the same run.
Its figures line and its last line follow.

    figures: kit_median_error_tt_025C_1v80_extracted_pct=8.0234
    SIGNOFF OPEN cells (not signed off): 6 passed; open: arcs; not applicable: spec, goals
