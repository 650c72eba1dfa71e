# Review table

One row for each finding of the Bupal design review. "Step N" is step N of Bupal architecture,
section 14 (order of work); "open" means the step that shows the fix has not landed yet.

| id | finding | fix | shown by | status |
|---|---|---|---|---|
| R1 | goals in bench form never resolve | goals name `spec.ROW` and `CELL.area_um2` | goals check of the whole `signoff run`, once step 13 gives the chain figures | open |
| R2 | ihp-sg13g2 ignores ADDITIONAL_LIBS | ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS | step 6: the block's synthesis and OpenROAD see the library's arcs | open |
| R3 | one static deck for 12 cells | one `static_CELL` bench per cell | step 3: static benches; spec rows judged per cell | open |
| R4 | pin swapping breaks dual-rail pairs | two-rail functions, no-swap test, block function test | step 4: no-swap function test; step 6: block function test with pin swapping on | open |
| R5 | characterisation does not fit CI | sensitising states, screening, per-cell grid, session decks | step 3: characteriser, its brute-force test on a 2-bit carry look-ahead, the budget table | open |
| R6 | no stage budget; CI near 60 min on 2 cores | stage shares, stage times in the CI log, OMP_NUM_THREADS=1, DRC `--mp 1` | `make test` prints `stage NAME: N s` for build, variant, pytest and signoff (OMP_NUM_THREADS=1 exported); step 3 measures the budget table | timing shown; shares open (step 3) |
| R7 | pin access as 168 OpenROAD runs | one design, one pin_access | step 7: pin access study and its placed-alone test | open |
| R8 | fault builds re-run characterisation and the block | per-cell Make targets; one `fails` each | per-cell targets in the Makefile now; step 4: fa_swapped_pair and restorer_cut in the faults check | open |
| R9 | issues too large; DRC is 85% of a loop evaluation | two-cell steps; one DRC per loop batch | step 5: sizing loop, one run_drc.py a batch | open |
| R10 | strips fail on density and latch-up; markers misattributed | pinned DRC command; legal mini-layouts; markers by box | step 2: rule-table strips | open |
| R11 | loop dies on its own reject case; workers change the answer | three outcomes; fixed batches; rounded ranking and printing | step 5: sizing loop, 1 and 3 workers byte-equal | open |
| R12 | loop scores from ideal sources | score in context; energy from every supply | step 5: sizing loop benches | open |
| R13 | a listed miss fails CI; signoff never runs whole | `test:NODEID` rows, xfail(strict), signoff always runs | tests/test_conftest_xfail.py (listed failure exits 0, unlisted failure 1, listed pass 1 as stale, row naming no case fails); tests/test_pending.py (each locked cell without a folder has its pending rows; a garbled file is refused); `make test` runs every later stage and signoff whole after a failed build, variant or pytest stage | shown (step 1) |
