# Comparator layout

`layout/comparator.tcl` draws the comparator of `cells/comparator.spice` by placing the kit's
device generators and wiring them in met1 to met4. `make layout` writes
`build/layout/comparator.gds` in about a second, and `make layout-png` redraws
`doc/comparator.png` (`layout/render.py`). The cell is 25.0 um x 41.5 um (1026 um2, the figure
`comparator.area_um2` of `signoff run signoff/comparator.toml`, which also runs DRC, LVS and
`comparator_noise` on the extracted netlist).

![drawn comparator](comparator.png)

## Floorplan, bottom to top

| band | contents |
|---|---|
| channel C3 | met2 tracks to the nfet gates: clk, outp and outn, setp and setn, idle, clkb |
| substrate tap | p+ strip across the cell, vss |
| nfet row | latch nfets, reset switches, NOR nfets and the NOR enables at the ends, mirrored about the axis; the clock inverter's and the NAND's nfets and the two set detectors near the axis |
| channels C2n, C2p | met2 tracks to the nfet and pfet drains |
| pfet row | latch pfets, NOR pfets, the tail device, the clock inverter's and the NAND's pfets, the precharge and the keeper, in one n-well with its tap strip |
| channel C1 | met2 tracks to the pfet gates |
| input pair | a second n-well with its own tap ring: the quad and its dummies, with the integration capacitors above it |

## Input pair

The four 5 um x 4 um fingers of `pfet_01v8_lvt` stand as a cross-coupled quad, XIP1 and XIN1 over
XIN2 and XIP2, with a dummy finger at each row end. The dummies' source, drain and gate sit on one
met1 plate tied to the well ring, vdd. The rows' inner diffusions are the tail, joined across
the middle and taken down the axis in met1 to the tail device. Both rows' gates face the centre
channel, where inp and inn run on met2 out to ports at the left and right edges. The drains go to
channels above and below the quad and on to met1 columns down each side (dinp left, dinn right).

The two 45 fF integration capacitors (`cap_mim_m3_1`, 4.6 um square) lie over the quad, one each
side of the axis and mirrored, their lower edges at the far side of the centre channel. Their met3 plates,
which LVS reads as vss, cover the centre channel and shield it from their met4 plates. Their met4 plates reach the dinp and dinn columns through
via3 to via1 at the columns.

## Symmetry

The comparator's threshold moves by about 2.5 mV for each femtofarad of difference between the
two integration nodes, and by 0.2 to 0.4 mV for 0.08 fF more coupling from the clock's inverse or
the tail gate to one side, because those nets switch as integration starts (*Design failures*,
"Drawn comparator deciding against 0.5 mV"). The drawing therefore keeps the halves mirror images
of each other, with p and n swapped:

- The latch pairs, reset switches, NOR pairs and set detectors sit at mirrored positions, and
  their nets reach the other channels through met3 feedthroughs at mirrored positions (setp at
  -7.2 um, setn at +7.2 um, outp and outn at -6.0 and +6.0 um).
- Where a pair of nets both cross the axis in a channel (dinp and dinn in C2p and below the quad,
  outp and outn and setp and setn in C3 and C1), the two take two tracks and swap them at the
  axis: one climbs to met3 for the swap and the other steps across on met2. Each net then runs
  half its length on each track. The net that climbs is the p net in C3 and C2p and the n net in
  C1 and below the quad, so each of the six nets climbs in one channel and steps across in the
  other.
- clk, clkb, tailg and idle, which have no partner, have a feedthrough on each side (at +-3.7,
  +-2.3, +-1.3 and +-3.0 um), and each of their tracks reaches equally far either side of the axis.
- The pair on the centre channel, inp and inn, is not swapped: the capacitors' met3 covers the
  axis there. Its spans are mirror images, and the difference it leaves is 0.36 fF on the inputs,
  which see the array's 5.5 pF.

## Extraction

Magic extracts capacitance only (`signoff/comparator.toml`, no wire resistance), 194 fF of wiring
in all. On the extracted netlist of the layout in this commit, the two integration nodes have
19.7 and 19.7 fF of wiring and the set nodes 17.0 and 17.0 fF. With the earlier 70 fF capacitors
the first clock cycle with ideal inputs decided at -0.03 mV (tt, bisected on scratch decks; the
schematic, 0.001 mV). That bisection was not repeated with the 45 fF capacitors; there the
model's ramp puts the offset without mismatch at 0.09 mV and the band of alternating decisions
at 0.32 mV (`signoff sim signoff/daecal.toml model --corner tt`, 2026-12-23, before the CI run).

## Memory

The drawn comparator remembers its last decision. One clock cycle after a decision of each sign,
with ideal inputs, its threshold stood at +0.34 and -0.01 mV, a memory of 0.35 mV (tt, on the
extracted netlist of the layout with 70 fF capacitors, bisected on scratch decks); the schematic's is
0.002 mV. Taking the wiring couplings of the outputs and the NOR latch's inner nodes out of the
extracted netlist left 0.014 mV, so the memory comes through them: each output couples to the
set node on its own side by 2.9 fF and to the other by 1.4 fF, through the NOR latch's gates,
which stand side by side, and the feedthroughs. Setting each output's two couplings to the set
nodes equal gave -0.23 mV, of the other sign, so a part comes through the outputs' other
couplings, among them the clock's, 2.0 fF to outp and 1.2 fF to outn.

The NOR latch, ratioed so that it flips from a set node clamped near 0.85 V (*Design failures*),
holds its high output through long, narrow pfets, and the memory rose from 0.15 mV with the even
NOR to 0.35 mV. Moving the output feedthroughs away from the set nodes' brought the earlier
0.15 mV to 0.10 mV but moved the offset from 0.04 to 0.13 mV, and was not kept. The model's
systematic-offset ramp prints the band in which the decisions alternate as `offset_memory_mv`:
0.32 mV at tt with the 45 fF capacitors (0.14 LSB), and the CI run's figures at each corner stand
in the README. It stays open in the design review.

