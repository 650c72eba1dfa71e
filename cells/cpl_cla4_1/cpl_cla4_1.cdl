* cpl_cla4_1: CPL 4-bit carry look-ahead after the paper's 4-bit CLA figure: Cj = G(j-1) | P(j-1) & C(j-1),
* CO = C4, each with its complement; dual-rail in and out. Every module is a dual-rail 2:1 pass
* multiplexer with its cross-coupled pMOS restorer and two output inverters. The group logic
* passes t = P & !G, so that a bit with G and P both high still generates; the carry modules pass
* CI through one device a rail into a restored node and one inverter.
* Topology written here once, never derived from the layout; sizes in braces come from the sizing
* vector, and a line starting {restorer} is dropped when the vector turns the restorers off.
.SUBCKT cpl_cla4_1 G0 G0_N P0 P0_N G1 G1_N P1 P1_N G2 G2_N P2 P2_N G3 G3_N P3 P3_N CI CI_N C1 C1_N C2 C2_N C3 C3_N CO CO_N VDD VSS
*.PININFO G0:I G0_N:I P0:I P0_N:I G1:I G1_N:I P1:I P1_N:I G2:I G2_N:I P2:I P2_N:I G3:I G3_N:I P3:I P3_N:I CI:I CI_N:I C1:O C1_N:O C2:O C2_N:O C3:O C3_N:O CO:O CO_N:O VDD:B VSS:B
* t0 = P0 & !G0: G0_N ? P0 : G0_N; xk0 drives t0n, xk0n drives t0
MNk0a P0 G0_N xk0 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk0b xk0 G0 G0_N VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk0c P0_N G0_N xk0n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk0d xk0n G0 G0 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPk0r xk0n xk0 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPk0s xk0 xk0n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNk0t0n t0n xk0 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPk0t0n t0n xk0 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNk0t0 t0 xk0n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPk0t0 t0 xk0n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* t1 = P1 & !G1: G1_N ? P1 : G1_N; xk1 drives t1n, xk1n drives t1
MNk1a P1 G1_N xk1 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk1b xk1 G1 G1_N VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk1c P1_N G1_N xk1n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk1d xk1n G1 G1 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPk1r xk1n xk1 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPk1s xk1 xk1n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNk1t1n t1n xk1 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPk1t1n t1n xk1 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNk1t1 t1 xk1n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPk1t1 t1 xk1n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* t2 = P2 & !G2: G2_N ? P2 : G2_N; xk2 drives t2n, xk2n drives t2
MNk2a P2 G2_N xk2 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk2b xk2 G2 G2_N VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk2c P2_N G2_N xk2n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk2d xk2n G2 G2 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPk2r xk2n xk2 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPk2s xk2 xk2n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNk2t2n t2n xk2 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPk2t2n t2n xk2 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNk2t2 t2 xk2n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPk2t2 t2 xk2n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* t3 = P3 & !G3: G3_N ? P3 : G3_N; xk3 drives t3n, xk3n drives t3
MNk3a P3 G3_N xk3 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk3b xk3 G3 G3_N VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk3c P3_N G3_N xk3n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNk3d xk3n G3 G3 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPk3r xk3n xk3 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPk3s xk3 xk3n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNk3t3n t3n xk3 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPk3t3n t3n xk3 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNk3t3 t3 xk3n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPk3t3 t3 xk3n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* generate of bits 0..1: t1 ? G0 : G1; xg2 drives gg2n, xg2n drives gg2
MNg2a G0 t1 xg2 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNg2b xg2 t1n G1 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNg2c G0_N t1 xg2n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNg2d xg2n t1n G1_N VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPg2r xg2n xg2 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPg2s xg2 xg2n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNg2gg2n gg2n xg2 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPg2gg2n gg2n xg2 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNg2gg2 gg2 xg2n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPg2gg2 gg2 xg2n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* transfer of bits 0..1: t1 ? t0 : t1; xu2 drives tt2n, xu2n drives tt2
MNu2a t0 t1 xu2 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNu2b xu2 t1n t1 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNu2c t0n t1 xu2n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNu2d xu2n t1n t1n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPu2r xu2n xu2 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPu2s xu2 xu2n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNu2tt2n tt2n xu2 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPu2tt2n tt2n xu2 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNu2tt2 tt2 xu2n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPu2tt2 tt2 xu2n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* generate of bits 0..2: t2 ? gg2 : G2; xg3 drives gg3n, xg3n drives gg3
MNg3a gg2 t2 xg3 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNg3b xg3 t2n G2 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNg3c gg2n t2 xg3n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNg3d xg3n t2n G2_N VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPg3r xg3n xg3 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPg3s xg3 xg3n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNg3gg3n gg3n xg3 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPg3gg3n gg3n xg3 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNg3gg3 gg3 xg3n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPg3gg3 gg3 xg3n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* transfer of bits 0..2: t2 ? tt2 : t2; xu3 drives tt3n, xu3n drives tt3
MNu3a tt2 t2 xu3 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNu3b xu3 t2n t2 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNu3c tt2n t2 xu3n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNu3d xu3n t2n t2n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPu3r xu3n xu3 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPu3s xu3 xu3n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNu3tt3n tt3n xu3 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPu3tt3n tt3n xu3 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNu3tt3 tt3 xu3n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPu3tt3 tt3 xu3n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* generate of bits 0..3: t3 ? gg3 : G3; xg4 drives gg4n, xg4n drives gg4
MNg4a gg3 t3 xg4 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNg4b xg4 t3n G3 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNg4c gg3n t3 xg4n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNg4d xg4n t3n G3_N VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPg4r xg4n xg4 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPg4s xg4 xg4n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNg4gg4n gg4n xg4 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPg4gg4n gg4n xg4 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNg4gg4 gg4 xg4n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPg4gg4 gg4 xg4n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* transfer of bits 0..3: t3 ? tt3 : t3; xu4 drives tt4n, xu4n drives tt4
MNu4a tt3 t3 xu4 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNu4b xu4 t3n t3 VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNu4c tt3n t3 xu4n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
MNu4d xu4n t3n t3n VSS sg13_lv_nmos w={group_w} l=0.13u ng=1 m=1
{restorer}MPu4r xu4n xu4 VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
{restorer}MPu4s xu4 xu4n VDD VDD sg13_lv_pmos w={group_rest_w} l={rest_l} ng=1 m=1
MNu4tt4n tt4n xu4 VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPu4tt4n tt4n xu4 VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
MNu4tt4 tt4 xu4n VSS VSS sg13_lv_nmos w={group_inv_wn} l=0.13u ng=1 m=1
MPu4tt4 tt4 xu4n VDD VDD sg13_lv_pmos w={group_inv_wp} l=0.13u ng=1 m=1
* C1 = t0 ? CI : G0; xc1 drives C1_N, xc1n drives C1
MNc1a CI t0 xc1 VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc1b xc1 t0n G0 VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc1c CI_N t0 xc1n VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc1d xc1n t0n G0_N VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
{restorer}MPc1r xc1n xc1 VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
{restorer}MPc1s xc1 xc1n VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
MNc1C1_N C1_N xc1 VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m=1
MPc1C1_N C1_N xc1 VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m=1
MNc1C1 C1 xc1n VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m=1
MPc1C1 C1 xc1n VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m=1
* C2 = tt2 ? CI : gg2; xc2 drives C2_N, xc2n drives C2
MNc2a CI tt2 xc2 VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc2b xc2 tt2n gg2 VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc2c CI_N tt2 xc2n VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc2d xc2n tt2n gg2n VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
{restorer}MPc2r xc2n xc2 VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
{restorer}MPc2s xc2 xc2n VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
MNc2C2_N C2_N xc2 VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m=1
MPc2C2_N C2_N xc2 VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m=1
MNc2C2 C2 xc2n VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m=1
MPc2C2 C2 xc2n VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m=1
* C3 = tt3 ? CI : gg3; xc3 drives C3_N, xc3n drives C3
MNc3a CI tt3 xc3 VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc3b xc3 tt3n gg3 VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc3c CI_N tt3 xc3n VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc3d xc3n tt3n gg3n VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
{restorer}MPc3r xc3n xc3 VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
{restorer}MPc3s xc3 xc3n VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
MNc3C3_N C3_N xc3 VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m=1
MPc3C3_N C3_N xc3 VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m=1
MNc3C3 C3 xc3n VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m=1
MPc3C3 C3 xc3n VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m=1
* CO = tt4 ? CI : gg4; xc4 drives CO_N, xc4n drives CO
MNc4a CI tt4 xc4 VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc4b xc4 tt4n gg4 VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc4c CI_N tt4 xc4n VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
MNc4d xc4n tt4n gg4n VSS sg13_lv_nmos w={carry_w} l=0.13u ng=1 m=1
{restorer}MPc4r xc4n xc4 VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
{restorer}MPc4s xc4 xc4n VDD VDD sg13_lv_pmos w={carry_rest_w} l={rest_l} ng=1 m=1
MNc4CO_N CO_N xc4 VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m=1
MPc4CO_N CO_N xc4 VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m=1
MNc4CO CO xc4n VSS VSS sg13_lv_nmos w={carry_inv_wn} l=0.13u ng=1 m=1
MPc4CO CO xc4n VDD VDD sg13_lv_pmos w={carry_inv_wp} l=0.13u ng=1 m=1
.ENDS
