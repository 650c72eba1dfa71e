# cpl_xor2_1 test vector: the start vector of the sizing loop, the inverters at sg13g2_inv_1's
# widths; the bad-input cases edit it. Built into build/variant/NAME and judged by signoff's drc and lvs.
cell = "cpl_xor2_1"
chosen_by = "test case"

[vector]
pass_w = 0.50     # um, each of the four pass nMOS
inv_wn = 0.74     # um, output inverter nMOS, per finger
inv_wp = 1.12     # um, output inverter pMOS, per finger
inv_nf = 1        # fingers of each output inverter
restorer = true   # cross-coupled pMOS restorer on the pass nodes
rest_w = 0.30     # um
rest_l = 0.13     # um
