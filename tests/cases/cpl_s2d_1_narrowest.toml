# cpl_s2d_1 test vector: every width at its least legal value.
# Built into build/variant/cpl_s2d_1_narrowest and judged by signoff's drc and lvs.
cell = "cpl_s2d_1"
chosen_by = "test case"

[vector]
in_wn = 0.30
in_wp = 0.30
out_wn = 0.30
out_wp = 0.30
tg_wn = 0.30
tg_wp = 0.30
