# Gray-box characterisation

Written by `degray block --characterise` in run blocks-22c with 8 workers. Corner tt_025C_1v80 from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, 1.8 V, 25 C.

## 1 Blocks

Each block is one gray box of its worst port-to-port arcs. A block is written when its searches and checks pass, and an arc whose table missed is then left out of it while its other arcs are written. Its survivors are the candidates kept after the probes, and its fully tabled candidates those that got a full table. Its written points are the entries and validation points of its written tables, and its runs there count every run of the block, those that the cache served and those of the arcs left out included.

The table gives each block's result, arcs, tables, candidates, ngspice runs and CPU time, and its runs a written point, with a dash for a block left out.

| block | result | arcs | tables | candidates | pulsing kept | pulsing dropped | survivors | fully tabled | ngspice runs | CPU (s) | CPU a run (s) | runs a written point |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ci_block | written | 10 | 20 | 70 | 0 | 2 | 70 | 52 | 2284 | 15579.5 | 6.782 | 4.71 |
| pulse_block | written | 2 | 4 | 8 | 4 | 0 | 8 | 6 | 0 | 0.0 | - | 3.68 |

No block was left out whole.

## 2 Stages

The table gives each block's ngspice runs by stage, with the pool's totals in the last row.

| block | stage | simulated | cached | failed | mean run time (s) |
|---|---|---|---|---|---|
| ci_block | output capacitance | 0 | 2 | 0 | 0.000 |
| ci_block | maximum capacitance | 54 | 132 | 10 | 7.212 |
| ci_block | pulses | 0 | 8 | 0 | 0.000 |
| ci_block | probes | 78 | 240 | 36 | 8.034 |
| ci_block | tables | 699 | 1790 | 201 | 6.751 |
| ci_block | promotion | 31 | 216 | 31 | 7.658 |
| ci_block | refinement | 804 | 1385 | 181 | 6.542 |
| ci_block | validation | 570 | 408 | 138 | 6.280 |
| ci_block | step test | 48 | 56 | 0 | 14.117 |
| ci_block | pin capacitance | 0 | 30 | 0 | 0.000 |
| pulse_block | output capacitance | 0 | 0 | 0 | 0.000 |
| pulse_block | maximum capacitance | 0 | 58 | 0 | 0.000 |
| pulse_block | pulses | 0 | 141 | 0 | 0.000 |
| pulse_block | probes | 0 | 36 | 0 | 0.000 |
| pulse_block | tables | 0 | 264 | 0 | 0.000 |
| pulse_block | promotion | 0 | 24 | 0 | 0.000 |
| pulse_block | refinement | 0 | 459 | 0 | 0.000 |
| pulse_block | validation | 0 | 96 | 0 | 0.000 |
| pulse_block | step test | 0 | 12 | 0 | 0.000 |
| pulse_block | pin capacitance | 0 | 8 | 0 | 0.000 |
| all | | 2284 | 5365 | 597 | 6.782 |

The largest resident set of a worker was 250 MB, against a budget of 2 GB.

The table gives the mean CPU of a run that each block simulated at its tables' fastest corners, the first slew and load, and slowest corners, the last slew and load, the step test's halved runs left out. A dash marks a corner where the cache served every run.

| block | runs at the fastest corners | mean CPU (s) | runs at the slowest corners | mean CPU (s) |
|---|---|---|---|---|
| ci_block | 5 | 14.676 | 12 | 4.552 |
| pulse_block | 0 | - | 0 | - |

## 3 Maximum capacitance

A block's output is searched once for each state of its driving cell, that cell's pin values after the edge, on the candidate of that state with the shortest delay at the first slew and load. The table gives each search with the candidates sharing its state and the external load found.

| block | output | driver state | candidates sharing it | candidate picked | its delay (ps) | max capacitance (fF) |
|---|---|---|---|---|---|---|
| ci_block | CO | u1 rise A=1 B=0 CIN=1 | 2 | CI rise to CO rise with A=1 B=0 D=0 OE_B=0 S=0 | 120.40 | 141.225 |
| ci_block | CO | u1 rise A=1 B=1 CIN=0 | 2 | B rise to CO rise with A=1 CI=0 D=0 OE_B=0 S=0 | 126.08 | 141.212 |
| ci_block | CO | u1 fall A=0 B=0 CIN=1 | 2 | B fall to CO fall with A=0 CI=1 D=0 OE_B=0 S=0 | 371.14 | 350.229 |
| ci_block | CO | u1 fall A=0 B=1 CIN=0 | 2 | CI fall to CO fall with A=0 B=1 D=0 OE_B=0 S=0 | 339.95 | 350.510 |
| ci_block | CO | u1 rise A=0 B=1 CIN=1 | 2 | CI rise to CO rise with A=0 B=1 D=0 OE_B=0 S=0 | 119.02 | 141.228 |
| ci_block | CO | u1 fall A=1 B=0 CIN=0 | 2 | CI fall to CO fall with A=1 B=0 D=0 OE_B=0 S=0 | 306.01 | 350.182 |
| ci_block | Z | u6 rise A=1 TE_B=0 | 28 | OE_B fall to Z rise (three_state_enable) with A=0 B=0 CI=0 D=0 S=0 | 42.21 | 547.344 |
| ci_block | Z | u6 fall A=0 TE_B=0 | 28 | OE_B fall to Z fall (three_state_enable) with A=0 B=0 CI=0 D=0 S=1 | 123.63 | 1659.366 |
| pulse_block | X | u3 rise A=0 B=0 C=0 | 1 | Q fall to X rise with P=0 | 1327.41 | 141.328 |
| pulse_block | X | u3 rise A=1 B=1 C=0 | 1 | Q fall to X rise with P=1 | 939.15 | 141.338 |
| pulse_block | X | u3 fall A=0 B=1 C=0 | 1 | Q rise to X fall with P=0 | 624.13 | 351.588 |
| pulse_block | X | u3 fall A=1 B=0 C=0 | 1 | Q rise to X fall with P=1 | 1243.79 | 351.401 |

An output's max_capacitance is the least of its searches, and a three-state output's also holds its own capacitance. The table gives each output's max_capacitance as written, its output capacitance, and the greatest slew that the written tables hold there at the first slew.

| block | pin | max_capacitance (fF) | output capacitance (fF) | slew there (ps) |
|---|---|---|---|---|
| ci_block | CO | 141.212 | - | 1499.9 |
| ci_block | Z | 562.262 | 14.919 | 1499.9 |
| pulse_block | X | 141.328 | - | 1500.0 |

A pulsing candidate leaves its rail and comes back to it, and its table is that of its return edge. It is sampled at the first load at both ends of the slew axis, and dropped with its peak when it stays short of the slew threshold of its return edge at both. A kept one is sampled at every slew of the base grid for the greatest load at which it still reaches that threshold, which ends its table's load axis when it lies under max_capacitance.

The table gives each pulsing candidate with its deeper peak at the first load, as a voltage and as a share of the swing from its rail, its greatest load and whether it was kept.

| block | candidate | peak (V) | share of the swing | greatest load (fF) | kept |
|---|---|---|---|---|---|
| ci_block | S rise to Z fall (pulse) with A=0 B=0 CI=0 D=1 OE_B=0 | 0.000 | 0.000 | - | no, its peak stays short of the slew threshold of its return edge at the first load at both ends of the slew axis |
| ci_block | S fall to Z fall (pulse) with A=0 B=0 CI=0 D=1 OE_B=0 | 0.000 | 0.000 | - | no, its peak stays short of the slew threshold of its return edge at the first load at both ends of the slew axis |
| pulse_block | P rise to X rise (pulse) with Q=0 | -0.042 | 1.023 | 3.088 | yes |
| pulse_block | P fall to X rise (pulse) with Q=0 | -0.046 | 1.026 | 119.874 | yes |
| pulse_block | P rise to X fall (pulse) with Q=1 | 1.838 | 1.021 | 61.970 | yes |
| pulse_block | P fall to X fall (pulse) with Q=1 | 1.845 | 1.025 | 40.048 | yes |

## 4 Step test

The step test halves the largest step of every tabled candidate at each table's fastest corner (first slew and load) and slowest corner (last slew and load). A move of delay or slew fails above 0.1 ps or 0.1 % of the figure, whichever is larger. The table gives each table's worst move at both corners, delay and slew in ps, with the larger share of its limit.

| block | table | fastest: delay (ps) | slew (ps) | share of limit | slowest: delay (ps) | slew (ps) | share of limit |
|---|---|---|---|---|---|---|---|
| ci_block | combinational A to Z rise | 0.0228 | 0.0098 | 0.10 | 0.1524 | 0.0241 | 0.05 |
| ci_block | combinational A to Z fall | 0.0106 | 0.0035 | 0.04 | 0.1303 | 0.0546 | 0.11 |
| ci_block | combinational B to Z rise | 0.0062 | 0.0061 | 0.06 | 0.1565 | 0.0229 | 0.05 |
| ci_block | combinational B to Z fall | 0.0039 | 0.0030 | 0.03 | 0.0883 | 0.0485 | 0.10 |
| ci_block | combinational CI to Z rise | 0.0034 | 0.0060 | 0.06 | 0.1398 | 0.0196 | 0.05 |
| ci_block | combinational CI to Z fall | 0.0071 | 0.0028 | 0.03 | 0.0512 | 0.0540 | 0.11 |
| ci_block | combinational D to Z rise | 0.0042 | 0.0058 | 0.06 | 0.1137 | 0.0188 | 0.04 |
| ci_block | combinational D to Z fall | 0.0005 | 0.0026 | 0.03 | 0.1015 | 0.0423 | 0.08 |
| ci_block | combinational S to Z rise | 0.0058 | 0.0061 | 0.06 | 0.0035 | 0.0240 | 0.02 |
| ci_block | combinational S to Z fall | 0.0053 | 0.0022 | 0.02 | 0.1488 | 0.0438 | 0.12 |
| ci_block | three_state_enable OE_B to Z rise | 0.0077 | 0.0011 | 0.08 | 0.0030 | 0.0324 | 0.02 |
| ci_block | three_state_enable OE_B to Z fall | 0.0070 | 0.0037 | 0.06 | 0.0731 | 0.0693 | 0.14 |
| ci_block | three_state_disable OE_B to Z rise | 0.0039 | 0.0000 | 0.04 | 0.0118 | 0.0000 | 0.01 |
| ci_block | three_state_disable OE_B to Z fall | 0.0105 | 0.0000 | 0.10 | 0.0158 | 0.0000 | 0.05 |
| ci_block | combinational A to CO rise | 0.0060 | 0.0130 | 0.13 | 0.0781 | 0.0051 | 0.05 |
| ci_block | combinational A to CO fall | 0.0022 | 0.0108 | 0.11 | 0.0188 | 0.0258 | 0.04 |
| ci_block | combinational B to CO rise | 0.0055 | 0.0061 | 0.06 | 0.0718 | 0.0054 | 0.05 |
| ci_block | combinational B to CO fall | 0.0036 | 0.0045 | 0.04 | 0.0234 | 0.0158 | 0.02 |
| ci_block | combinational CI to CO rise | 0.0102 | 0.0068 | 0.09 | 0.0746 | 0.0078 | 0.05 |
| ci_block | combinational CI to CO fall | 0.0000 | 0.0063 | 0.06 | 0.0368 | 0.0088 | 0.02 |
| pulse_block | combinational P to X rise | 0.0034 | 0.0070 | 0.07 | 0.0064 | 0.0629 | 0.63 |
| pulse_block | combinational P to X fall | 0.0077 | 0.0061 | 0.06 | 0.0738 | 0.1370 | 0.52 |
| pulse_block | combinational Q to X rise | 0.0119 | 0.0139 | 0.14 | 0.0165 | 0.0182 | 0.01 |
| pulse_block | combinational Q to X fall | 0.0075 | 0.0045 | 0.05 | 0.0464 | 0.0288 | 0.05 |

## 5 Unseen points

The bound of an unseen-point error is 5 % or 2 ps, whichever is larger. The table gives each block's worst error for each class of its arcs over the written tables, delay and slew in ps and in % of ngspice, with the table that holds it. A dash marks a disable's slew, which has no figure, and a class none of whose written tables was validated.

| block | class | delay (ps, %) | delay table | slew (ps, %) | slew table |
|---|---|---|---|---|---|
| ci_block | combinational rise | -4.46, -0.92 | A to CO | 0.88, 0.56 | B to CO |
| ci_block | combinational fall | -13.32, -1.20 | CI to CO | -2.31, -1.68 | CI to CO |
| ci_block | three_state_enable rise | -0.51, -0.63 | OE_B to Z | 14.47, 1.73 | OE_B to Z |
| ci_block | three_state_enable fall | -5.40, -1.49 | OE_B to Z | 1.04, 0.97 | OE_B to Z |
| ci_block | three_state_disable rise | -2.50, -1.56 | OE_B to Z | - | - |
| ci_block | three_state_disable fall | -0.78, -1.53 | OE_B to Z | - | - |
| pulse_block | combinational rise | -7.24, -0.32 | Q to X | 0.47, 0.76 | P to X |
| pulse_block | combinational fall | 21.43, 1.30 | P to X | 1.92, 1.12 | P to X |

## 6 Arcs left out

No arc was left out of a block.

## 7 Sign-off

`signoff run signoff/blocks_main.toml` judged these gray boxes in the same run.
It printed no figures line, and its last line follows.

    SIGNOFF OPEN blocks_main (not signed off): 2 passed; open: liberty, arcs; not applicable: reference, spec, rebuilt, goals, faults
