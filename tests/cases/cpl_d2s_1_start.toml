# cpl_d2s_1 test vector: the start vector of the sizing loop, which the loop tests start from.
# Built into build/variant/NAME and judged by signoff's drc and lvs.
cell = "cpl_d2s_1"
chosen_by = "test case"

[vector]
pd_w = 0.50       # um, each nMOS pull-down (N1 gate A_N, N2 gate A)
rest_w = 0.30     # um, each cross-coupled pMOS
rest_l = 0.13     # um, each cross-coupled pMOS
inv_wn = 0.74     # um, output inverter nMOS, per finger
inv_wp = 1.12     # um, output inverter pMOS, per finger
inv_nf = 1        # fingers of the output inverter
