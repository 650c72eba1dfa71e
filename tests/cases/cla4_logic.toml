# 4-bit carry look-ahead after the paper's figure (A 3.8ns CMOS 16x16 Multiplier Using
# Complementary Pass Transistor Logic, section 2, Fig. 5), dual rail: the logic of cpl_cla4_1
# for the side-state counts that project its characterisation. Keys as a recipe's LOGIC.
[inputs]
G0 = "G0_N"
P0 = "P0_N"
G1 = "G1_N"
P1 = "P1_N"
G2 = "G2_N"
P2 = "P2_N"
G3 = "G3_N"
P3 = "P3_N"
CI = "CI_N"

[outputs]
C1 = "G0 | P0 & CI"
C2 = "G1 | P1 & G0 | P1 & P0 & CI"
C3 = "G2 | P2 & G1 | P2 & P1 & G0 | P2 & P1 & P0 & CI"
CO = "G3 | P3 & G2 | P3 & P2 & G1 | P3 & P2 & P1 & G0 | P3 & P2 & P1 & P0 & CI"
C1_N = "!(G0 | P0 & CI)"
C2_N = "!(G1 | P1 & G0 | P1 & P0 & CI)"
C3_N = "!(G2 | P2 & G1 | P2 & P1 & G0 | P2 & P1 & P0 & CI)"
CO_N = "!(G3 | P3 & G2 | P3 & P2 & G1 | P3 & P2 & P1 & G0 | P3 & P2 & P1 & P0 & CI)"
