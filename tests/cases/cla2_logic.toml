# 2-bit carry look-ahead, dual rail: the side-state generator against brute
# force (architecture section 4), and a Liberty-function case beyond the cells.
# Keys as a recipe's LOGIC: logical input = its complement pin; output = function.

[inputs]
G0 = "G0_N"
P0 = "P0_N"
G1 = "G1_N"
P1 = "P1_N"
CI = "CI_N"

[outputs]
C1 = "G0 | P0 & CI"
C2 = "G1 | P1 & G0 | P1 & P0 & CI"
C1_N = "!(G0 | P0 & CI)"
C2_N = "!(G1 | P1 & G0 | P1 & P0 & CI)"
