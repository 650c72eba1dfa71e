* loop_s2d: cpl_s2d_1 between kit cells, post-layout; xdut is measured.
* A from sg13g2_inv_1; Y and Y_N each load the inputs of two sg13g2_inv_1, whose outputs are open.
* bupal/evaluate.py writes the source of in_a (the driver's input) from its schedule.
Vdd_dut vdd_dut 0 {vdd}
Vdd_kit vdd_kit 0 {vdd}

Xd_a a in_a vdd_kit 0 sg13g2_inv_1
Xdut a y yn vdd_dut 0 cpl_s2d_1
Xl1 ly1 y vdd_kit 0 sg13g2_inv_1
Xl2 ly2 y vdd_kit 0 sg13g2_inv_1
Xl3 lyn1 yn vdd_kit 0 sg13g2_inv_1
Xl4 lyn2 yn vdd_kit 0 sg13g2_inv_1
