# Corner crossings

The specification's ranges are 1.62 to 1.98 V and −40 to 85 °C. CI's corners pair slow
transistors with the low supply, the cold end and high passives (ss_cold), and fast transistors
with the high supply, the hot end and low passives (ff_hot). Before the corners count as closed,
each block's benches also run once, outside CI, where those pairings cross. This document gives
every figure of that run beside its limit.

## Running them

`make crossings` runs the six block benches at the four crossings, then one convert run (the
whole converter) at the crossing where the blocks had the least margin. `make test` leaves it
out. It needs `build/rtl/sar_cosim.vvp`, which the target builds first (`make rtl`). The block
benches take about 1.5 minutes on three cores; the convert run took about 9 minutes with other
runs sharing the machine.

The configuration is `crossings/daecal_crossings.toml`. It stands outside `signoff/`, because CI
runs every configuration there. It includes `signoff/daecal.toml` whole, and through it the
locked limits, so the cells, benches, spice options and rows are the sign-off's own and no limit
is restated or eased. It adds only the four corners below. `signoff validate` reads it, and
`signoff sim` runs it from the project's root. With `--corner`, `signoff sim` judges each row at
the corners it is given in place of the row's own, so rows that the sign-off holds at ss_cold or
ff_hot alone (the comparator's decision and hold) are judged at every crossing too.

| corner | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.62 V | −40 °C | typical |
| ff_hot_1v62 | ff | 1.62 V | 85 °C | typical |
| ss_cold_rc_low | ss | 1.62 V | −40 °C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 °C | high |

Vref is 1.2 V and Vcm 0.6 V at every corner. The output lands in `build/crossings/`: the logs
`blocks.log` and `convert.log`, the row tables `blocks/spec/table.md`, `blocks/spec/values.csv`
and their `convert/` counterparts, and each run's deck and ngspice log. The target fails if a row
failed, if the convert run printed no codes, or if it failed any row but `model_agreement`, which
has no model to measure yet.

No block holds a kit resistor, so the resistor half of a corner bears on nothing. The capacitor
half moves the MIM capacitors: the comparator's integration capacitors, the sampler's boost
capacitor and the capacitor array. The benches' own loads (the 5.5 pF top plates of the
comparator benches, the 2.4 pF line of the main_driver bench and the array of the sampler bench)
are ideal capacitors and do not move, which is why main_driver gives the same figure at
ss_cold_rc_typ, ss_cold_rc_low and ss_cold.

## Block figures

All figures come from the schematic netlists; there was no layout yet. Crossing columns: one
run of `make crossings` on 2026-12-21 (`signoff sim crossings/daecal_crossings.toml
comparator_delay comparator_hold comparator_noise sampler main_driver cap_array --corner
ss_cold_rc_typ,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high -j 3`). The last column, for
comparison, is the worst of CI's three corners from `signoff sim signoff/daecal.toml` with the
same benches and `--corner tt,ss_cold,ff_hot -j 3`, run the same day on the same schematics.

Margin is the distance to the limit as a share of the limit, for a window the smaller of its two
shares. Each cell gives the figure and its margin.

| row (bench) | limit | ss_cold_rc_typ | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high | worst of tt, ss_cold, ff_hot |
|---|---|---|---|---|---|---|
| comparator_noise (comparator_noise), mV, at 85 °C | ≤ 0.5 | 0.113 (77 %) | 0.128 (74 %) | 0.119 (76 %) | 0.125 (75 %) | 0.135 at ff_hot (73 %) |
| comparator_decision (comparator_delay), ns | ≤ 350 | 101.5 (71 %) | 48.6 (86 %) | 91.1 (74 %) | 32.0 (91 %) | 112.7 at ss_cold (68 %) |
| comparator_hold (comparator_hold), halves | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| sampler_track (sampler), mV | ≤ 0.59 | 0.000013 (100 %) | 0.0053 (99 %) | 0.000014 (100 %) | 0.0066 (99 %) | 0.0067 at ff_hot (99 %) |
| sampler_first_track (sampler), mV | ≤ 0.59 | 0 (100 %) | 0.005 (99 %) | 0 (100 %) | 0.005 (99 %) | 0.004 at ff_hot (99 %) |
| driver_settling (main_driver), ns | ≤ 714 | 199.9 (72 %) | 82.1 (88 %) | 199.9 (72 %) | 56.8 (92 %) | 199.9 at ss_cold (72 %) |
| cdac_step (cap_array), LSB | ≤ 0.25 | 0.19989 (20 %) | 0.19990 (20 %) | 0.19987 (20 %) | 0.19992 (20 %) | 0.19991 at ss_cold (20 %) |
| cdac_half_step (cap_array), units | 0.09 to 0.11 | 0.09994 (9.1 %) | 0.09994 (9.1 %) | 0.09993 (9.2 %) | 0.09995 (9.1 %) | 0.09995 at ss_cold (9.1 %) |
| cdac_range (cap_array), units | ≥ 5.12 | 6.2975 (23 %) | 6.2978 (23 %) | 6.2969 (23 %) | 6.2982 (23 %) | 6.2973 at ff_hot (23 %) |

Every row was met at every crossing. No block stopped working, and no cell was changed.

The comparator_noise row sets 85 °C at every corner, so its figures at the two cold crossings
are those of slow transistors at 1.62 V and 85 °C. The comparator's energy a decision, which has
no row, was 1.06, 1.59, 0.96 and 2.89 pJ at the four crossings, in the order of the table
(comparator_hold, same run), against 1.73, 1.15 and 2.59 pJ at tt, ss_cold and ff_hot in the
comparison run. ff_hot_rc_high, with its high integration capacitors at 1.98 V, is the highest of
the seven.

Against CI's corners, the crossings stay inside the range that tt, ss_cold and ff_hot span,
except by amounts far below any limit: the first track's error at the two fast crossings
(0.005 mV against 0.004 mV at ff_hot), cdac_range at ss_cold_rc_low (6.2969 against 6.2973
units) and cdac_step at ff_hot_rc_high (0.19992 against 0.19991 LSB). The capacitor array's
figures are ratios of MIM capacitors, which the kit moves together, so they differ by less than
0.03 % between all seven corners.

## Convert run

The cap_array rows do not separate the crossings, since their figures agree within 0.03 %. Of the
rows that move, the least margin was at ss_cold_rc_typ: comparator_decision with 71 % and
driver_settling with 72 % (equal at ss_cold_rc_low). The convert run was therefore made there.
Taken strictly, the smallest margin of any block row is cdac_half_step's 9.14 % at
ff_hot_rc_high, 0.00001 units from the next crossing. That is 20 nV at the top plate, far below
ngspice's tolerance there (reltol 1e-5 of 0.6 V, 6 µV), so it tells the crossings nothing.

Figures from the schematic, one run of `make crossings` on 2026-12-21 (`signoff sim
crossings/daecal_crossings.toml convert --corner ss_cold_rc_typ --samples 0 -j 1`). The ss_cold
column is CI's run of 2026-12-21 from the *daecal* overview, section Results (`signoff run
signoff/daecal.toml` within `.ci/run`, schematic).

| row | limit | ss_cold_rc_typ | margin | ss_cold |
|---|---|---|---|---|
| residual, MSB residual after calibration (LSB) | ≤ 0.5 | 0.100 | 80 % | 0.100 |
| linearity, INL of eight DC inputs (LSB) | ≤ 2 | 0.65 | 67 % | 0.52 |
| linearity_typical, the same (LSB) | ≤ 1, held at tt only | 0.65 | 35 % | |
| lsb_size, input step of one code (mV) | 2.30 to 2.39 (own) | 2.325 | 1.1 % | 2.331 |
| decision_accuracy, worst of 190 decisions (mV) | ≤ 0.5 (own) | 0.00009 | 100 % | 0.0002 |
| power, logic excluded (µW) | ≤ 10, held at tt only | 0.76 | 92 % | 0.86 |
| power_stretch (µW) | ≤ 5, stretch, held at tt only | 0.76 | 85 % | |
| model_agreement (LSB) | ≤ 1 | not measured, no model yet | | |

The eight codes were 141, 238, 335, 432, 592, 689, 786 and 883. With `--corner`, the rows that
the specification holds at tt alone (linearity_typical, power) were judged at the crossing too,
and met there. lsb_size has the least margin of every figure in this document: 2.325 mV against
a floor of 2.30 mV. It is lower at ss_cold_rc_typ (typical capacitors) than at ss_cold (high
capacitors, 2.331 mV), and CI's lowest is 2.325 mV at ff_hot, with low capacitors. The convert
run at ss_cold_rc_low, slow transistors with low capacitors, was not made.

## Failures

None. No row was missed and no block stopped working at any crossing, so nothing was mended and
no case had to be kept as a new row. Each crossing already stands as a corner of
`crossings/daecal_crossings.toml`, where every sign-off row is judged. A case that CI had to
guard would need its corner in `signoff/daecal.toml`: `at` can set only the supply, the
temperature and parameters, not the process or the passives. Every row without `corners` then
holds there as well, the convert rows included, which costs CI one more convert run (about 9
minutes with the stock build).

## Not run

- The convert run at ff_hot_1v62, ss_cold_rc_low and ff_hot_rc_high. Only one convert run was
  made, at ss_cold_rc_typ. The lsb_size row, 1.1 % from its floor, is the figure to watch at
  ss_cold_rc_low.
- Mismatch samples at any crossing (`--samples 0`); the sign-off draws them at tt only.
- The logic bench, which runs the RTL, on which no corner bears.
- Any extracted layout: none was drawn at the time of the run, so every figure is from the
  schematic. The crossings should run again on the extracted capacitor array once it exists.
- Other crossings that the ranges allow: slow transistors hot or at 1.98 V, fast transistors
  cold, and the supply's and temperature's middles.
- Rows with no figure yet: model_agreement, sndr and the flow's rows.
