* behavioural stand-ins for the cells of benches/chain.sp, ports as the real ones: each output follows
* its input through an RC whose R differs by edge (delay R C ln 2 at 50%), squared by a logistic
* at VDD/2; the global parameters (r_co_r ... c_fake) come from the test
.subckt fake_buf in out vdd vss rr=1k rf=1k
Bc vss n i = (v(in) - v(n)) / (v(in) > v(n) ? {rr} : {rf})
Cn n vss {c_fake}
Bo out vss v = v(vdd) / (1 + exp(-400 * (v(n) - v(vdd) / 2)))
.ends
* an inverter: the output rises when n falls, so its rise takes rf
.subckt fake_inv in out vdd vss rr=1k rf=1k
Xb in nb vdd vss fake_buf rr={rr} rf={rf}
Bo out vss v = v(vdd) - v(nb)
.ends
.subckt cpl_fa_1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
Xco CI CO VDD VSS fake_buf rr={r_co_r} rf={r_co_f}
Xcon CI_N CO_N VDD VSS fake_buf rr={r_con_r} rf={r_con_f}
Rs S VSS 1meg
Rsn S_N VSS 1meg
.ends
.subckt cpl_s2d_1 A Y Y_N VDD VSS
Xy A Y VDD VSS fake_buf rr=1k rf=1k
Xyn A Y_N VDD VSS fake_inv rr=1k rf=1k
.ends
.subckt sg13g2_buf_1 X A VDD VSS
Xb A X VDD VSS fake_buf rr=1k rf=1k
.ends
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
Xb A1 X VDD VSS fake_buf rr={r_kit_r} rf={r_kit_f}
.ends
.subckt sg13g2_xor2_1 X A B VDD VSS
Rx X VSS 1meg
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
Rx X VSS 1meg
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
Xi A Y VDD VSS fake_inv rr={r_inv_r} rf={r_inv_f}
.ends
