* shorted_sources
* ---------------------------------------------------------------------------
* shorted_sources.sp two ideal sources of different volts on one node
* ---------------------------------------------------------------------------

* No operating point exists, so every run must fail with ngspice's error.

v_one a 0 1.8
v_two a 0 0.9
r1 a 0 1k

.end
