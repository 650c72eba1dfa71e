# Bupal

Complementary pass-transistor logic (CPL) arithmetic cells for IHP SG13G2, sized by a closed loop
on post-layout figures: dual-rail XOR, full adder, carry look-ahead and their converters, in rows
that abut sg13g2_stdcell, for a DSP datapath that needs faster adders than the kit's cells give.

## Set-up

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt

Tools on PATH: KLayout, Magic, Netgen, ngspice, Icarus Verilog (`iverilog`, with `vvp`), OpenROAD
(`openroad`, `sta`), Yosys, `tclsh`, and the sign-off command `signoff`; the IHP SG13G2 kit under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`.

## Cells

| cell | pins | function | drawn |
|---|---|---|---|
| cpl_xor2_1 | A A_N B B_N -> X X_N | X = A ^ B | yes |
| cpl_fa_1 | A A_N B B_N CI CI_N -> S S_N CO CO_N | S = A ^ B ^ CI, CO = majority | yes |
| cpl_s2d_1 | A -> Y Y_N | Y = A, Y_N = !A; rail skew 8.03 / 11.63 ps (typ / slow) at 5 fF a rail, larger into a pass-input pair, not bounded (signoff/pending) | yes |
| cpl_d2s_1 | A A_N -> Y | Y = A | yes |
| cpl_ha_1 | A A_N B B_N -> S S_N CO CO_N | S = A ^ B, CO = A & B | yes |

The other cells of the locked list are not drawn yet; signoff/pending lists what each lacks.
Dual-rail inputs must stay legal (A != A_N); the Verilog models give x otherwise.

Activ, GatPoly, Metal1 and Metal2 keep at least half their space rule from a cell's sides, so cells
abut in either orientation, beside each other and beside the kit's cells. A wide Metal1 part (wider
than 0.3 um and taller than 1.0 um, a pin landing stretched to its via) keeps 0.13 um: M1.e's 0.22
um less the 0.09 um that the neighbour's Metal1 keeps.

The timing tables are measured with ideal sources on the pass inputs (A and A_N). Behind a real
driver the arcs from B are slower than the tables: one sg13g2_inv_1 a rail adds 11 to 20% to
cpl_xor2_1's B->X at a fanout of one and up to 382 ps at 16 (report "Review 2", case 1), and the
B arcs of cpl_ha_1 and cpl_fa_1 behave alike. STA through B is optimistic until a derate exists.

## Use

    make          # builds the library: build/gds, build/cdl, build/lef, the extracted netlists,
                  # build/lib (Liberty at typ_1p20V_25C and slow_1p08V_125C), build/verilog
    make test     # build, characterise, views, block, variant, pytest, then `signoff run
                  # signoff/bupal.toml`, always whole
    make views    # copies the built LEF, Liberty and Verilog into views/, to be committed
    make block    # the 8-bit ripple adder of block/rtl placed and routed by OpenROAD-flow-scripts
                  # into build/block, filled, timed at both corners (after `make`)
    make loop CELL=cpl_fa_1 SEED=1 BUDGET=96 [WORKERS=8] [WRITE=1]
                  # the sizing loop; WRITE=1 (from a clean commit only) puts the chosen vector in
                  # cells/CELL/sizing.toml and its report in doc/reports/loop_CELL.md
    python -m bupal junctions [CELL...] [--gds DIR]
                  # M1.e across every side junction of the drawn cells, with each other and with
                  # each kit row cell, on either side; exit 1 naming each junction that breaks it
    python -m bupal wiring [CELL...] [--report]
                  # wiring capacitance of each net of build/extracted/CELL.spice, to the rails and
                  # to each other net, with cpl_fa_1's carry-path targets; --report writes
                  # doc/reports/wiring.md

Committed views: views/lef, views/lib, views/verilog (generated: rebuild, do not edit).

Only signoff's last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is listed
in `signoff/pending`.

## Known issues

- The kit's KLayout deck judges M1.e shielded: two wide Metal1 lines facing each other get no
  marker, and signoff's drc and abutment items judge with that deck. `python -m bupal junctions`
  judges the rule unshielded across side junctions; inside a cell only the kit's deck judges it.
