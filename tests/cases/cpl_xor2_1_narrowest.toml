# cpl_xor2_1 test vector: every width at its least legal value, a long restorer.
# Built into build/variant/narrowest and judged by signoff's drc and lvs.
cell = "cpl_xor2_1"
chosen_by = "test case"

[vector]
pass_w = 0.35
inv_wn = 0.30
inv_wp = 0.30
inv_nf = 1
restorer = true
rest_w = 0.30
rest_l = 0.5
