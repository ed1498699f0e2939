* three_paths
* ---------------------------------------------------------------------------
* three_paths.sp     an odd parity of three RC paths of unequal delay
* ---------------------------------------------------------------------------

* v_in rises from 20 ps to 30 ps into three RC paths of 100 ps, 400 ps and
* 1.2 ns. Each path crosses 0.9 V ln 2 RC after the edge's middle, at 94 ps,
* 302 ps and 857 ps, and a sharp comparator follows it. The output is the
* parity of the three comparators through 10 kohm into 5 fF, so it rises,
* falls and rises again. Its last 50 % point lies 34.7 ps after the last
* comparator switches, 867 ps after the input's 50 % point. Between its moves
* the output is flat while the slower paths still charge.

v_in in 0 pwl(0 0 20p 0 30p 1.8)
r1 in d1 10k
c1 d1 0 10f
r2 in d2 40k
c2 d2 0 10f
r3 in d3 120k
c3 d3 0 10f

b_s1 s1 0 v = 0.5 * (1 + tanh(200 * (v(d1) - 0.9)))
b_s2 s2 0 v = 0.5 * (1 + tanh(200 * (v(d2) - 0.9)))
b_s3 s3 0 v = 0.5 * (1 + tanh(200 * (v(d3) - 0.9)))
b_x x 0 v = 1.8 * (v(s1) + v(s2) + v(s3)
+ - 2 * (v(s1) * v(s2) + v(s1) * v(s3) + v(s2) * v(s3))
+ + 4 * v(s1) * v(s2) * v(s3))
r_out x out 10k
c_out out 0 5f

.end
