# Review 2: shared driver on diffusion inputs, current through data pins

Use case: decide whether two cases raised in the second review of the plan (Bupal architecture, sections 4 and 5) are real on the drawn cpl_xor2_1. Both are run on the post-layout netlist, not on the schematic.

Accept: each case is shown or shown wrong by ngspice figures; the case 1 hand estimate is within a factor of 2 of the simulated added delay at N = 16.

Inputs, all runs: `build/extracted/cpl_xor2_1.spice` (Magic extraction by `signoff extract`, md5 a8aaad72, first written 2026-12-20 15:34 UTC at commit feefdb4; written again at the commit that adds this report with the same md5, and the study re-run there gave byte-equal figures): pass sg13_lv_nmos W = 0.5 um, restorer sg13_lv_pmos W = 0.3 um, output inverters Wn = 0.74 um / Wp = 1.12 um, L = 0.13 um. Kit models `.lib cornerMOSlv.lib mos_tt` (typ: 1.2 V, 25 C) and `mos_ss` (slow: 1.08 V, 125 C), ngspice-45, kit `.spiceinit`, PDK=ihp-sg13g2, one thread, one folder per run under `build/study/`. B and B_N: ideal straight ramps, 50 ps 20-80% (83.3 ps 0-100%), switched together. Each output X and X_N loaded with 5 fF.

Command, both cases (the figures below were made at commit 4795ec9 by the runner of that commit, `bash benches/study_run.sh`; the runner is now `python -m bupal study`, and its run at the commit that replaced it gave the same figures to the printed digits, 100 s on one core for case 1):

```
python -m bupal study            # or: shared_driver | data_pin
```

It writes `build/study/{shared_driver,data_pin_current_typ,data_pin_current_slow}/figures.txt` and fails with one line when ngspice exits non-zero or any figure the deck echoes is missing or not a number.

## Case 1: one driver on A/A_N of N cells

Deck: `benches/study_shared_driver.sp` (run `shared_driver`, typ). One transient: B rises at 200 ps and falls at 2200 ps; 12 groups in parallel: A = 1 or 0, N = 1, 4, 16 cells on one A/A_N pair, driven (a) by ideal DC sources or (b) by one sg13g2_inv_1 per rail with static inputs. Delay is B at 50% to X at 50% on the first cell of the group.

B->X delay, ps (typ):

| A | N | X edge | (a) ideal | (b) inv_1 | added, ps | added, % of (a) |
|---|---|---|---|---|---|---|
| 1 | 1 | rise | 82.6 | 99.5 | 16.9 | 20.4 |
| 1 | 1 | fall | 133.7 | 149.5 | 15.8 | 11.8 |
| 1 | 4 | rise | 82.6 | 158.3 | 75.6 | 91.6 |
| 1 | 4 | fall | 133.7 | 206.3 | 72.6 | 54.3 |
| 1 | 16 | rise | 82.6 | 464.2 | 381.6 | 461.9 |
| 1 | 16 | fall | 133.7 | 466.9 | 333.1 | 249.1 |
| 0 | 1 | rise | 80.9 | 97.0 | 16.1 | 19.9 |
| 0 | 1 | fall | 131.9 | 147.0 | 15.1 | 11.5 |
| 0 | 4 | rise | 80.9 | 153.8 | 72.9 | 90.1 |
| 0 | 4 | fall | 131.9 | 201.4 | 69.5 | 52.7 |
| 0 | 16 | rise | 80.9 | 409.7 | 328.8 | 406.2 |
| 0 | 16 | fall | 131.9 | 418.8 | 286.9 | 217.5 |

The ideal-source delay does not move with N (same figure at N = 1, 4, 16), as expected of an ideal source.

Second figure for the ideal-source delay: the characteriser's Liberty (build/lib/bupal_typ_1p20V_25C.lib at commit cfd46ef, B -> X tables interpolated bilinearly to 50 ps and 5 fF) gives A = 1: rise 81.8 ps, fall 132.9 ps; A = 0: rise 79.9 ps, fall 130.9 ps, within 1.3% of column (a); the other edge differs by 60%.

Driver rails during the B rise edge, N = 16, inv_1: A = 1: A falls to 0.31 V, A_N rises to 0.48 V. A = 0: A_N falls to 0.54 V, A rises to 0.48 V. Both rails meet near mid-supply for the length of the edge.

Hand estimate, N = 16: the rail driver must move N cells' charge at its on-current, t_add = N Q_cell / I_on, i.e. R_on N Q_cell / (VDD/2) with R_on = (VDD/2) / I_on; the rail that takes longer governs. Q_cell: charge one cell draws from (or returns to) each ideal A/A_N source over the B rise edge (200 to 1200 ps), from the N = 16 ideal group. I_on: sg13g2_inv_1 output current with the output held at VDD/2, from the same run (t = 0).

| A | Q_cell high rail, fC | Q_cell low rail, fC | I_on p / n, uA | R_on p / n, kOhm | hand t_add, ps | simulated t_add rise / fall, ps | hand / sim |
|---|---|---|---|---|---|---|---|
| 1 | 2.78 (from A) | 8.67 (into A_N) | 193.6 / 253.3 | 3.10 / 2.37 | 16 x 8.67 fC / 253.3 uA = 547.7 | 381.6 / 333.1 | 1.44 / 1.64 |
| 0 | 2.35 (from A_N) | 8.40 (into A) | 193.6 / 253.3 | 3.10 / 2.37 | 16 x 8.40 fC / 253.3 uA = 530.8 | 328.8 / 286.9 | 1.61 / 1.85 |

The high rail alone would give 16 x 2.78 fC / 193.6 uA = 229.8 ps (A = 1). The estimate is within a factor of 2 on all four edges and reads high: the 8.7 fC is counted to the end of the window, past the 50% crossing of X. The low rail takes 3.1x the charge the high rail gives: the discharge of the old-high pass node plus the current of the restorer pMOS that holds that node until the pass device wins; the split between the two was not measured.

Verdict: the case holds. At N = 16 one sg13g2_inv_1 per rail adds 381.6 ps (+462%) to B->X rise and 333.1 ps (+249%) to B->X fall for A = 1, and 328.8 ps (+406%) / 286.9 ps (+218%) for A = 0; even at N = 1 it adds 15 to 17 ps (11 to 20%). The rails collapse to 0.31 to 0.54 V during the edge: past N = 4 the shared driver, not the cell, sets the delay. A Liberty B->X arc measured from ideal A/A_N sources cannot see the driver of A, so STA of a datapath that fans one A/A_N pair out to many cells reads B->X several times too fast; the A/A_N fanout and driver have to be in the characterisation or limited by a rule.

Not simulated: slow corner; B/B_N from a real driver; X_N; drivers other than sg13g2_inv_1; wiring between driver and cells; slews and loads other than 50 ps and 5 fF; A switching; other cells; whether the mid-rail excursion upsets other gates that read A/A_N.

## Case 3: current through the data pins

Deck: `benches/study_data_pin_current.sp` (runs `data_pin_current_typ`, `data_pin_current_slow`). One `.op` over four parallel copies, one per legal state, every pin on its own ideal source (VDD, VSS, A, A_N, B, B_N); then one transient with two more copies, A static at 1 or 0, one B edge (B rises, B_N falls) at 200 ps, charges and energies integrated from 200 to 1200 ps. `gmin = 1e-15`, `abstol = 1e-15`; the KCL residual of each state is below 1e-4 pA.

Static current, pA, delivered by each source (negative: the source takes current), and into VSS:

| corner | state A B | VDD | A | A_N | B | B_N | into VSS | P from VDD, pW | P from all sources, pW | inputs' share of P, % |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 0 | 122.5 | -62.1 | 9.6 | -0.8 | 11.6 | 80.9 | 147.0 | 172.5 | 14.8 |
| typ | 0 1 | 122.5 | -62.1 | 9.6 | 11.6 | -0.8 | 80.9 | 147.0 | 172.5 | 14.8 |
| typ | 1 0 | 122.5 | 9.6 | -62.1 | -0.8 | 11.6 | 80.9 | 147.0 | 172.5 | 14.8 |
| typ | 1 1 | 122.5 | 9.6 | -62.1 | 11.6 | -0.8 | 80.9 | 147.0 | 172.5 | 14.8 |
| slow | 0 0 | 729.9 | -242.6 | 68.8 | -0.3 | 2.2 | 558.0 | 788.3 | 865.0 | 8.9 |
| slow | 0 1 | 729.9 | -242.6 | 68.8 | 2.2 | -0.3 | 558.0 | 788.3 | 865.0 | 8.9 |
| slow | 1 0 | 729.9 | 68.6 | -242.6 | -0.3 | 2.2 | 557.9 | 788.3 | 864.8 | 8.8 |
| slow | 1 1 | 729.9 | 68.6 | -242.6 | 2.2 | -0.3 | 557.9 | 788.3 | 864.8 | 8.8 |

Worst-state static power: typ (i) VDD alone 147.0 pW, (ii) all sources 172.5 pW; slow (i) 788.3 pW, (ii) 865.0 pW. In the brief's state (A = 1, B = 1) the high data pin A delivers 9.6 pA (typ) that no VDD meter sees, and the low data pin A_N takes 62.1 pA, 51% of VDD's current (33% at slow), that no VSS meter sees.

One B rise edge, charge delivered in fC (negative: taken), energy in fJ (sources at 0 V deliver none):

| corner | A | Q VDD | Q A | Q A_N | Q B | Q B_N | Q into VSS | E VDD | E A+A_N | E B+B_N | A/A_N share of E, % | high data pin share of high-level charge, % | low data pin charge / VDD charge, % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1 | 14.67 | 2.78 | -8.67 | 2.89 | -2.72 | 8.94 | 17.60 | 3.34 | 0.37 | 15.7 | 15.9 | 59.1 |
| typ | 0 | 14.81 | -8.40 | 2.35 | 2.37 | -2.26 | 8.87 | 17.77 | 2.82 | -0.18 | 13.8 | 13.7 | 56.7 |
| slow | 1 | 13.03 | 2.44 | -7.50 | 2.55 | -2.41 | 8.13 | 14.08 | 2.64 | 0.31 | 15.5 | 15.8 | 57.5 |
| slow | 0 | 13.14 | -7.20 | 2.02 | 2.09 | -1.99 | 8.06 | 14.19 | 2.18 | -0.16 | 13.5 | 13.3 | 54.8 |

"High data pin share" is Q(A or A_N at VDD) / (that + Q VDD). Q VDD includes the 5 fF output that rises (6.0 fC typ, 5.4 fC slow).

Verdict: the case holds. The input sources deliver 14.8% (typ) and 8.9% (slow) of the worst-state static power, so leakage counted from VDD alone reads 15% / 9% low; and the low data pin takes 51% / 33% of VDD's static current, so leakage counted at VSS reads lower still. On a B edge the high data pin supplies 13.7 to 15.9% of the charge drawn from high-level sources and 13.5 to 15.7% of the energy, and the low data pin takes 55 to 59% of the charge VDD gives. For a datapath user this is sizeable: the energy is billed to whichever cell drives A/A_N, whose own Liberty power does not contain it, so leakage and internal power of the CPL cells must be counted over every source in the bench, not from VDD alone. The sizing loop (Bupal architecture, section 5; step 5 of section 14) is planned to score in context, with energy from every supply in its bench; it does not exist yet.

Not simulated: B falling, A or A_N switching (the data pins' own edges); real drivers on the pins (ideal sources here, so the charge is what the pins ask, not what a driver gives); corners other than typ and slow; other cells.

## Run notes

- OMP_NUM_THREADS=1 alone did not hold ngspice-45 to one thread: the process ran two busy threads (user 68 s for 35 s real in a probe of the case 1 deck). ngspice sets its own OpenMP count unless `num_threads` is set; both decks `set num_threads=1` in `.control`, after which user time equals real time (51.4 s user, 51.6 s real for the three runs). The characteriser and the loop (Bupal architecture, sections 4 and 11) need the same line.
- Each figure is echoed from its own vector: ngspice keeps an old vector when a later `let` fails, so a reused name would print a stale value instead of an empty one.
