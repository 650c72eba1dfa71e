* loop_ha: cpl_ha_1 driven by cpl_s2d_1 on each input pair, post-layout; xdut is measured.
* S/S_N load the A/A_N pair and CO/CO_N the B/B_N pair of two copies of the candidate (their other
* pair at A = 0 or B = 0, so that each loaded rail reaches a pass node) plus the reference load, 5 fF
* a rail; the copies' outputs are open.
* bupal/evaluate.py writes the sources of in_a and in_b from its schedule.
Vdd_dut vdd_dut 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vlo lo 0 0
Vlon lon 0 {vdd}

* drivers
Xd_a in_a a an vdd_drv 0 cpl_s2d_1
Xd_b in_b b bn vdd_drv 0 cpl_s2d_1

Xdut a an b bn s sn co con vdd_dut 0 cpl_ha_1

* loads
Xl1 s sn lo lon ls1 lsn1 lc1 lcn1 vdd_load 0 cpl_ha_1
Xl2 s sn lo lon ls2 lsn2 lc2 lcn2 vdd_load 0 cpl_ha_1
Xl3 lo lon co con ls3 lsn3 lc3 lcn3 vdd_load 0 cpl_ha_1
Xl4 lo lon co con ls4 lsn4 lc4 lcn4 vdd_load 0 cpl_ha_1
Cs s 0 5f
Csn sn 0 5f
Cco co 0 5f
Ccon con 0 5f
