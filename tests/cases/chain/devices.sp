* device figures per um of width for the hand estimate of tests/test_chain.py, at the corner of
* the header before it: effective drive current (I_H + I_L) / 2 with I_H at Vgs = VDD, Vds = VDD / 2
* and I_L at Vgs = VDD / 2, Vds = VDD; gate and drain charge over a full swing, per volt
Vdd vdd 0 {vdd}
Vh vh 0 {vdd / 2}
Xnh vh vdd 0 0 sg13_lv_nmos w=1u l=0.13u
Xnl vdd vh 0 0 sg13_lv_nmos w=1u l=0.13u
Xph vh 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpl 0 vh vdd vdd sg13_lv_pmos w=1u l=0.13u
* gate: source and drain at the rail the gate starts from; drain: device off
Xng 0 gn 0 0 sg13_lv_nmos w=1u l=0.13u
Vgn gn 0 pwl(0 0 1n {vdd})
Xpg vdd gp vdd vdd sg13_lv_pmos w=1u l=0.13u
Vgp gp 0 pwl(0 {vdd} 1n 0)
Xnd dn 0 0 0 sg13_lv_nmos w=1u l=0.13u
Vdn dn 0 pwl(0 0 1n {vdd})
Xpd dp vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
Vdp dp 0 pwl(0 {vdd} 1n 0)
.control
set num_threads=1
op
let i_n = (@n.xnh.nsg13_lv_nmos[ids] + @n.xnl.nsg13_lv_nmos[ids]) / 2
let i_p = (abs(@n.xph.nsg13_lv_pmos[ids]) + abs(@n.xpl.nsg13_lv_pmos[ids])) / 2
echo "i_n_a_per_um = $&i_n"
echo "i_p_a_per_um = $&i_p"
tran 1p 1n
meas tran q_gn integ i(Vgn) from=0 to=1n
meas tran q_gp integ i(Vgp) from=0 to=1n
meas tran q_dn integ i(Vdn) from=0 to=1n
meas tran q_dp integ i(Vdp) from=0 to=1n
let vdd0 = v(vdd)[0]
let c_gn = abs(q_gn) / vdd0
let c_gp = abs(q_gp) / vdd0
let c_dn = abs(q_dn) / vdd0
let c_dp = abs(q_dp) / vdd0
echo "c_gate_n_f_per_um = $&c_gn"
echo "c_gate_p_f_per_um = $&c_gp"
echo "c_drain_n_f_per_um = $&c_dn"
echo "c_drain_p_f_per_um = $&c_dp"
.endc
.end
