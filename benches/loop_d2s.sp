* loop_d2s: cpl_d2s_1 between kit cells, post-layout; xdut is measured.
* A and A_N each from its own sg13g2_inv_1, their inputs complementary ramps at the same instant;
* Y loads the inputs of two sg13g2_inv_1, whose outputs are open.
* bupal/evaluate.py writes the sources of in_a and in_an from its schedule.
Vdd_dut vdd_dut 0 {vdd}
Vdd_kit vdd_kit 0 {vdd}

Xd_a a in_a vdd_kit 0 sg13g2_inv_1
Xd_an an in_an vdd_kit 0 sg13g2_inv_1
Xdut a an y vdd_dut 0 cpl_d2s_1
Xl1 ly1 y vdd_kit 0 sg13g2_inv_1
Xl2 ly2 y vdd_kit 0 sg13g2_inv_1
