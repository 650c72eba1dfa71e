# cpl_ha_1 test vector: every width at the limit the row sets, three inverter fingers.
# Built into build/variant/NAME and judged by signoff's drc and lvs.
cell = "cpl_ha_1"
chosen_by = "test case"

[vector]
sum_w = 0.73
carry_w = 0.73
sum_inv_wn = 0.96
sum_inv_wp = 1.215
sum_inv_nf = 3
carry_inv_wn = 0.96
carry_inv_wp = 1.215
carry_inv_nf = 3
restorer = true
sum_rest_w = 0.51
carry_rest_w = 0.905
rest_l = 0.13
