# cpl_ha_1 test vector: cpl_xor2_1's loop-chosen sizes in both modules with both restorers off; the restorer widths are then not drawn.
# Built into build/variant/NAME and judged by signoff's drc and lvs.
cell = "cpl_ha_1"
chosen_by = "test case"

[vector]
sum_w = 0.58
carry_w = 0.58
sum_inv_wn = 0.58
sum_inv_wp = 0.825
sum_inv_nf = 1
carry_inv_wn = 0.58
carry_inv_wp = 0.825
carry_inv_nf = 1
restorer = false
sum_rest_w = 0.47
carry_rest_w = 0.47
rest_l = 0.13
