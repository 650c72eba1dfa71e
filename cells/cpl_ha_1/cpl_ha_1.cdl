* cpl_ha_1: CPL half adder, S = A ^ B, CO = A & B; dual-rail in and out.
* Hand-written topology, never derived from the layout; sizes in braces come
* from the sizing vector, and a line starting {restorer} is dropped when the
* vector turns the restorers off.
.SUBCKT cpl_ha_1 A A_N B B_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B
* XOR/XNOR module on A and B: px = A ^ B, pxn its complement (SPICE names are case-blind)
MN1 A_N B px VSS sg13_lv_nmos w={sum_w} l=0.13u ng=1 m=1
MN2 px B_N A VSS sg13_lv_nmos w={sum_w} l=0.13u ng=1 m=1
MN3 A B pxn VSS sg13_lv_nmos w={sum_w} l=0.13u ng=1 m=1
MN4 pxn B_N A_N VSS sg13_lv_nmos w={sum_w} l=0.13u ng=1 m=1
{restorer}MP1 pxn px VDD VDD sg13_lv_pmos w={sum_rest_w} l={rest_l} ng=1 m=1
{restorer}MP2 px pxn VDD VDD sg13_lv_pmos w={sum_rest_w} l={rest_l} ng=1 m=1
MN5 S pxn VSS VSS sg13_lv_nmos w={sum_inv_wn} l=0.13u ng=1 m={sum_inv_nf}
MP5 S pxn VDD VDD sg13_lv_pmos w={sum_inv_wp} l=0.13u ng=1 m={sum_inv_nf}
MN6 S_N px VSS VSS sg13_lv_nmos w={sum_inv_wn} l=0.13u ng=1 m={sum_inv_nf}
MP6 S_N px VDD VDD sg13_lv_pmos w={sum_inv_wp} l=0.13u ng=1 m={sum_inv_nf}
* AND/NAND module on the same pairs, B on the gates: cx = B ? A : B, cxn = B ? A_N : B_N
MN7 B B_N cx VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MN8 cx B A VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MN9 A_N B cxn VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MN10 cxn B_N B_N VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
{restorer}MP7 cxn cx VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
{restorer}MP8 cx cxn VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
MN11 CO_N cx VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m={carry_inv_nf}
MP11 CO_N cx VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m={carry_inv_nf}
MN12 CO cxn VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m={carry_inv_nf}
MP12 CO cxn VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m={carry_inv_nf}
.ENDS
