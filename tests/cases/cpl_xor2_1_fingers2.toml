# Second sizing vector of cpl_xor2_1: other widths and two fingers on each
# output inverter. Built into build/variant and judged by signoff's drc and
# lvs through the configuration's [vars] (out = "build/variant").
cell = "cpl_xor2_1"
chosen_by = "test case"

[vector]
pass_w = 0.60
inv_wn = 0.50
inv_wp = 0.80
inv_nf = 2
restorer = true
rest_w = 0.35
rest_l = 0.15
