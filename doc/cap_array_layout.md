# Capacitor array layout

`layout/cap_array.tcl` draws one half of the array, which is used for both halves. It places
the kit generator's 2 um x 2 um `sky130_fd_pr__cap_mim_m3_1` at all 952 sites of a 28 x 34 map:
833 active units, a ring of 118 dummies and one C8 unit in the ring (below). It then wires the units. `make layout` writes
`build/layout/cap_array.gds` in about a second, and `make layout-png` redraws the picture in the README
(`layout/render.py`). The cell is 188.6 um x 135.8 um (25,612 um2, the figure `cap_array.area_um2`
of `signoff run signoff/cap_array.toml`).

| core columns | contents |
|---|---|
| 0 to 4 | CDAC8 over CDAC7, 80 units each; the bridge takes the middle column, bit 5 the outer columns, bits 4 to 0 and the terminating unit the two columns beside the bridge, point-mirrored |
| 5 to 20 | main DAC: C8, C7 and C6 take whole columns in mirrored pairs; C5 to C0 and Cd share the two centre columns, point-mirrored, with C0 and Cd as the pair at the centre |
| 21 to 25 | CDAC6 over CDAC5, the mirror image of the left side |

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
extracted array, before and after the change (2026-12-22).
It sits in the bottom ring below main column 7 (map column 12), where the column's `top` strap
and its bp8 track are simply extended. One unit at that distance moves C8's centroid by a
negligible amount, since it is 1/257 of the group.

## Wiring

- Bottom plates: each unit's met3 drops through via2 to its line, a met2 track in the channel on
  its right. There are up to six tracks a channel, each line with the most units on the innermost
  track. The lines of CDAC8 and CDAC6 leave at the top edge and all others at the bottom edge.
  There, met1 buses join a line's tracks, and one of its tracks runs on to the port label on met2.
- Top plates: met4 straps run over the columns. `top` (the main columns and both bridge columns)
  is joined by a met4 bar between core rows 15 and 16, which leaves at both sides. Each CDAC
  node xk is joined by a met4 bar between its group and the ring, which leaves at its side.
- Bridges: a bridge unit's bottom plate (met3) is on xk. It reaches xk through the generator's
  own via3 and met4 tab, and a met4 strip along the tabs joins them to the xk bar.
- Dummies: each dummy's top plate is tied to its met4 tab, so both plates are on vss. The ring is
  joined on met3. A substrate tap under each corner dummy makes vss the substrate node of the
  extraction. Without one, Magic names that node `untied_substrate`, and it floats.

## Departures from the plan

- The four CDAC groups sit two on each side, one above the other, and not one on each side. Then
  every column carries at most two top-plate nets, one in each half. The bridge columns of the
  upper and lower groups line up, so that column is `top` over its full height. The groups are
  still placed symmetrically.
- C3 to C1 are common-centroid through point symmetry in the two centre columns. They are not
  spread over the array, which would take more than six tracks in some channels.
- The column pitch is 6.8 um. Magic's full rules keep met3 1.34 um from any MiM cap that it does
  not surround (capm.11), and a unit's met3 reaches the channel's outer tracks.

## What crosses

The met2 lines of the main DAC pass under the `top` bar in the middle. Each CDAC's own lines pass
under its xk bar. Each xk bar passes over its own bridge column, so that crossing adds to the
bridge. No line crosses another group's top plate. Lines beside another group's column couple
to it sideways: bp8 has 0.9 fF to x6 and to x5, and cd8_5 and cd7_5 have 1.35 fF to `top`
(extracted layout, `signoff extract signoff/cap_array.toml`, 2026-12-22). The extracted netlist
gives these couplings with the rest.

## Extraction figures

The overview's Results section (*daecal*, Capacitor array) gives the extracted parasitics and
ratio errors, from the same extraction. Magic extracted 0.51 fF between the plates of a lone
generator unit (an extraction of that unit alone, made outside the project and not kept), and in
the array the strap and neighbours add about 0.28 fF more, so every main line couples about
0.79 fF a unit to `top` and the ratios move much less than the couplings. Lines with one or two units and a long track couple a little more.
