* cap_charge: an ideal source on 10 fF
* ---------------------------------------------------------------------------
* Unit-test deck of the session manager. Charge over swing during the ramp
* is the capacitance, 10 fF, for either edge.
* ---------------------------------------------------------------------------

v_in in 0 pwl(0 0 1 0)
c_in in 0 10f

.end
