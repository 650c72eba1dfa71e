# cpl_fa_1 test vector: every width at its least: pass strips 0.35 um (M1.e, M1.b, Cnt.c), the rest one contact across; one carry finger.
# Built into build/variant/NAME and judged by signoff's drc and lvs.
cell = "cpl_fa_1"
chosen_by = "test case"

[vector]
prop_w = 0.35
sum_w = 0.35
carry_w = 0.35
carry_nf = 1
buf_wn = 0.3
buf_wp = 0.3
buf_nf = 1
sum_inv_wn = 0.3
sum_inv_wp = 0.3
sum_inv_nf = 1
carry_inv_wn = 0.3
carry_inv_wp = 0.3
carry_inv_nf = 1
restorer = true
prop_rest_w = 0.3
sum_rest_w = 0.3
carry_rest_w = 0.3
rest_l = 0.13
