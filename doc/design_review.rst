Bupal review table
==================

One row for each finding of the Bupal design review (R1 to R13; N1 to N4 and P1 to P5 from its
reviews of the plan's changes; P3 and P5 are entered with the steps that carry them), each
case of the second review of the plan (S1 to S4, worked in the report "Review 2: shared driver
on diffusion inputs, current through data pins") and each fault found in landed work (L1 on). "Step N" is Bupal
architecture, section 14; "open" means the step that carries the fix has not landed. Severity is
what the failing case does to the library's users or to CI. Stage times are in Bupal stage
budget, measured figures in Bupal recorded figures.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 22 26 14

   * - id
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run that covers it
     - status
   * - R1
     - goals in bench form never resolve: every whole run ends in a goals error
     - high
     - goals name ``spec.ROW`` and ``CELL.area_um2``
     - goals check of a whole ``signoff run``
     - partly fixed: xor2_area_vs_kit_xor2_1, chain_delay_vs_kit and chain_energy_vs_kit resolve in a whole run (step 4); chain_delay_ratio, chain_energy_ratio and fa_area_vs_cmos_fa read cmos_fa_1, not drawn yet: ``bupal:goals:*`` rows in signoff/pending (step 11)
   * - R2
     - the platform never reads ADDITIONAL_LIBS: synthesis stops at the first cpl_fa_1, OpenROAD has no arcs
     - high
     - ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS
     - block/config.mk; ``make block`` (the block stage of ``make test``): synthesis maps the instantiated cells and OpenSTA times them at both corners (build/block/sta_CORNER.txt)
     - fixed (step 6)
   * - R3
     - one static deck for 12 cells: one ngspice error voids every static row
     - medium
     - one ``static_CELL`` bench per cell
     - spec rows ``static_CELL`` of a whole ``signoff run``; tests/test_static.py
     - fixed for the three drawn cells (step 3)
   * - R4
     - repair_timing swaps A and B of a true-rail function: pairs illegal, sum wrong, routed LVS passes
     - high
     - Liberty functions over both rails with pair terms (bupal/logic.py)
     - tests/test_logic.py (any two input pins swapped change some output); tests/test_block_function.py: the routed netlist, made with repair_timing's pin swapping on, against an independent model
     - fixed (steps 3 and 6); repair_timing found no violation to repair in the block, so it swapped nothing there
   * - R5
     - all side states of cpl_cla4_1 on a 7x7 grid: about 113,000 transients a corner, hours on 2 cores
     - high
     - sensitising states, screening, per-cell grid, one transient a slew row with loads as copies
     - side states: tests/test_logic.py (brute force, 2- and 4-bit carry look-ahead); per-edge screening: tests/test_char.py (stand-in figures, both orders); on cpl_fa_1, ``make lib`` at commit 8aa37a8 (build/char/CORNER/screening.txt): A -> CO keeps B=1 CI=0 for the rise (173.1 / 2183.9 ps at the two points) and drops B=0 CI=1 (42.2 / 1754.5 ps), and the reverse for the fall; CI -> CO's two states agree to 0.1 ps and both stay. These figures are of the start vector at 8aa37a8, under the rule then in force (each state judged by the slower of its two points, kept within 5% of the slowest); the characteriser now keeps a state within 5% of the slowest at either screening point, and no run of it on the committed cpl_fa_1 is recorded
     - shown on cpl_fa_1 at the start vector, old rule (step 4); cpl_cla4_1 projects over its share (Bupal stage budget)
   * - R6
     - no stage budget: CI near 60 min on 2 cores, no stage to blame
     - medium
     - stage shares; stage times in the CI log; one thread per ngspice; DRC ``--mp 1``
     - ``make test`` prints ``stage NAME: N s``; Bupal stage budget
     - fixed: stage times printed (step 3); every stage, the block included (step 6), inside its share on 2 cores (Bupal stage budget, runs J and K)
   * - R7
     - pin access as 168 OpenROAD runs: 8 to 11 min inside signoff
     - medium
     - one design with every placement, one pin_access
     - tests/test_pin_access_or.py: one cell placed alone gives the full design's counts; the bench
       ``pin_access`` places every drawn cell at 7 offsets x 4 orientations in one database, one
       pin_access, 22.3 s on 8 threads
     - fixed (step 8)
   * - R8
     - a fault's patch re-runs characterisation and the block (24 to 46 min), or stops the build and counts as no catch
     - medium
     - per-cell Make targets; one ``fails`` a fault
     - fault restorer_cut (``make cpl_xor2_1``, fails ``spec:static_cpl_xor2_1``), faults check of every whole run
     - fixed for restorer_cut (step 3); fa_swapped_pair, cla4_swapped_gp with their cells (steps 4, 9)
   * - R9
     - issues too large to close; DRC is 85% of a loop evaluation
     - low
     - two-cell steps (Bupal architecture, section 14); one run_drc.py a loop batch
     - bupal/loop.py: each batch's candidates side by side in one GDS, one pinned ``run_drc.py --no_density --mp 1``; tests/test_loop.py: a Metal1 sliver in the second candidate's box is charged to it alone (real DRC run)
     - fixed (step 5)
   * - R10
     - strips fail on density and latch-up, markers misattributed: no rule entry can pass
     - medium
     - pinned ``run_drc.py --no_density --mp 1``; legal mini-layouts; markers judged by box
     - tests/test_strips.py: all 32 rule entries of tech/rules.toml, each at the value and one grid step (0.005 um) below (M1.d and M2.d: one side 0.005 um shorter), 64 cases, and one case that every entry has a strip (65 passed, work tree at 4285e8b, 2 cores); the 14 [template] values are not strips (tests/test_template.py reads them against the kit's files); tests/test_drcjudge.py
     - fixed (step 2)
   * - R11
     - the loop dies on a restorer-off reject case; the worker count changes the chosen point
     - medium
     - three outcomes; fixed seeded batches; the same rounded values ranked and printed
     - tests/test_loop.py: the three outcomes from a stand-in evaluator, a stand-in that raises stops the loop with one line; same seed, same chosen point and byte-equal tables; 1 and 3 workers byte-equal, on a stand-in and on a real cpl_d2s_1 run; tests/test_pareto.py: unequal figures in both orders, ties, a point dominated in area only, NaN or missing figures
     - fixed (step 5)
   * - R12
     - ideal sources on CPL inputs hide the pass network's charge; the loop favours devices a _1 stage cannot drive
     - medium
     - score in context; energy from every supply
     - bupal/evaluate.py and benches/loop_*.sp: cpl_fa_1 in a three-stage segment of itself after cpl_s2d_1, cpl_xor2_1 after cpl_s2d_1 loading two copies of its own A pair, the converters between sg13g2_inv_1; tests/test_evaluate.py: energy against ngspice's own integration, the segment's carry arcs against a plain six-stage chain within 1% (fails: ``test:`` row in signoff/pending)
     - open: the test that covers it fails at the committed cpl_fa_1, and its 1% bound rejects the right edge pairing as it rejects a swapped one. Its run (work tree at 4285e8b, 1 core, typ): the segment's CI pair means 136.9 ps (CO rise, CO_N fall) and 133.8 ps (CO fall, CO_N rise); the plain chain a bit c_r 136.7, c_f 137.0, cn_r 133.2, cn_f 140.5 ps. Right pairing (rise against c_r and cn_f, fall against c_f and cn_r): up to 2.6% (cn_f); swapped (rise against c_f and cn_r, fall against c_r and cn_f): up to 5.0% (cn_f). At the carry-path cpl_fa_1 (make all of 698ab1a, typ, 1 core): right pairing up to 2.07%, swapped 4.9 to 9.1%
   * - R13
     - one listed miss makes pytest exit 1: CI red, signoff never runs whole
     - high
     - ``test:NODEID`` rows, xfail(strict), signoff always runs
     - tests/test_conftest_xfail.py; tests/test_pending.py; ``make test`` runs every stage after a failure
     - fixed (step 1)
   * - S1
     - B->X ignores the shared driver of A/A_N: one sg13g2_inv_1 per rail on 16 cells adds 287 to 382 ps (typ)
     - high
     - none built: shared-driver arcs, a derate and a fanout limit on diffusion pins
     - study run ``shared_driver`` (report "Review 2", case 1)
     - open; ``brief:review2:S1`` in signoff/pending
   * - S2
     - one input event's internal energy stored in each switching output's arc: a power tool counts it once per output
     - medium
     - each event's energy split among the outputs that switch (bupal/char.py, measure_edges)
     - arcs check of a whole ``signoff run``: energy items, which sum the switching outputs, pass at both corners
     - fixed
   * - S3
     - current through the data pins missing from VDD figures: static power 15% (typ) / 9% (slow) low, B-edge energy 13.5 to 15.7% low
     - medium
     - static benches (bupal/static.py) and the characteriser's leakage and energies count every source
     - tests/test_static.py (bench against a single-copy ``.op``); arcs check leakage items; study run ``data_pin`` (report "Review 2", case 3)
     - fixed
   * - S4
     - the block's function test compares with RTL of the same wiring: a crossed pair or a swapped G/P passes
     - high
     - compare with an independent behavioural model (``a + b``); fail on any x after reset
     - tests/test_block_function.py: the routed netlist passes 2,030 vectors against ``{co, s} = a + b + ci`` and a Boolean overflow; CO and CO_N crossed between two stages, and one cpl_xor2_1 input pair crossed, each fail (patches under tests/faults/, on the RTL)
     - fixed (step 6)
   * - N1
     - cpl_cla4_1: 1,088 sensitising states a corner, about 3.5 h on 2 cores against a 10 min share
     - high
     - side states over each output's support only, other inputs held to propagate; 5% rule among support states; pin capacitance from the state that loads the pin most
     - tests/test_logic.py (support, states and held levels against brute force on the 2- and 4-bit look-ahead); tests/test_char.py: cpl_fa_1 CI -> CO and CI -> CO_N under {A=0, B=1} and {A=1, B=0}, the pair that only decides which of A, B is high, within 2 ps or 1% (equal to 0.01 ps at typ); the chosen-state pin capacitance within 5% of all states on cpl_fa_1; 4 central cells 509 s on 2 cores (Bupal stage budget). Step 9, on cpl_cla4_1's schematic: one copy a class of side states that switch alike (tests/test_char.py, tests/test_cla4_circuit.py: 341 states in 35 classes), leakage in .op decks of 16 states; measured at typ on 2 cores, 175 table transients of 45 s, about 2.6 h for both corners (report "cpl_cla4_1 before drawing")
     - fixed in the characteriser for the drawn cells; cpl_cla4_1, the cell that needs it, is not drawn (its row does not hold its Metal2) and measures some 15 times over the share: ``brief:budget:cla4_char`` in signoff/pending
   * - N2
     - ORFS fill leaves Activ and GatPoly below density: routed DRC fails
     - high
     - the kit's KLayout filler script on the final GDS
     - block/fill.py (the kit's filler.py inside a temporary EdgeSeal frame, which it needs); signoff's routed DRC passes, but it does not judge density; the kit's ``run_drc.py --density_only`` on build/block/final_filled.gds: GatPoly 15.4% -> 25.3% (GFil.g passes), Activ 15.8% -> 32.2% (AFil.g, 35%, still fails), M1.j to M5.j fail
     - open: Activ and metal density of the block; ``brief:block:density`` in signoff/pending
   * - N3
     - a worst-arc loop score follows B->CO and rejects the wide carry pass device
     - medium
     - full adders scored on the ripple path B->CO + 6 x CI->CO + CI->S
     - tests/test_evaluate.py: the ripple score takes each arc's worst edge and rail; the committed cpl_fa_1's worst carry delay a bit in a six-stage chain is no worse than the start vector's, at both corners. Post-layout, the committed cpl_fa_1 in the loop bench, worst edge and rail: B->CO 352.9 ps against CI->CO 140.0 ps typ (2.52 x), 577.1 against 226.1 ps slow (2.55 x) (bupal.evaluate's evaluate on build/gds, work tree at 4285e8b, 1 core), not the schematic segment's 1.19 (Bupal design review, N3); the start vector's ratio was not measured
     - fixed (step 5)
   * - N4
     - a 0.57 um pin landing has no on-track Via1 at some Metal2 phases
     - medium
     - Metal1 landing at least 0.625 um; a second y position for the second access point
     - tests/test_pinaccess.py: a 0.625 x 0.70 um landing holds 2 on-track positions at all 7 phases, one
       grid step narrower misses a phase, one step shorter holds 1; every cpl_fa_1 pin holds 2 or more
       at 7 phases x 2 flips. The signoff bench ``pin_access`` (OpenROAD's pin_access, 7 offsets x 4
       orientations): 22 of 22 library pins with 2 or more on-track access points at every placement,
       share_pct 100.0, on ``make all`` after the landings of cpl_xor2_1, cpl_s2d_1 and cpl_d2s_1
       (12 of 22, 54.5% before); the kit cells beside them 7 of 18 (report "Bupal pin access")
     - fixed (steps 7 and 8)
   * - P1
     - a goal over two stretch rows is judged at the first corner only: 0.956 typ passes where slow is 1.03
     - high
     - the chain bench prints ``cpl_vs_kit_delay`` at each corner; the locked row chain_cpl_vs_kit (at most 1.0) holds at every corner
     - benches/chain.sp's ``cpl_vs_kit_delay`` line; tests/test_chain.py: the ratio against a hand division of the printed figures (a swapped ratio reads 0.5 against 2.0), a missing kit figure fails; ``signoff run --only spec`` (work tree at 4285e8b, 2 cores): 1.250 typ, 1.289 slow landed; ``python -m bupal.chain`` on ``make all`` of 698ab1a: 1.133 typ, 1.159 slow after the carry-path step (report "Bupal chain", the carry-path step)
     - fixed as a check; the row does not hold: ``bupal:spec:chain_cpl_vs_kit`` in signoff/pending
   * - P2
     - the loop's first term B->CO misses the slower A->CO, which CI on the sum gates slows further
     - medium
     - first term max(A->CO, B->CO), A edges in the loop bench with (B, CI) = (1, 0) and (0, 1), under which the carry follows A
     - tests/test_evaluate.py: the score takes A where A->CO is the slower and B where B->CO is, both orders; a missing A or B arc fails; the real bench measures all eight A arcs. The cpl_fa_1 loop at 6f41ff4 (seed 1, budget 96, 6 workers) ran on it. In the three-stage loop bench B->CO stays the slower at the landed cell (352.9 against 344.6 ps typ, 577.1 against 565.2 ps slow; work tree at 2ab4670, 1 core), unlike the one-stage figures of the design review
     - fixed (step 7)
   * - P3
     - the block's CLA stage needs cpl_ha_1, planned five steps later
     - medium
     - cpl_ha_1 drawn in step 9, beside cpl_cla4_1: the XOR/XNOR and AND/NAND pass modules of the full adder's propagate and carry sections on the same input pairs, B on the gates of both; sized by the loop (report "Bupal sizing loop: cpl_ha_1")
     - whole ``signoff run`` after ``make all`` and ``make views`` in the work tree at cc22101 (6 cores): drc, abutment, lvs, pex, lef, original, logic, liberty and arcs of cpl_ha_1 pass at both corners; static_cpl_ha_1 1.38 nA against 10; pin_access 30 of 30 pins (report "Bupal pin access"). 38 sites, 68.9 um2, dual rail, against 23.6 um2 for sg13g2_xor2_1 and sg13g2_and2_1 single rail
     - fixed for cpl_ha_1 (step 9); the block uses it from step 10 (``bupal:routed:uses/cpl_ha_1`` in signoff/pending); cpl_cla4_1 is not drawn: its row does not hold its Metal2 (report "cpl_cla4_1 before drawing")
   * - P4
     - the circuit change breaks the fa_swapped_pair patch, so the faults check fails on every run
     - medium
     - the patch rewritten with the circuit: CI and CI_N swapped on the sum gates and the carry sources, landings and track plan with them
     - faults check of a whole ``signoff run`` (fa_swapped_pair must fail logic:cpl_fa_1); the patched cell drawn and extracted LVS clean against its patched schematic at the start vector (work tree at 82d70cd with the carry-path edits, 1 core)
     - fixed (step 7)
   * - L1
     - cpl_s2d_1's tables off between index points: Y_N transition 7% long, Y_N delays 8.6% short
     - medium
     - index points at the bends, 10 slews x 9 loads
     - tests/test_between_points.py, both corners
     - fixed
   * - L2
     - README: B arcs read good behind a real A/A_N driver (11 to 20% slower at fanout one), cpl_s2d_1 "edges matched", cpl_ha_1 missing
     - medium
     - README states each; brief:review2:S1 reworded
     - none: documents alone
     - fixed in the documents; S1 stays open
   * - L3
     - two cells abutted on the side where each has a wide Metal1 landing: cpl_ha_1 and cpl_fa_1 left against left, 0.18 um apart over 1.325 um, against M1.e's 0.22 um; the kit's deck, run shielded, gives no marker for two wide lines. ``python -m bupal junctions`` on ``make all`` of d1392b8: 4 of 1,735 junctions, those two and each landing against sg13g2_and2_1's right side (0.215 um)
     - high
     - a wide Metal1 part taller than M1.e's run keeps 0.13 um (M1.e less the 0.09 um M1.b half) from the cell's sides; no cell grew
     - tests/test_junctions.py: M1.e unshielded at all 1,735 side junctions of the drawn cells with each other and the kit's row cells, a planted margin cut, the rule's limits, the kit's deck beside it
     - fixed
