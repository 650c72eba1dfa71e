# cpl_xor2_1 test vector: every width at the limit the row sets, three inverter fingers.
# Built into build/variant/widest and judged by signoff's drc and lvs.
cell = "cpl_xor2_1"
chosen_by = "test case"

[vector]
pass_w = 0.73
inv_wn = 0.96
inv_wp = 1.215
inv_nf = 3
restorer = true
rest_w = 0.51
rest_l = 0.13
