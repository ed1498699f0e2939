# Cell library characterisation

Written by `degray cells` in run cells-6 with 2 workers. Corner tt_025C_1v80 from /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, 1.8 V, 25 C.

## 1 Cells

The first table gives each cell's arcs, candidates and result.

| cell | result | arcs | tables | candidates | tabled | step test (ps) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | left out | 1 | 2 | 2 | 2 | 0.011 |
| sky130_fd_sc_hd__buf_1 | written | 1 | 2 | 2 | 2 | 0.012 |
| sky130_fd_sc_hd__nand2_1 | written | 2 | 4 | 4 | 4 | 0.010 |
| sky130_fd_sc_hd__nor2_1 | left out | 2 | 4 | 4 | 4 | 0.010 |
| sky130_fd_sc_hd__a2bb2o_2 | written | 4 | 8 | 24 | 15 | 0.017 |

The second table gives each cell's worst unseen-point error for each table kind, in ps and in % of ngspice, over twelve validation points a table. The bound is 5 % or 2 ps, whichever is larger. A dash marks a kind whose tables all failed before validation.

| cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.13, 0.33 | - | 17.34, 1.92 | - |
| sky130_fd_sc_hd__buf_1 | -2.21, -1.15 | -5.34, -1.66 | 0.19, 0.12 | 0.70, 0.97 |
| sky130_fd_sc_hd__nand2_1 | 0.11, 0.24 | -13.55, -1.30 | 17.23, 1.91 | 15.37, 2.33 |
| sky130_fd_sc_hd__nor2_1 | 0.34, 0.47 | -2.93, -1.51 | 13.93, 1.45 | 0.47, 1.64 |
| sky130_fd_sc_hd__a2bb2o_2 | -4.59, -1.06 | -7.29, -1.52 | 0.72, 0.59 | 4.06, 1.11 |

The cells left out, with the failures that left them out, are these.

- sky130_fd_sc_hd__inv_1: A to Y fall: bilinear interpolation misses a cell centre by more than half the bound after 3 rounds, worst 1.27128 times half the bound: slew at slew 60.04 ps and load 7.131 fF, table 40.11 ps against ngspice 38.84 ps
- sky130_fd_sc_hd__nor2_1: B to Y fall: bilinear interpolation misses a cell centre by more than half the bound after 3 rounds, worst 1.1712 times half the bound: delay at slew 1270 ps and load 50.47 fF, table 525.1 ps against ngspice 540.9 ps

## 2 Maximum capacitance

The table gives each output's max_capacitance and the greatest slew that the written tables hold there at the first slew, which must lie within 2 % under default_max_transition.

| cell | pin | max_capacitance (fF) | slew there (ps) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | 141.587 | - |
| sky130_fd_sc_hd__buf_1 | X | 112.297 | 1499.3 |
| sky130_fd_sc_hd__nand2_1 | Y | 140.375 | 1499.6 |
| sky130_fd_sc_hd__nor2_1 | Y | 70.158 | - |
| sky130_fd_sc_hd__a2bb2o_2 | X | 282.904 | 1499.0 |

## 3 Runs

The table gives ngspice runs by stage, summed over the cells.

| stage | simulated | cached | failed | mean run time (s) | deck loads | load time (s) |
|---|---|---|---|---|---|---|
| maximum capacitance | 138 | 0 | 0 | 0.885 | 10 | 99.1 |
| probes | 292 | 0 | 0 | 0.750 | 0 | 0.0 |
| tables | 1100 | 0 | 0 | 0.234 | 0 | 0.0 |
| promotion | 484 | 0 | 0 | 0.280 | 0 | 0.0 |
| refinement | 4729 | 0 | 0 | 0.176 | 0 | 0.0 |
| validation | 408 | 0 | 0 | 0.131 | 0 | 0.0 |
| step test | 25 | 0 | 0 | 0.261 | 0 | 0.0 |
| pin capacitance | 84 | 0 | 0 | 0.015 | 0 | 0.0 |
| all | 7260 | 0 | 0 | 0.224 | 10 | 99.1 |

The largest resident set of a worker was 89 MB, against a budget of 2 GB.

## 4 Sign-off

`signoff run signoff/cells.toml` judged this library in the same run.
Its figures line and its last line follow.

    figures: kit_median_error_tt_025C_1v80_extracted_pct=6.9414
    SIGNOFF OPEN cells (not signed off): 4 passed; open: liberty; not applicable: lock, spec, goals, faults
