# Bupal recorded figures

Use case: the measured figures of the drawn cells (cpl_xor2_1, cpl_s2d_1, cpl_d2s_1) that a reader
of the Liberty or the datasheet asks for and that no signoff limit prints whole: the converter's
skew, the static benches per corner, and the figures checked against a second simulation or a
closed-form estimate. Each names the run that made it; the cores of a run are given where they were
recorded (none of these figures depends on them).

Accept: each figure reproduces from its command at its commit; the second figures lie within the
bound of their row.

## cpl_s2d_1 skew

|t(Y) - t(Y_N)| at 50%, worse edge of A, 5 fF on each output, A a 50 ps (20-80%) ramp; extracted
netlist of the starting vector.

| corner | skew (ps) | A rising / falling (ps) |
|---|---|---|
| typ_1p20V_25C | 1.78 | 0.05 / 1.78 |
| slow_1p08V_125C | 2.90 | 1.59 / 2.90 |

Run: `signoff sim signoff/bupal.toml skew_s2d` at commit 3a4ab84, cores not recorded. Each whole
`signoff run` prints it again as the stretch row s2d_skew.

## Static benches

Worst legal state, extracted netlists; `worst_na` counts current from every source, `worst_vdd_na`
VDD alone beside it. Run: the whole `signoff run` of `bash .ci/run` on a clean clone at commit
603aa58, cores not recorded.

| cell | corner | worst_na (nA, max 10) | worst_vdd_na (nA) | pass-node high (V) |
|---|---|---|---|---|
| cpl_xor2_1 | typ_1p20V_25C | 0.144 | 0.122 | px 1.20, pxn 1.20 |
| cpl_xor2_1 | slow_1p08V_125C | 0.801 | 0.730 | px 1.08, pxn 1.08 |
| cpl_s2d_1 | typ_1p20V_25C | 0.162 | 0.132 | n2 1.20 |
| cpl_s2d_1 | slow_1p08V_125C | 1.003 | 0.994 | n2 1.08 |
| cpl_d2s_1 | typ_1p20V_25C | 0.103 | 0.091 | q 1.20, qn 1.20 |
| cpl_d2s_1 | slow_1p08V_125C | 0.610 | 0.608 | q 1.08, qn 1.08 |

## Figures that signoff does not re-simulate

signoff re-simulates every Liberty table, pin capacitance, leakage and energy (its arcs check) and
the function (its logic check); it takes a bench's printed figures as printed. Each such figure
is compared at one point with a second simulation, at typ_1p20V_25C, by the test named:

| figure | point | second figure | bound | test |
|---|---|---|---|---|
| static bench worst current, cpl_xor2_1 | A = 1, B = 1 | single-copy .op deck, every source (VDD alone reads about 15% low) | 2% | tests/test_static.py::test_xor_state_11_matches_single_copy_deck |
| static bench pass-node high, cpl_xor2_1 px, pxn | A = 1, B = 1 | the same deck's node levels | 1 mV | the same |
| skew_s2d delays and skew, cpl_s2d_1 | 50 ps ramp, 5 fF | own deck, crossings found in Python | 1 ps each delay, 0.5 ps the skew | tests/test_study.py::test_skew_bench_against_a_plain_deck |
| study case 3 static power, cpl_xor2_1, every state | .op | bupal.static's bench on the same netlist | 2% | tests/test_study.py::test_data_pin_static_power_against_the_static_bench |
| study case 1 ideal-source B -> X delay | 50 ps, 5 fF | the characteriser's Liberty, interpolated | 1.3% (computed once) | report "Review 2: shared driver on diffusion inputs, current through data pins", case 1 |
| cpl_s2d_1's delay and transition tables between index points (signoff's arcs check judges grid points and bends) | 0.19 ns and 0.025 pF, 0.6 ns and 0.08 pF, and the middle of every grid cell, both corners | plain deck, ngspice's own measures, 5 ps steps; the tables read as OpenSTA reads them (checked against its report_dcalc) | 5% or 2 ps | tests/test_between_points.py |

Until commit cfd46ef, tests/test_char_second.py also compared one delay, one pin capacitance, one
energy and one leakage with plain decks and closed-form estimates; signoff's arcs check does each
of these, so the file went in the repair of the first landed steps.

## cpl_s2d_1 skew after the sizing loop

The loop (report "Bupal sizing loop: cpl_s2d_1") does not score skew. At its chosen vector the
skew_s2d bench (5 fF on each output, A a 50 ps ideal ramp) reads 8.03 ps typ and 11.63 ps slow
(whole `signoff run` at commit 5bf157e), against 1.78 ps and 2.90 ps at the start vector. In the
loop's own context (A from sg13g2_inv_1, each output loading two sg13g2_inv_1 inputs) the same
vectors give the opposite: the start vector 6.8 ps typ and 12.5 ps slow (A rising: Y rise against
Y_N fall), the chosen one 0.2 ps and 2.1 ps (evaluate.txt of candidates #0 and #17 in the loop's
run folders). Neither context is the block's, where cpl_s2d_1 drives cpl_fa_1's diffusion pairs;
the skew's bound and its context stay open.
