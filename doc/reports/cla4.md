# cpl_cla4_1 before drawing: circuit, row routing, characterisation

Use case: the block's 8-bit adder reaches the kit adder's speed through a 4-bit carry look-ahead
after the paper's figure ("A 3.8ns CMOS 16x16 Multiplier Using Complementary Pass Transistor
Logic", section 2, figure 5): from CI to each carry through one pass device a rail, a restored node
and an inverter (Bupal architecture, sections 1 and 7).

Accept, for this step before drawing: the schematic's outputs equal the look-ahead logic in every
legal state; the row holds its Metal2; the characterise stage projected on 2 cores inside its share.
The first holds; the second and third do not, and cpl_cla4_1 is not drawn.

## Circuit

cells/cpl_cla4_1/cpl_cla4_1.cdl, 14 dual-rail pass multiplexers, each with its cross-coupled pMOS
restorer and two output inverters, 140 devices (84 nMOS, 56 pMOS):

| modules | function | select, data |
|---|---|---|
| k0 to k3 | t = P & !G | G_N ? P : G_N |
| g2 to g4 | generate of bits 0 to j | t(j) ? generate(j) : G(j), generate(1) = G0 |
| u2 to u4 | transfer of bits 0 to j | t(j) ? transfer(j) : t(j), transfer(1) = t0 |
| c1 to c4 | C1, C2, C3, CO | transfer(j) ? CI : generate(j) |

The group logic passes t = P & !G rather than P, so that a bit with G and P both high still
generates: Cj = G(j-1) | P(j-1) & C(j-1) holds in all 512 legal states, not only where G and P
exclude each other. The paper builds its group logic in CMOS; here it is CPL.

Check: tests/test_cla4_circuit.py, switch-level levels of the filled schematic against
tests/cases/cla4_logic.toml in all 512 legal states, no mismatch; G1 and P1 swapped on bit 1's t
module gives mismatches (the fault cla4_swapped_gp's case); restorers off keep the switch-level
logic.

## Row routing

Each module is a pass section of bupal.compose, as cpl_ha_1's and cpl_fa_1's are. Over a section the
row has 7 Metal2 tracks (0.53 to 3.25 um, bupal.compose.TRACKS); over a channel of pin landings, 5
(the landing band keeps the two middle tracks off). Metal2 stays off the rails, where the block's
power grid drops its vias onto Metal1.

A draft of the committed circuit through the composer (every module at cpl_xor2_1's loop-chosen
sizes, each bit's input landings before its t module, the CI landings before c1, each carry pin
beside its module; the draft recipe is not kept): 240 sites, 26 landings; the router found no
Metal2 plan for G0. By the composer's own via columns and landings, 11 nets span one place (x =
23.1 um: G0, G0_N, t0, t0n, CI, CI_N, G1, G1_N, P1, P1_N, t1n).

`python -m bupal.rowtracks 1` (bupal/rowtracks.py, tests/test_rowtracks.py) counts, for an order of
the modules in a row, the nets over each gap between modules and the nets passing over each module,
each pin's landing inside its span, and searches module orders (seed 1, 150,000 swaps by count, 160
s): the least it found for each of three circuits.

| circuit | modules | devices | least nets over one cut | Metal2 tracks |
|---|---|---|---|---|
| transfer: the committed schematic (t, generate and transfer chains, carry modules, all CPL) | 14 | 140 | 10 | 7 |
| carry select: carries for CI = 0 and CI = 1 in two CPL chains, CI on the gates of the last module | 14 | 140 | 10 | 7 |
| CMOS group logic (the paper's), each rail of the transfer and generate chains its own gate (NOR3 and NAND3, AOI21 and OAI21), CPL carry modules | 18 | 120 | 8 | 7 |

Every pin pair is one net a rail, each module's select and data need both rails, and the carries
need CI and both chains at every bit: no order found brings any of the three below 8 nets over one
cut. The search bounds the least count from above, not below; a routed layout needs at least the
count of its own order. In the CMOS circuit a single-rail chain (one gate a bit, an inverter at each
carry module) saves a net a bit but leaves one of each bit's four input pins unconnected, a pin the
characteriser cannot measure and a library cell should not have.

The row does not hold cpl_cla4_1 on Metal1 and Metal2 as the plan draws cells (Bupal architecture,
section 2: Metal2 only inside cells that cannot close on Metal1, under OBS). What would: Metal3
inside the cell under OBS; a double-height cell (two rows, 14 tracks); or two cells, the group logic
(transfer and generate of each group) and the carries (CI to C1 ... CO), joined by the block's
router. Each is a change of the plan.

## Characterisation

Counts from the characteriser's own plan (bupal.char.plan_arcs over the look-ahead logic, side
states over each output's support, tests/test_cla4_circuit.py): 48 arcs (input, output, sense), 341
full side states over the nine inputs (G0 3, P0 1, G1 11, P1 5, G2 43, P2 21, G3 171, P3 85, CI 1),
512 legal states for leakage. States that switch the same devices between the same levels fall into
one class (bupal.char, Cell.state_class), and one copy measures a class: 35 classes (G0 3, P0 1, G1
7, P1 3, G2 7, P2 3, G3 7, P3 3, CI 1).

Measured: the characteriser of commit 072233a on the filled schematic (no wiring, 140 devices, every
entry at cpl_xor2_1's loop-chosen sizes), typ, 2 cores (`taskset`), other runs on the machine's
other cores; stopped after 50 of its 175 table transients. CPU seconds by kind of deck:

| decks | count | CPU s | a deck |
|---|---|---|---|
| leakage, 16 states an .op | 32 | 428 | 13.4 |
| pin capacitance | 9 | 41 | 4.5 |
| screening, 2 points a class | 7 | 887 | 127 |
| tables, a slew row a kept class, 5 loads | 50 of 175 | 2,248 | 45.0 |

Every class stayed within 5% of its arc's slowest at both screening points, so all 35 are
tabulated: 175 table transients. At the measured 45 s a transient the typ corner comes to about
9,200 CPU s, 77 min on 2 cores; both corners about 2.6 h, on the schematic; the extracted netlist
adds the wiring's nodes. Against the whole library's 10-minute share: about 15 times over. The
characteriser's 40 ps step cap, taken since (commit 9dcfdab), ran the library in 0.6 of the time
(runs Q and R of the stage budget); at that ratio about 1.6 h, some 10 times over (a projection, not
run on cpl_cla4_1).

Done to bring it down, with what is judged unchanged: one copy a class (341 states to 35: about
10 times fewer screening and table copies); leakage in .op decks of 16 states (512 states in one .op
ran 9.5 min without ending; 16 took 0.56 s a state, 32 took 0.84 s). Tried and not kept: one
transient a slew row holding every kept state, which ran the five-cell library 10% slower (13.2
against 12.0 min on 2 cores). Left: a grid for this cell alone (4 x 4 saves 1.56 times); states
screened once and reused at the slow corner (the screening's 887 s a corner); the table transients
themselves, which take 45 s for 5 copies of 140 devices under the 20 ps step cap. None of these
closes a 15-fold gap; characterising cpl_cla4_1 inside CI's budget needs the plan to change what CI
characterises, for example the Liberty made outside CI and checked in CI at a few points.

## Runs

- tests/test_cla4_circuit.py in pytest, work tree at 072233a.
- The composer draft: `python -m bupal gen` on a draft recipe in the work tree at a5d628f.
- `python -m bupal.rowtracks 1` at cb6ab5b, one process, 160 s.
- The characteriser on the schematic: commit 072233a, `taskset -c 4,5`, typ, stopped after 31 min
  with 50 table transients measured; deck times from the times of each run folder's files.
