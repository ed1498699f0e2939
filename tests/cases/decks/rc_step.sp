* rc_step: 10 kohm into 10 fF, a time constant of 100 ps
* ---------------------------------------------------------------------------
* Unit-test deck of the session manager. The 50 % delay of the step response
* is ln 2 times RC, 69.31 ps; the input edge lasts 0.1 ps.
* ---------------------------------------------------------------------------

v_in in 0 pwl(0 0 10p 0 10.1p 1.8)
r1 in out 10k
c_out out 0 10f

.end
