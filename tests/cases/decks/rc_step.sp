* rc_step
* ---------------------------------------------------------------------------
* rc_step.sp         10 kohm into 10 fF, RC of 100 ps
* ---------------------------------------------------------------------------

* The 50 % delay of the step response is ln 2 times RC, 69.31 ps. The input
* edge lasts 0.1 ps.

v_in in 0 pwl(0 0 10p 0 10.1p 1.8)
r1 in out 10k
c_out out 0 10f

.end
