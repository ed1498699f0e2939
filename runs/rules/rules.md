# Rules replayed on a run index

Written by `degray rules` in study rules-22a. Every run is served from the run index build/tt_025C_1v80/blocks/degray_blocks_main/runs.csv by its stimulus, at the largest step nearest its own, and none is simulated. Each written table is judged at the grid points of build/tt_025C_1v80/blocks/degray_blocks_main.lib against 0.1 ps or 0.1 % of its entry, whichever is larger.

| rule | what it changes |
|---|---|
| method | the method before the study: every tabled candidate at every check point and every survivor at every centre of the base grid |
| ties | of candidates within 0.1 ps or 0.1 % of the slowest at a probe, the first is taken as the slowest |
| setters | a refinement check point runs only the candidates that are slowest at a corner of its cell |
| diagonals | a survivor without a full table is weighed at the centres of the base grid's cells on its two diagonals alone |
| setters and diagonals | the setters rule and the diagonals rule together |
| ties, setters and diagonals | the three rules together |

The table gives each rule's runs by purpose, its runs a written point, the runs that the index could not serve, and the worst move of a delay and of a slew entry.

| rule | tabled of candidates | tables | promotion | refinement checks | refinement grid | validation | other | all | a written point | not in the index | delay move | slew move |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| method | 53 of 78 | 2332 | 900 | 2575 | 210 | 936 | 847 | 7800 | 4.62 | 0 | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational cell_rise | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational rise_transition |
| ties | 33 of 78 | 1452 | 1620 | 1855 | 210 | 936 | 807 | 6880 | 4.07 | 0 | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational cell_rise | -0.752 ps, 4.11 of the limit, ci_block A to CO combinational fall_transition |
| setters | 53 of 78 | 2332 | 900 | 2202 | 213 | 936 | 847 | 7430 | 4.40 | 0 | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational cell_rise | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational rise_transition |
| diagonals | 53 of 78 | 2332 | 300 | 2575 | 210 | 936 | 847 | 7200 | 4.26 | 0 | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational cell_rise | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational rise_transition |
| setters and diagonals | 53 of 78 | 2332 | 300 | 2202 | 213 | 936 | 847 | 6830 | 4.04 | 0 | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational cell_rise | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational rise_transition |
| ties, setters and diagonals | 33 of 78 | 1452 | 540 | 1722 | 213 | 936 | 807 | 5670 | 3.36 | 0 | 0.000 ps, 0.00 of the limit, ci_block A to CO combinational cell_rise | -0.752 ps, 4.11 of the limit, ci_block A to CO combinational fall_transition |

The table gives each rule's runs and written points block by block.

| rule | block | runs | written points | runs a written point |
|---|---|---|---|---|
| method | ci_block | 6587 | 1392 | 4.73 |
| method | pulse_block | 1213 | 298 | 4.07 |
| ties | ci_block | 5667 | 1392 | 4.07 |
| ties | pulse_block | 1213 | 298 | 4.07 |
| setters | ci_block | 6284 | 1392 | 4.51 |
| setters | pulse_block | 1146 | 298 | 3.85 |
| diagonals | ci_block | 6035 | 1392 | 4.34 |
| diagonals | pulse_block | 1165 | 298 | 3.91 |
| setters and diagonals | ci_block | 5732 | 1392 | 4.12 |
| setters and diagonals | pulse_block | 1098 | 298 | 3.68 |
| ties, setters and diagonals | ci_block | 4572 | 1392 | 3.28 |
| ties, setters and diagonals | pulse_block | 1098 | 298 | 3.68 |
