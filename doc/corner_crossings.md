# Corner crossings

The specification's ranges are 1.62 to 1.98 V and −40 to 85 °C. CI's corners pair slow
transistors with the low supply, the cold end and high passives (ss_cold), and fast transistors
with the high supply, the hot end and low passives (ff_hot). Before the corners count as closed,
each block's benches also run once, outside CI, where those pairings cross. This document gives
every figure of the latest such run beside its limit.

## Running them

`make crossings` runs the six benches of the comparator, sampler and main driver at the four
crossings, the capacitor array's bench at the same four, and one convert run (the whole
converter) at ss_cold_rc_typ. `make test` leaves it out. It needs `build/rtl/sar_cosim.vvp` and
`build/layout/cap_array.gds`, which the target builds first (`make rtl layout`). The block and
array benches take about 2 minutes on three cores. A convert run took 11 to 15 minutes with a
second convert run beside it.

The configurations are `crossings/daecal_crossings.toml` and, for the array,
`crossings/cap_array_crossings.toml`. They stand outside `signoff/`, because CI runs every
configuration there. Each includes its sign-off configuration whole (`signoff/daecal.toml` or
`signoff/cap_array.toml`), and through it the locked limits, so the cells, layout, benches, spice
options and rows are the sign-off's own and no limit is restated or eased. Both add only the
four corners below, which stand once in `crossings/corners.toml`. With `--corner`, `signoff sim` judges each row at the corners it is given in
place of the row's own, so rows that the sign-off holds at ss_cold, ff_hot or tt alone are judged
at every crossing too.

| corner | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.62 V | −40 °C | typical |
| ff_hot_1v62 | ff | 1.62 V | 85 °C | typical |
| ss_cold_rc_low | ss | 1.62 V | −40 °C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 °C | high |

Vref is 1.2 V and Vcm 0.6 V at every corner. The output lands in `build/crossings/`: the logs
`blocks.log`, `array.log` and `convert.log`, the row tables `spec/table.md` and `spec/values.csv`
under `blocks/`, `array/` and `convert/`, and each run's deck and ngspice log. The target fails if
a row failed, if the convert run printed no codes, or if it failed any row but `model_agreement`,
which has no model to measure yet.

To run the whole converter at another crossing, give it by hand:

```
signoff sim crossings/daecal_crossings.toml convert --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/convert2
```

Every bench of the converter simulates the capacitor array and the comparator as extracted from
`build/layout/cap_array.gds` and `build/layout/comparator.gds` (in the sections from the run of
2026-12-22, the comparator was still a schematic). The sampler, main driver, CDAC driver and CDAC
reset switches are schematics. No block holds a kit resistor, so the resistor half of a corner bears on
nothing. The capacitor half moves the MIM capacitors: the comparator's integration capacitors,
the sampler's boost capacitor and the array's units. The array's extracted wiring capacitance
does not move with the corner. The benches' own loads (the 5.5 pF top plates of the comparator
benches, the 2.4 pF line of the main_driver bench and the array of the sampler bench) are ideal
capacitors, which is why main_driver gives the same figure at ss_cold_rc_typ, ss_cold_rc_low and
ss_cold.

## After the comparator was drawn

`make crossings` ran again on 2026-12-23 (started 07:55 UTC, ended 08:05 UTC), on the final
drawn comparator with its 45 fF integration capacitors, extracted, and the extracted array with C8
at 257 units; the bench `comparator_overdrive` ran with the others. The target failed, on one row:

| row (bench) | limit | ss_cold_rc_typ | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| comparator_noise (comparator_noise), mV, at 85 °C | ≤ 0.5 | 0.124 | 0.139 | 0.128 | 0.138 |
| comparator_noise_budget (comparator_noise), mV, at 85 °C | ≤ 0.2 (own) | 0.124 | 0.139 | 0.128 | 0.138 |
| comparator_decision (comparator_delay), ns | ≤ 350 (own) | 141.6 | 75.6 | 133.5 | 46.4 |
| comparator_integration (comparator_delay), ns | ≥ 27 (own) | 141.6 | 75.6 | 133.5 | 46.4 |
| comparator_energy (comparator_hold), pJ | ≤ 0.9 (own, held at tt) | 0.628 | 0.679 | 0.606 | **1.081, missed** |
| comparator_hold (comparator_hold), halves | ≤ 0 (own) | 0 | 0 | 0 | 0 |
| comparator_overdrive (comparator_overdrive), halves | ≤ 0 (own) | 0 | 0 | 0 | 0 |
| sampler_track (sampler), mV | ≤ 0.59 (own) | 0.00001 | 0.0053 | 0.00001 | 0.0066 |
| sampler_first_track (sampler), mV | ≤ 0.59 (own) | 0 | 0.005 | 0 | 0.005 |
| driver_settling (main_driver), ns | ≤ 714 (own) | 199.6 | 81.4 | 199.6 | 56.1 |
| cdac_step (cap_array, extracted array), LSB | ≤ 0.25 | met, worst 0.2021 | | | |
| cdac_range (cap_array, extracted array), units | ≥ 5.12 | met, least 6.164 | | | |
| cdac_half_step (cap_array, extracted array), units | 0.09 to 0.11 (own) | met, 0.0971 to 0.0979 | | | |

The array rows give the worst over the four crossings, as the run printed them. The miss is the
energy row, which signoff/daecal.toml holds at tt alone, because the converter's power is
budgeted at tt; `--corner` judges it at every crossing. Fast transistors at 1.98 V and 85 °C take
1.08 pJ a decision (ff_hot, 1.03 pJ on the same drawing). Nothing was mended for it. The convert
run at ss_cold_rc_typ met every row: residual 0.276 LSB, INL 0.48 LSB, lsb_size 2.331 mV,
decision_accuracy 0.139 mV, top_plate_rails 61.5 mV, power 0.612 µW (power_budget 0.75 µW),
model_agreement 0 LSB, codes 142, 239, 335, 432, 592, 689, 785, 882 and 10.

The sections below are those of the run of 2026-12-22, on the schematic comparator with C8 at
256 units.

## Block figures

The crossing columns come from one run of `make crossings` on 2026-12-22 (`date -u`: Tue Dec 22
00:39:09 UTC 2026). Its block part was `signoff sim crossings/daecal_crossings.toml
comparator_delay comparator_hold comparator_noise sampler main_driver --corner
ss_cold_rc_typ,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high -j 3`, on the schematics, and its array
part `signoff sim crossings/cap_array_crossings.toml cap_array` with the same corners, on the
extracted array. The last column, for comparison, is the worst of CI's three corners from the same
benches with `--corner tt,ss_cold,ff_hot -j 2`, through `signoff/daecal.toml` and
`signoff/cap_array.toml`, run the same day (00:41 UTC).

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
| cdac_step (cap_array, extracted), LSB | ≤ 0.25 | 0.20174 (19.3 %) | 0.20174 (19.3 %) | 0.20210 (19.2 %) | 0.20145 (19.4 %) | 0.20211 at ff_hot (19.2 %) |
| cdac_half_step (cap_array, extracted), units | 0.09 to 0.11 | 0.09755 (8.4 %) | 0.09755 (8.4 %) | 0.09706 (7.8 %) | 0.09795 (8.8 %) | 0.09706 at ff_hot (7.8 %) |
| cdac_range (cap_array, extracted), units | ≥ 5.12 | 6.1865 (20.8 %) | 6.1869 (20.8 %) | 6.1641 (20.4 %) | 6.2049 (21.2 %) | 6.1646 at ff_hot (20.4 %) |

Every row was met at every crossing. No block stopped working, and no cell was changed. None of
the comparator, sampler and main_driver benches holds the array, so their figures are those of
the crossings run of 2026-12-21, made before the array was drawn.

The comparator_noise row sets 85 °C at every corner, so its figures at the two cold crossings
are those of slow transistors at 1.62 V and 85 °C. The comparator's energy a decision, which has
no row, was 1.06, 1.59, 0.96 and 2.89 pJ at the four crossings, in the order of the table
(comparator_hold), against 1.73, 1.15 and 2.59 pJ at tt, ss_cold and ff_hot in the comparison
run.

The array's figures follow the capacitor half of the corner alone. ss_cold_rc_low gives those of
ff_hot and ff_hot_rc_high those of ss_cold to within 0.01 %, and the two crossings with typical
capacitors give those of tt. Low capacitors are the worst case for all three rows. The wiring
capacitance stays fixed while the MIM units shrink, so the ratios move. cdac_half_step has the
least margin of any block row, 7.8 % from its floor at ss_cold_rc_low, as at ff_hot.

## Convert runs

Two convert runs were made on the extracted array. The first is the convert part of the
`make crossings` run above (`signoff sim crossings/daecal_crossings.toml convert --corner
ss_cold_rc_typ --samples 0 -j 1`), which ended at 00:52:51 UTC. The second was given by hand at
ss_cold_rc_low, where the array's rows had the least margin and where lsb_size had been left
unrun (`signoff sim crossings/daecal_crossings.toml convert --corner ss_cold_rc_low --samples 0
-j 1 --out build/crossings/convert2`, started Tue Dec 22 00:41:23 UTC 2026, ended 00:56:38 UTC).
Each ran with Vref and Vcm fed through 1 kOhm with 100 pF at each pin, and converted nine inputs,
the last after a step to −1.17 V.

| row | limit | ss_cold_rc_typ | ss_cold_rc_low |
|---|---|---|---|
| residual, MSB residual after calibration (LSB) | ≤ 0.5 | 0.298 (40 %) | 0.385 (23 %) |
| linearity, INL of eight DC inputs (LSB) | ≤ 2 | 0.52 (74 %) | 0.78 (61 %) |
| linearity_typical, the same (LSB) | ≤ 1, held at tt only | 0.52 (48 %) | 0.78 (22 %) |
| lsb_size, input step of one code (mV) | 2.30 to 2.39 (own) | 2.337 (1.6 %) | 2.337 (1.6 %) |
| decision_accuracy, worst of 200 decisions (mV) | ≤ 0.5 (own) | 0 (100 %) | 0.423 (15 %) |
| top_plate_rails, closest approach to a rail (mV) | ≥ 0 (own) | 58.8 | 62.6 |
| power, logic excluded (µW) | ≤ 10, held at tt only | 0.85 (92 %) | 0.76 (92 %) |
| power_stretch (µW) | ≤ 5, stretch, held at tt only | 0.85 (83 %) | 0.76 (85 %) |
| model_agreement (LSB) | ≤ 1 | not measured, no model yet | not measured, no model yet |

Every row with a figure was met at both crossings. The eight DC codes were 143, 239, 335, 432,
592, 688, 785 and 881 at ss_cold_rc_typ, and 143, 240, 336, 432, 593, 688, 785 and 881 at
ss_cold_rc_low. The ninth conversion gave 11 and 12. lsb_size read 2.337 mV at both, against
2.325 mV at ss_cold_rc_typ in the crossings run of 2026-12-21 on the schematic array, and is still
the row with the least margin.

At ss_cold_rc_low the residual of C8 was −0.385 LSB and that of C7 −0.302 LSB, against 0.298 and
0.116 LSB at ss_cold_rc_typ, and one decision went against the sign of a 0.423 mV input. These
are the tightest convert figures after lsb_size. The document *Design failures*, section
*Comparator decisions moved by the reference's bounce*, gives 0.10 mV at tt and 0.03 mV at ff_hot
for the same decision row with the same references.

## Failures

None. No row was missed and no block stopped working at any crossing, so nothing was mended and
no case had to be kept as a new row. Each crossing already stands as a corner of the two
crossings configurations, where every sign-off row is judged. A case that CI had to guard would
need its corner in `signoff/daecal.toml`: `at` can set only the supply, the temperature and
parameters, not the process or the passives. Every row without `corners` then holds there as
well, the convert rows included, which costs CI one more convert run.

## Not run

- The convert run at ff_hot_1v62 and ff_hot_rc_high.
- A convert run at CI's three corners on the current design, for a comparison column. The
  convert figures of the *daecal* overview, section Results, come from the schematic array with
  ideal references.
- Mismatch samples at any crossing (`--samples 0`). The sign-off draws them at tt only.
- The logic bench, which runs the RTL, on which no corner bears.
- Any extracted block other than the capacitor array and the comparator. The sampler, drivers
  and CDAC reset switches are not drawn yet.
- Other crossings that the ranges allow: slow transistors hot or at 1.98 V, fast transistors
  cold, and the supply's and temperature's middles.
- Rows with no figure yet: model_agreement, sndr and the flow's rows.
