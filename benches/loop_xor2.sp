* loop_xor2: cpl_xor2_1 driven by cpl_s2d_1 on each input pair, post-layout; xdut is measured.
* X/X_N each load the A/A_N pair of two copies of the candidate (their B = 0, B_N = 1, so that each
* A rail passes to a pass node) plus the reference load, 5 fF; the copies' outputs are open.
* bupal/evaluate.py writes the sources of in_a and in_b from its schedule.
Vdd_dut vdd_dut 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vlb lb 0 0
Vlbn lbn 0 {vdd}

* drivers
Xd_a in_a a an vdd_drv 0 cpl_s2d_1
Xd_b in_b b bn vdd_drv 0 cpl_s2d_1

Xdut a an b bn x xn vdd_dut 0 cpl_xor2_1

* loads
Xl1 x xn lb lbn lx1 lxn1 vdd_load 0 cpl_xor2_1
Xl2 x xn lb lbn lx2 lxn2 vdd_load 0 cpl_xor2_1
Cx x 0 5f
Cxn xn 0 5f
