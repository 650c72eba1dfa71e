# cpl_d2s_1 test vector: every width at its least legal value.
# Built into build/variant/cpl_d2s_1_narrowest and judged by signoff's drc and lvs.
cell = "cpl_d2s_1"
chosen_by = "test case"

[vector]
pd_w = 0.30
rest_w = 0.30
rest_l = 0.13
inv_wn = 0.30
inv_wp = 0.30
inv_nf = 1
