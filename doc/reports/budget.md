# Bupal stage budget

Use case: know whether `make test` fits CI's 60 minutes on a 2-core machine, stage by stage, and
whether the characterise share still holds once cpl_fa_1 and cpl_cla4_1 are drawn. Shares are
Bupal architecture, section 11's, in minutes.

Accept: every stage inside its share on 2 cores (`taskset -c 0,1`); each figure names the run that
made it (commit, cores, clean clone or work tree).

## Stage wall times

Seconds, as each stage prints `stage NAME: N s`; "-": not in that run's record.

| stage | share (min) | A: 2 cores, cfd46ef | B: 8 cores, cfd46ef | C: 2 cores, 2839467 | D: 8 cores, 2839467 |
|---|---|---|---|---|---|
| build (layout, schematic, LEF, `signoff extract`) | 1 | - | 7 | 3 | 3 |
| characterise (both corners) | 10 | 121 | 40 | 45 | 15 |
| views (Verilog) | 1 | - | 0 | 1 | 0 |
| variant (8 test vectors, drc and lvs) | in slack | 169 | 120 | 61 | 44 |
| block | 9 | not built | not built | not built | not built |
| pytest | 6 | - | - | 21 | 21 |
| signoff, whole, with the one fault (restorer_cut) | 20 | - | - | 20 | 8 |
| total | 60 | 434 | - | 158 (with installs) | 99 (with installs) |

Runs:

- A: clean clone, `taskset -c 0,1`, commit cfd46ef, as filed in issue 8.
- B: `make test` in the work tree (not a clean clone), 8 cores, commit cfd46ef.
- C: `bash .ci/run` on a clean clone with the sign-off folder beside it, `taskset -c 0,1`, commit 2839467.
- D: as C on 8 cores, commit 2839467.

Between 2839467 and cfd46ef no deck, grid or stage changed (the diff moves two readers into
bupal/spice.py and edits the budget text), yet characterise reads 2.7x longer at cfd46ef on
2 cores (121 s against 45 s) and on 8 cores (40 s against 15 s), and variant 2.8x on 2 cores.
The cause has not been measured.

## Measured again at the end of issue 8

Run F: `bash .ci/run` on a clean clone beside the sign-off folder, `taskset -c 0,1`, empty HOME,
commit d89efe4, while other jobs ran on the machine's other six cores; exit 0, total 366 s with
installs.

| stage | share (min) | 2 cores (s) |
|---|---|---|
| build | 1 | 6 |
| characterise | 10 | 118 |
| views | 1 | 1 |
| variant (8 sizing vectors, drc and lvs) | in slack | 143 |
| block | 9 | not built |
| pytest | 6 | 44 |
| signoff, whole, with the one fault | 20 | 40 |
| total, with installs | 60 | 366 |

## Characterise projection for cpl_fa_1 and cpl_cla4_1

Per-row cost from run E: characterise 48 s on 2 cores (`bash .ci/run`, clean clone,
`taskset -c 0,1`, commit 603aa58) for 5,100 device-copy-rows (each slew row of a transient times
its copies times the devices of the cell: cpl_xor2_1 200 copy-rows of 10 devices at each corner,
cpl_s2d_1 50 of 8, cpl_d2s_1 25 of 6), i.e. 0.019 CPU-s per device-copy-row. The decks and grids
are the same at cfd46ef, where run A took 121 s for the same rows: 0.047 CPU-s per
device-copy-row. Both bases are shown.

| cell | assumed | device-copy-rows (both corners) | 2 cores, run E basis | 2 cores, run A basis |
|---|---|---|---|---|
| cpl_fa_1 | 30 devices; 3 inputs x 2 to 4 tabulated side states x 5 slews; 5 loads x 4 outputs a row | 36,000 to 72,000 | 5.6 to 11.3 min | 14.2 to 28.5 min |
| cpl_cla4_1 | 70 devices; 9 inputs x about 8 tabulated side states x 5 slews; 5 loads x 8 outputs a row | about 2,000,000 | about 5.2 h | about 13.2 h |

What brings them inside the share, to be built before cpl_fa_1 (step 4 of Bupal architecture,
section 14): one copy per load with every output loaded, not one per load and output
(cpl_fa_1 / 4, cpl_cla4_1 / 8); a row only for the outputs whose timing group chose that side
state; a 4 x 4 grid where the tables bend little (/ 1.56). With these, cpl_fa_1 projects to 0.9
to 1.8 min (run E basis) or 2.3 to 4.6 min (run A basis), and cpl_cla4_1 to about 25 min (run E)
or about 63 min (run A) on 2 cores, over the 10-minute share on either basis: cpl_cla4_1 also
needs its side states enumerated over each output's support only (Bupal design review, N1).

## Characterise at the full adder's size

Run G: `taskset -c 0,1 .venv/bin/python -m bupal char cpl_xor2_1 cpl_fa_1 cpl_s2d_1 cpl_d2s_1`,
both corners, the characteriser of commit 8aa37a8 on the netlists extracted at 5c6be60 (cpl_fa_1
34 devices), while other jobs ran on the other six cores: wall 509 s, user 983 s, 25,180
device-copy-rows, 0.0395 CPU-s per device-copy-row. cpl_fa_1 is 89% of the rows: 60 table rows of
5 copies, 3 screening transients of 8 copies and 5 capacitance copies a corner, 34 devices each.
The share is 600 s: 91 s (15%) to spare.

cpl_cla4_1, projected from run G's cost and the state counts of tests/cases/cla4_logic.toml
(carries C1 to C3 and CO of the CPL 16x16 multiplier paper's 4-bit look-ahead, section 2) under the
support-only rule: 341 distinct side states (1,088 without it), 70 devices assumed, a 5 x 5 grid.

| tabulated states | device-copy-rows, both corners | 2 cores | against the 600 s share |
|---|---|---|---|
| all 341 kept (the held-input variants have near-equal delays) | 1.29 M | about 7.1 h | 42x over |
| 9, one a timing group (lower bound) | 131,000 | about 43 min | 4.3x over |

Next cuts, in order: one side state per prime implicant of each arc's Boolean difference, other
inputs held (54 states: 17 to 69 min); one of any states within 1% of each other at both
screening points; cheaper transients (a 50 ps step cap ran one cpl_fa_1 deck 45% faster, its
accuracy against signoff's arcs not yet measured); a 4 x 4 grid where the tables bend little.

## With cpl_fa_1 drawn, characterised and signed off

Run H: `bash .ci/run` on a clean clone beside the sign-off folder, `taskset -c 0,1`, empty HOME,
commit b62baa4, while other jobs ran on the other six cores; exit 0.

| stage | share (min) | 2 cores (s) |
|---|---|---|
| build | 1 | 9 |
| characterise (four central cells, both corners) | 10 | 472 |
| views | 1 | 0 |
| variant (12 sizing vectors, drc and lvs) | in slack | 258 |
| block | 9 | not built |
| pytest | 6 | 102 |
| signoff, whole, with two faults | 20 | 175 |
| total, with installs | 60 | 1029 |

## At the loop-chosen vectors

Run I: `taskset -c 0,1 .venv/bin/python -m bupal char cpl_d2s_1 cpl_fa_1 cpl_s2d_1 cpl_xor2_1`,
both corners, at commit fd0e011 on the netlists of the loop-chosen vectors, the machine otherwise
idle: wall 545 s (user 1,042 s), 55 s inside the 600 s share. The same stage in a whole `.ci/run`
on 2 cores while other jobs ran on the machine's other cores took 660 s (commit a7b4674); a
transient whose output had not settled by its second edge now runs again with a longer window
(commit 5bf157e), which cpl_d2s_1's weak chosen pull-up needs at 300 fF.

## With the block

Run J: `bash .ci/run` on a clean clone beside the sign-off folder, `taskset -c 0,1`, empty HOME,
commit b10e5bf, the machine otherwise idle; exit 0.

| stage | share (min) | 2 cores (s) |
|---|---|---|
| build (with the kit cells the loop's benches use) | 1 | 12 |
| characterise (four central cells, loop-chosen vectors) | 10 | 575 |
| views | 1 | 1 |
| block (flow, route check, fill, OpenSTA at both corners) | 9 | 166 |
| variant (15 sizing vectors, drc and lvs) | in slack | 305 |
| pytest | 6 | 307 |
| signoff, whole, with two faults | 20 | 223 |
| total, with installs | 60 | 1625 |

Run K: as run J at commit c17cea9 (the block's STA scripts share block/load.tcl; no deck, grid or
flow setting changed since b10e5bf), the machine otherwise idle; exit 0.

| stage | share (min) | 2 cores (s) |
|---|---|---|
| build | 1 | 7 |
| characterise | 10 | 295 |
| views | 1 | 0 |
| block | 9 | 88 |
| variant | in slack | 184 |
| pytest | 6 | 156 |
| signoff, whole, with two faults | 20 | 120 |
| total, with installs | 60 | 874 |

Runs J and K differ by about 1.9x in characterise and block with the same decks and flow; the
cause has not been measured.

## With the loop run again from clean commits

Run L: `bash .ci/run` on a clean clone beside the sign-off folder, empty HOME, commit 82d70cd, on
all 8 cores while the cpl_fa_1 sizing loop (6 workers) and other jobs ran on the same machine; exit
0, SIGNOFF OPEN. Not a 2-core run: it shows the stages pass, not that they fit their shares.

| stage | share (min) | 8 cores, loaded (s) |
|---|---|---|
| build | 1 | 12 |
| characterise | 10 | 226 |
| views | 1 | 1 |
| block | 9 | 145 |
| variant (15 sizing vectors, drc and lvs, each vector's own items judged) | in slack | 302 |
| pytest (601 passed, 2 listed misses; the committed-vector test evaluates four cells) | 6 | 351 |
| signoff, whole, with two faults | 20 | 120 |
| total, with installs | 60 | 1186 |

The last landed run before it (commit 4285e8b, 2 cores, 749 s) is in the closing note of that stop,
not here: its stages were build 5, characterise 293, views 1, block 70, variant 151, pytest 123,
signoff 89 s.

## With the carry path and the pin landings

Run M: as run L at commit 89678ff (cpl_fa_1's carry path, the pin landings of cpl_xor2_1,
cpl_s2d_1 and cpl_d2s_1, the pin_access bench in signoff, every loop run again), 8 cores while no
loop ran; exit 0, SIGNOFF OPEN, both faults caught.

| stage | share (min) | 8 cores (s) |
|---|---|---|
| build | 1 | 12 |
| characterise | 10 | 153 |
| views | 1 | 0 |
| block | 9 | 109 |
| variant (15 sizing vectors) | in slack | 185 |
| pytest (648 passed, 1 listed miss) | 6 | 377 |
| signoff, whole, with two faults and the pin_access bench | 20 | 102 |
| total, with installs | 60 | 971 |

pytest ran past its 6-minute share on 8 cores (377 s; 351 s in run L, 417 s in the run of bbf24b7
while loops ran beside it); no 2-core run was made at these commits. Run V, below, is the first
2-core run of pytest with the committed-vector test, inside the share.

## With cpl_ha_1, and cpl_cla4_1 projected

Runs N, O and P: `python -m bupal char` (every cell, both corners), each on 2 cores of its own
(`taskset`), on the netlists of `make all` in the work tree at 4169645 with cpl_ha_1 added (five
cells), while other runs shared the machine. The characteriser of that commit gives the same decks for these five
cells as that of 072233a (their side states are one class each).

| run | characteriser | wall (s) | CPU (s) |
|---|---|---|---|
| N | one transient a (input, side state, slew row), as committed | 684 | 1,300 |
| O | the same, beside P | 717 | 1,352 |
| P | one transient a (input, slew row) holding every kept state: not kept | 791 | 1,503 |

Run Q: the same command at commit 6ae39bf (cpl_ha_1 at its loop-chosen vector), `taskset -c 0,1`,
the machine otherwise idle: 666 s wall, 1,264 s CPU.

With cpl_ha_1 the characterise stage was past its 600 s share on 2 cores: 66 s over on an idle
machine (run Q), 84 to 117 s in the loaded runs; the four cells alone took 545 s idle (run I).

Run R: as run Q at commit 9dcfdab, whose characteriser caps the transient step at 40 ps, not 20:
402 s wall, 772 s CPU, inside the share. Against 1 ps steps (trtol 0.05, cpl_xor2_1 and cpl_d2s_1 at
typ) the tables lie within 5.9 ps (0.94%) in delay and 1.7 ps (3.7%) in slew; with the 20 ps cap
within 1.8 ps (0.43%) and 1.7 ps (3.4%). A 30 ps cap gave 4.3 ps (1.13%). Deck time of O summed over
both corners, 1,359 s: cpl_fa_1's table transients 913 s, cpl_ha_1's 169 s, cpl_fa_1's screening
122 s, cpl_xor2_1's tables 96 s, every other kind under 20 s. The pending row
`brief:budget:characterise` holds it.

cpl_cla4_1, counted and measured before drawing (report "cpl_cla4_1 before drawing: circuit, row
routing, characterisation"): 341 side states in 35 classes, every class kept by the 5% rule, 175
table transients a corner at 45 s each on its schematic with the 20 ps cap: about 77 min a corner
on 2 cores, about 2.6 h for both, some 15 times the whole library's share; at run R's 0.6 of run Q's
time, about 1.6 h, still some 10 times. The pending row `brief:budget:cla4_char` holds it.

Run S: `bash .ci/run` on a clean clone beside the sign-off folder, empty HOME, commit 66d2766
(cpl_ha_1, the 40 ps step cap), 8 cores, the machine otherwise idle; exit 0, SIGNOFF OPEN, both
faults caught. Not a 2-core run.

| stage | share (min) | 8 cores (s) |
|---|---|---|
| build | 1 | 17 |
| characterise | 10 | 136 |
| views | 1 | 0 |
| block | 9 | 127 |
| variant (18 sizing vectors) | in slack | 244 |
| pytest (669 passed, 1 listed miss) | 6 | 422 |
| signoff, whole, with two faults | 20 | 126 |
| total, with installs | 60 | 1111 |

pytest is past its share even on 8 cores: the committed-vector test now evaluates five cells.

## With cpl_s2d_1's own grid and the between-point test

Run T: `python -m bupal char` (every cell, both corners) at commit 9a288b2 (cpl_s2d_1 on 10 slews
x 9 loads) with `taskset -c 0,1`, beside the same command at b19301d (every cell on 5 x 5) with
`taskset -c 2,3`, on the same netlists, the machine otherwise idle: 363.8 s against 348.8 s wall.

Runs U and V: `bash .ci/run` on a clean clone beside the sign-off folder, `taskset -c 0,1`, empty
HOME, the machine otherwise idle; exit 0, SIGNOFF OPEN, both faults caught. U at 46925ff, where the
between-point test ran one 8 ns window for every point (61 s of pytest on 2 cores); V at 06be10f,
one deck a settle window (22 s).

| stage | share (min) | U: 2 cores (s) | V: 2 cores (s) |
|---|---|---|---|
| build | 1 | 11 | 11 |
| characterise | 10 | 316 | 344 |
| views | 1 | 1 | 1 |
| block | 9 | 136 | 124 |
| variant (18 sizing vectors) | in slack | 306 | 254 |
| pytest | 6 | 390 (705 passed, 1 listed miss) | 305 (708 passed, 1 listed miss) |
| signoff, whole, with two faults | 20 | 236 | 237 |
| total, with installs | 60 | 1425 | 1300 |

In run V every stage is inside its share on 2 cores; pytest by 55 s, from a single run.
