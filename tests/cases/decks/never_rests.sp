* never_rests
* ---------------------------------------------------------------------------
* never_rests.sp     an input step beside a node that never comes to rest
* ---------------------------------------------------------------------------

* v_in rises from 20 ps to 30 ps into 10 kohm and 10 fF, which settles, while
* v_osc swings 1.8 V at 1 GHz for as long as the run lasts.

v_in in 0 pwl(0 0 20p 0 30p 1.8)
r1 in out 10k
c1 out 0 10f
v_osc osc 0 sin(0.9 0.9 1g)
r_osc osc 0 1k

.end
