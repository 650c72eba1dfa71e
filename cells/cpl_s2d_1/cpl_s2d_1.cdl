* cpl_s2d_1: single- to dual-rail converter, Y = A, Y_N = !A, edges matched
* topology typed here, never derived from the layout; sizes in braces from sizing.toml
* two stages on each path into equal inverters: Y through two inverters, Y_N through
* an always-on transmission gate, whose delay stands in for the first inverter's
.SUBCKT cpl_s2d_1 A Y Y_N VDD VSS
*.PININFO A:I Y:O Y_N:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w={in_wn} l=0.13u ng=1 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w={in_wp} l=0.13u ng=1 m=1
MN2 Y n1 VSS VSS sg13_lv_nmos w={out_wn} l=0.13u ng=1 m=1
MP2 Y n1 VDD VDD sg13_lv_pmos w={out_wp} l=0.13u ng=1 m=1
MN3 n2 VDD A VSS sg13_lv_nmos w={tg_wn} l=0.13u ng=1 m=1
MP3 n2 VSS A VDD sg13_lv_pmos w={tg_wp} l=0.13u ng=1 m=1
MN4 Y_N n2 VSS VSS sg13_lv_nmos w={out_wn} l=0.13u ng=1 m=1
MP4 Y_N n2 VDD VDD sg13_lv_pmos w={out_wp} l=0.13u ng=1 m=1
.ENDS
