# Review table

One row for each finding of the Bupal design review. "Step N" is step N of Bupal architecture,
section 14 (order of work); "open" means the step that shows the fix has not landed yet.

| id | finding | fix | shown by | status |
|---|---|---|---|---|
| R1 | goals in bench form never resolve | goals name `spec.ROW` and `CELL.area_um2` | goals check of the whole `signoff run`, once step 13 gives the chain figures | open |
| R2 | ihp-sg13g2 ignores ADDITIONAL_LIBS | ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS | step 6: the block's synthesis and OpenROAD see the library's arcs | open |
| R3 | one static deck for 12 cells | one `static_CELL` bench per cell | benches static_cpl_xor2_1, static_cpl_s2d_1, static_cpl_d2s_1 (`python -m bupal static CELL`, one `.op` of every legal state as parallel copies), judged per cell by the spec rows of a whole `signoff run`; tests/test_static.py | shown for the three drawn cells (step 3) |
| R4 | pin swapping breaks dual-rail pairs | two-rail functions, no-swap test, block function test | Liberty functions over both rails with pair terms (bupal/logic.py); tests/test_logic.py: swapping any two input pins of every drawn cell and of a 2-bit carry look-ahead changes some output, a true-rail form fails the check; step 6: block function test with pin swapping on | no-swap test shown (step 3); block test open |
| R5 | characterisation does not fit CI | sensitising states, screening, per-cell grid, session decks | bupal/char.py: side states from the Boolean difference (tests/test_logic.py, brute force on a 2-bit carry look-ahead), one screening transient per input where a timing group has several states, one transient per slew row with the loads as copies, rise and fall in one run; the budget table below: 48 s on 2 cores for the three drawn cells, projected over the share for cpl_cla4_1 | shown for the drawn cells (step 3); cpl_fa_1 and cpl_cla4_1 open (see the budget table) |
| R6 | no stage budget; CI near 60 min on 2 cores | stage shares, stage times in the CI log, OMP_NUM_THREADS=1, DRC `--mp 1` | `make test` prints `stage NAME: N s` for build, characterise, views, variant, pytest and signoff; every ngspice run of the characteriser and the benches sets `set num_threads=1` as well as OMP_NUM_THREADS=1; the budget table below | shown (step 3); the block and faults stages are not built yet |
| R7 | pin access as 168 OpenROAD runs | one design, one pin_access | step 7: pin access study and its placed-alone test | open |
| R8 | fault builds re-run characterisation and the block | per-cell Make targets; one `fails` each | fault restorer_cut (tests/faults/restorer_cut.patch): `build = "make cpl_xor2_1"` remakes only that cell's layout, schematic and LEF, `fails = "spec:static_cpl_xor2_1"`; caught in 4 s by `signoff run --only faults` and in every whole run (51.6 uA at typ against 10 nA); fa_swapped_pair and cla4_swapped_gp come with their cells (steps 4, 11) | shown for restorer_cut (step 3) |
| R9 | issues too large; DRC is 85% of a loop evaluation | two-cell steps; one DRC per loop batch | step 5: sizing loop, one run_drc.py a batch | open |
| R10 | strips fail on density and latch-up; markers misattributed | pinned DRC command; legal mini-layouts; markers by box | tests/test_strips.py: every rule-table entry drawn as a strip inside a template frame with its taps, at the value and one 0.005 um step below, one pinned `run_drc.py --no_density --mp 1` run per sense (main and maximal rule sets), each strip judged by the markers inside its own box; tests/test_drcjudge.py: a marker just outside a box is not counted, a below-value strip with only another rule fails, a missing or garbled report and a run that cannot start fail. All 23 entries clean at the value and caught one step below (pytest run of step 2) | shown (step 2) |
| R11 | loop dies on its own reject case; workers change the answer | three outcomes; fixed batches; rounded ranking and printing | step 5: sizing loop, 1 and 3 workers byte-equal | open |
| R12 | loop scores from ideal sources | score in context; energy from every supply | step 5: sizing loop benches | open |
| R13 | a listed miss fails CI; signoff never runs whole | `test:NODEID` rows, xfail(strict), signoff always runs | tests/test_conftest_xfail.py (listed failure exits 0, unlisted failure 1, listed pass 1 as stale, row naming no case fails); tests/test_pending.py (each locked cell without a folder has its pending rows; a garbled file is refused); `make test` runs every later stage and signoff whole after a failed build, variant or pytest stage | shown (step 1) |

## Second review of the plan

Four cases filed against the plan and the specification after the design review, read as written
and, where a part exists, run on it. Each case that holds stands in signoff/pending under
`brief:review2:N` until the part it names carries its rule and a test shows the rule holds.

| id | case | shown by | holds | rule for the part (not built yet) | status |
|---|---|---|---|---|---|
| S1 | B->X of an XOR-type cell ignores the driver of its diffusion pair A/A_N, which all cells sharing that pair load at once | report "Review 2: shared driver on diffusion inputs, current through data pins", case 1 (`bash benches/study_run.sh shared_driver`, typ, extracted cpl_xor2_1): one sg13g2_inv_1 per rail shared by 16 cells adds 287 to 382 ps (+218 to +462%) to B->X; 15 to 17 ps at N = 1 | yes | characteriser (step 3): gate-pin arcs are also simulated with the diffusion pair driven by one library _1 stage shared by N cells; the added delay ships as a derate and the diffusion pins carry a fanout limit of N | open |
| S2 | internal energy of one input event stored in each output's arc, so a power tool charges it once per switching output | reasoning on the planned definition (architecture section 4, internal power per arc); nothing simulated | yes, by reasoning | characteriser (step 3): each event's internal energy is split among the outputs that switch; a test sums, for one input event, the energies a power tool would add and compares with the simulated cell energy | open |
| S3 | static and switching current delivered through the data pins is missing from figures measured at VDD | report above, case 3 (`bash benches/study_run.sh data_pin`, typ and slow): the inputs deliver 14.8% (typ) and 8.9% (slow) of worst-state static power and 14 to 16% of the energy of one B edge; the low data pin sinks 51% (typ) of VDD's static current | yes | static benches and characteriser (step 3): current and energy from every source, VDD and each input, less the charge already counted as pin capacitance | open |
| S4 | the block's function test compares the routed netlist with RTL of the same wiring, so a crossed pair or a swapped G/P passes | reasoning on architecture section 7 (function); nothing simulated | yes, by reasoning | block (step 6): the routed netlist is compared with an independent behavioural model (`a + b`, plain Boolean flag and select expressions) and fails on any x after reset | open |

The case 1 hand estimate (N x Q_cell / I_on of sg13g2_inv_1) reads 1.44 to 1.85 times the
simulated added delay: close enough to show the effect, not tight enough to catch a factor of 2.
A study finding for step 3: `OMP_NUM_THREADS=1` alone does not keep ngspice-45 to one thread; the
study decks set `set num_threads=1` in their control blocks.

## Recorded figures

| figure | value | run |
|---|---|---|
| cpl_s2d_1 skew \|t(Y) - t(Y_N)\|, worse edge of A, 5 fF on each output, A a 50 ps (20-80%) ramp | 1.78 ps typ_1p20V_25C (A rising 0.05 ps, falling 1.78 ps); 2.90 ps slow_1p08V_125C (1.59 ps, 2.90 ps) | `signoff sim signoff/bupal.toml skew_s2d` at commit 3a4ab84 (the starting vector), extracted netlist; each whole `signoff run` prints it again as the stretch row s2d_skew |

## Budget table

Stage wall times of `bash .ci/run` on a fresh clone with the sign-off folder beside it, in
seconds: 8 cores at commit 2839467; 2 cores (`taskset -c 0,1`) at commit 2839467 too, except
the characterise projection below, which uses the 48 s of the same stage at commit 603aa58
(same decks). The share is architecture section 11's, in minutes; stages not built yet have no
figure.

| stage | share (min) | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|---|
| build (layout, schematic, LEF, `signoff extract`) | 1 | 3 | 3 |
| characterise (both corners) | 10 | 15 | 45 |
| views (Verilog) | 1 | 0 | 1 |
| variant (8 test vectors, drc and lvs) | in slack | 44 | 61 |
| block | 9 | not built | not built |
| pytest | 6 | 21 | 21 |
| signoff, whole, with the one fault (restorer_cut) | 20 | 8 | 20 |
| total, with installs | 60 | 99 | 158 |

Characterise share projected from the measured run: 48 s on 2 cores for 5,100 device-copy-rows
(each slew row of a transient times its copies times the devices of the cell: cpl_xor2_1 200
copy-rows of 10 devices at each corner, cpl_s2d_1 50 of 8, cpl_d2s_1 25 of 6), i.e. 0.019
CPU-s per device-copy-row.

| cell | assumed | device-copy-rows (both corners) | projected, 2 cores |
|---|---|---|---|
| cpl_fa_1 | 30 devices; 3 inputs x 2 to 4 tabulated side states x 5 slews; 5 loads x 4 outputs a row | 36,000 to 72,000 | 5.6 to 11.3 min |
| cpl_cla4_1 | 70 devices; 9 inputs x about 8 tabulated side states x 5 slews; 5 loads x 8 outputs a row | about 2,000,000 | about 5 h |

What brings them inside the share, to be built before cpl_fa_1 (step 4): one copy per load
with every output loaded, not one per load and output (cpl_fa_1 / 4, cpl_cla4_1 / 8); a row
only for the outputs whose timing group chose that side state; a 4 x 4 grid where the tables
bend little (/ 1.56). With these, cpl_fa_1 projects to 0.9 to 1.8 min and cpl_cla4_1 to about
25 min on 2 cores, still over the 10-minute share: cpl_cla4_1 also needs its screening kept to
the side states that set each output's slowest path.

## Static figures and second simulations (step 3)

Static benches, from the whole `signoff run` of `bash .ci/run` at commit 603aa58 (extracted
netlists; worst legal state; current from every source; VDD alone beside it):

| cell | corner | worst_na (nA, max 10) | worst_vdd_na (nA) | pass-node high (V) |
|---|---|---|---|---|
| cpl_xor2_1 | typ_1p20V_25C | 0.144 | 0.122 | px 1.20, pxn 1.20 |
| cpl_xor2_1 | slow_1p08V_125C | 0.801 | 0.730 | px 1.08, pxn 1.08 |
| cpl_s2d_1 | typ_1p20V_25C | 0.162 | 0.132 | n2 1.20 |
| cpl_s2d_1 | slow_1p08V_125C | 1.003 | 0.994 | n2 1.08 |
| cpl_d2s_1 | typ_1p20V_25C | 0.103 | 0.091 | q 1.20, qn 1.20 |
| cpl_d2s_1 | slow_1p08V_125C | 0.610 | 0.608 | q 1.08, qn 1.08 |

Figures that signoff does not re-simulate, each against a second simulation or a hand estimate
at typ_1p20V_25C (tests/test_char_second.py and tests/test_static.py, run by every `make test`;
figures from the pytest run at commit 603aa58):

| figure | point | Liberty | second figure | bound |
|---|---|---|---|---|
| delay, cpl_xor2_1 B->X, A = 0, X rising / falling | slew 80 ps, load 10 fF | 110.83 / 165.31 ps | single-copy single-edge deck 110.98 / 165.42 ps; swapped edges differ by -32.9% / +49.3% | 3% |
| output inverter's share of that delay, rising / falling | 1 to 10 fF at slew 80 ps | 28.14 / 33.35 ps | C V/2 / I_on: 22.81 / 18.62 ps | x 2 |
| input capacitance, cpl_xor2_1 B | worst side state | 2.402 fF | gate area x Cox (15.41 fF/um2, the kit's toxo) 2.004 fF + wiring 1.013 fF = 3.016 fF | 35% |
| internal energy, cpl_s2d_1, A rising | slew 18.6 ps, load 1 fF | 0.985 fJ (Y and Y_N summed) | C V2 of Y's own capacitance 0.727 fJ (reads low) | x 2 |
| leakage, cpl_d2s_1, A = 1 | .op | 82.384 pW | single-copy .op, every source: 82.384 pW (VDD alone reads 16.9% low) | 2% |
| static current, cpl_xor2_1, A = 1, B = 1 | .op | bench: all sources | single-copy .op deck | 2% |
