* cpl_xor2_1: CPL XOR2, X = A ^ B, X_N = !(A ^ B); dual-rail in and out
* topology typed here, never derived from the layout; sizes in braces from sizing.toml
* the restorer lines are commented out when the vector turns the restorer off
.SUBCKT cpl_xor2_1 A A_N B B_N X X_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O X_N:O VDD:B VSS:B
* SPICE names are case-blind, so the pass nodes are px (A ^ B) and pxn
* XOR/XNOR pass module, one diffusion strip: A_N | B | px | B_N | A | B | pxn | B_N | A_N
MN1 A_N B px VSS sg13_lv_nmos w={pass_w} l=0.13u ng=1 m=1
MN2 px B_N A VSS sg13_lv_nmos w={pass_w} l=0.13u ng=1 m=1
MN3 A B pxn VSS sg13_lv_nmos w={pass_w} l=0.13u ng=1 m=1
MN4 pxn B_N A_N VSS sg13_lv_nmos w={pass_w} l=0.13u ng=1 m=1
* output inverters: px -> X_N, pxn -> X
MN5 X_N px VSS VSS sg13_lv_nmos w={inv_wn} l=0.13u ng=1 m={inv_nf}
MP5 X_N px VDD VDD sg13_lv_pmos w={inv_wp} l=0.13u ng=1 m={inv_nf}
MN6 X pxn VSS VSS sg13_lv_nmos w={inv_wn} l=0.13u ng=1 m={inv_nf}
MP6 X pxn VDD VDD sg13_lv_pmos w={inv_wp} l=0.13u ng=1 m={inv_nf}
* Cross-coupled pMOS restorer: pulls the high pass node to VDD
{restorer}MP7 pxn px VDD VDD sg13_lv_pmos w={rest_w} l={rest_l} ng=1 m=1
{restorer}MP8 px pxn VDD VDD sg13_lv_pmos w={rest_w} l={rest_l} ng=1 m=1
.ENDS
