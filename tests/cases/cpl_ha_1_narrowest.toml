# cpl_ha_1 test vector: every width at its least: pass strips 0.35 um (M1.e, M1.b, Cnt.c), the rest one contact across.
# Built into build/variant/NAME and judged by signoff's drc and lvs.
cell = "cpl_ha_1"
chosen_by = "test case"

[vector]
sum_w = 0.35
carry_w = 0.35
sum_inv_wn = 0.3
sum_inv_wp = 0.3
sum_inv_nf = 1
carry_inv_wn = 0.3
carry_inv_wp = 0.3
carry_inv_nf = 1
restorer = true
sum_rest_w = 0.3
carry_rest_w = 0.3
rest_l = 0.13
