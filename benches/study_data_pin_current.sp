* study_data_pin_current.sp: cpl_xor2_1 current through the data pins A/A_N (report "Review 2: shared driver on diffusion inputs, current through data pins", case 3).
* Static .op for the 4 legal states and one B edge, every pin on its own ideal source.
* Run by `python -m bupal study`: corner.inc (.lib, vdd, .temp) and cells.inc (the extracted
* netlist) are written beside the deck in its run folder.

.include corner.inc
.include cells.inc

* pA leakage: gmin and abstol below the figures read (defaults are 1 pS and 1 pA)
.option gmin=1e-15 abstol=1e-15

* 20-80% ramp of 50 ps = 0-100% in 50/0.6 ps; B and B_N switched together as a pair
.param tr100 = {50p/0.6}
.param t1 = 200p

* static copies, state sAB; own VDD and VSS sources so each copy's currents read apart
Vdd_s00 vdd_s00 0 {vdd}
Vss_s00 vss_s00 0 0
Va_s00 a_s00 0 0
Van_s00 an_s00 0 {vdd}
Vb_s00 b_s00 0 0
Vbn_s00 bn_s00 0 {vdd}
X_s00 a_s00 an_s00 b_s00 bn_s00 x_s00 xn_s00 vdd_s00 vss_s00 cpl_xor2_1
Cx_s00 x_s00 vss_s00 5f
Cxn_s00 xn_s00 vss_s00 5f
Vdd_s01 vdd_s01 0 {vdd}
Vss_s01 vss_s01 0 0
Va_s01 a_s01 0 0
Van_s01 an_s01 0 {vdd}
Vb_s01 b_s01 0 {vdd}
Vbn_s01 bn_s01 0 0
X_s01 a_s01 an_s01 b_s01 bn_s01 x_s01 xn_s01 vdd_s01 vss_s01 cpl_xor2_1
Cx_s01 x_s01 vss_s01 5f
Cxn_s01 xn_s01 vss_s01 5f
Vdd_s10 vdd_s10 0 {vdd}
Vss_s10 vss_s10 0 0
Va_s10 a_s10 0 {vdd}
Van_s10 an_s10 0 0
Vb_s10 b_s10 0 0
Vbn_s10 bn_s10 0 {vdd}
X_s10 a_s10 an_s10 b_s10 bn_s10 x_s10 xn_s10 vdd_s10 vss_s10 cpl_xor2_1
Cx_s10 x_s10 vss_s10 5f
Cxn_s10 xn_s10 vss_s10 5f
Vdd_s11 vdd_s11 0 {vdd}
Vss_s11 vss_s11 0 0
Va_s11 a_s11 0 {vdd}
Van_s11 an_s11 0 0
Vb_s11 b_s11 0 {vdd}
Vbn_s11 bn_s11 0 0
X_s11 a_s11 an_s11 b_s11 bn_s11 x_s11 xn_s11 vdd_s11 vss_s11 cpl_xor2_1
Cx_s11 x_s11 vss_s11 5f
Cxn_s11 xn_s11 vss_s11 5f

* transient copies, A static, one B edge at t1 (B rises, B_N falls), 5 fF on each output
Vdd_t1 vdd_t1 0 {vdd}
Vss_t1 vss_t1 0 0
Va_t1 a_t1 0 {vdd}
Van_t1 an_t1 0 0
Vb_t1 b_t1 0 pwl(0 0 {t1} 0 {t1+tr100} {vdd})
Vbn_t1 bn_t1 0 pwl(0 {vdd} {t1} {vdd} {t1+tr100} 0)
X_t1 a_t1 an_t1 b_t1 bn_t1 x_t1 xn_t1 vdd_t1 vss_t1 cpl_xor2_1
Cx_t1 x_t1 vss_t1 5f
Cxn_t1 xn_t1 vss_t1 5f
Vdd_t0 vdd_t0 0 {vdd}
Vss_t0 vss_t0 0 0
Va_t0 a_t0 0 0
Van_t0 an_t0 0 {vdd}
Vb_t0 b_t0 0 pwl(0 0 {t1} 0 {t1+tr100} {vdd})
Vbn_t0 bn_t0 0 pwl(0 {vdd} {t1} {vdd} {t1+tr100} 0)
X_t0 a_t0 an_t0 b_t0 bn_t0 x_t0 xn_t0 vdd_t0 vss_t0 cpl_xor2_1
Cx_t0 x_t0 vss_t0 5f
Cxn_t0 xn_t0 vss_t0 5f

.control
* ngspice sets its own OpenMP thread count (2 unless num_threads is set); OMP_NUM_THREADS alone does not hold it to 1
set num_threads=1
op
let vd = v(vdd_s00)
echo
* static: current delivered by each source (ngspice i(V) flows into +), current into VSS; pA and pW
let ivdd_s00 = -i(vdd_s00)
let i_from_vdd_pa_s00 = ivdd_s00*1e12
echo "i_from_vdd_pa_s00 = $&i_from_vdd_pa_s00"
let ia_s00 = -i(va_s00)
let i_from_a_pa_s00 = ia_s00*1e12
echo "i_from_a_pa_s00 = $&i_from_a_pa_s00"
let ian_s00 = -i(van_s00)
let i_from_an_pa_s00 = ian_s00*1e12
echo "i_from_an_pa_s00 = $&i_from_an_pa_s00"
let ib_s00 = -i(vb_s00)
let i_from_b_pa_s00 = ib_s00*1e12
echo "i_from_b_pa_s00 = $&i_from_b_pa_s00"
let ibn_s00 = -i(vbn_s00)
let i_from_bn_pa_s00 = ibn_s00*1e12
echo "i_from_bn_pa_s00 = $&i_from_bn_pa_s00"
let ivss_s00 = i(vss_s00)
let i_into_vss_pa_s00 = ivss_s00*1e12
echo "i_into_vss_pa_s00 = $&i_into_vss_pa_s00"
* KCL: what the five sources deliver leaves through VSS
let i_kcl_residual_pa_s00 = (ivdd_s00+ia_s00+ian_s00+ib_s00+ibn_s00-ivss_s00)*1e12
echo "i_kcl_residual_pa_s00 = $&i_kcl_residual_pa_s00"
let pvdd_s00 = vd*ivdd_s00
let pall_s00 = vd*ivdd_s00 + v(a_s00)*ia_s00 + v(an_s00)*ian_s00 + v(b_s00)*ib_s00 + v(bn_s00)*ibn_s00
let p_static_vdd_only_pw_s00 = pvdd_s00*1e12
echo "p_static_vdd_only_pw_s00 = $&p_static_vdd_only_pw_s00"
let p_static_all_sources_pw_s00 = pall_s00*1e12
echo "p_static_all_sources_pw_s00 = $&p_static_all_sources_pw_s00"
let p_static_input_share_pct_s00 = 100*(pall_s00-pvdd_s00)/pall_s00
echo "p_static_input_share_pct_s00 = $&p_static_input_share_pct_s00"
let ivdd_s01 = -i(vdd_s01)
let i_from_vdd_pa_s01 = ivdd_s01*1e12
echo "i_from_vdd_pa_s01 = $&i_from_vdd_pa_s01"
let ia_s01 = -i(va_s01)
let i_from_a_pa_s01 = ia_s01*1e12
echo "i_from_a_pa_s01 = $&i_from_a_pa_s01"
let ian_s01 = -i(van_s01)
let i_from_an_pa_s01 = ian_s01*1e12
echo "i_from_an_pa_s01 = $&i_from_an_pa_s01"
let ib_s01 = -i(vb_s01)
let i_from_b_pa_s01 = ib_s01*1e12
echo "i_from_b_pa_s01 = $&i_from_b_pa_s01"
let ibn_s01 = -i(vbn_s01)
let i_from_bn_pa_s01 = ibn_s01*1e12
echo "i_from_bn_pa_s01 = $&i_from_bn_pa_s01"
let ivss_s01 = i(vss_s01)
let i_into_vss_pa_s01 = ivss_s01*1e12
echo "i_into_vss_pa_s01 = $&i_into_vss_pa_s01"
* KCL: what the five sources deliver leaves through VSS
let i_kcl_residual_pa_s01 = (ivdd_s01+ia_s01+ian_s01+ib_s01+ibn_s01-ivss_s01)*1e12
echo "i_kcl_residual_pa_s01 = $&i_kcl_residual_pa_s01"
let pvdd_s01 = vd*ivdd_s01
let pall_s01 = vd*ivdd_s01 + v(a_s01)*ia_s01 + v(an_s01)*ian_s01 + v(b_s01)*ib_s01 + v(bn_s01)*ibn_s01
let p_static_vdd_only_pw_s01 = pvdd_s01*1e12
echo "p_static_vdd_only_pw_s01 = $&p_static_vdd_only_pw_s01"
let p_static_all_sources_pw_s01 = pall_s01*1e12
echo "p_static_all_sources_pw_s01 = $&p_static_all_sources_pw_s01"
let p_static_input_share_pct_s01 = 100*(pall_s01-pvdd_s01)/pall_s01
echo "p_static_input_share_pct_s01 = $&p_static_input_share_pct_s01"
let ivdd_s10 = -i(vdd_s10)
let i_from_vdd_pa_s10 = ivdd_s10*1e12
echo "i_from_vdd_pa_s10 = $&i_from_vdd_pa_s10"
let ia_s10 = -i(va_s10)
let i_from_a_pa_s10 = ia_s10*1e12
echo "i_from_a_pa_s10 = $&i_from_a_pa_s10"
let ian_s10 = -i(van_s10)
let i_from_an_pa_s10 = ian_s10*1e12
echo "i_from_an_pa_s10 = $&i_from_an_pa_s10"
let ib_s10 = -i(vb_s10)
let i_from_b_pa_s10 = ib_s10*1e12
echo "i_from_b_pa_s10 = $&i_from_b_pa_s10"
let ibn_s10 = -i(vbn_s10)
let i_from_bn_pa_s10 = ibn_s10*1e12
echo "i_from_bn_pa_s10 = $&i_from_bn_pa_s10"
let ivss_s10 = i(vss_s10)
let i_into_vss_pa_s10 = ivss_s10*1e12
echo "i_into_vss_pa_s10 = $&i_into_vss_pa_s10"
* KCL: what the five sources deliver leaves through VSS
let i_kcl_residual_pa_s10 = (ivdd_s10+ia_s10+ian_s10+ib_s10+ibn_s10-ivss_s10)*1e12
echo "i_kcl_residual_pa_s10 = $&i_kcl_residual_pa_s10"
let pvdd_s10 = vd*ivdd_s10
let pall_s10 = vd*ivdd_s10 + v(a_s10)*ia_s10 + v(an_s10)*ian_s10 + v(b_s10)*ib_s10 + v(bn_s10)*ibn_s10
let p_static_vdd_only_pw_s10 = pvdd_s10*1e12
echo "p_static_vdd_only_pw_s10 = $&p_static_vdd_only_pw_s10"
let p_static_all_sources_pw_s10 = pall_s10*1e12
echo "p_static_all_sources_pw_s10 = $&p_static_all_sources_pw_s10"
let p_static_input_share_pct_s10 = 100*(pall_s10-pvdd_s10)/pall_s10
echo "p_static_input_share_pct_s10 = $&p_static_input_share_pct_s10"
let ivdd_s11 = -i(vdd_s11)
let i_from_vdd_pa_s11 = ivdd_s11*1e12
echo "i_from_vdd_pa_s11 = $&i_from_vdd_pa_s11"
let ia_s11 = -i(va_s11)
let i_from_a_pa_s11 = ia_s11*1e12
echo "i_from_a_pa_s11 = $&i_from_a_pa_s11"
let ian_s11 = -i(van_s11)
let i_from_an_pa_s11 = ian_s11*1e12
echo "i_from_an_pa_s11 = $&i_from_an_pa_s11"
let ib_s11 = -i(vb_s11)
let i_from_b_pa_s11 = ib_s11*1e12
echo "i_from_b_pa_s11 = $&i_from_b_pa_s11"
let ibn_s11 = -i(vbn_s11)
let i_from_bn_pa_s11 = ibn_s11*1e12
echo "i_from_bn_pa_s11 = $&i_from_bn_pa_s11"
let ivss_s11 = i(vss_s11)
let i_into_vss_pa_s11 = ivss_s11*1e12
echo "i_into_vss_pa_s11 = $&i_into_vss_pa_s11"
* KCL: what the five sources deliver leaves through VSS
let i_kcl_residual_pa_s11 = (ivdd_s11+ia_s11+ian_s11+ib_s11+ibn_s11-ivss_s11)*1e12
echo "i_kcl_residual_pa_s11 = $&i_kcl_residual_pa_s11"
let pvdd_s11 = vd*ivdd_s11
let pall_s11 = vd*ivdd_s11 + v(a_s11)*ia_s11 + v(an_s11)*ian_s11 + v(b_s11)*ib_s11 + v(bn_s11)*ibn_s11
let p_static_vdd_only_pw_s11 = pvdd_s11*1e12
echo "p_static_vdd_only_pw_s11 = $&p_static_vdd_only_pw_s11"
let p_static_all_sources_pw_s11 = pall_s11*1e12
echo "p_static_all_sources_pw_s11 = $&p_static_all_sources_pw_s11"
let p_static_input_share_pct_s11 = 100*(pall_s11-pvdd_s11)/pall_s11
echo "p_static_input_share_pct_s11 = $&p_static_input_share_pct_s11"
let pv = vector(4)
let pa = vector(4)
let pv[0] = pvdd_s00
let pa[0] = pall_s00
let pv[1] = pvdd_s01
let pa[1] = pall_s01
let pv[2] = pvdd_s10
let pa[2] = pall_s10
let pv[3] = pvdd_s11
let pa[3] = pall_s11
let p_static_worst_vdd_only_pw = vecmax(pv)*1e12
echo "p_static_worst_vdd_only_pw = $&p_static_worst_vdd_only_pw"
let p_static_worst_all_sources_pw = vecmax(pa)*1e12
echo "p_static_worst_all_sources_pw = $&p_static_worst_all_sources_pw"

* one B edge; window t1 .. t1+1n holds the whole edge (leakage over it < 1e-3 fC)
save all
tran 0.5p 1.2n 0 1p
* vectors live per plot: the .op plot's vd is not seen here
let vd = v(vdd_t1)[0]
meas tran qvdd_t1 integ i(vdd_t1) from=200p to=1200p
meas tran qa_t1 integ i(va_t1) from=200p to=1200p
meas tran qan_t1 integ i(van_t1) from=200p to=1200p
meas tran qb_t1 integ i(vb_t1) from=200p to=1200p
meas tran qbn_t1 integ i(vbn_t1) from=200p to=1200p
meas tran qss_t1 integ i(vss_t1) from=200p to=1200p
let wa_t1 = -v(a_t1)*i(va_t1)
meas tran ea_t1 integ wa_t1 from=200p to=1200p
let wan_t1 = -v(an_t1)*i(van_t1)
meas tran ean_t1 integ wan_t1 from=200p to=1200p
let wb_t1 = -v(b_t1)*i(vb_t1)
meas tran eb_t1 integ wb_t1 from=200p to=1200p
let wbn_t1 = -v(bn_t1)*i(vbn_t1)
meas tran ebn_t1 integ wbn_t1 from=200p to=1200p
meas tran qvdd_t0 integ i(vdd_t0) from=200p to=1200p
meas tran qa_t0 integ i(va_t0) from=200p to=1200p
meas tran qan_t0 integ i(van_t0) from=200p to=1200p
meas tran qb_t0 integ i(vb_t0) from=200p to=1200p
meas tran qbn_t0 integ i(vbn_t0) from=200p to=1200p
meas tran qss_t0 integ i(vss_t0) from=200p to=1200p
let wa_t0 = -v(a_t0)*i(va_t0)
meas tran ea_t0 integ wa_t0 from=200p to=1200p
let wan_t0 = -v(an_t0)*i(van_t0)
meas tran ean_t0 integ wan_t0 from=200p to=1200p
let wb_t0 = -v(b_t0)*i(vb_t0)
meas tran eb_t0 integ wb_t0 from=200p to=1200p
let wbn_t0 = -v(bn_t0)*i(vbn_t0)
meas tran ebn_t0 integ wbn_t0 from=200p to=1200p
* A=1: charge delivered (fC), energy delivered (fJ)
let q_from_vdd_fc_a1 = -qvdd_t1*1e15
echo "q_from_vdd_fc_a1 = $&q_from_vdd_fc_a1"
let q_from_a_fc_a1 = -qa_t1*1e15
echo "q_from_a_fc_a1 = $&q_from_a_fc_a1"
let q_from_an_fc_a1 = -qan_t1*1e15
echo "q_from_an_fc_a1 = $&q_from_an_fc_a1"
let q_from_b_fc_a1 = -qb_t1*1e15
echo "q_from_b_fc_a1 = $&q_from_b_fc_a1"
let q_from_bn_fc_a1 = -qbn_t1*1e15
echo "q_from_bn_fc_a1 = $&q_from_bn_fc_a1"
let q_into_vss_fc_a1 = qss_t1*1e15
echo "q_into_vss_fc_a1 = $&q_into_vss_fc_a1"
let evdd_t1 = -vd*qvdd_t1
let eab_t1 = ea_t1 + ean_t1
let ebb_t1 = eb_t1 + ebn_t1
let eall_t1 = evdd_t1 + eab_t1 + ebb_t1
let e_from_vdd_fj_a1 = evdd_t1*1e15
echo "e_from_vdd_fj_a1 = $&e_from_vdd_fj_a1"
let e_from_a_an_fj_a1 = eab_t1*1e15
echo "e_from_a_an_fj_a1 = $&e_from_a_an_fj_a1"
let e_from_b_bn_fj_a1 = ebb_t1*1e15
echo "e_from_b_bn_fj_a1 = $&e_from_b_bn_fj_a1"
let e_share_a_an_pct_a1 = 100*eab_t1/eall_t1
echo "e_share_a_an_pct_a1 = $&e_share_a_an_pct_a1"
let e_share_b_bn_pct_a1 = 100*ebb_t1/eall_t1
echo "e_share_b_bn_pct_a1 = $&e_share_b_bn_pct_a1"
* charge the high data pin (A) gives, against VDD's in the same window
let q_share_high_data_pin_pct_a1 = 100*qa_t1/(qa_t1+qvdd_t1)
echo "q_share_high_data_pin_pct_a1 = $&q_share_high_data_pin_pct_a1"
* charge the low data pin (AN) takes, against VDD's
let q_low_data_pin_over_vdd_pct_a1 = 100*abs(qan_t1)/abs(qvdd_t1)
echo "q_low_data_pin_over_vdd_pct_a1 = $&q_low_data_pin_over_vdd_pct_a1"
* A=0: charge delivered (fC), energy delivered (fJ)
let q_from_vdd_fc_a0 = -qvdd_t0*1e15
echo "q_from_vdd_fc_a0 = $&q_from_vdd_fc_a0"
let q_from_a_fc_a0 = -qa_t0*1e15
echo "q_from_a_fc_a0 = $&q_from_a_fc_a0"
let q_from_an_fc_a0 = -qan_t0*1e15
echo "q_from_an_fc_a0 = $&q_from_an_fc_a0"
let q_from_b_fc_a0 = -qb_t0*1e15
echo "q_from_b_fc_a0 = $&q_from_b_fc_a0"
let q_from_bn_fc_a0 = -qbn_t0*1e15
echo "q_from_bn_fc_a0 = $&q_from_bn_fc_a0"
let q_into_vss_fc_a0 = qss_t0*1e15
echo "q_into_vss_fc_a0 = $&q_into_vss_fc_a0"
let evdd_t0 = -vd*qvdd_t0
let eab_t0 = ea_t0 + ean_t0
let ebb_t0 = eb_t0 + ebn_t0
let eall_t0 = evdd_t0 + eab_t0 + ebb_t0
let e_from_vdd_fj_a0 = evdd_t0*1e15
echo "e_from_vdd_fj_a0 = $&e_from_vdd_fj_a0"
let e_from_a_an_fj_a0 = eab_t0*1e15
echo "e_from_a_an_fj_a0 = $&e_from_a_an_fj_a0"
let e_from_b_bn_fj_a0 = ebb_t0*1e15
echo "e_from_b_bn_fj_a0 = $&e_from_b_bn_fj_a0"
let e_share_a_an_pct_a0 = 100*eab_t0/eall_t0
echo "e_share_a_an_pct_a0 = $&e_share_a_an_pct_a0"
let e_share_b_bn_pct_a0 = 100*ebb_t0/eall_t0
echo "e_share_b_bn_pct_a0 = $&e_share_b_bn_pct_a0"
* charge the high data pin (AN) gives, against VDD's in the same window
let q_share_high_data_pin_pct_a0 = 100*qan_t0/(qan_t0+qvdd_t0)
echo "q_share_high_data_pin_pct_a0 = $&q_share_high_data_pin_pct_a0"
* charge the low data pin (A) takes, against VDD's
let q_low_data_pin_over_vdd_pct_a0 = 100*abs(qa_t0)/abs(qvdd_t0)
echo "q_low_data_pin_over_vdd_pct_a0 = $&q_low_data_pin_over_vdd_pct_a0"
.endc
.end
