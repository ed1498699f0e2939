* cap_charge
* ---------------------------------------------------------------------------
* cap_charge.sp      an ideal source on 10 fF
* ---------------------------------------------------------------------------

* Charge over swing during the ramp is the capacitance, 10 fF, on either edge.

v_in in 0 pwl(0 0 1 0)
c_in in 0 10f

.end
