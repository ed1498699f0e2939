* pull_release
* ---------------------------------------------------------------------------
* pull_release.sp    a driven node released into a 10 kohm pull
* ---------------------------------------------------------------------------

* A switch holds out at v_rail through r_drive until te passes 0.9 V, its
* 50 % point, and then opens. The pull of 10 kohm then moves 10 fF toward
* v_pull, an RC of 100 ps. From a driven level at the rail, out has moved 10 %
* of the swing ln(10/9) RC after the release, 10.54 ps. With r_drive at
* 2.5 kohm the driven level lies 20 % of the swing inside the rail, and the
* move of 10 % takes ln(0.8/0.7) RC, 13.35 ps. The runs alter v_te, v_rail,
* v_pull and r_drive.

v_te te 0 pwl(0 0 1 0)
v_rail rail 0 pwl(0 0 1 0)
v_pull pull 0 pwl(0 0 1 0)
r_drive rail held 1
s_drive out held 0 te release
r_pull out pull 10k
c_out out 0 10f
.model release sw vt=-0.9 vh=0 ron=1e-3 roff=1e15

.end
