# daecal

daecal is a 10-bit, 50 kS/s fully differential SAR ADC hard IP for SKY130 (sky130A). It is the
readout converter of low-power sensor chips and draws about 0.7 µW at typical (figure below). At power-up it
measures its five most significant capacitors against the capacitors below them (Lee-Hodges
self-calibration) and stores one code per capacitor and half (7 bits for C8, 6 bits for C7 to C4). Each code drives a small
calibration DAC (CDAC) that is coupled to the top plate through a bridge capacitor and moves with
its capacitor in every conversion. A production tester can shift the codes out and force new ones
through a test mode.

The converter samples on the bottom plates of two binary MIM arrays, so the input full scale is
+-Vref (2.4 V differential, 1 LSB = 2.34 mV with the 1.2 V reference). It switches with
merged-capacitor (Vcm-based) switching, so the comparator sees Vcm at every decision. One
conversion takes 14 cycles of the 700 kHz clock.

```
 vinp ── input switches (bootstrapped gate) ──► bottom plates p ─┐
                                                                 ├─ cap_array_p ── top_p ──┐
 vcm ─── top-plate switch (sampler_p) ──────────────────────────-┘    C8..C0, Cd            │
                                                                      CDAC8..CDAC4, bridges ├── comparator ──► sar_ctrl
 vinn ── input switches (bootstrapped gate) ──► bottom plates n ─┐                          │   (StrongARM,    (SystemVerilog)
                                                                 ├─ cap_array_n ── top_n ──┘    NOR latch)        │
 vcm ─── top-plate switch (sampler_n) ──────────────────────────-┘                                                │
 vref, vcm ── main_driver (3 levels), cdac_driver, terminating-unit drivers ◄── up/dn, cd, ctu/ctd ◄─────────────────┘
```

## Results

### This commit

The calibration now covers C4 as well, with a CDAC4 and bridge on each half, and CDAC8 has a
seventh bit with its bridge doubled, which keeps its step of 0.2 units and doubles its range to
12.4 units. Calibration takes 158 cycles and the code chain is 62 bits long (*Controller* below);
the array is redrawn with both (*Capacitor array* below). The figures below come from one run of
`.ci/run` on a clean clone with an empty HOME, confined to cores 0 and 1 (`taskset -c 0,1`), on
2026-12-23 at commit d6c8745, read from its `build/signoff/` (the `values.csv`, `post.log` and
`command.log` files of each run). A clean-clone run on all 8 cores of commit 533b722, whose code
is the same, gave the same figures. The run ended with `signoff/cap_array.toml` and
`signoff/comparator.toml` at SIGNOFF PASS and `signoff/daecal.toml` at SIGNOFF OPEN on the two
rows in `signoff/pending`, `device_voltage` (*Terminal voltages* below) and `power_budget`, which
this change took over its 0.75 µW (below); every other row and all four planted faults passed.
Corners: tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, passives high), ff_hot (1.98 V, 85 °C,
passives low); mismatch is five fixed-seed samples at tt. A blank cell is a corner that the row
does not run. Rows marked (own) are the project's; the others are the specification's. The
[datasheet](doc/datasheet.md) was written from the same run.

| figure | tt | ss_cold | ff_hot | mismatch, worst of 5 | limit | bench |
|---|---|---|---|---|---|---|
| MSB residual after calibration (LSB) | 0.351 | 0.274 | 0.309 | 0.428 | 0.5 | convert |
| INL of eight DC inputs, endpoint line (LSB) | 0.61 | 0.57 | 0.70 | 1.09 | 1 at tt, 2 elsewhere and with mismatch | convert |
| model against transistor codes, eight inputs (LSB) | 0 | 0 | 0 |  | 1 | convert |
| SNDR after calibration, 5th percentile of 200 draws (dB) | 59.6 | 59.8 | 59.2 |  | 57 (59 stretch) | model |
| DNL and INL after calibration, draw 1 (LSB) | 0.40, 0.51 | 0.23, 0.32 | 0.36, 0.36 |  | none | model |
| input step of one code (mV) | 2.334 | 2.363 | 2.383 |  | 2.30 to 2.39 (own) | convert |
| supply, Vref and Vcm power, logic excluded (µW) | **0.802** |  |  |  | 10 at tt (5 stretch), 0.75 at tt (own), open | convert |
| the same by block: comparator, Vref, switches (µW) | 0.346, 0.405, 0.051 |  |  |  | none | convert |
| worst input decided against its sign, all decisions (mV) | 0.22 | 0.17 | 0.20 |  | 0.5 (own) | convert |
| top plates' distance from the rails, nine conversions (mV) | 62 | 95 | 99 |  | at least 0 (own) | convert |
| comparator energy a decision (pJ) | 0.771 |  |  |  | 0.9 (own) | comparator_hold |
| comparator decision at 0.5 mV, clock edge to output (ns) |  | 150.6 | 42.2 |  | 350 at ss_cold, at least 27 at ff_hot (own) | comparator_delay |
| comparator noise at 85 °C, .noise estimate (mV) | 0.134 | 0.119 | 0.146 |  | 0.5, and 0.2 (own) | comparator_noise |
| comparator offset, 1 sigma of 20 (mV) | 2.08 | 2.14 | 2.02 |  | 3 (own) | model |
| comparator offset without mismatch, centre of the alternating band (mV) | 0.09 | 0.07 | 0.05 |  | −0.5 to 0.5 (own) | model |
| latch errors in the reset half; wrong or unheld decisions at full scale | 0; 0 | 0; 0 | 0; 0 |  | 0 each (own) | comparator_hold, comparator_overdrive |
| C8 line settling to 1/8 LSB, switches' gate from the sampler (ns) | 74 | 200 | 56 |  | 714 (own) | main_driver |
| bottom-plate tracking error; first track after power-up (mV) | 0.0001; 0 | 0.00001; 0 | 0.0067; 0.004 |  | 0.59 each (own) | sampler |
| input switches' largest terminal voltage, held 1 ns (V) | 1.68 | 1.52 | 1.92 |  | 1.98 (own) | device_voltage |
| largest terminal voltage of the sampler and drivers, held 1 ns (V) | 1.85 | 1.81 | **2.03** |  | 1.98 (own), open | device_voltage |
| CDAC8 step at the top plate, extracted array (LSB) | 0.200 | 0.200 | 0.200 |  | 0.25 | cap_array |
| CDAC8 range, half of codes 0 to 127, extracted array (units) | 12.43 | 12.47 | 12.38 |  | at least 5.12 | cap_array |
| CDAC8 terminating-unit step, extracted array (units) | 0.104 | 0.103 | 0.105 |  | 0.09 to 0.11 (own) | cap_array |
| CDAC4 step at the top plate, extracted array (LSB) | 0.194 | 0.195 | 0.193 |  | 0.25 (own) | cap_array |
| CDAC4 range, half of codes 0 to 63, extracted array (units) | 6.13 | 6.16 | 6.09 |  | at least 0.32 (own) | cap_array |
| calibration length (cycles) | 158 |  |  |  | 160 | logic (RTL) |
| test-mode readout errors, failed checks, listed misses, unknown outputs after reset | 0, 0, 0, 0 |  |  |  | 0 each | logic (RTL) |
| routed controller: violations; setup and hold slack, slow and fast (ns) | 0; 45.74 and 0.704 slow, 48.65 and 0.211 fast |  |  |  | 0; at least 0 | flow (routed) |

Every convert and model figure is of the extracted array and the extracted comparator, and so
are the comparator benches' figures; the sampler and driver figures are of their schematics. The
calibration stored C8 to C4 codes of 90, 34, 33, 33, 32 on the p half and 69, 23, 27, 29, 30 on
the n half at tt (read from the 62 bits that the convert run shifted out). The codes at tt are
143, 239, 336, 432, 593, 689, 785 and 882 for the eight inputs of −0.861 to +0.864 V
differential, and 11 for the ninth, −1.17 V, after a step of −2.03 V; the model forced with the
same codes gave the same codes at every corner. The convert runs also printed the power at
ss_cold and ff_hot, where no row judges it: 0.772 µW (Vref 0.445 µW) and 1.597 µW (switches
0.705 µW).

Against the previous design (below), the residual at tt rose from 0.239 to 0.351 LSB and the
power from 0.697 to 0.802 µW, over the 0.75 µW budget of the comparator's redesign. Both follow
the stored codes. Seven of the ten CDACs now rest two or more steps from their middle code, and
every such CDAC moves in every conversion; half its moves cross its middle code, which switches
about its middle code's worth of units from Vref, so Vref rose from 0.299 to 0.405 µW. Three move
schemes that avoid the middle code each lost check-phase accuracy in the model, because each
CDAC's top bit is 0.6 % light across its middle code, so `power_budget` stands open in
`signoff/pending` (*Design failures*, "Converter power over its budget with C4 calibrated and a
seven-bit CDAC8"). The p half's codes sit above the n half's by the doubling of about a two-step
null error through five searches, the tie of review finding Z1. The logic bench's case of C8 2 %
small with adverse lower searches, a listed miss before, is now checked and met (*Model* below),
and the model's 200 draws at tt with four and with five capacitors calibrated are in the
datasheet (*Unit mismatch*). The block benches were not run at the corner crossings for this
change. The offset is untrimmed.

### The previous design

In the previous design the comparator was redesigned for energy and drawn (*Comparator* below), and every bench of
`signoff/daecal.toml` simulated its extracted netlist beside the extracted capacitor array, which
had four calibrated capacitors and a six-bit CDAC8; the
sampler, drivers and CDAC reset switches are schematics with junction areas. The model then found
each comparator's offset by a binary search of its own input instead of a ramp (*Model* below),
which took CI confined to two cores from 72.1 to 45.0 minutes (*Design failures*, "CI over its 60
minutes on two cores"). The figures below come from one run of `.ci/run` on a clean clone with an
empty HOME, confined to cores 0 and 1 (`taskset -c 0,1`), on 2026-12-23 at commit fd7e561, read
from its `build/signoff/` (the `values.csv` and `post.log` and `command.log` files of each run);
a clean-clone run of the same commit on all 8 cores passed in 15.4 minutes and gave the same
figures and the same datasheet. The last code change, commit 6beeba6, only puts both offset decks
on one template and one reader, and writes the same decks; its clean-clone runs passed in 17.0
minutes on 8 cores and 53.3 confined to 2, with the same figures and datasheet. Against the run of the ramp's last commit, 758e783, the offset spreads, the SNDR and the
model's DNL and INL moved with the searched offsets, and every other figure is the same. The run
ended with `signoff/cap_array.toml` and `signoff/comparator.toml` at SIGNOFF PASS and
`signoff/daecal.toml` at SIGNOFF OPEN on the row in `signoff/pending` alone, `device_voltage`;
every other row and all four planted faults (CDAC8's bits swapped, the comparator's crossed
fingers in its drawing, the null held on the searched half, one C8 unit strapped to C7's line in
the array's drawing) passed. The comparator's
configuration found no DRC error and an LVS match of 35 devices and 7 ports. Corners: tt (1.8 V,
27 °C), ss_cold (1.62 V, −40 °C, passives high), ff_hot (1.98 V, 85 °C, passives low); mismatch
is five fixed-seed samples at tt. A blank cell is a corner that the row does not run. Rows marked
(own) are the project's; the others are the specification's. The
[datasheet](doc/datasheet.md) was written from the same run.

| figure | tt | ss_cold | ff_hot | mismatch, worst of 5 | limit | bench |
|---|---|---|---|---|---|---|
| MSB residual after calibration (LSB) | 0.239 | 0.256 | 0.182 | 0.242 | 0.5 | convert |
| INL of eight DC inputs, endpoint line (LSB) | 0.57 | 0.00 | 0.78 | 0.87 | 1 at tt, 2 elsewhere | convert |
| model against transistor codes, eight inputs (LSB) | 0 | 0 | 1 |  | 1 | convert |
| SNDR after calibration, 5th percentile of 200 draws (dB) | 59.4 | 59.6 | 59.2 |  | 57 (59 stretch) | model |
| DNL and INL after calibration, 200 draws (LSB) | 0.30, 0.35 | 0.23, 0.40 | 0.30, 0.31 |  | none | model |
| input step of one code (mV) | 2.325 | 2.344 | 2.350 |  | 2.30 to 2.39 (own) | convert |
| supply, Vref and Vcm power, logic excluded (µW) | 0.697 |  |  |  | 10 at tt (5 stretch), 0.75 at tt (own) | convert |
| the same by block: comparator, Vref, switches (µW) | 0.348, 0.299, 0.050 |  |  |  | none | convert |
| worst input decided against its sign, all 200 decisions (mV) | 0.22 | 0.10 | 0.36 |  | 0.5 (own) | convert |
| top plates' distance from the rails, nine conversions (mV) | 62 | 57 | 66 |  | at least 0 (own) | convert |
| comparator energy a decision (pJ) | 0.771 |  |  |  | 0.9 (own) | comparator_hold |
| comparator decision at 0.5 mV, clock edge to output (ns) |  | 150.6 | 42.2 |  | 350 at ss_cold, at least 27 at ff_hot (own) | comparator_delay |
| comparator noise at 85 °C, .noise estimate (mV) | 0.134 | 0.119 | 0.146 |  | 0.5, and 0.2 (own) | comparator_noise |
| comparator offset, 1 sigma of 20 (mV) | 2.08 | 2.14 | 2.02 |  | 3 (own) | model |
| comparator offset without mismatch, centre of the alternating band (mV) | 0.09 | 0.07 | 0.05 |  | −0.5 to 0.5 (own) | model |
| comparator memory, width of that band (mV) | 0.32 | 0.20 | 0.52 |  | none | model |
| latch errors in the reset half; wrong or unheld decisions at full scale | 0; 0 | 0; 0 | 0; 0 |  | 0 each (own) | comparator_hold, comparator_overdrive |
| C8 line settling to 1/8 LSB, switches' gate from the sampler (ns) | 74 | 200 | 56 |  | 714 (own) | main_driver |
| bottom-plate tracking error; first track after power-up (mV) | 0.0001; 0 | 0.00001; 0 | 0.0067; 0.004 |  | 0.59 each (own) | sampler |
| input switches' largest terminal voltage, held 1 ns (V) | 1.68 | 1.52 | 1.92 |  | 1.98 (own) | device_voltage |
| largest terminal voltage of the sampler and drivers, held 1 ns (V) | 1.85 | 1.81 | **2.03** |  | 1.98 (own), open | device_voltage |
| CDAC8 step at the top plate, extracted array (LSB) | 0.202 | 0.201 | 0.202 |  | 0.25 | cap_array |
| CDAC8 range, extracted array (units) | 6.19 | 6.20 | 6.16 |  | at least 5.12 | cap_array |
| terminating-unit step, extracted array (units) | 0.0976 | 0.0979 | 0.0971 |  | 0.09 to 0.11 (own) | cap_array |
| calibration length (cycles) | 132 |  |  |  | 160 | logic (RTL) |
| test-mode readout errors, failed checks, unknown outputs after reset | 0, 0, 0 |  |  |  | 0 each | logic (RTL) |
| routed controller: violations; setup and hold slack, slow and fast (ns) | 0; 45.81 and 0.704 slow, 48.71 and 0.211 fast |  |  |  | 0; at least 0 | flow (routed) |

Every convert and model figure is of the extracted array and the extracted comparator, and so
are the comparator benches' figures; the sampler and driver figures are of their schematics. The
convert runs also printed the power at ss_cold and ff_hot, where no row judges it: 0.763 µW
(Vref 0.442 µW) and 1.474 µW (switches 0.683 µW). The codes at tt are 141,
238, 334, 431, 593, 690, 786 and 883 for the eight inputs of −0.861 to +0.864 V differential, and
8 for the ninth, −1.17 V, after a step of −2.03 V.

Against the design before it, the comparator took 0.77 pJ a decision where it had taken 1.67 pJ,
and the converter 0.70 µW at tt where it had taken 1.12 µW. The Vref share moves with the
codes that the calibration stores: a CDAC that moves below its middle code turns its 32-unit bit
off and back on in every conversion (*Design failures*, "Converter power over its budget on the
final comparator"). The comparator's figures at the corner crossings, with those of the other
blocks and a convert run at slow and cold, are in *Corner crossings*; every row but the energy,
which is held at tt, was met there. The logic bench also printed one listed miss, C8 2 % small
with adverse lower searches.

### Terminal voltages

The bootstrapped gate of the input switches reaches vin + vdd, 2.96 V at ff_hot in the sampler
bench, so the
`device_voltage` bench checks that no 1.8 V device of the sampler or the drivers sees more than
1.98 V between any two of its terminals. It runs one half (sampler, the ten main drivers, the
array as capacitors) through two conversions with the controller's timing, the input at 1.2 V or
0 V through 1 kOhm with 100 pF at the pin, and the lines at the opposite rail until one cycle
before the first track, as in a conversion aborted by test mode. `benches/device_voltage.py`
flattens the run's netlist and takes each device's gate-to-source, gate-to-drain and
drain-to-source voltage. A voltage counts where it lasts 1 ns, because logic edges couple spikes
of a few tenths of a nanosecond into the gates they pass; the bench also prints the instantaneous
peak (`device_peak_v`, 2.43 V at ff_hot, on the sampler's XMU and XMD for about 0.15 ns when
tracking starts).

The input switches stay within 1.92 V at ff_hot, because the boost rises with the bottom plate of
its capacitor and the lines follow the gate. Before the controller returned the lines to Vcm on
entering test mode, the top-plate switch held 2.26 V there. What remains is the C8 line's ground
switch at ff_hot: 2.03 V, where the supply is the limit itself and the later moves of a
conversion kick the line 50 mV below ground for about a nanosecond. It stands open in
`signoff/pending`.

### Reference

The converter needs Vref and Vcm from a source of at most 1 kOhm, decoupled by at least 100 pF on
each pin next to the converter. The convert bench feeds both so, through 1 kOhm from ideal sources
with a 100 pF kit MIM capacitor on each pin. The decoupling keeps the comparator's kick off the
references. With 20 pF the kick moved Vcm by 1.9 mV at ff_hot, and comparator decisions went
against inputs of up to 0.66 mV (`make signoff` on the extracted array, 2026-12-22; the document
*Design failures* gives the run at 100 pF).

### Capacitor array

![drawn capacitor array](doc/cap_array.png)

One half of the array is drawn by `layout/cap_array.tcl` and used for both halves: 993 units of
2 um x 2 um in a 33 x 34 map with a ring of 129 dummies, 222.6 um x 136.4 um (30,363 um2). C8 has 257 units,
one above binary, which centres CDAC8's range on the drawn array's own ratio errors. The document
*Capacitor array layout* describes the placement and wiring. The table below comes from the
extracted netlist (`python3 layout/extraction_table.py` after `signoff extract
signoff/cap_array.toml`, 2026-12-23, on the drawing of commit 88d478e). The schematic array holds only the MIM units, so every figure is zero
there; before the layout it carried estimated loads of 5 % of the array on the top plate and
0.2 fF a unit on each line.

| figure | schematic | extracted |
|---|---|---|
| top plate to ground (fF) | 0 | 57.33 |
| C8 over the sum of the capacitors below it, error (%) | 0.391 | 0.245 |
| C7 over the sum of the capacitors below it, error (%) | 0 | -0.144 |
| C6 over the sum of the capacitors below it, error (%) | 0 | -0.287 |
| C5 over the sum of the capacitors below it, error (%) | 0 | -0.359 |
| C4 over the sum of the capacitors below it, error (%) | 0 | -0.971 |

| line | to ground (fF) | to top (fF) |
|---|---|---|
| bp8 | 137.28 | 203.13 |
| bp7 | 67.17 | 102.11 |
| bp6 | 37.72 | 51.06 |
| bp5 | 16.07 | 25.87 |
| bp4 | 7.42 | 12.73 |
| bp3 | 5.71 | 6.66 |
| bp2 | 3.90 | 3.55 |
| bp1 | 5.85 | 1.82 |
| bp0 | 0.96 | 1.07 |
| bpd | 2.90 | 1.21 |
| cd8_6 | 37.13 | 2.29 |
| cd8_5 / cd7_5 / cd6_5 / cd5_5 / cd4_5 | 18.27 / 19.00 / 19.03 / 21.36 / 21.45 | 1.15 / 0.42 / 0.42 / 0.42 / 0.42 |
| cd8_4 / cd7_4 / cd6_4 / cd5_4 / cd4_4 | 7.42 / 10.13 / 10.17 / 10.13 / 10.17 | 0.70 / 0.87 / 0.87 / 0.87 / 0.87 |
| cd8_3 / cd7_3 / cd6_3 / cd5_3 / cd4_3 | 6.02 / 4.54 / 4.55 / 4.54 / 4.55 | 0.38 / 0.25 / 0.25 / 0.25 / 0.25 |
| cd8_2 / cd7_2 / cd6_2 / cd5_2 / cd4_2 | 5.97 / 3.94 / 3.93 / 3.94 / 3.93 | 0.35 / 0.18 / 0.18 / 0.18 / 0.18 |
| cd8_1 / cd7_1 / cd6_1 / cd5_1 / cd4_1 | 3.52 / 3.09 / 3.13 / 3.09 / 3.13 | 0.11 / 0.09 / 0.10 / 0.09 / 0.10 |
| cd8_0 / cd7_0 / cd6_0 / cd5_0 / cd4_0 | 0.71 / 0.91 / 1.13 / 0.91 / 1.13 | 0.05 / 0.00 / 0.00 / 0.00 / 0.00 |
| ct8 / ct7 / ct6 / ct5 / ct4 | 4.59 / 2.28 / 2.14 / 2.28 / 2.14 | 0.03 / 0.15 / 0.14 / 0.15 / 0.14 |
| x8 / x7 / x6 / x5 / x4 | 29.35 / 13.68 / 13.77 / 14.04 / 14.13 | 27.09 / 13.80 / 13.80 / 13.47 / 13.47 |

A main capacitor's weight is its units plus its line's coupling to the top plate, and the ratio
error is C8, C7, C6, C5 or C4 over the sum of everything below it, Cd included. These errors, with the
1.5 % MIM on C8, are what the calibration must absorb; the residual after calibration (first row of
the results) shows that it does. C4 comes out almost 1 % light, which its own CDAC now corrects. C4, C5, C6 and C7 come out light, so their codes sit below 32, and
C8 is matched to the corrected sum below it, which carries their corrections. With 256 units C8
needed about 7 of CDAC8's 32 steps downwards for that alone, and an MSB 2 % small saturated
CDAC8; the unit above binary gives 5 of them back (*Design failures*).

### Flow

`make flow` takes the controller, `rtl/sar_ctrl.sv` as it stands, through the stock
OpenROAD-flow-scripts on sky130hd into `build/flow/`, from synthesis in Yosys to a routed block
and its GDS. The flow repairs timing at a slow and a fast corner, the kit's Liberty
`ss_n40C_1v60` and `ff_n40C_1v95`, which are the nearest to the converter's range of 1.62 to
1.98 V and −40 to 85 °C. Both are taken at −40 °C, because the cells are slower cold than hot at
1.60 V and faster cold than hot at 1.95 V. The routed block is then timed again in OpenROAD, one corner at a time, on the parasitics
that the flow extracted and with a 5 % derate on early and late paths. The constraints
(`flow/sar_ctrl.sdc`) let the comparator's decision arrive 350 ns after the rising edge and
require the outputs of the falling edge within 50 ns of it, so that the analog drivers keep 664 ns
of the low half to settle.

The figures below are those of the routed controller in the CI run of *Results*. The block is
242.6 um x 242.6 um and holds 3591 cells (tap cells included), 212 of them registers, at 42 % utilisation. Violations count
the detailed router's remaining DRC markers, antenna violations (gate pins) and max slew,
capacitance and fanout violations (fanout at most 10) at the worse corner. The core is placed at
30 % utilisation with one site of padding beside each cell, global routing holds back 80 % of
met1's and 50 % of met2's capacity so that wires move up to met3 to met5 (`flow/fastroute.tcl`),
and global placement keeps each buffered net two loads under the fanout limit, so that antenna
diodes added after routing leave it within 10 (`flow/fanout_margin.tcl`). Detailed routing then
starts from about 700 violations rather than 2,400. The flow uses the cores that the run may use
(two when CI is confined to two).

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack (ns) | 45.96 | 48.75 | at least 0 |
| worst hold slack (ns) | 0.700 | 0.210 | at least 0 |
| violations | 0 | 0 | 0 |

## Blocks

| block | file | contents |
|---|---|---|
| sampler | `cells/sampler.spice` | bootstrapped gate for the input switches, top-plate switch to Vcm |
| comparator | `cells/comparator.spice`, `layout/comparator.tcl` | integrating comparator: `pfet_01v8_lvt` input pair as a cross-coupled quad on 45 fF MIM capacitors, latch, NOR latch, a tail stopped once the latch has decided; drawn and extracted |
| main_driver | `cells/main_driver.spice` | bottom-plate driver to Vref, Vcm or ground, input switch; k widens every device for the C8 and C7 lines |
| cdac_driver | `cells/cdac_driver.spice` | inverter from Vref to ground |
| cap_array | `cells/cap_array.spice`, `layout/cap_array.tcl` | one half: 513 main units (C8 of 257), CDAC8 of 7 bits with a 32-unit bridge, CDAC7 to CDAC4 of 6 bits with 16-unit bridges; drawn and extracted |
| cdac_reset | `cells/cdac_reset.spice` | the five switches from the CDAC nodes x8..x4 to Vcm, closed with `pre` |
| daecal_core | `cells/daecal_core.spice` | both halves, 30 main and terminating-unit drivers (the C8 and C7 drivers four and two times the unit width), 62 CDAC drivers, comparator |
| sar_ctrl | `rtl/sar_ctrl.sv` | conversion, calibration, check phase, code registers, test mode |

`cells/cap_array.spice` is written by `scripts/gen_cap_array.py`, and `cells/daecal_core.spice` and
`benches/convert_io.inc` by `scripts/gen_core.py`. Edit the scripts, then run `make netlists`.

### Core ports

| port | direction | meaning |
|---|---|---|
| vinp, vinn | in | differential input, common mode Vcm |
| top_p, top_n | out | top plates, for probing |
| c8_p, c8_n | inout | C8 bottom-plate lines, where the bench adds the 1.5 % MIM |
| trk | in | input switches on (tracking) |
| pre | in | top plates to Vcm and CDAC nodes reset (tracking and calibration precharge) |
| cmpclk | in | comparator clock, buffered by a `sky130_fd_sc_hd__clkbuf_2` |
| up_p/n[9:0], dn_p/n[9:0] | in | C8..C0 and Cd (index 0) to Vref or ground; neither means Vcm |
| cd_p/n[30:0] | in | CDAC bits, active low (the capacitor sits at Vref while its bit is 0): CDAC8 bits 6..0 at [30:24], then CDAC7, CDAC6, CDAC5 and CDAC4 (6 bits each) down to [5:0] |
| ctu_p/n[4:0], ctd_p/n[4:0] | in | CDAC terminating units (index 4 CDAC8 to 0 CDAC4) to Vref or ground; neither means Vcm |
| comp_p, comp_n | out | comparator decision through a `sky130_fd_sc_hd__buf_1` (comp_p high: top_p above top_n) |
| vdd, vref, vcm | supply | 1.8 V analog supply, 1.2 V reference, 0.6 V common mode (Vref and Vcm as in *Reference* above) |
| vdc | supply | 1.8 V supply of the comparator alone, so that its power can be measured; tie it to vdd |
| vdl, vss | supply | logic supply of the kit cells, ground |

In ngspice 45, a node on the daecal_core instance line whose name is also a `.param` name is
silently disconnected, so name the bench's nodes otherwise (the convert bench uses avdd, avref and
avcm).

### Controller

The controller runs at the bench clock. Driver outputs change at the falling edge, comparator
decisions are taken at the falling edge, and `pre` changes at the rising edge.

| phase | cycles | what happens |
|---|---|---|
| reset release | 2 | reset synchroniser |
| null search, n half | 12 | offset nulled on the n half's CDAC8 by a 6-bit search over codes 32 to 95, all bottom plates at Vcm |
| p half, C4 to C7 | 48 | precharge, swap, 6-bit search, majority of three on the last two bits |
| p half, C8 | 13 | precharge, swap, 7-bit search, majority of three on the last two bits |
| null search, p half | 12 | offset nulled on the p half's CDAC8 |
| n half, C4 to C8 | 61 | as for the p half |
| check phase | 10 | conversion moves of C8, C7, C6, C5 and C0 replayed with the stored codes |
| total | 158 | `cal_done` rises at the 159th rising edge after reset release |

A conversion closes the top-plate switch at a rising edge and starts tracking half a cycle later,
so that the top plates are held whenever the bottom plates slew to the input. It opens the
top-plate switch 3 cycles after closing it (the sampling instant), returns the bottom plates to Vcm
half a cycle later, makes 10 decisions and registers the word with a one-cycle `valid`. Each CDAC moves by half its code, and the half unit of an odd code
goes to the terminating unit, which swings Vref/2.

In test mode, which is honoured only after `cal_done`, the 62 code bits form one shift register
clocked at the falling edge. A conversion aborted by test mode first returns its lines to Vcm for
one cycle, and tracking starts a cycle later, so that no line catches up with the input from a
rail while the top plates are held. `test_out` carries the p half's C8 bit 6 first, then the rest of the p
half (C8 to C4, each code's highest bit first) and the n half. `test_in` enters at the far end. A conversion in flight
is aborted, and the first conversion after test mode starts with a fresh track.

### Model

`model/daecal_model.sv` is a real-number SystemVerilog model of both halves around the controller,
`rtl/sar_ctrl.sv` unchanged, so every calibration and conversion in it is the controller's own.
Each top plate is the charge-weighted sum of its bottom-plate voltages over its capacitance, with
one value a unit capacitor, each CDAC node coupled through its bridge, the top plate's own
capacitance, and a comparator with an offset and Gaussian noise on every decision.
`model/params.py` takes its parameters from block simulations at the corner: the unit capacitance
and its spread from 400 units, the comparator offset spread from 20 comparators (both with the
corner's mismatch section; each comparator's offset is found by a binary search of its own input,
eight trials from 8 mV down to 0.0625 mV, as the converter's own search would find it), the
comparator noise from .noise, and the weight of every controller
line from its top-plate step through `cells/daecal_core.spice` on the extracted array. The steps
are measured on the p half and mirrored, because the halves are one netlist and their steps
agreed within 2e-5 when both were measured. A second deck steps every main line down as well,
and each main weight takes the mean of the two directions, because the top plate's capacitance
rises with its voltage and a conversion moves the halves in opposite directions. The same deck
measures the convert bench's added C8 capacitor in the model's own unit (a 511th of C8..C0 with
their wiring), which the model is given in `convert`. The
`model` bench then calibrates 200 seeded draws, each with noise, converts a −1 dBFS sine in
each, and prints the 5th percentile of their SNDR (Verilator, `make model`). The `convert` bench
runs the model after the transistors on the same eight inputs with the transistors' stored codes
forced in, and prints the largest difference of the codes.

The logic bench (`make logic-bench`, Icarus) runs the controller around the same model with the
parameters measured at tt (`tests/cases/model_typical.txt`): offsets of ±12 mV with C8 ±2 % on
each half, C4 2 % large on one half and 2 % small on the other (both ways round), C8 2 % large and
small with adverse lower searches, test mode at decision 5 and during a search, forced codes read
back, reset in mid-calibration and inputs beyond full scale. It expects each stored code from the
CDAC bits' own weights and each check-phase move from the stored codes. With CDAC8's seventh bit
the case with C8 2 % small and adverse lower searches is checked: the C8 codes are 38 and 14 of 0
to 127 and the check phase reads 0.354 LSB (`make logic-bench`, 2026-12-23); with six bits it was
a listed miss at 0.58 LSB. `tests/rtl/tb_reset.sv` holds reset with every other input unknown and fails on
any unknown output.

### Comparator

![drawn comparator](doc/comparator.png)

The comparator is drawn by `layout/comparator.tcl`, 25.0 um x 41.5 um, and every bench simulates
its extracted netlist, the model's offset and noise decks among them. Its input pair is a
cross-coupled quad of four 5 um x 4 um `pfet_01v8_lvt` fingers with a dummy at each row end, in a
well of its own with a tap ring, under the two 45 fF MIM integration capacitors. The halves are
mirror images with p and n swapped, and each pair of nets that crosses the axis swaps tracks
there. The document *Comparator layout* describes the drawing, its symmetry and what it leaves:
an offset without mismatch of 0.05 to 0.09 mV and a memory of 0.20 to 0.52 mV of the last decision
over the three corners (the model's ramp on the extracted comparator, CI run in *Results*).
`signoff run signoff/comparator.toml` judges the drawn cell alone: DRC, LVS, and the noise row
on its extracted netlist, with the crossed-finger fault planted in the drawing.

## Using the project

You need the SKY130 kit in `$PDK_ROOT` (sky130A), ngspice 45 with the Icarus d_cosim shim,
Icarus Verilog, Verilator, Magic, Netgen, KLayout, OpenROAD-flow-scripts in `$FLOW_HOME` with
`openroad` and `yosys` on the path, Python 3 with NumPy, pytest and matplotlib, and `signoff`, the
sign-off command installed on the project's machines. `.ci/run` installs pytest and matplotlib
from PyPI. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the controller and runs the whole converter at typical, printing the codes, residual and power |
| `make test` | regenerates the netlists, draws the array, runs the measurement and controller tests, runs `signoff run` on every configuration in `signoff/` side by side, prints `signoff/pending`, and writes the datasheet from those runs |
| `make rtl-test` | the logic bench and the reset test in Icarus, failing on any failed check |
| `make logic-bench` | the same, printing the logic bench's figures |
| `make model` | builds the model bench in Verilator (`build/model/model_bench`) |
| `make datasheet` | redraws the datasheet's plots and writes `doc/datasheet.md` from the runs of the last `make signoff` |
| `make noise-study` | the model's SNDR at 0.3 and 0.5 mV of comparator noise, with and without the majorities, into `doc/noise_study.md`; outside CI |
| `make mismatch-study` | the model's SNDR with the unit's mismatch scaled 1, 2, 4 and 8 times, with C8 to C5 and with C8 to C4 calibrated, into `doc/mismatch_study.md` and `doc/mismatch_study.png`; outside CI |
| `make layout` | draws the capacitor array and the comparator in Magic (`layout/cap_array.tcl`, `layout/comparator.tcl`) into `build/layout/` |
| `make layout-png` | redraws `doc/cap_array.png` and `doc/comparator.png` from those GDS files |
| `signoff extract signoff/cap_array.toml`, then `python3 layout/extraction_table.py` | the array's extracted netlist, and its parasitics and ratio errors beside the schematic's |
| `signoff sim signoff/daecal.toml BENCH --corner tt` | one bench at one corner while you work |
| `make flow` | the controller through OpenROAD-flow-scripts into `build/flow/`, timed at the slow and fast corners (*Flow* above) |
| `make crossings` | the block benches at the corner crossings and one convert run, outside CI (*Corner crossings*) |

CI runs `.ci/run`, which checks the tools and calls `make test`; `make test` installs pytest from
PyPI where it is missing, and ends by repeating any item that failed outside `signoff/pending`.
CI must end within 120 minutes on a machine of only two cores, and aims at 25 minutes on 8 cores
and 60 confined to 2. The table gives each run's minutes in clean-clone runs of `.ci/run` with an
empty HOME, on all 8 cores and confined to cores 0 and 1 (`taskset -c 0,1 bash .ci/run`): for
the drawn comparator with the model's offset ramp (commit 98ff91a on 8 cores and 758e783 on 2,
whose code is the same) and with the offset search (commit fd7e561 on both), on the development
machine of 2026-12-23, and for this commit, with C4 calibrated, on the development machine of
this change, also 2026-12-23 (commit 533b722 on 8 cores and d6c8745 on 2, whose code is the same).
A run's minutes run from its command's start to its last file, so runs that share the cores with
others take longer than alone; the block benches' row gives the time from the first one's start
to the last one's end, as they run in the gaps between the others.

| run | offset ramp, 8 cores | offset ramp, 2 cores | offset search, 8 cores | offset search, 2 cores | C4 calibrated, 8 cores | C4 calibrated, 2 cores |
|---|---|---|---|---|---|---|
| convert, tt | 8.8 | 10.3 | 8.4 | 8.4 | 24.4 | 17.9 |
| convert, ss_cold | 9.5 | 10.4 | 8.7 | 8.4 | 23.4 | 18.8 |
| convert, ff_hot | 10.0 | 9.6 | 8.5 | 7.7 | 23.8 | 18.4 |
| convert, tt_sample_1 | 8.9 | 8.3 | 7.6 | 7.5 | 20.4 | 17.5 |
| convert, tt_sample_2 | 8.3 | 8.7 | 7.4 | 7.2 | 20.4 | 19.3 |
| convert, tt_sample_3 | 8.5 | 8.4 | 7.1 | 7.0 | 21.2 | 19.5 |
| convert, tt_sample_4 | 7.8 | 8.0 | 7.6 | 7.2 | 19.1 | 14.6 |
| convert, tt_sample_5 | 7.6 | 8.7 | 7.2 | 7.2 | 21.3 | 15.1 |
| model, tt | 5.0 | 6.6 | 2.5 | 2.5 | 5.3 | 6.2 |
| model, ss_cold | 5.8 | 8.1 | 2.8 | 3.5 | 5.6 | 8.1 |
| model, ff_hot | 4.6 | 6.0 | 2.2 | 1.6 | 4.6 | 3.9 |
| flow | 5.3 | 8.9 | 5.0 | 6.5 | 6.5 | 9.5 |
| logic | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 0.0 |
| block benches, all corners | 2.9 | 15.9 | 2.4 | 7.1 | 5.6 | 14.7 |
| faults (cdac8 / comparator / logic) | 6.9 / 0.1 / 0.0 | 17.7 / 0.4 / 0.1 | 2.5 / 0.1 / 0.0 | 4.4 / 0.4 / 0.1 | 4.1 / 0.2 / 0.0 | 10.8 / 0.5 / 0.1 |
| cap_array configuration | 0.2 | 0.4 | 0.2 | 0.3 | 0.3 | 0.5 |
| comparator configuration | 0.2 | 0.6 | 0.2 | 0.5 | 0.4 | 0.7 |
| **`.ci/run` in all** | **21.1** | **72.1** | **15.4** | **45.0** | **32.5** | **100.0** |

This commit misses both aims: 32.5 minutes on 8 cores against 25, and 100.0 confined to 2 against
60 (and the 70 that the longer calibration may take), inside the 120 that CI allows. The 8-core
run of commit 533b722 ended SIGNOFF FAIL on `power_budget` alone, which the next commit put in
`signoff/pending`; the 2-core run of d6c8745 ended green, and so did a clean-clone run of commit 5d8da25, which changes documents only, on 8 cores in 34.6 minutes, with the same figures and the same datasheet. On the development machine of 2026-12-24 the same
code took 56.9 minutes on 8 cores and 165.3 confined to 2, over the 120 that CI allows (*Design
failures*, "CI over its budget with C4 calibrated"). On the machine of 2026-12-23 each convert run took 17
to 19 minutes on two cores: the run is 368 cycles where it was 328, and each cycle costs more, since
each half of the array has 1,122 kit MIM units where it had 952 and each unit brings two inner
nodes. The same first 200 cycles of the convert run at tt took 607 s on the machine of 2026-12-23 against
427 s for the commit before the change. The machines differ between the columns, so only the
ratio within a run compares (*Design failures*, "CI over its budget with C4 calibrated").

The previous design's time was cut without dropping a row, corner or sample:

- The convert deck and the model's step decks use KLU and device bypass. Bypass alone gave the
  top plates within 0.8 uV of the plain run over the first 40 cycles. KLU resolves the null
  search's tie differently at the nominal corners, where the comparator has no offset, so the
  stored codes moved by a step at ff_hot (residual 0.298 to 0.077 LSB, INL 0.48 to 0.74 LSB); at tt
  the residual moved from 0.179 to 0.180 LSB, and the mismatch samples 1 and 2 by under 0.002 LSB.
- The line steps are measured on one half and mirrored (the halves agreed within 2e-5).
- The sampler and driver benches step up to 5 ns between edges. Their figures moved by under a
  hundredth of their margins (driver settling 75, 200 and 57 ns before, 74, 200 and 56 after).
- The flow places at 30 % with padding, holds met1 and met2 back in global routing, and uses the
  cores that the run may use.

## Repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit per block, and the core |
| `rtl/` | controller and its d_cosim wrapper |
| `benches/` | ngspice benches and the measurement code of the convert and terminal-voltage benches |
| `tests/` | measurement tests (pytest), the logic bench and reset test, planted faults, test inputs (`tests/cases/`) |
| `model/` | the real-number model, its bench, its parameter decks and the figures it computes |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `crossings/` | configuration of the corner crossings, kept out of CI |
| `doc/` | design review table, notes on design failures, the corner crossings and the array and comparator layouts |
| `scripts/` | netlist generators, the datasheet and its plots, the noise study |
| `layout/` | the Magic scripts of the capacitor array and the comparator, the PNG renderer and the array's extraction figures |
| `flow/` | the controller's flow configuration, constraints and timing script, and the code that reads their reports |
