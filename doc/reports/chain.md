# Chain: ten-stage carry chains, cpl_fa_1 against the kit's cells

Use case: the datapath team's question, whether a ripple carry of cpl_fa_1 beats the same adder made
from sg13g2_stdcell, per bit, in ps, in FO4 and in fJ, at both locked corners, post-layout.

Accept: the signoff bench `chain` prints `cpl_fa_1_ps_per_bit`, `cpl_fa_1_fj_per_bit`,
`kit_fa_ps_per_bit`, `kit_fa_fj_per_bit` and `fo4_ps` at both corners on extracted netlists (the
stretch rows chain_cpl_* and chain_kit_* and the goals chain_delay_vs_kit, chain_energy_vs_kit read
them), and `cpl_vs_kit_delay`, cpl_fa_1_ps_per_bit over kit_fa_ps_per_bit of the same run, which
the locked row chain_cpl_vs_kit bounds to at most 1.0 at each corner; OpenSTA's figure for the same
path stands beside each; the cpl_fa_1 delay and energy lie within [0.67, 1.5] of the hand estimate
(tests/test_chain.py).

## Bench

benches/chain.sp, one deck a corner:

- cpl_fa_1: 10 stages, CO/CO_N of stage k into CI/CI_N of stage k+1; carry in from cpl_s2d_1 (Y/Y_N
  into stage 1's CI/CI_N); an eleventh stage loads the tenth; A = 1, B = 0 from ideal sources, so
  every stage propagates; sums open.
- Kit full adder a bit: P = sg13g2_xor2_1(A, B), G = sg13g2_and2_1(A, B), CO = sg13g2_a21o_1 with CI
  on A1 (the faster input in the kit's Liberty), P on A2, G on B1, i.e. CO = (P & CI) | G; S =
  sg13g2_xor2_1(P, CI). Single rail, carry in from sg13g2_buf_1; 10 stages and a load stage as above.
- Carry in: a straight ramp of 50 ps 20-80% on cpl_s2d_1's A and on sg13g2_buf_1's A, rising at
  1 ns and falling at 7 ns; each edge has a 6 ns window, and every carry crossing must fall inside
  its window (a carry that does not switch fails the run).
- Per bit: stages 2..9, (t(carry 9) - t(carry 1)) / 8 at 50%, i.e. the mean of their stage
  delays, for each rail (cpl: CO, CO_N; kit: CO) and each edge of that node. `ps_per_bit` is the
  worst of them. The deck also prints the slowest single stage of 2..10 (`cpl_stage_max_ps`,
  `kit_stage_max_ps`).
- Energy: every source of a chain integrated over each window: the cells' VDD (the load stage's
  included), the driver's VDD, the A/B sources and the step source. `fj_per_bit` = the mean of the
  rise and fall windows over 10 bits: one operation is one carry-in edge. The windows hold leakage
  too; `cpl_static_nw` and `kit_static_nw` print it (at most 0.02 fJ and 0.12 fJ a bit a window).
- FO4: sg13g2_inv_1 (signoff's extraction, as the kit row) driving four copies, each loaded by
  four, edge shaped by two FO4 stages; mean of the rise and fall delays.

signoff supplies every cell the deck names as it extracts it, the kit's cells included
(`signoff extract` served them: build/extracted/sg13g2_{xor2_1,and2_1,a21o_1,buf_1,inv_1}.spice).
So the kit row is post-layout; no 'tool:' row is needed.

## cpl_fa_1 against the kit chain

The locked row chain_cpl_vs_kit, `cpl_vs_kit_delay` at each corner. Run: `signoff run
signoff/bupal.toml --only spec -j 2` at commit 4285e8b with uncommitted work in the work tree (the
deck's cpl_vs_kit_delay line among it), on the layouts that `make all` of that tree drew (its
Liberty stage failed; the bench does not read Liberty); `python -m bupal.chain` on build/extracted
gave the same figures (one ngspice thread a corner, 33 s each).

| corner | cpl_fa_1 ps/bit | kit ps/bit | cpl_vs_kit_delay | row (max 1.0) |
|---|---|---|---|---|
| typ_1p20V_25C | 139.815 | 111.883 | 1.2496 | fails |
| slow_1p08V_125C | 231.28 | 179.48 | 1.2886 | fails |

The row stands in the pending list until cpl_fa_1's carry path (Bupal architecture, section 14,
step 7) meets it.

## The carry-path step

cpl_fa_1 with CI on the sum gates, one carry pass finger beside its restorer with both restorer
gate lines on one level, complementary nets kept off neighbouring Metal2 tracks, and the sizing
loop run again on the ripple score max(A->CO, B->CO) + 6 x CI->CO + CI->S. FO4 of the same runs:
66.14 ps typ, 104.39 ps slow. Each row's run:

- landed: the whole `signoff run` at commit 5bf157e, 8 cores (the section above).
- circuit alone: CI on the sum gates in the landed layout's frame, drawn and extracted in the study
  of Bupal architecture, section 1 ("cpl_fa_1 circuit"); not run by this project; no energy
  figure there.
- circuit and layout: the carry-path layout at the loop's start vector (tests/cases/cpl_fa_1_start.toml:
  carry pass 0.73 um, its restorer 0.85 um), `python -m bupal.chain` at commit 6f41ff4's code
  (work tree, one ngspice thread a corner).
- after the loop: the vector the loop chose (report "Bupal sizing loop: cpl_fa_1", seed 1, budget
  96, commit 6f41ff4), `python -m bupal.chain` on `make all` of commit 698ab1a, one ngspice thread a
  corner.
- loop again: the loop run again at 88774b8, after cpl_s2d_1 (its bench's driver) took its pin
  landings (chosen #95: carry pass 0.715 um, least delay x energy); `python -m bupal.chain` on
  `make all` of commit 0b02dfd, one ngspice thread a corner.

| cpl_fa_1 | corner | ps/bit | FO4/bit | fJ/bit/op | over the kit chain |
|---|---|---|---|---|---|
| landed | typ | 139.82 | 2.11 | 49.86 | 1.250 |
| landed | slow | 231.28 | 2.22 | 39.80 | 1.289 |
| circuit alone (study) | typ | 132.7 | 2.01 | - | 1.186 |
| circuit alone (study) | slow | 219.2 | 2.10 | - | 1.221 |
| circuit and layout | typ | 129.43 | 1.96 | 47.49 | 1.157 |
| circuit and layout | slow | 211.32 | 2.02 | 38.00 | 1.177 |
| after the loop | typ | 126.81 | 1.92 | 46.16 | 1.133 |
| after the loop | slow | 207.96 | 1.99 | 36.94 | 1.159 |
| loop again | typ | 125.93 | 1.90 | 45.79 | 1.126 |
| loop again | slow | 206.54 | 1.98 | 36.65 | 1.151 |

The kit chain: 111.88 ps typ and 179.48 ps slow a bit in every run. The locked row
chain_cpl_vs_kit (at most 1.0 at each corner) does not hold: 1.126 typ and 1.151 slow after the
loop run again. The cell is 55 sites (landed 59): one carry finger makes the carry section narrower.

Arcs beside the chain, from the Liberty at one table point (input slew 0.08 ns, load 0.01 pF),
the slower edge and rail, each input pair switched together: `python -m bupal.chain --arcs LIB`
on the committed views of 82d70cd (before: the landed cell) and on `make all` of 698ab1a (after).

| arc | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| A->CO | 275.1 | 239.2 | 421.3 | 363.6 |
| B->CO | 281.7 | 257.8 | 431.5 | 392.4 |
| CI->CO | 128.4 | 134.4 | 190.4 | 199.2 |
| A->S | 321.0 | 295.1 | 499.5 | 467.2 |
| CI->S | 162.2 | 185.7 | 247.9 | 282.5 |

ps. At this point, from an ideal ramp and a 10 fF load, CI->CO is 6.0 ps (typ) and 8.8 ps (slow)
slower and CI->S 23.5 and 34.6 ps slower: one 0.73 um carry finger passes less current than the
landed two of 0.465 um, and the sum now follows CI through its gates. In the chain, where CI is
driven by the previous stage and loads it, the carry a bit is 13.0 ps (typ) and 23.3 ps (slow)
faster. A->CO and B->CO, the block's first arcs, are 24 to 58 ps faster at the table point.

Wiring of the carry nets after the loop, `python -m bupal wiring cpl_fa_1` on the same build
(targets of Bupal architecture, section 1, "Carry path layout"): cx 2.11 fF and cxn 3.06 fF
(target 1.4), CI 3.65 fF and CI_N 3.90 fF (target 2.5), CI to CI_N 0.63 fF (target 0.6), P to P_N
0.16 fF (target 1.5, met; 3.81 fF landed). cxn carries the an_y run under both carry strips to the
right restorer (0.9 fF of it to VSS), and the pbn pad column beside the right restorer drain (0.7
fF); CI_N couples 1.39 fF to pb and CI 0.98 fF to pbn: through the channel of the CO, CI, CI_N and
S_N landings only five Metal2 tracks pass for these four long nets. Every figure is in the report
"Bupal wiring".


## After the sizing loop

cpl_fa_1 at the vector the loop chose (seed 1, budget 96; report "Bupal sizing loop: cpl_fa_1"),
cpl_s2d_1 at its own chosen vector. Run: the whole `signoff run signoff/bupal.toml` at commit
5bf157e (8 cores), the chain bench's figures; STA: `benches/sta_chain.tcl` on the Liberty of the
same commit. The kit row is unchanged.

| chain | corner | ngspice ps/bit | FO4/bit | STA ps/bit | STA / ngspice | fJ/bit/op |
|---|---|---|---|---|---|---|
| cpl_fa_1 | typ_1p20V_25C | 139.82 | 2.11 | 156.31 | 1.118 | 49.86 |
| cpl_fa_1 | slow_1p08V_125C | 231.28 | 2.22 | 258.51 | 1.118 | 39.80 |
| kit cells | typ_1p20V_25C | 111.88 | 1.69 | 124.16 | 1.110 | 18.30 |
| kit cells | slow_1p08V_125C | 179.48 | 1.72 | 195.78 | 1.091 | 14.75 |

cpl_fa_1 / kit: delay 1.25 typ, 1.29 slow (before the loop 1.34 and 1.38); energy 2.73 typ, 2.70
slow (before 2.69 and 2.67). The loop took 6.4% (typ) and 6.9% (slow) off the carry delay a bit at
1% more energy; cpl_fa_1 post-layout is still slower than the kit's cells and spends 2.7 times
their energy.

## Figures at the start vector

Extracted netlists (signoff's extraction of the layout at commit 8aa37a8). FO4 = `fo4_ps` of the
same run: 66.14 ps typ, 104.39 ps slow. OpenSTA on the project's Liberty (build/lib) for
cpl_fa_1 and on the kit's Liberty for the kit row, same path, same divide.

| chain | corner | ngspice ps/bit | FO4/bit | STA ps/bit | STA FO4/bit | STA / ngspice | fJ/bit/op |
|---|---|---|---|---|---|---|---|
| cpl_fa_1 | typ_1p20V_25C | 149.42 | 2.26 | 170.47 | 2.58 | 1.141 | 49.26 |
| cpl_fa_1 | slow_1p08V_125C | 248.30 | 2.38 | 283.96 | 2.72 | 1.144 | 39.35 |
| kit cells | typ_1p20V_25C | 111.88 | 1.69 | 124.16 | 1.88 | 1.110 | 18.30 |
| kit cells | slow_1p08V_125C | 179.48 | 1.72 | 195.78 | 1.88 | 1.091 | 14.75 |

cpl_fa_1 / kit: delay 1.34 typ, 1.38 slow; energy 2.69 typ, 2.67 slow. The start vector does not
beat the kit's cells; the sizing loop (step 5) is where that is decided.

Table error on diffusion inputs (cpl_fa_1): STA reads 14.1% (typ) and 14.4% (slow) above ngspice.
The Liberty's CI and CI_N pin capacitances are 24.1 and 25.0 fF (typ), taken at the state that
loads the pin most; how the 14% splits between pin capacitance and table was not measured. The
kit's Liberty reads 9-11% above the extracted kit chain and within 1.3% of the kit's pre-layout
netlists (below).

Per rail and edge, ps/bit (ngspice, extracted):

| corner | CO rise | CO fall | CO_N rise | CO_N fall | kit CO rise | kit CO fall |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 149.42 | 145.72 | 145.98 | 149.10 | 106.51 | 111.88 |
| slow_1p08V_125C | 248.30 | 242.26 | 242.78 | 247.76 | 171.46 | 179.48 |

Energy per bit per operation, rise / fall windows (fJ): cpl_fa_1 48.89 / 49.64 typ, 39.02 /
39.68 slow; kit 17.87 / 18.73 typ, 14.53 / 14.98 slow.

Reference rows, not signed off:

| netlists | corner | cpl_fa_1 ps/bit | fJ/bit | kit ps/bit | fJ/bit | fo4_ps |
|---|---|---|---|---|---|---|
| cpl_fa_1 schematic (filled CDL), rest extracted | typ_1p20V_25C | 113.73 | 36.70 | 111.88 | 18.30 | 66.14 |
| cpl_fa_1 schematic (filled CDL), rest extracted | slow_1p08V_125C | 186.86 | 28.90 | 179.48 | 14.75 | 104.39 |
| kit pre-layout (kit's spice netlists) | typ_1p20V_25C | | | 122.56 | 20.12 | 78.15 |
| kit pre-layout (kit's spice netlists) | slow_1p08V_125C | | | 194.09 | 16.06 | 121.38 |

Layout costs cpl_fa_1 31% (typ) and 33% (slow) in delay: the extraction adds about 5.7 fF of wiring
to each carry net (CO of one stage and CI of the next, 2.0 fF of it CI to CI_N) and 2.6 fF to each
carry pass node, on about 16 fF of devices.

The kit's cells run faster extracted than from the kit's spice netlists although the device sizes
and diffusion areas agree (sg13g2_inv_1: same w, ad, pd). The extracted devices carry
pre_layout=0, and the kit's models (sg13g2_moslv_parm.lib) then drop their own estimate of layout
capacitance (lov 9 nm and dlq 20 nm smaller for the nMOS); Magic's wiring puts back less than that
on these cells. The same extracted netlists with pre_layout=1 give fo4_ps 88.16, kit 142.71 ps and
cpl_fa_1 176.41 ps at typ (a check run, counting both). Both rows of the table come from the same
extraction, so their ratio holds; the absolute figures are as low as signoff's extraction makes
them. The kit's pre-layout FO4 (78.15, 121.38 ps) is near the 76.9 and 119.4 ps that the
architecture quotes for the kit's netlist.

## Hand estimate

tests/test_chain.py::test_hand_estimate_of_cpl_chain, typ. Per bit: the carry inverter's
C V / 2 I on the next stage's carry input (its drains, the pass diffusion on CI, the channels of
the carry and sum pass devices that are on, through them the carry and sum pass nodes with their
restorer and inverter gates, and the extracted wiring of CO, CI and both pass nodes), plus the carry
pass device's C V / 2 I on its pass node against the restorer pMOS. Currents are effective drive
currents (I_H + I_L) / 2 ("The effective drive current in CMOS inverters", Na et al., IEDM 2002):
188.1 uA/um nMOS, 95.0 uA/um pMOS; capacitances per um from full-swing charge: gate 1.69 (n) and
1.43 (p) fF/um, drain 0.91 (n) and 0.75 (p) fF/um (tests/cases/chain/devices.sp, sg13_lv_nmos and
sg13_lv_pmos at typ, default diffusion). Energy: C V^2 of the nodes that rise in one operation, 11
stages over 10 bits, drivers and crowbar current left out.

| figure | hand | ngspice | ngspice / hand |
|---|---|---|---|
| cpl_fa_1_ps_per_bit, typ | 170.3 | 149.42 | 0.88 |
| cpl_fa_1_fj_per_bit, typ | 45.23 | 49.26 | 1.09 |

Without the wiring the same estimate gives 107.4 ps and 27.9 fJ against the schematic chain's
113.73 ps and 36.70 fJ.

The fake-cell cases of the same file run the deck on behavioural cells whose edges take known
times: the worst of CO/CO_N and rise/fall is picked whichever is slowest (four orders, and both
orders for the kit), FO4 is the mean of both edges, and a carry that never switches or switches
past its window fails the run.

## Transistor counts

| source | devices | nMOS | pMOS | note |
|---|---|---|---|---|
| schematic, cells/cpl_fa_1/cpl_fa_1.cdl, device lines | 30 | 18 | 12 | restorers on |
| schematic, m counted (carry_nf = 1, every inverter one finger) | 30 | 18 | 12 | the committed vector |
| extracted, signoff's netlist of the committed vector | 30 | 18 | 12 | counted in the characteriser's netlists of the work tree at 4169645 |
| paper, CPL full adder | 28 | | | "A 3.8ns CMOS 16x16 Multiplier Using Complementary Pass Transistor Logic", section 2 |
| paper, CMOS full adder | 40 | | | the same, section 2; cmos_fa_1 not drawn yet |
| schematic and extracted, cpl_ha_1 | 20 | 12 | 8 | the same count in both |
| schematic, cpl_cla4_1 | 140 | 84 | 56 | 14 modules of 10; not drawn yet |
| paper, 4-bit carry look-ahead unit | | | | its section 2 gives no count for the unit of its figure 5 |

By group (cpl_fa_1, schematic): propagate pass 4 n and restorer 2 p; P/P_N buffers 4; sum pass 4 n
and restorer 2 p; sum inverters 4; carry pass 4 n and restorer 2 p; carry inverters 4. The paper's
text gives only the totals; the Bupal architecture (section 1, cpl_fa_1 circuit) puts the difference
of the 30 device lines to 28 on the propagate restorer. The paper's pass devices have a 0 V
threshold (its section 4), which this kit lacks; hence the restorers.

cpl_cla4_1's schematic: four t modules (t = P & !G, so that a bit with G and P both high still
generates), three generate and three transfer modules (groups of bits 0 to j), four carry modules
(Cj = transfer ? CI : generate), each a dual-rail pass multiplexer with its restorer and two output
inverters. From CI to each carry: one pass device a rail, a restored node and one inverter, as the
paper's unit passes C0 to C4; the paper's group logic is CMOS, here it is CPL.

## Runs

Commit 8aa37a8 with this work uncommitted in the work tree (benches/chain.sp, the `chain` block of
signoff/bupal.toml, bupal/chain.py, benches/chain.v, benches/sta_chain.tcl); 8 cores visible, every
ngspice run one thread.

- ngspice, extracted: `signoff sim signoff/bupal.toml chain` (both corners side by side, 52 s wall).
- STA: `STA_TOP=chain_cpl STA_LIBERTY=build/lib/bupal_CORNER.lib sta -no_splash -exit
  benches/sta_chain.tcl` and `STA_TOP=chain_kit
  STA_LIBERTY=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib sta
  -no_splash -exit benches/sta_chain.tcl`; build/lib as the characteriser of 8aa37a8 wrote it.
- Hand estimate: `.venv/bin/python -m pytest -q -s tests/test_chain.py` (prints both figures).
- Schematic reference: `.venv/bin/python -m bupal.chain --corner CORNER NETLISTS`, with cpl_fa_1
  from cells/cpl_fa_1/cpl_fa_1.cdl filled by bupal.cdl.fill from cells/cpl_fa_1/sizing.toml, device
  lines as XMN/XMP subcircuit calls without ng=1, and build/extracted/cpl_s2d_1.spice and
  build/extracted/sg13g2_*.spice; commit 47f3610, same vector.
- Kit pre-layout reference: the same command with
  $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice for the kit's cells,
  commit 47f3610.
- pre_layout=1 check: the same command at typ on copies of build/extracted/{cpl_fa_1,cpl_s2d_1,
  sg13g2_*}.spice with pre_layout=0 replaced by pre_layout=1, commit 8aa37a8.

cmos_fa_1 has no chain yet: signoff notes the stretch rows chain_cmos_delay and chain_cmos_energy as
not measured (same run as the ratio above); stretch rows gate nothing, so they have no pending row.
The goals chain_delay_ratio and chain_energy_ratio, which divide by them, stand in the pending list.
