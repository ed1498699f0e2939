# Playback

Written by `degray playback` through `make playback-main`, copied by `make record-blocks`.

## 1 Points

The table compares each played-back point of `build/tt_025C_1v80/blocks/degray_blocks_main.lib` with ngspice, simulated at the total index less the pin's capacitance, against a bound of 5 % or 2 ps, whichever is larger.

| cell | pin | related_pin | timing_type | table | point | slew (ps) | total (fF) | external (fF) | table (ps) | ngspice (ps) | error (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ci_block | Z | A | combinational | cell_rise | grid | 86.603 | 31.462 | 16.543 | 2220.629 | 2220.604 | 0.025 | within |
| ci_block | Z | A | combinational | cell_rise | between | 155.337 | 49.744 | 34.826 | 2280.109 | 2280.281 | -0.172 | within |
| ci_block | Z | A | combinational | cell_fall | grid | 86.603 | 31.462 | 16.543 | 1894.758 | 1894.750 | 0.008 | within |
| ci_block | Z | A | combinational | cell_fall | between | 155.337 | 49.744 | 34.826 | 1933.590 | 1933.924 | -0.334 | within |
| ci_block | Z | A | combinational | rise_transition | grid | 86.603 | 31.462 | 16.543 | 75.559 | 75.554 | 0.005 | within |
| ci_block | Z | A | combinational | rise_transition | between | 155.337 | 49.744 | 34.826 | 124.504 | 124.325 | 0.178 | within |
| ci_block | Z | A | combinational | fall_transition | grid | 86.603 | 31.462 | 16.543 | 41.868 | 41.864 | 0.004 | within |
| ci_block | Z | A | combinational | fall_transition | between | 155.337 | 49.744 | 34.826 | 56.935 | 56.991 | -0.056 | within |
| ci_block | Z | B | combinational | cell_rise | grid | 86.603 | 31.462 | 16.543 | 2204.551 | 2204.525 | 0.026 | within |
| ci_block | Z | B | combinational | cell_rise | between | 155.337 | 49.744 | 34.826 | 2265.718 | 2265.533 | 0.185 | within |
| ci_block | Z | B | combinational | cell_fall | grid | 86.603 | 31.462 | 16.543 | 1861.745 | 1861.738 | 0.007 | within |
| ci_block | Z | B | combinational | cell_fall | between | 155.337 | 49.744 | 34.826 | 1904.313 | 1904.370 | -0.057 | within |
| ci_block | Z | B | combinational | rise_transition | grid | 86.603 | 31.462 | 16.543 | 75.560 | 75.554 | 0.006 | within |
| ci_block | Z | B | combinational | rise_transition | between | 155.337 | 49.744 | 34.826 | 124.503 | 124.325 | 0.178 | within |
| ci_block | Z | B | combinational | fall_transition | grid | 86.603 | 31.462 | 16.543 | 41.868 | 41.864 | 0.004 | within |
| ci_block | Z | B | combinational | fall_transition | between | 155.337 | 49.744 | 34.826 | 56.935 | 56.992 | -0.057 | within |
| ci_block | Z | CI | combinational | cell_rise | grid | 86.603 | 31.462 | 16.543 | 2185.605 | 2185.580 | 0.025 | within |
| ci_block | Z | CI | combinational | cell_rise | between | 155.337 | 49.744 | 34.826 | 2245.750 | 2243.967 | 1.783 | within |
| ci_block | Z | CI | combinational | cell_fall | grid | 86.603 | 31.462 | 16.543 | 1832.112 | 1832.105 | 0.007 | within |
| ci_block | Z | CI | combinational | cell_fall | between | 155.337 | 49.744 | 34.826 | 1875.774 | 1876.095 | -0.321 | within |
| ci_block | Z | CI | combinational | rise_transition | grid | 86.603 | 31.462 | 16.543 | 75.559 | 75.555 | 0.004 | within |
| ci_block | Z | CI | combinational | rise_transition | between | 155.337 | 49.744 | 34.826 | 124.503 | 124.325 | 0.178 | within |
| ci_block | Z | CI | combinational | fall_transition | grid | 86.603 | 31.462 | 16.543 | 41.868 | 41.864 | 0.004 | within |
| ci_block | Z | CI | combinational | fall_transition | between | 155.337 | 49.744 | 34.826 | 56.934 | 56.990 | -0.056 | within |
| ci_block | Z | D | combinational | cell_rise | grid | 86.603 | 31.462 | 16.543 | 1605.207 | 1605.186 | 0.021 | within |
| ci_block | Z | D | combinational | cell_rise | between | 155.337 | 49.744 | 34.826 | 1674.071 | 1675.196 | -1.126 | within |
| ci_block | Z | D | combinational | cell_fall | grid | 86.603 | 31.462 | 16.543 | 1217.824 | 1217.819 | 0.005 | within |
| ci_block | Z | D | combinational | cell_fall | between | 155.337 | 49.744 | 34.826 | 1264.798 | 1266.260 | -1.462 | within |
| ci_block | Z | D | combinational | rise_transition | grid | 86.603 | 31.462 | 16.543 | 75.558 | 75.554 | 0.004 | within |
| ci_block | Z | D | combinational | rise_transition | between | 155.337 | 49.744 | 34.826 | 124.501 | 124.325 | 0.176 | within |
| ci_block | Z | D | combinational | fall_transition | grid | 86.603 | 31.462 | 16.543 | 41.868 | 41.864 | 0.004 | within |
| ci_block | Z | D | combinational | fall_transition | between | 155.337 | 49.744 | 34.826 | 56.935 | 56.989 | -0.055 | within |
| ci_block | Z | OE_B | three_state_disable | cell_rise | grid | 224.070 | 31.462 | 16.543 | 165.316 | 165.306 | 0.010 | within |
| ci_block | Z | OE_B | three_state_disable | cell_rise | between | 401.908 | 49.744 | 34.826 | 205.837 | 211.072 | -5.235 | within |
| ci_block | Z | OE_B | three_state_disable | cell_fall | grid | 224.070 | 68.027 | 53.108 | 55.281 | 55.307 | -0.026 | within |
| ci_block | Z | OE_B | three_state_disable | cell_fall | between | 312.989 | 82.700 | 67.782 | 49.177 | 48.831 | 0.346 | within |
| ci_block | Z | OE_B | three_state_enable | cell_rise | grid | 224.070 | 49.744 | 34.826 | 199.924 | 199.921 | 0.003 | within |
| ci_block | Z | OE_B | three_state_enable | cell_rise | between | 312.989 | 58.886 | 43.967 | 249.391 | 251.029 | -1.638 | within |
| ci_block | Z | OE_B | three_state_enable | cell_fall | grid | 224.070 | 49.744 | 34.826 | 261.468 | 261.467 | 0.001 | within |
| ci_block | Z | OE_B | three_state_enable | cell_fall | between | 401.908 | 58.886 | 43.967 | 341.289 | 347.347 | -6.059 | within |
| ci_block | Z | OE_B | three_state_enable | rise_transition | grid | 224.070 | 49.744 | 34.826 | 129.464 | 129.456 | 0.008 | within |
| ci_block | Z | OE_B | three_state_enable | rise_transition | between | 312.989 | 58.886 | 43.967 | 161.652 | 160.143 | 1.508 | within |
| ci_block | Z | OE_B | three_state_enable | fall_transition | grid | 224.070 | 49.744 | 34.826 | 57.639 | 57.629 | 0.010 | within |
| ci_block | Z | OE_B | three_state_enable | fall_transition | between | 401.908 | 58.886 | 43.967 | 69.217 | 68.245 | 0.972 | within |
| ci_block | Z | S | combinational | cell_rise | grid | 86.603 | 31.462 | 16.543 | 1032.085 | 1032.083 | 0.002 | within |
| ci_block | Z | S | combinational | cell_rise | between | 155.337 | 49.744 | 34.826 | 1097.590 | 1097.246 | 0.343 | within |
| ci_block | Z | S | combinational | cell_fall | grid | 86.603 | 31.462 | 16.543 | 624.442 | 624.441 | 0.001 | within |
| ci_block | Z | S | combinational | cell_fall | between | 155.337 | 49.744 | 34.826 | 663.051 | 665.251 | -2.200 | within |
| ci_block | Z | S | combinational | rise_transition | grid | 86.603 | 31.462 | 16.543 | 75.556 | 75.554 | 0.002 | within |
| ci_block | Z | S | combinational | rise_transition | between | 155.337 | 49.744 | 34.826 | 124.500 | 124.322 | 0.179 | within |
| ci_block | Z | S | combinational | fall_transition | grid | 86.603 | 31.462 | 16.543 | 41.868 | 41.862 | 0.006 | within |
| ci_block | Z | S | combinational | fall_transition | between | 155.337 | 49.744 | 34.826 | 56.933 | 56.989 | -0.057 | within |

## 2 Output capacitance

The table compares each three-state output's written capacitance with a second simulation. A 10 kohm step through the output's pull moves the released output, and its 50 % delay is R C ln 2. The mean of the rise and fall figures is taken in every state that releases the output, and the greatest of them must lie within 25 % of the written value.

| cell | pin | written (fF) | ngspice (fF) | result |
|---|---|---|---|---|
| ci_block | Z | 14.919 | 15.568 | within |

## 3 Maximum capacitance

The table compares each output's max_transition, or default_max_transition where the pin has none, with the greatest output slew of its combinational and enable candidates at the first input slew of its tables and an external load of max_capacitance less the pin's capacitance, against the bound of section 1.

| cell | pin | slew (ps) | max_capacitance (fF) | external (fF) | max_transition (ps) | ngspice (ps) | error (ps) | result |
|---|---|---|---|---|---|---|---|---|
| ci_block | CO | 5.000 | 141.212 | 141.212 | 1500.000 | 1499.860 | 0.140 | within |
| ci_block | Z | 5.000 | 562.262 | 547.344 | 1500.000 | 1499.862 | 0.138 | within |

## 4 Runs

The points, capacitances and maximum capacitances asked for 660 runs, of which 184 ran again at the step of their measured slew. A disable's transitions are the scalar 0 and have no row. What could not be played back is listed below.

- none
