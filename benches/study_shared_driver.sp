* study_shared_driver.sp: cpl_xor2_1 B->X delay with N cells sharing one A/A_N driver,
* ideal DC source vs one sg13g2_inv_1 per rail (report "Review 2: shared driver on diffusion inputs, current through data pins", case 1).
* Run by `python -m bupal study`: corner.inc (.lib, vdd, .temp) and cells.inc (the extracted
* netlist) are written beside the deck in its run folder.

.include corner.inc
.include cells.inc
* found through the kit .spiceinit sourcepath ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice)
.include sg13g2_stdcell.spice

* 20-80% ramp of 50 ps = 0-100% in 50/0.6 ps; B and B_N switched together as a pair
.param tr100 = {50p/0.6}
.param t1 = 200p
.param t2 = 2200p

Vdd vdd 0 {vdd}
Vb  b  0 pwl(0 0 {t1} 0 {t1+tr100} {vdd} {t2} {vdd} {t2+tr100} 0)
Vbn bn 0 pwl(0 {vdd} {t1} {vdd} {t1+tr100} 0 {t2} 0 {t2+tr100} {vdd})
Vhi hi 0 {vdd}

* one cell with 5 fF on each output
.subckt cl a an b bn x xn vdd vss
X1 a an b bn x xn vdd vss cpl_xor2_1
Cx x vss 5f
Cxn xn vss 5f
.ends
* unmeasured copies: 3 and 12 cells on the same A/A_N/B/B_N
.subckt cl3 a an b bn vdd vss
X1 a an b bn x1 xn1 vdd vss cl
X2 a an b bn x2 xn2 vdd vss cl
X3 a an b bn x3 xn3 vdd vss cl
.ends
.subckt cl12 a an b bn vdd vss
X1 a an b bn vdd vss cl3
X2 a an b bn vdd vss cl3
X3 a an b bn vdd vss cl3
X4 a an b bn vdd vss cl3
.ends

* (a) ideal DC sources on A/A_N; group name: driver, A level, N
Va_id_a1 a_id_a1 0 {vdd}
Van_id_a1 an_id_a1 0 0
Va_id_a0 a_id_a0 0 0
Van_id_a0 an_id_a0 0 {vdd}
* separate ideal nets per N so each N has its own measured source current
Va_id_a1_n16 a_id_a1_n16 0 {vdd}
Van_id_a1_n16 an_id_a1_n16 0 0
Va_id_a0_n16 a_id_a0_n16 0 0
Van_id_a0_n16 an_id_a0_n16 0 {vdd}

Xid_a1_n1 a_id_a1 an_id_a1 b bn x_id_a1_n1 xn_id_a1_n1 vdd 0 cl
Xid_a1_n4 a_id_a1 an_id_a1 b bn x_id_a1_n4 xn_id_a1_n4 vdd 0 cl
Xid_a1_n4r a_id_a1 an_id_a1 b bn vdd 0 cl3
Xid_a1_n16 a_id_a1_n16 an_id_a1_n16 b bn x_id_a1_n16 xn_id_a1_n16 vdd 0 cl
Xid_a1_n16r3 a_id_a1_n16 an_id_a1_n16 b bn vdd 0 cl3
Xid_a1_n16r12 a_id_a1_n16 an_id_a1_n16 b bn vdd 0 cl12
Xid_a0_n1 a_id_a0 an_id_a0 b bn x_id_a0_n1 xn_id_a0_n1 vdd 0 cl
Xid_a0_n4 a_id_a0 an_id_a0 b bn x_id_a0_n4 xn_id_a0_n4 vdd 0 cl
Xid_a0_n4r a_id_a0 an_id_a0 b bn vdd 0 cl3
Xid_a0_n16 a_id_a0_n16 an_id_a0_n16 b bn x_id_a0_n16 xn_id_a0_n16 vdd 0 cl
Xid_a0_n16r3 a_id_a0_n16 an_id_a0_n16 b bn vdd 0 cl3
Xid_a0_n16r12 a_id_a0_n16 an_id_a0_n16 b bn vdd 0 cl12

* (b) one sg13g2_inv_1 per rail, inputs static (Y A VDD VSS)
.subckt drv1 a an vdd vss
Xa a vss vdd vss sg13g2_inv_1
Xan an vdd vdd vss sg13g2_inv_1
.ends
.subckt drv0 a an vdd vss
Xa a vdd vdd vss sg13g2_inv_1
Xan an vss vdd vss sg13g2_inv_1
.ends

Xdi_a1_n1 a_iv_a1_n1 an_iv_a1_n1 vdd 0 drv1
Xiv_a1_n1 a_iv_a1_n1 an_iv_a1_n1 b bn x_iv_a1_n1 xn_iv_a1_n1 vdd 0 cl
Xdi_a1_n4 a_iv_a1_n4 an_iv_a1_n4 vdd 0 drv1
Xiv_a1_n4 a_iv_a1_n4 an_iv_a1_n4 b bn x_iv_a1_n4 xn_iv_a1_n4 vdd 0 cl
Xiv_a1_n4r a_iv_a1_n4 an_iv_a1_n4 b bn vdd 0 cl3
Xdi_a1_n16 a_iv_a1_n16 an_iv_a1_n16 vdd 0 drv1
Xiv_a1_n16 a_iv_a1_n16 an_iv_a1_n16 b bn x_iv_a1_n16 xn_iv_a1_n16 vdd 0 cl
Xiv_a1_n16r3 a_iv_a1_n16 an_iv_a1_n16 b bn vdd 0 cl3
Xiv_a1_n16r12 a_iv_a1_n16 an_iv_a1_n16 b bn vdd 0 cl12

Xdi_a0_n1 a_iv_a0_n1 an_iv_a0_n1 vdd 0 drv0
Xiv_a0_n1 a_iv_a0_n1 an_iv_a0_n1 b bn x_iv_a0_n1 xn_iv_a0_n1 vdd 0 cl
Xdi_a0_n4 a_iv_a0_n4 an_iv_a0_n4 vdd 0 drv0
Xiv_a0_n4 a_iv_a0_n4 an_iv_a0_n4 b bn x_iv_a0_n4 xn_iv_a0_n4 vdd 0 cl
Xiv_a0_n4r a_iv_a0_n4 an_iv_a0_n4 b bn vdd 0 cl3
Xdi_a0_n16 a_iv_a0_n16 an_iv_a0_n16 vdd 0 drv0
Xiv_a0_n16 a_iv_a0_n16 an_iv_a0_n16 b bn x_iv_a0_n16 xn_iv_a0_n16 vdd 0 cl
Xiv_a0_n16r3 a_iv_a0_n16 an_iv_a0_n16 b bn vdd 0 cl3
Xiv_a0_n16r12 a_iv_a0_n16 an_iv_a0_n16 b bn vdd 0 cl12

* I-V of one sg13g2_inv_1 output for the hand estimate: input static, output forced by Vyp/Vyn
Xtp yp 0 vdd 0 sg13g2_inv_1
Vyp yp 0 {vdd/2}
Xtn yn hi vdd 0 sg13g2_inv_1
Vyn yn 0 {vdd/2}

.control
* ngspice sets its own OpenMP thread count (2 unless num_threads is set); OMP_NUM_THREADS alone does not hold it to 1
set num_threads=1
save v(b) v(vdd) i(vyn) i(vyp)
save x_id_a1_n1 x_iv_a1_n1 x_id_a1_n4 x_iv_a1_n4 x_id_a1_n16 x_iv_a1_n16 a_iv_a1_n16 an_iv_a1_n16
save i(va_id_a1_n16) i(van_id_a1_n16) x_id_a0_n1 x_iv_a0_n1 x_id_a0_n4 x_iv_a0_n4 x_id_a0_n16 x_iv_a0_n16
save a_iv_a0_n16 an_iv_a0_n16 i(va_id_a0_n16) i(van_id_a0_n16)
tran 0.5p 4.2n 0 1p
let vhalf = 0.5*v(vdd)[0]
*
* the pass nodes draw charge through A/A_N: Q per cell per edge from the ideal N = 16 sources
* t1..t1+1n covers the B rise edge; leakage over it is < 1e-3 fC
meas tran qa_a1 integ i(va_id_a1_n16) from=200p to=1200p
meas tran qan_a1 integ i(van_id_a1_n16) from=200p to=1200p
meas tran amin_a1 min v(a_iv_a1_n16) from=200p to=1200p
meas tran anmax_a1 max v(an_iv_a1_n16) from=200p to=1200p
meas tran qa_a0 integ i(va_id_a0_n16) from=200p to=1200p
meas tran qan_a0 integ i(van_id_a0_n16) from=200p to=1200p
meas tran amax_a0 max v(a_iv_a0_n16) from=200p to=1200p
meas tran anmin_a0 min v(an_iv_a0_n16) from=200p to=1200p
* B edges: rise=1 at t1, fall=1 at t2; A=1 gives X = !B, A=0 gives X = B
meas tran d_id_a1_n1_xrise trig v(b) val=$&vhalf fall=1 targ v(x_id_a1_n1) val=$&vhalf rise=1
meas tran d_id_a1_n1_xfall trig v(b) val=$&vhalf rise=1 targ v(x_id_a1_n1) val=$&vhalf fall=1
meas tran d_iv_a1_n1_xrise trig v(b) val=$&vhalf fall=1 targ v(x_iv_a1_n1) val=$&vhalf rise=1
meas tran d_iv_a1_n1_xfall trig v(b) val=$&vhalf rise=1 targ v(x_iv_a1_n1) val=$&vhalf fall=1
meas tran d_id_a1_n4_xrise trig v(b) val=$&vhalf fall=1 targ v(x_id_a1_n4) val=$&vhalf rise=1
meas tran d_id_a1_n4_xfall trig v(b) val=$&vhalf rise=1 targ v(x_id_a1_n4) val=$&vhalf fall=1
meas tran d_iv_a1_n4_xrise trig v(b) val=$&vhalf fall=1 targ v(x_iv_a1_n4) val=$&vhalf rise=1
meas tran d_iv_a1_n4_xfall trig v(b) val=$&vhalf rise=1 targ v(x_iv_a1_n4) val=$&vhalf fall=1
meas tran d_id_a1_n16_xrise trig v(b) val=$&vhalf fall=1 targ v(x_id_a1_n16) val=$&vhalf rise=1
meas tran d_id_a1_n16_xfall trig v(b) val=$&vhalf rise=1 targ v(x_id_a1_n16) val=$&vhalf fall=1
meas tran d_iv_a1_n16_xrise trig v(b) val=$&vhalf fall=1 targ v(x_iv_a1_n16) val=$&vhalf rise=1
meas tran d_iv_a1_n16_xfall trig v(b) val=$&vhalf rise=1 targ v(x_iv_a1_n16) val=$&vhalf fall=1
meas tran d_id_a0_n1_xrise trig v(b) val=$&vhalf rise=1 targ v(x_id_a0_n1) val=$&vhalf rise=1
meas tran d_id_a0_n1_xfall trig v(b) val=$&vhalf fall=1 targ v(x_id_a0_n1) val=$&vhalf fall=1
meas tran d_iv_a0_n1_xrise trig v(b) val=$&vhalf rise=1 targ v(x_iv_a0_n1) val=$&vhalf rise=1
meas tran d_iv_a0_n1_xfall trig v(b) val=$&vhalf fall=1 targ v(x_iv_a0_n1) val=$&vhalf fall=1
meas tran d_id_a0_n4_xrise trig v(b) val=$&vhalf rise=1 targ v(x_id_a0_n4) val=$&vhalf rise=1
meas tran d_id_a0_n4_xfall trig v(b) val=$&vhalf fall=1 targ v(x_id_a0_n4) val=$&vhalf fall=1
meas tran d_iv_a0_n4_xrise trig v(b) val=$&vhalf rise=1 targ v(x_iv_a0_n4) val=$&vhalf rise=1
meas tran d_iv_a0_n4_xfall trig v(b) val=$&vhalf fall=1 targ v(x_iv_a0_n4) val=$&vhalf fall=1
meas tran d_id_a0_n16_xrise trig v(b) val=$&vhalf rise=1 targ v(x_id_a0_n16) val=$&vhalf rise=1
meas tran d_id_a0_n16_xfall trig v(b) val=$&vhalf fall=1 targ v(x_id_a0_n16) val=$&vhalf fall=1
meas tran d_iv_a0_n16_xrise trig v(b) val=$&vhalf rise=1 targ v(x_iv_a0_n16) val=$&vhalf rise=1
meas tran d_iv_a0_n16_xfall trig v(b) val=$&vhalf fall=1 targ v(x_iv_a0_n16) val=$&vhalf fall=1
echo
let delay_b_x_rise_ps_id_a1_n1 = d_id_a1_n1_xrise*1e12
echo "delay_b_x_rise_ps_id_a1_n1 = $&delay_b_x_rise_ps_id_a1_n1"
let delay_b_x_rise_ps_iv_a1_n1 = d_iv_a1_n1_xrise*1e12
echo "delay_b_x_rise_ps_iv_a1_n1 = $&delay_b_x_rise_ps_iv_a1_n1"
let added_delay_x_rise_ps_a1_n1 = (d_iv_a1_n1_xrise - d_id_a1_n1_xrise)*1e12
echo "added_delay_x_rise_ps_a1_n1 = $&added_delay_x_rise_ps_a1_n1"
let added_delay_x_rise_pct_a1_n1 = 100*(d_iv_a1_n1_xrise - d_id_a1_n1_xrise)/d_id_a1_n1_xrise
echo "added_delay_x_rise_pct_a1_n1 = $&added_delay_x_rise_pct_a1_n1"
let delay_b_x_fall_ps_id_a1_n1 = d_id_a1_n1_xfall*1e12
echo "delay_b_x_fall_ps_id_a1_n1 = $&delay_b_x_fall_ps_id_a1_n1"
let delay_b_x_fall_ps_iv_a1_n1 = d_iv_a1_n1_xfall*1e12
echo "delay_b_x_fall_ps_iv_a1_n1 = $&delay_b_x_fall_ps_iv_a1_n1"
let added_delay_x_fall_ps_a1_n1 = (d_iv_a1_n1_xfall - d_id_a1_n1_xfall)*1e12
echo "added_delay_x_fall_ps_a1_n1 = $&added_delay_x_fall_ps_a1_n1"
let added_delay_x_fall_pct_a1_n1 = 100*(d_iv_a1_n1_xfall - d_id_a1_n1_xfall)/d_id_a1_n1_xfall
echo "added_delay_x_fall_pct_a1_n1 = $&added_delay_x_fall_pct_a1_n1"
let delay_b_x_rise_ps_id_a1_n4 = d_id_a1_n4_xrise*1e12
echo "delay_b_x_rise_ps_id_a1_n4 = $&delay_b_x_rise_ps_id_a1_n4"
let delay_b_x_rise_ps_iv_a1_n4 = d_iv_a1_n4_xrise*1e12
echo "delay_b_x_rise_ps_iv_a1_n4 = $&delay_b_x_rise_ps_iv_a1_n4"
let added_delay_x_rise_ps_a1_n4 = (d_iv_a1_n4_xrise - d_id_a1_n4_xrise)*1e12
echo "added_delay_x_rise_ps_a1_n4 = $&added_delay_x_rise_ps_a1_n4"
let added_delay_x_rise_pct_a1_n4 = 100*(d_iv_a1_n4_xrise - d_id_a1_n4_xrise)/d_id_a1_n4_xrise
echo "added_delay_x_rise_pct_a1_n4 = $&added_delay_x_rise_pct_a1_n4"
let delay_b_x_fall_ps_id_a1_n4 = d_id_a1_n4_xfall*1e12
echo "delay_b_x_fall_ps_id_a1_n4 = $&delay_b_x_fall_ps_id_a1_n4"
let delay_b_x_fall_ps_iv_a1_n4 = d_iv_a1_n4_xfall*1e12
echo "delay_b_x_fall_ps_iv_a1_n4 = $&delay_b_x_fall_ps_iv_a1_n4"
let added_delay_x_fall_ps_a1_n4 = (d_iv_a1_n4_xfall - d_id_a1_n4_xfall)*1e12
echo "added_delay_x_fall_ps_a1_n4 = $&added_delay_x_fall_ps_a1_n4"
let added_delay_x_fall_pct_a1_n4 = 100*(d_iv_a1_n4_xfall - d_id_a1_n4_xfall)/d_id_a1_n4_xfall
echo "added_delay_x_fall_pct_a1_n4 = $&added_delay_x_fall_pct_a1_n4"
let delay_b_x_rise_ps_id_a1_n16 = d_id_a1_n16_xrise*1e12
echo "delay_b_x_rise_ps_id_a1_n16 = $&delay_b_x_rise_ps_id_a1_n16"
let delay_b_x_rise_ps_iv_a1_n16 = d_iv_a1_n16_xrise*1e12
echo "delay_b_x_rise_ps_iv_a1_n16 = $&delay_b_x_rise_ps_iv_a1_n16"
let added_delay_x_rise_ps_a1_n16 = (d_iv_a1_n16_xrise - d_id_a1_n16_xrise)*1e12
echo "added_delay_x_rise_ps_a1_n16 = $&added_delay_x_rise_ps_a1_n16"
let added_delay_x_rise_pct_a1_n16 = 100*(d_iv_a1_n16_xrise - d_id_a1_n16_xrise)/d_id_a1_n16_xrise
echo "added_delay_x_rise_pct_a1_n16 = $&added_delay_x_rise_pct_a1_n16"
let delay_b_x_fall_ps_id_a1_n16 = d_id_a1_n16_xfall*1e12
echo "delay_b_x_fall_ps_id_a1_n16 = $&delay_b_x_fall_ps_id_a1_n16"
let delay_b_x_fall_ps_iv_a1_n16 = d_iv_a1_n16_xfall*1e12
echo "delay_b_x_fall_ps_iv_a1_n16 = $&delay_b_x_fall_ps_iv_a1_n16"
let added_delay_x_fall_ps_a1_n16 = (d_iv_a1_n16_xfall - d_id_a1_n16_xfall)*1e12
echo "added_delay_x_fall_ps_a1_n16 = $&added_delay_x_fall_ps_a1_n16"
let added_delay_x_fall_pct_a1_n16 = 100*(d_iv_a1_n16_xfall - d_id_a1_n16_xfall)/d_id_a1_n16_xfall
echo "added_delay_x_fall_pct_a1_n16 = $&added_delay_x_fall_pct_a1_n16"
let delay_b_x_rise_ps_id_a0_n1 = d_id_a0_n1_xrise*1e12
echo "delay_b_x_rise_ps_id_a0_n1 = $&delay_b_x_rise_ps_id_a0_n1"
let delay_b_x_rise_ps_iv_a0_n1 = d_iv_a0_n1_xrise*1e12
echo "delay_b_x_rise_ps_iv_a0_n1 = $&delay_b_x_rise_ps_iv_a0_n1"
let added_delay_x_rise_ps_a0_n1 = (d_iv_a0_n1_xrise - d_id_a0_n1_xrise)*1e12
echo "added_delay_x_rise_ps_a0_n1 = $&added_delay_x_rise_ps_a0_n1"
let added_delay_x_rise_pct_a0_n1 = 100*(d_iv_a0_n1_xrise - d_id_a0_n1_xrise)/d_id_a0_n1_xrise
echo "added_delay_x_rise_pct_a0_n1 = $&added_delay_x_rise_pct_a0_n1"
let delay_b_x_fall_ps_id_a0_n1 = d_id_a0_n1_xfall*1e12
echo "delay_b_x_fall_ps_id_a0_n1 = $&delay_b_x_fall_ps_id_a0_n1"
let delay_b_x_fall_ps_iv_a0_n1 = d_iv_a0_n1_xfall*1e12
echo "delay_b_x_fall_ps_iv_a0_n1 = $&delay_b_x_fall_ps_iv_a0_n1"
let added_delay_x_fall_ps_a0_n1 = (d_iv_a0_n1_xfall - d_id_a0_n1_xfall)*1e12
echo "added_delay_x_fall_ps_a0_n1 = $&added_delay_x_fall_ps_a0_n1"
let added_delay_x_fall_pct_a0_n1 = 100*(d_iv_a0_n1_xfall - d_id_a0_n1_xfall)/d_id_a0_n1_xfall
echo "added_delay_x_fall_pct_a0_n1 = $&added_delay_x_fall_pct_a0_n1"
let delay_b_x_rise_ps_id_a0_n4 = d_id_a0_n4_xrise*1e12
echo "delay_b_x_rise_ps_id_a0_n4 = $&delay_b_x_rise_ps_id_a0_n4"
let delay_b_x_rise_ps_iv_a0_n4 = d_iv_a0_n4_xrise*1e12
echo "delay_b_x_rise_ps_iv_a0_n4 = $&delay_b_x_rise_ps_iv_a0_n4"
let added_delay_x_rise_ps_a0_n4 = (d_iv_a0_n4_xrise - d_id_a0_n4_xrise)*1e12
echo "added_delay_x_rise_ps_a0_n4 = $&added_delay_x_rise_ps_a0_n4"
let added_delay_x_rise_pct_a0_n4 = 100*(d_iv_a0_n4_xrise - d_id_a0_n4_xrise)/d_id_a0_n4_xrise
echo "added_delay_x_rise_pct_a0_n4 = $&added_delay_x_rise_pct_a0_n4"
let delay_b_x_fall_ps_id_a0_n4 = d_id_a0_n4_xfall*1e12
echo "delay_b_x_fall_ps_id_a0_n4 = $&delay_b_x_fall_ps_id_a0_n4"
let delay_b_x_fall_ps_iv_a0_n4 = d_iv_a0_n4_xfall*1e12
echo "delay_b_x_fall_ps_iv_a0_n4 = $&delay_b_x_fall_ps_iv_a0_n4"
let added_delay_x_fall_ps_a0_n4 = (d_iv_a0_n4_xfall - d_id_a0_n4_xfall)*1e12
echo "added_delay_x_fall_ps_a0_n4 = $&added_delay_x_fall_ps_a0_n4"
let added_delay_x_fall_pct_a0_n4 = 100*(d_iv_a0_n4_xfall - d_id_a0_n4_xfall)/d_id_a0_n4_xfall
echo "added_delay_x_fall_pct_a0_n4 = $&added_delay_x_fall_pct_a0_n4"
let delay_b_x_rise_ps_id_a0_n16 = d_id_a0_n16_xrise*1e12
echo "delay_b_x_rise_ps_id_a0_n16 = $&delay_b_x_rise_ps_id_a0_n16"
let delay_b_x_rise_ps_iv_a0_n16 = d_iv_a0_n16_xrise*1e12
echo "delay_b_x_rise_ps_iv_a0_n16 = $&delay_b_x_rise_ps_iv_a0_n16"
let added_delay_x_rise_ps_a0_n16 = (d_iv_a0_n16_xrise - d_id_a0_n16_xrise)*1e12
echo "added_delay_x_rise_ps_a0_n16 = $&added_delay_x_rise_ps_a0_n16"
let added_delay_x_rise_pct_a0_n16 = 100*(d_iv_a0_n16_xrise - d_id_a0_n16_xrise)/d_id_a0_n16_xrise
echo "added_delay_x_rise_pct_a0_n16 = $&added_delay_x_rise_pct_a0_n16"
let delay_b_x_fall_ps_id_a0_n16 = d_id_a0_n16_xfall*1e12
echo "delay_b_x_fall_ps_id_a0_n16 = $&delay_b_x_fall_ps_id_a0_n16"
let delay_b_x_fall_ps_iv_a0_n16 = d_iv_a0_n16_xfall*1e12
echo "delay_b_x_fall_ps_iv_a0_n16 = $&delay_b_x_fall_ps_iv_a0_n16"
let added_delay_x_fall_ps_a0_n16 = (d_iv_a0_n16_xfall - d_id_a0_n16_xfall)*1e12
echo "added_delay_x_fall_ps_a0_n16 = $&added_delay_x_fall_ps_a0_n16"
let added_delay_x_fall_pct_a0_n16 = 100*(d_iv_a0_n16_xfall - d_id_a0_n16_xfall)/d_id_a0_n16_xfall
echo "added_delay_x_fall_pct_a0_n16 = $&added_delay_x_fall_pct_a0_n16"
* charge delivered by each ideal source, per cell; rail excursions of the inv_1-driven N = 16 groups
let q_from_a_per_cell_fc_a1 = -qa_a1/16*1e15
echo "q_from_a_per_cell_fc_a1 = $&q_from_a_per_cell_fc_a1"
let q_from_an_per_cell_fc_a1 = -qan_a1/16*1e15
echo "q_from_an_per_cell_fc_a1 = $&q_from_an_per_cell_fc_a1"
let rail_a_min_v_a1_n16 = amin_a1
echo "rail_a_min_v_a1_n16 = $&rail_a_min_v_a1_n16"
let rail_an_max_v_a1_n16 = anmax_a1
echo "rail_an_max_v_a1_n16 = $&rail_an_max_v_a1_n16"
let q_from_a_per_cell_fc_a0 = -qa_a0/16*1e15
echo "q_from_a_per_cell_fc_a0 = $&q_from_a_per_cell_fc_a0"
let q_from_an_per_cell_fc_a0 = -qan_a0/16*1e15
echo "q_from_an_per_cell_fc_a0 = $&q_from_an_per_cell_fc_a0"
let rail_an_min_v_a0_n16 = anmin_a0
echo "rail_an_min_v_a0_n16 = $&rail_an_min_v_a0_n16"
let rail_a_max_v_a0_n16 = amax_a0
echo "rail_a_max_v_a0_n16 = $&rail_a_max_v_a0_n16"
* inv_1 drive at VDD/2 on its output (static, read at t = 0)
let in_half = -i(vyn)[0]
let ip_half = i(vyp)[0]
let inv1_n_current_at_half_vdd_ua = in_half*1e6
echo "inv1_n_current_at_half_vdd_ua = $&inv1_n_current_at_half_vdd_ua"
let inv1_p_current_at_half_vdd_ua = ip_half*1e6
echo "inv1_p_current_at_half_vdd_ua = $&inv1_p_current_at_half_vdd_ua"
* hand estimate: the rail driver must move N cells' charge at its on-current; the larger rail governs
let th = abs(qa_a1)/ip_half
let tl = abs(qan_a1)/in_half
let hand_added_delay_ps_a1_n16 = 1e12*((th gt tl)*th + (th le tl)*tl)
echo "hand_added_delay_ps_a1_n16 = $&hand_added_delay_ps_a1_n16"
let th = abs(qan_a0)/ip_half
let tl = abs(qa_a0)/in_half
let hand_added_delay_ps_a0_n16 = 1e12*((th gt tl)*th + (th le tl)*tl)
echo "hand_added_delay_ps_a0_n16 = $&hand_added_delay_ps_a0_n16"
.endc
.end
