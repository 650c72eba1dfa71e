# Pin access: OpenROAD's access points on Metal2 tracks, every placement

Use case: the block's router reaches every signal pin of the library with at least two vias on
Metal2 tracks, wherever a row puts the cell and however it is flipped (Bupal architecture, sections
2 and 6).

Accept: the signoff bench `pin_access` prints `share_pct` at least 95 (the locked row
pin_access): the share of the library's signal pins that have 2 or more access points on Metal2
tracks at every placement; the kit cells' share beside it, `kit_share_pct`, gates nothing.

## Bench

`python -m bupal.pin_access_or` (benches/pin_access.py in `openroad -python`): one database
holding every drawn cell (build/lef) at each of the 7 offsets of the 3.36 um period of the 0.48 um
sites against the 0.42 um Metal2 tracks, in the four orientations N, FN, S, FS, spaced apart on
rows, with the platform's tracks and routing layers, and the kit cells the blocks and the chain
bench instantiate (sg13g2_a21o_1, and2_1, buf_1, dfrbpq_1, inv_1, xor2_1) beside them; one
`pin_access`; for each placement, the Metal1 access points stored for its pin whose x lies on a
Metal2 track. Each placement has a macro of its own, so that the points come back by placement.
A pin counts when it has 2 or more such points at its worst placement. The signal pins of each LEF
are checked against the extracted netlist's ports.

## Figures

Run: `python -m bupal.pin_access_or` on `make all` of commit 62ba984 (the pin landings of cpl_xor2_1,
cpl_s2d_1 and cpl_d2s_1, each loop run again on them), 8 threads, 22.3 s.

| cells | pins with 2 or more at every placement | pin placements with 2 or more | share_pct |
|---|---|---|---|
| cpl_xor2_1, cpl_fa_1, cpl_s2d_1, cpl_d2s_1 | 22 of 22 | 616 of 616 | 100.0 |
| kit cells (reference) | 7 of 18 | | 38.9 |

With cpl_ha_1 (the same bench on `make all` of commit cb6ab5b, 2 cores, 96 s): 30 of 30 pins,
840 of 840 pin placements, share_pct 100.0; the kit cells as above.

No pin of the library is below 2. Kit pins below 2 at some placement: sg13g2_a21o_1 A1, A2, B1;
sg13g2_and2_1 B; sg13g2_buf_1 A, X; sg13g2_dfrbpq_1 CLK, D, Q; sg13g2_inv_1 A, Y.

Before the landings (the same bench on the build of commit 698ab1a, 0.26 um Metal1 pin columns on
the three cells): 12 of 22 pins, 54.5%; pins below 2: cpl_xor2_1 A, B, B_N, X, X_N; cpl_s2d_1 Y,
Y_N; cpl_d2s_1 A, A_N, Y. Widths in sites: cpl_xor2_1 14 to 15, cpl_s2d_1 10 to 11, cpl_d2s_1 6 to
7 at the loop-chosen vectors: each output landing reaches past its edge drain, and cpl_d2s_1's three
landings share one band between the rows.

## Not covered

- Every row sits at one phase of the 0.48 um horizontal Metal1 tracks. Swept over all 8 row phases
  (560 s, on the build of 698ab1a, before the landings), 36 of 1120 pin, offset and orientation
  combinations changed verdict; no pin's verdict changed.
- pin_access keeps 6 or 7 points a pin, not 3; with `-min_access_points 10` on cpl_xor2_1 and
  cpl_d2s_1 (252 pin placements) no count below 2 changed.
