* loop_fa: cpl_fa_1 in a three-stage carry segment of itself, post-layout; stage 2 is measured.
* Stage k's CO/CO_N drive stage k+1's CI/CI_N, so that stage 2's carry pass devices see stage 3's
* diffusion; stage 1's carry in and each stage's A and B pairs come from their own cpl_s2d_1.
* Stages 1 and 3 propagate (A = 1, B = 0); each sum rail carries the reference load, 5 fF; stage 3's
* carries are open. bupal/evaluate.py writes the sources of in_ci, in_a2 and in_b2 from its schedule.
Vdd_fa vdd_fa 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Va1 in_a1 0 {vdd}
Vb1 in_b1 0 0
Va3 in_a3 0 {vdd}
Vb3 in_b3 0 0

* drivers
Xd_ci in_ci c0 cn0 vdd_drv 0 cpl_s2d_1
Xd_a1 in_a1 a1 an1 vdd_drv 0 cpl_s2d_1
Xd_b1 in_b1 b1 bn1 vdd_drv 0 cpl_s2d_1
Xd_a2 in_a2 a2 an2 vdd_drv 0 cpl_s2d_1
Xd_b2 in_b2 b2 bn2 vdd_drv 0 cpl_s2d_1
Xd_a3 in_a3 a3 an3 vdd_drv 0 cpl_s2d_1
Xd_b3 in_b3 b3 bn3 vdd_drv 0 cpl_s2d_1

* segment
Xf1 a1 an1 b1 bn1 c0 cn0 s1 sn1 c1 cn1 vdd_fa 0 cpl_fa_1
Xf2 a2 an2 b2 bn2 c1 cn1 s2 sn2 c2 cn2 vdd_fa 0 cpl_fa_1
Xf3 a3 an3 b3 bn3 c2 cn2 s3 sn3 c3 cn3 vdd_fa 0 cpl_fa_1
Cs1 s1 0 5f
Csn1 sn1 0 5f
Cs2 s2 0 5f
Csn2 sn2 0 5f
Cs3 s3 0 5f
Csn3 sn3 0 5f
