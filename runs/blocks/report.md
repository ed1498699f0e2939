# Gray-box characterisation

Written by `degray block --characterise` in run ci-22a with 2 workers. Corner tt_025C_1v80 from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, 1.8 V, 25 C.

## 1 Blocks

Each block is one gray box of its worst port-to-port arcs. A block is written when its searches and checks pass, and an arc whose table missed is then left out of it while its other arcs are written. Its survivors are the candidates kept after the probes, and its fully tabled candidates those that got a full table. Its written points are the entries and validation points of its written tables, and its runs there count every run of the block, those that the cache served and those of the arcs left out included.

The table gives each block's result, arcs, tables, candidates, ngspice runs and CPU time, and its runs a written point, with a dash for a block left out.

| block | result | arcs | tables | candidates | pulsing kept | pulsing dropped | survivors | fully tabled | ngspice runs | CPU (s) | CPU a run (s) | runs a written point |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pair_block | written | 6 | 12 | 16 | 0 | 0 | 16 | 15 | 2074 | 1427.1 | 0.677 | 2.29 |

No block was left out whole.

## 2 Stages

The table gives each block's ngspice runs by stage, with the pool's totals in the last row.

| block | stage | simulated | cached | failed | mean run time (s) |
|---|---|---|---|---|---|
| pair_block | output capacitance | 4 | 0 | 0 | 0.083 |
| pair_block | maximum capacitance | 135 | 0 | 0 | 0.715 |
| pair_block | pulses | 0 | 0 | 0 | 0.000 |
| pair_block | probes | 66 | 0 | 0 | 1.209 |
| pair_block | tables | 660 | 0 | 0 | 0.693 |
| pair_block | promotion | 12 | 0 | 0 | 0.696 |
| pair_block | refinement | 943 | 0 | 0 | 0.684 |
| pair_block | validation | 192 | 0 | 0 | 0.440 |
| pair_block | step test | 30 | 0 | 0 | 1.007 |
| pair_block | pin capacitance | 32 | 0 | 0 | 0.051 |
| all | | 2074 | 0 | 0 | 0.677 |

The largest resident set of a worker was 126 MB, against a budget of 2 GB.

The table gives the mean CPU of a run that each block simulated at its tables' fastest corners, the first slew and load, and slowest corners, the last slew and load, the step test's halved runs left out. A dash marks a corner where the cache served every run.

| block | runs at the fastest corners | mean CPU (s) | runs at the slowest corners | mean CPU (s) |
|---|---|---|---|---|
| pair_block | 20 | 0.695 | 16 | 0.472 |

## 3 Maximum capacitance

A block's output is searched once for each state of its driving cell, that cell's pin values after the edge, on the candidate of that state with the shortest delay at the first slew and load. The table gives each search with the candidates sharing its state and the external load found.

| block | output | driver state | candidates sharing it | candidate picked | its delay (ps) | max capacitance (fF) |
|---|---|---|---|---|---|---|
| pair_block | X | u1 rise A1_N=0 A2_N=0 B1=0 B2=1 | 2 | B fall to X rise with A=0 C=0 OE_B=0 X_fb=0 | 211.44 | 283.541 |
| pair_block | X | u1 fall A1_N=1 A2_N=0 B1=0 B2=1 | 2 | C fall to X fall with A=1 B=0 OE_B=0 X_fb=0 | 234.57 | 702.541 |
| pair_block | X | u1 fall A1_N=0 A2_N=1 B1=0 B2=1 | 2 | C fall to X fall with A=0 B=1 OE_B=0 X_fb=0 | 234.57 | 702.540 |
| pair_block | X | u1 rise A1_N=0 A2_N=1 B1=1 B2=1 | 1 | C rise to X rise with A=0 B=1 OE_B=0 X_fb=0 | 117.99 | 282.907 |
| pair_block | X | u1 rise A1_N=1 A2_N=0 B1=1 B2=1 | 1 | C rise to X rise with A=1 B=0 OE_B=0 X_fb=0 | 117.99 | 282.907 |
| pair_block | X | u1 rise A1_N=1 A2_N=1 B1=1 B2=1 | 1 | C rise to X rise with A=1 B=1 OE_B=0 X_fb=0 | 117.93 | 282.903 |
| pair_block | X | u1 fall A1_N=1 A2_N=1 B1=0 B2=1 | 1 | C fall to X fall with A=1 B=1 OE_B=0 X_fb=0 | 233.77 | 702.584 |
| pair_block | Z | u2 rise A=1 TE_B=0 | 2 | OE_B fall to Z rise (three_state_enable) with A=0 B=0 C=0 X_fb=1 | 42.22 | 547.353 |
| pair_block | Z | u2 fall A=0 TE_B=0 | 2 | X_fb fall to Z fall with A=0 B=0 C=0 OE_B=0 | 116.08 | 1658.000 |

An output's max_capacitance is the least of its searches, and a three-state output's also holds its own capacitance. The table gives each output's max_capacitance as written, its output capacitance, and the greatest slew that the written tables hold there at the first slew.

| block | pin | max_capacitance (fF) | output capacitance (fF) | slew there (ps) |
|---|---|---|---|---|
| pair_block | X | 282.903 | - | 1499.0 |
| pair_block | Z | 562.455 | 15.102 | 1499.9 |

A pulsing candidate leaves its rail and comes back to it, and its table is that of its return edge. It is sampled at the first load at both ends of the slew axis, and dropped with its peak when it stays short of the slew threshold of its return edge at both. A kept one is sampled at every slew of the base grid for the greatest load at which it still reaches that threshold, which ends its table's load axis when it lies under max_capacitance.

No block has a pulsing candidate.

## 4 Step test

The step test halves the largest step of every tabled candidate at each table's fastest corner (first slew and load) and slowest corner (last slew and load). A move of delay or slew fails above 0.1 ps or 0.1 % of the figure, whichever is larger. The table gives each table's worst move at both corners, delay and slew in ps, with the larger share of its limit.

| block | table | fastest: delay (ps) | slew (ps) | share of limit | slowest: delay (ps) | slew (ps) | share of limit |
|---|---|---|---|---|---|---|---|
| pair_block | combinational A to X rise | 0.0096 | 0.0130 | 0.13 | 0.0376 | 0.0188 | 0.02 |
| pair_block | combinational A to X fall | 0.0044 | 0.0067 | 0.07 | 0.0518 | 0.0303 | 0.06 |
| pair_block | combinational B to X rise | 0.0020 | 0.0056 | 0.06 | 0.0857 | 0.0188 | 0.05 |
| pair_block | combinational B to X fall | 0.0216 | 0.0033 | 0.09 | 0.0647 | 0.0281 | 0.07 |
| pair_block | combinational C to X rise | 0.0005 | 0.0029 | 0.03 | 0.0938 | 0.0139 | 0.07 |
| pair_block | combinational C to X fall | 0.0098 | 0.0033 | 0.04 | 0.0459 | 0.0690 | 0.11 |
| pair_block | three_state_enable OE_B to Z rise | 0.0010 | 0.0040 | 0.04 | 0.0051 | 0.0367 | 0.02 |
| pair_block | three_state_enable OE_B to Z fall | 0.0038 | 0.0055 | 0.06 | 0.0719 | 0.0761 | 0.15 |
| pair_block | three_state_disable OE_B to Z rise | 0.0035 | 0.0000 | 0.04 | 0.0118 | 0.0000 | 0.01 |
| pair_block | three_state_disable OE_B to Z fall | 0.0102 | 0.0000 | 0.10 | 0.0182 | 0.0000 | 0.06 |
| pair_block | combinational X_fb to Z rise | 0.0068 | 0.0021 | 0.07 | 0.0349 | 0.0114 | 0.03 |
| pair_block | combinational X_fb to Z fall | 0.0079 | 0.0020 | 0.07 | 0.0467 | 0.0461 | 0.09 |

## 5 Unseen points

The bound of an unseen-point error is 5 % or 2 ps, whichever is larger. The table gives each block's worst error for each class of its arcs over the written tables, delay and slew in ps and in % of ngspice, with the table that holds it. A dash marks a disable's slew, which has no figure, and a class none of whose written tables was validated.

| block | class | delay (ps, %) | delay table | slew (ps, %) | slew table |
|---|---|---|---|---|---|
| pair_block | combinational rise | -2.38, -1.28 | X_fb to Z | 0.71, 0.59 | C to X |
| pair_block | combinational fall | -6.25, -1.77 | X_fb to Z | 2.11, 2.01 | X_fb to Z |
| pair_block | three_state_enable rise | -0.51, -0.63 | OE_B to Z | 14.48, 1.73 | OE_B to Z |
| pair_block | three_state_enable fall | -5.40, -1.49 | OE_B to Z | 1.04, 0.96 | OE_B to Z |
| pair_block | three_state_disable rise | -2.50, -1.56 | OE_B to Z | - | - |
| pair_block | three_state_disable fall | -0.78, -1.52 | OE_B to Z | - | - |

## 6 Arcs left out

No arc was left out of a block.

## 7 Sign-off

`signoff run signoff/blocks.toml` judged this gray box in the same run.
Its last line follows.

    SIGNOFF OPEN blocks (not signed off): 3 passed; open: arcs; not applicable: lock, reference, spec, rebuilt, goals
