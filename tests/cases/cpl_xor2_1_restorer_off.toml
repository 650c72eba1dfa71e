# cpl_xor2_1 test vector: the restorer off, a point the sizing loop must be able to draw and score.
# Built into build/variant/restorer_off and judged by signoff's drc and lvs.
cell = "cpl_xor2_1"
chosen_by = "test case"

[vector]
pass_w = 0.50
inv_wn = 0.74
inv_wp = 1.12
inv_nf = 1
restorer = false
rest_w = 0.30
rest_l = 0.13
