* cpl_d2s_1: dual-rail to single-rail receiver, Y = A, full swing
* topology typed here, never derived from the layout; sizes in braces from sizing.toml
.SUBCKT cpl_d2s_1 A A_N Y VDD VSS
*.PININFO A:I A_N:I Y:O VDD:B VSS:B
* SPICE names are case-blind, so the latch nodes are q (= A) and qn
* DCVS pull-downs: A_N pulls q low, A pulls qn low
MN1 q A_N VSS VSS sg13_lv_nmos w={pd_w} l=0.13u ng=1 m=1
MN2 qn A VSS VSS sg13_lv_nmos w={pd_w} l=0.13u ng=1 m=1
* cross-coupled pMOS restorer, weaker than the pull-down it fights
MP1 q qn VDD VDD sg13_lv_pmos w={rest_w} l={rest_l} ng=1 m=1
MP2 qn q VDD VDD sg13_lv_pmos w={rest_w} l={rest_l} ng=1 m=1
* output inverter: qn -> Y
MN3 Y qn VSS VSS sg13_lv_nmos w={inv_wn} l=0.13u ng=1 m={inv_nf}
MP3 Y qn VDD VDD sg13_lv_pmos w={inv_wp} l=0.13u ng=1 m={inv_nf}
.ENDS
