# Capacitor array layout

`layout/cap_array.tcl` draws one half of the array, which is used for both halves. It places
the kit generator's 2 um x 2 um `sky130_fd_pr__cap_mim_m3_1` at all 1,122 sites of a 33 x 34 map:
993 active units, a ring of 129 dummies and one C8 unit in the ring (below). It then wires the
units. `make layout` writes `build/layout/cap_array.gds` in about a second, and `make layout-png`
redraws the picture in the README (`layout/render.py`). The cell is 222.6 um x 136.4 um (30,363
um2, the figure `cap_array.area_um2` of `signoff run signoff/cap_array.toml` on 2026-12-23). The
previous drawing, with a CDAC8 of six bits and no CDAC4, was 188.6 um x 135.8 um (25,612 um2).

![drawn capacitor array](cap_array.png)

| core columns | contents |
|---|---|
| 0 to 4 | CDAC8, 160 units over the full height. The bridge of 32 units takes the middle column, bit 6 the two outer columns, and bits 5 to 0 with the terminating unit the two columns beside the bridge, point-mirrored |
| 5 to 20 | main DAC, as before. C8, C7 and C6 take whole columns in mirrored pairs, and C5 to C0 and Cd share the two centre columns, point-mirrored, with C0 and Cd as the pair at the centre |
| 21 to 25 | CDAC7 over CDAC6, 80 units each. The bridge takes the middle column, bit 5 the outer columns, and bits 4 to 0 with the terminating unit the two columns beside the bridge, point-mirrored |
| 26 to 30 | CDAC5 over CDAC4, drawn as CDAC7 over CDAC6 |

In CDAC8's column left of the bridge, bit 5 takes every other row, and bits 4, 3 and 2 take
eight, four and two rows spread over the height. Bit 1 sits two rows below the top and bit 0 in
the top row. The column right of the bridge is its point mirror, with the terminating unit in
the bottom row where the mirror would put bit 0. Every bit of every CDAC from bit 1 up is
therefore point-symmetric about the centre of its group or half-group, and bit 0 and the
terminating unit are each other's mirror image.

The C8 pairs sit 1.5, 2.5, 4.5 and 7.5 columns from the centre and the C7 pairs 3.5 and 5.5, so
both have the same mean square distance from the centre. A second-order gradient across the
columns then moves C8 and C7 alike.

C8 has one unit above binary, 257 in all. The extracted wiring makes the small lines couple a
little more per unit to `top` than the large ones, so that each of C5, C6 and C7 comes out light
against the sum below it and needs its CDAC to add to it. The calibration matches C8 to the
corrected sum below it, which inherits those corrections, and with 256 units C8 needed about 7
steps of CDAC8 below the middle before any error of its own. Then an MSB 2 % small saturated
CDAC8 (the logic bench's cases with a 12 mV offset). The added unit gives back 5 of those steps.
These figures come from `make logic-bench` with the parameters of the model bench at tt on the
extracted array of the previous drawing, before and after the change (2026-12-22). The unit sits
in the bottom ring below main column 7 (map column 12), where the column's `top` strap and its
bp8 track are simply extended. One unit at that distance moves C8's centroid by a negligible
amount, since it is 1/257 of the group.

## Wiring

- Bottom plates: each unit's met3 drops through via2 to its line, a met2 track in the channel on
  its right. There are up to six tracks a channel, each line with the most units on the innermost
  track. The lines of CDAC8, CDAC7 and CDAC5 leave at the top edge and all others at the bottom
  edge. There, met1 buses join a line's tracks, and one of its tracks runs on to the port label on
  met2. CDAC8's eight lines take one bus row more than a six-bit CDAC, which makes the cell
  0.6 um taller.
- Top plates: met4 straps run over the columns. `top` (the main columns and the three bridge
  columns) is joined by a met4 bar between core rows 15 and 16, which runs from CDAC8's bridge
  column out to the right edge.
- CDAC8's node x8 has a met4 bar above the group and one below it. The two columns left of the
  bridge carry x8 straps over the full height and join the two bars, while the two columns right
  of the bridge are cut by the `top` bar as in every other group. The upper bar leaves at the
  left edge.
- Each node of CDAC7 to CDAC4 is joined by a met4 bar between its half-group and the ring. A met4
  riser then takes it through the ring in the bridge column's channel, which carries no met2
  line, to the top or bottom edge.
- Bridges: a bridge unit's bottom plate (met3) is on xk. It reaches xk through the generator's
  own via3 and met4 tab, and a met4 strip along the tabs joins them to the xk bar. CDAC8's strip
  is cut by the `top` bar too, and each half joins its own bar.
- Dummies: each dummy's top plate is tied to its met4 tab, so both plates are on vss. The ring is
  joined on met3. A substrate tap under each corner dummy makes vss the substrate node of the
  extraction. Without one, Magic names that node `untied_substrate`, and it floats.

| port | where | layer |
|---|---|---|
| `top` | right edge, between core rows 15 and 16 | met4 |
| x8 | left edge, between the group and the top ring | met4 |
| x7, x5 | top edge, above their bridge columns | met4 |
| x6, x4 | bottom edge, below their bridge columns | met4 |
| cd8_6 to cd8_0, ct8, cd7_5 to cd7_0, ct7, cd5_5 to cd5_0, ct5 | top edge | met2 |
| bp8 to bp0, bpd, cd6_5 to cd6_0, ct6, cd4_5 to cd4_0, ct4 | bottom edge | met2 |
| vss | left edge, bottom ring row | met3 |

## Departures from the plan

- The array is not symmetric about the main DAC. CDAC8 now fills a group of 5 columns by 32
  rows on its own, and three such groups cannot be shared evenly between two sides. CDAC8 stands
  alone on the left, and the two stacked groups on the right. The main DAC keeps its columns, so
  its own placement and its extracted ratio errors are unchanged.
- CDAC8 is the outer group on its side because its node must stay in one piece over the full
  height. The `top` bar stops at CDAC8's bridge, and so the straps of the two columns beyond it
  can join x8's upper and lower bars. A group further out would need the `top` bar to cut all of
  CDAC8's columns.
- The small CDACs' nodes leave at the top and bottom edges, and not at the side. The inner group's
  bars would otherwise run over CDAC5 and CDAC4 to the right edge, beside their own bars. The outer
  group is wired the same way, so that the four small CDACs see the same parasitics.
- CDAC8's bit 0 and terminating unit sit at the ends of their columns, not at the centre as C0 and
  Cd do. In the middle rows cd8_0's track ran 17 rows beside the bridge column's `top` strap and
  the terminating unit sat against the `top` bar. They coupled 0.24 fF and 0.22 fF straight to
  `top`. The CDAC8 step came out 0.218 to 0.225 units, and term8 0.107 to 0.1100 units, over its
  limit of 0.11 at ff_hot (`signoff run signoff/cap_array.toml` on an earlier state of this
  drawing, 2026-12-23).
- C3 to C1 are common-centroid through point symmetry in the two centre columns. They are not
  spread over the array, which would take more than six tracks in some channels.
- The column pitch is 6.8 um. Magic's full rules keep met3 1.34 um from any MiM cap that it does
  not surround (capm.11), and a unit's met3 reaches the channel's outer tracks.

## What crosses

The met2 lines of the main DAC pass under the `top` bar in the middle. CDAC8's lines all leave at
the top, so those in the two columns right of its bridge pass under the `top` bar as well. They
are the only CDAC lines that cross `top`, and the crossings are small: ct8, whose track runs the
full height there, couples 0.03 fF to `top`. Each small CDAC's lines pass under its own node bar,
and its riser crosses only its own lines' buses. Each xk bar passes over its own bridge column, so
that crossing adds to the bridge. No line crosses another CDAC's node.

Lines beside another group's column couple to it sideways. cd8_6, in the channel beside the main
DAC's first C8 column, has 2.29 fF to `top` and 2.76 fF to bp8. bp8 has 0.92 fF to x7 and to x6,
and cd7_5 and cd6_5 have 0.92 fF to x5 and x4. The inner and outer groups' nodes couple by
0.34 fF (x7 to x5, x6 to x4). The terminating unit's track, the full height beside a bit-6
column, gives ct8 1.49 fF to x8 where cd8_0 has 0.96 fF, so the terminating unit weighs about
4 % more than bit 0 (term8 against half the CDAC8 step below).

## Extraction figures

The figures below come from `signoff run signoff/cap_array.toml` and `signoff extract
signoff/cap_array.toml` followed by `python3 layout/extraction_table.py`, on 2026-12-23, on the
extracted layout of this drawing. The main DAC's ratio errors are the same as the previous
drawing's to the last digit. The schematic holds only MIM units, so every parasitic is zero
there, and its C8 error is the 0.391 % of the unit above binary.

| figure | extracted |
|---|---|
| top plate to ground (fF) | 57.33 |
| C8, C7, C6, C5, C4 over the sum below it, error (%) | 0.245, −0.144, −0.287, −0.359, −0.971 |
| x8 to ground, to `top` (fF) | 29.35, 27.09 |
| x7, x6, x5, x4 to ground (fF) | 13.68, 13.77, 14.04, 14.13 |
| x7, x6, x5, x4 to `top` (fF) | 13.80, 13.80, 13.47, 13.47 |
| wiring capacitance in all, `cap_array.wiring_fF` (fF) | 2,062 |

| bench figure (units) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| CDAC8 step, code 0 to 1 | 0.1996 | 0.1997 | 0.1995 | at most 0.25 |
| CDAC8 range, half the span of codes 0 to 127 | 12.43 | 12.47 | 12.38 | at least 5.12 |
| CDAC8 terminating unit moved Vref/2 | 0.1040 | 0.1034 | 0.1048 | 0.09 to 0.11 |
| CDAC4 step, code 0 to 1 | 0.1940 | 0.1950 | 0.1928 | at most 0.25 |
| CDAC4 range, half the span of codes 0 to 63 | 6.128 | 6.155 | 6.094 | at least 0.32 |
| CDAC4 terminating unit moved Vref/2 | 0.1041 | 0.1034 | 0.1049 | none |

Magic extracted 0.51 fF between the plates of a lone generator unit (an extraction of that unit
alone, made outside the project and not kept), and in the array the strap and neighbours add
about 0.28 fF more, so every main line couples about 0.79 fF a unit to `top` and the ratios move
much less than the couplings. Lines with one or two units and a long track couple a little more.
C4 comes out 0.97 % light against the sum below it, about 0.16 units, which CDAC4's range of
6.1 units covers many times over.
