# cpl_s2d_1 test vector: every width at the limit the row sets.
# Built into build/variant/cpl_s2d_1_widest and judged by signoff's drc and lvs.
cell = "cpl_s2d_1"
chosen_by = "test case"

[vector]
in_wn = 0.96
in_wp = 1.24
out_wn = 0.96
out_wp = 1.24
tg_wn = 0.96
tg_wp = 0.72
