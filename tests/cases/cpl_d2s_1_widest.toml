# cpl_d2s_1 test vector: nMOS widths at the row limit, the pMOS widths the
# row then allows, a long restorer and three inverter fingers.
# Built into build/variant/cpl_d2s_1_widest and judged by signoff's drc and lvs.
cell = "cpl_d2s_1"
chosen_by = "test case"

[vector]
pd_w = 0.96
rest_w = 0.425
rest_l = 0.50
inv_wn = 0.96
inv_wp = 1.11
inv_nf = 3
