# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the schematic.

## Whole converter unpowered inside the core

The first convert run at tt returned code 0 for every input. The top plates sat at ground
during precharge, and every node inside `daecal_core` floated.

Cause: the bench named its supply nodes `vdd`, `vref` and `vcm`, the same as the corner
parameters. On the very long instance line of the core, ngspice replaced those node names with
`{vdd}`, `{vref}` and `{vcm}`, which became new, unconnected nodes. Short instance lines were not
affected, so the block benches had passed.

Fix: the whole-converter bench names its rails `avdd`, `avref`, `avcm` and `dvdd`.

## Comparator decisions wrong at the default tolerance

With ngspice's default reltol of 1e-3 and a 20 ns maximum step, the first decision of the p-half
null search in mismatch sample 4 at tt came out wrong at +6.2 mV of differential input. The null
code landed 4 mV off. Every n-half search then carried that error, and it doubled from C5 to C8,
so C7 and C8 saturated at code 63. The residual read 5.4 LSB and the eight-input INL 3.9 LSB.
A 2 ns step removed the gross errors but still left decisions that followed the previous one
within about 0.5 mV, which showed as a C8 residual of 0.45 LSB at tt.

Cause: a relative tolerance of 1e-3 lets each Newton solution of a 0.6 V top plate stand 0.6 mV
off, while the StrongARM resolves within about 20 ns of the clock edge under a 25 mV
common-mode kick. A stand-alone deck of the comparator (outside the project, not kept) on floating 5.5 pF inputs, after three
decisions at +-2.8 mV, decided +-0.24 mV wrongly with steps of 2 ns and longer at reltol 1e-3, and
correctly at every step from 2 ns to 20 ns at reltol 1e-4 and 1e-5.

The same test at ff and 85 °C still decided +-0.24 mV wrongly at reltol 1e-4 with a 2 ns step, and
correctly at 1e-5.

Fix: every simulation runs at reltol 1e-5 (signoff/daecal.toml). The convert run at tt then
gives a residual of 0.15 LSB with the first-cut comparator and takes under 3 minutes with a 20 ns
maximum step.

## C8 residual at ff_hot from the comparator's kickback

With the first-cut comparator and drivers, the convert run at ff_hot left a C8 residual of
0.83 LSB (limit 0.5), while tt gave 0.15 LSB. In the p half's C8 search the comparator decided
that top_p was above top_n at -1.2 mV.

Cause: when the clock rises, the large input pair kicks both top plates by several millivolts.
The kick flows to ground through the bottom-plate drivers, and during a search the two halves hold
their lines on different switches (ground and Vref on the searched half, Vcm on the other). The
lines bounced by different amounts (6.5 mV on C8 of the p half, 4.4 mV on the n half), which put a
2.4 mV differential transient on the top plates in the first 10 ns. The comparator resolved within
about 15 ns at ff_hot, inside that transient. The null search, with both halves at Vcm, did not
see it, so the null could not remove it.

Fix: the integration capacitors of the StrongARM grew from 34 fF to 133 fF, so the comparator
integrates for about 38 ns at tt and 27 ns at ff_hot (113 ns at ss_cold, limit 350 ns). C8 and C7
take four and two drivers in parallel, and the Vref switch doubled to 2 um to match the ground and
Vcm switches. The C8 residual at ff_hot fell to 0.03 LSB, and the tt power rose from 0.75 to
1.1 uW.

## Whole-converter runs too slow for CI

CI failed `signoff run` after 32 minutes, although the same clean clone passed in 4 minutes on
the development machine. The end of the CI log did not name the failed item. CI runs the stock
ngspice 45 build, and the development machine a faster build of the same version. On a 30-cycle
slice of the convert run at tt (its run.sp with tstop cut, run once with each build outside the
project), the stock build took 4.4 times as long, with the same iterations and time points, so
the same numbers. A convert run then needs about 16 minutes on a development
core, and more on CI's, against signoff's 30-minute limit on a run; a time-out of the eight
convert runs is the cause that fits a failure just after 30 minutes. No other cause was found:
the stock build gives the same figures on the development machine.

Cause: the convert run at tt (signoff run, schematic) had 123,000 time points, and the slice
had 4 Newton iterations to each. ngspice cuts trtol
from 7 to 1 in any circuit with XSPICE devices, so every edge was stepped seven times finer than
SPICE's truncation tolerance asks. The C8 and C7 lines also had four and two whole drivers in
parallel, each with its own decoder, which made a sixth of the 600 transistors.

Fix: C8 and C7 each take one driver whose devices are four and two times the unit's width, and
the longest step grew from 20 ns to 50 ns. The convert bench is allowed 60 minutes, and
`make test` prints the items that failed outside signoff/pending again at its end, so that the
tail of a CI log names them. With the charge tolerance of the next note as well, `.ci/run` with
the stock build took 574 s on a clean clone on 8 cores, each convert run about 9 minutes.

## Comparator decisions wrong at 1 mV from the charge tolerance

With `xtrtol=7`, 50 ns steps and the wide drivers, but the default charge tolerance, the convert
run at ss_cold (`signoff sim signoff/daecal.toml convert`, schematic) took one conversion's last
decision against a top-plate difference of +1.08 mV, and its eight-input INL grew from 0.52 to
1.52 LSB. With reltol at 1e-4 and the old steps instead, the same sim at tt took a conversion
decision against 2.6 mV. A stand-alone deck of the comparator on floating 5.5 pF inputs, with
inputs of +-1, +-0.5 and +-0.3 mV after large ones, run outside the project and not kept,
showed the same errors at ss_cold with the old settings too (trtol 1, 20 ns steps, wrong at
0.99 mV), and none at reltol 1e-6 with 5 ns steps.

Cause: ngspice's charge tolerance, chgtol, defaults to 1e-14 C. On the comparator's 133 fF
integration capacitors that is 75 uV a step, against a differential that starts from a fraction
of a millivolt, and it is far above reltol times their charge, so it set the truncation error of
the integration phase.

Fix: chgtol is 1e-15 C. The stand-alone deck then decides every input down to 0.3 mV rightly
at tt, ss_cold and ff_hot with trtol 7 and 50 ns steps, at reltol 1e-5 and 3e-5 (not 1e-4). The
convert run checks every one of its 190 decisions against the top-plate difference just before
it (row `decision_accuracy`, at most 0.5 mV at every corner); in `.ci/run` on a clean clone
(signoff run, schematic) the worst is 0.06 mV, at ff_hot. On the 30-cycle slice the new settings
take 13 % fewer iterations than the old ones.

## Null code one step short of the trip point

In the controller's testbench with C8 made 1.5 % large, the C8 codes came out at 43 instead of 51,
C8 made 2 % small clamped at 0, and every capacitor was left with about 0.2 LSB.

Cause: a binary search truncates, so the null code stands up to one step below the comparator's
trip point, and each capacitor search truncates once more. The two add to about one step of bias
in every measurement, and the bias doubles from C5 to C8 because each capacitor is measured
against the corrected ones below it.

Fix: each null code is stored one step above its search result (at most 63).

## Plan changes

Two faults of the plan were fixed in the design, as found by reading the plan against the
specification.

The plan sampled on the top plates, so the input saw 512 of the 593 units of top-plate
capacitance and the full scale shrank to +-1.03 V with a 2.02 mV LSB. The specification's LSB is
2.34 mV. The converter now samples on the bottom plates: the top plates sit at Vcm while all 512
main units track the input through switches whose gates the sampler bootstraps, so the attenuation
acts on the input and the DAC alike. The convert run measures 2.33 mV a code at tt.

Conversion applies half of each stored code, and a CDAC has no half unit, so odd codes could
leave up to 0.1 LSB per capacitor and half. Each CDAC's terminating unit now has a three-level
driver. It stays at Vcm in tracking, precharge and search, and moves Vref/2 in conversion when the
half code is a half integer. The cap_array bench measures the terminating unit's step at 0.0995
units, half the CDAC step of 0.199 units.

The check phase also replays C0's conversion move, because the residual is taken against it, so
calibration takes 132 cycles instead of 130.

## Bench faults met on the way

The comparator noise bench stopped with "Timestep too small" once the tolerance was tightened.
Its second comparator instance is biased through 1 MH inductors, which are open at the noise
frequency but make the transient stiff. The inductors now start at 1 nH and are raised to 1 MH
only for the noise analysis.

The convert measurement refused the ff_hot run because the input appeared to move at a sampling
instant. The top-plate switch's turn-off disturbs the input nodes for a few nanoseconds through
the tracking bottom plates. The measurement now reads the input 5 % of a cycle before the sampling
instant and checks it against the value one cycle earlier.

## Array layout against Magic's MiM spacing

The first drafts of the array (`signoff run signoff/cap_array.toml --only drc`) passed KLayout's
deck and failed Magic's full rules, once with a 5.6 um column pitch and once with the generator's
own 3.2 um row pitch.

Cause: Magic keeps met3 1.34 um from any MiM capacitor that the met3 does not surround (capm.11),
where KLayout's deck asks 0.5 um. A unit's met3 reaches out to the outer tracks of its channel.

Fix: the column pitch is 6.8 um and the row pitch 3.6 um. The cell is 188.6 um x 135.8 um.

## Extracted array on a floating substrate

The first extraction of the drawn array (`signoff extract signoff/cap_array.toml`) put every
capacitance to ground on a node named `untied_substrate`, 130 fF of it from the C8 line, and that
node floated in simulation.

Cause: the array holds no device that ties the substrate, so Magic gave the substrate a node of its
own instead of vss.

Fix: a substrate tap under each corner dummy ties the substrate to vss, the dummies' net.

## No comparator slip that fails the noise row

The planned noise fault, a slip in the comparator that fails `comparator_noise` (0.5 mV), was not
found. On scratch copies (`signoff sim signoff/daecal.toml comparator_noise`, schematic) the
integration capacitors at w=2 l=2 gave 0.19 to 0.20 mV at tt, ss_cold and ff_hot, tied across the
drains or left out 0.20 to 0.22 mV, a tenth-width pair 0.17 to 0.23 mV, and the tail at l=0.15 or
ten times its width 0.12 to 0.15 mV. A tenth-width pair with no capacitors, two slips at once, gave
0.48 to 0.52 mV and failed only at ff_hot.

Cause: the figure goes as kT over the drain-node capacitance and the pair's gm/I. Without the
integration capacitors the drains keep 20 fF or more of device capacitance, and a slip that adds
current shortens the window and raises gm alike, so one slip moves the figure by less than a factor
of two.

Fix: the planted comparator fault is a wiring slip of the two-finger pair instead. The second
finger of each input device sits on the other input, so each side has one finger on each input and
the pair's differential gain cancels. The noise referred to the input then has no bound, and
`comparator_noise` reads about 3e9 mV at tt, ss_cold and ff_hot (a scratch copy, `signoff sim
signoff/daecal.toml comparator_noise`, schematic). No slip that leaves the comparator working and
only raises its noise past the row was found.

## Comparator decisions moved by the reference's bounce

With Vref and Vcm fed through 1 kOhm and 20 pF at each pin, the convert run on the extracted
array (`make signoff`, 2026-12-22) took decisions against their sign at up to 0.66 mV at ff_hot
(row `decision_accuracy`, 0.5 mV) and 0.33 mV at tt, and the C7 and C8 residuals at ff_hot rose to
0.49 LSB (limit 0.5). At tt the calibration also moved the converter's gain by 1.1 %: the LSB read
2.312 mV instead of 2.337 mV. With ideal sources the same run gave 0.0003 mV and 2.337 mV.

Cause: when the comparator's clock rises, its input pair kicks both top plates, and the kick flows
through the array into the lines and on into the reference pins. 20 pF let Vcm jump 0.65 mV at tt
and 1.9 mV at ff_hot within 5 ns, and Vref 0.3 to 0.5 mV. During a search one half holds its
lines at Vcm and the other at Vref and ground, so the bounce reached the two top plates
differently and put a few tenths of a millivolt across them inside the comparator's integration
window.

Fix: the converter needs 100 pF on each of Vref and Vcm at its pins, stated with the reference
impedance in the README. With 100 pF the worst decision error fell to 0.03 mV at ff_hot and
0.10 mV at tt, the residual at ff_hot to 0.22 LSB, and the LSB at tt returned to 2.337 mV
(`signoff sim signoff/daecal.toml convert --corner ff_hot,tt --samples 0`, extracted array).

## Top plates below ground at the start of tracking

The controller raised `trk` at the falling edge and closed the top-plate switch half a cycle later,
so for half a cycle the floating top plates followed the bottom plates onto the input. The convert
deck at tt, with a ninth conversion after a step to -1.19 V, run once by hand with the earlier
controller image (schematic array, not kept), took a top plate 360 mV below ground
(`top_rail_margin_mv = -359.9`), enough to open the junctions of the top-plate switch.

Fix: tracking starts half a cycle after the top-plate switch closes, so the top plates are held at
Vcm while the bottom plates slew. The controller's testbench counts every rise of `trk` while
`pre` is low as an error, and the row `top_plate_rails` holds both top plates inside the rails
through all nine conversions of the convert bench.

## CDAC8 saturated by the drawn array's own ratio errors

The logic bench around the model, run with the parameters that the model bench measured at tt on
the extracted array, failed its case of a 12 mV offset with C8 2 % small on one half. C8's code
stopped at 0 where the search needed about 3 steps below it, and with C8 2 % small and every lower
search leaving almost a step, 7 steps below it (check-phase residual 1.13 LSB).

Cause: the small lines (Cd to C4) couple a little more per unit to `top` than the large ones, so
C5, C6 and C7 each come out 0.14 % to 0.36 % light against the sum below them and their codes sit
below 32. C8 is matched to the corrected sum below it, which carries all three corrections, and
with 256 units it needed about 7 of CDAC8's 32 steps downwards before any error of its own. The
model saw it because it takes every line's weight from the steps of the core on the extracted
array, and it reproduced the transistors' conversion codes exactly at tt.

Fix: C8 has 257 units. The added unit sits in the bottom ring of the array and gives back about 5
steps, so that C8's own code sits within about 2 steps of the middle. The 12 mV cases now pass. The case
with C8 2 % small and adverse lower searches is printed by the logic bench and recorded in the
review table (T5). These figures come from `make logic-bench` with the parameters of a model bench
run at tt (`signoff sim signoff/daecal.toml model --corner tt`, 2026-12-22), before and after the
change.

## Expected codes of the logic bench off by up to 1.7 steps

With the measured parameters, the logic bench's expected codes differed from the stored codes by
up to 1.7 steps, while the check phase showed the stored codes right (0.004 LSB at C8; `make
logic-bench`, 2026-12-22).

Cause: the expected codes assumed equal CDAC steps. The measured CDAC bits are not binary (CDAC5's
bit 5 is 31.63 units against 31.37 for bits 4 to 0), so the step from code 31 to 32 is a quarter
of the mean and a search truncates to a code one lower than the mean step predicts.

Fix: the bench takes each code's level from its bits' own capacitances and expects the code that
a search truncates to, so the stored codes now match it exactly in every case.

## CI over its 30 minutes

With the model and the flow, `.ci/run` on a clean clone took 1993 s with the flow on two cores and
2188 s and 1951 s with it on every core (three runs on 2026-12-22), against the 30 minutes that CI
aims at. Both runs ended SIGNOFF
PASS.

Cause: three stretches follow each other. The eight convert runs take 15 to 23 minutes side by
side (11 to 14 minutes each alone, on a machine whose speed varied by a quarter between the two
runs). The flow, a bench with no corners, starts only after them and took 11 to 13 minutes, most of
it in detailed routing, which starts from about 2400 shorts on met1. The planted faults then rerun
their rows, the CDAC8 fault the whole model bench at three corners, in 5 to 6 minutes.

Tried: listing the flow first in `signoff/daecal.toml`, which did not start it earlier, and routing
on every core instead of two, which saved about 2 minutes of the flow but not the run. Not fixed.
What is left is a faster detailed route, a shorter convert transient, or a cheaper model bench for
the fault's reruns.

## Model bench too slow in Icarus

The first model bench ran in Icarus and took 5.7 s for one draw of 512 conversions, so 200 draws
at a corner would have taken 19 minutes (a hand run at tt on 2026-12-22).

Cause: Icarus re-evaluates the controller's large combinational block event by event.

Fix: the model bench is built by Verilator (`make model`), which ran 20 draws in 0.2 s. The logic
bench stays in Icarus, where its few calibrations take under a second and the reset test needs
Icarus's unknown values.

## Model parameters missing in the convert bench's runs

The first convert run with the model at tt failed in its post-processing: `$SIGNOFF_HEADER` named
a file that did not exist (`signoff sim signoff/daecal.toml convert --corner tt`, 2026-12-22).

Cause: signoff writes the corner's header into a deck bench's own deck, ahead of `.include
cells.spice`, and writes no header file for it. The model's parameter decks include the header by
name.

Fix: the convert bench's post writes the header file from the head of the run's deck when it is
missing, and fails if the deck holds no corner header.

## Precharge switch overstressed when test mode aborts a conversion

The terminal-voltage bench (`device_voltage`) at ff_hot, with every line parked at Vref while the
input sat at 0 V and tracking then started, held the gate-to-drain voltage of the top-plate
switch XMP at 2.26 V for several nanoseconds, and the C8 line's ground switch at 2.03 V.

Cause: test mode aborts a conversion in flight and started tracking at the next falling edge, so
every line that a decision had taken to a rail caught up with the input while the top plate was
held. A 1.2 V swing of the whole array dragged the held top plate to about -0.28 V against the
switch's gate at the supply. In normal conversions the idle cycle returns the lines to Vcm first,
so no line swings more than 0.6 V.

Fix: in test mode the controller returns the lines to Vcm for one cycle before tracking starts.
The same bench, with lines at a rail until one cycle before the track (and C0 until the track
itself, as after the check phase), kept XMP within 1.98 V.

## Model off the transistors by up to 0.6 mV of top-plate level

At ss_cold the transistors gave 431 and 593 for the inputs of -0.186 and +0.189 V and the model
432 and 592. Comparing the top-plate difference before every decision of the CI run's convert
runs with the model's showed the model 0.3 to 0.6 mV off, in a pattern that followed each
capacitor's direction: C8's move 350 to 525 ppm smaller in the transistors than in the model, C7
to C4 430 to 940 ppm larger, and the sampled input about 170 ppm larger.

Cause: two errors of the model's parameters. The bench's extra 1.5 % capacitor on C8 was passed
as 3.84 kit units, while the model's unit is a 511th of C8..C0 together with their extracted
wiring to the top plate, so the model's C8 came out about 0.3 units too large (3.52, 3.43 and
3.62 model units at tt, ss_cold and ff_hot). And the line steps moved each line up from Vcm only,
while the top plate's capacitance rises with its voltage by about 0.2 % per volt, so a step down
is longer than a step up (C8 by 560 ppm at tt and 690 ppm at ss_cold), and a conversion, which
moves the halves in opposite directions, sees the mean of the two.

Fix: the model's parameter runs add a second deck that steps every main line of one half down
and the bench's capacitor up and down on its own plate. Each main-line weight takes the mean gain
of the two directions, and the convert bench gives the model the capacitor in model units as
measured at its corner. On the same CI run's transistor waveforms the largest residue error fell
to 0.03 to 0.06 mV. The codes then agreed at ss_cold and differed by one at tt and ff_hot, each
time on a decision that the transistor comparator took against the sign of its own input
(-0.036 mV at tt, -0.116 mV at ff_hot): the comparator's clock edge kicks the top plates by up
to 0.4 mV, depending on the recent line moves, and the kick decays within the comparator's
integration. The model computes the plates from charge alone and cannot follow it.

## Routed controller one load over its fanout limit

With the core at 30 % and met1 and met2 held back in global routing, the routed controller ended
with one net at a fanout of 11 against the SDC's 10 (`place886` at both corners), and
`flow_violations` failed. The same setting had routed clean before the test-mode change to the
controller.

Cause: antenna repair after detailed routing adds a diode to long nets, and the diode counts as a
load. Global placement buffers nets up to the limit, and about a hundred nets had exactly 10 loads.
A margin of one load kept during global placement held on the earlier netlist but not after the
controller changed.

Fix: global placement keeps two loads spare (`flow/fanout_margin.tcl`, limit 8 there); the later
steps and the timing check keep the SDC's 10. Tried on the new netlist beside one load of margin
at 35 % utilisation (one violation) and at 0.50 placement density (clean).

## Comparator energy held by a static tail cut

The first attempt at a lower comparator energy stopped the tail once the latch had decided,
through a static NOR of the two set nodes and a NAND with the clock. At ff_hot the comparator then
took 18.8 pJ a decision, eleven times the 1.7 pJ of the comparator without the cut, and 2.1 pJ at
tt (`signoff sim signoff/daecal.toml comparator_hold`, schematic, 2026-12-23).

Cause: a set node rises only as far as its integration node, which the cut itself stops at about
1.3 V. With the NOR's long nfets chosen to trip after the output latch, the loop settled with the
NOR's output at 0.22 V and its pfets half on, so 11.5 uA flowed through the NOR for the rest of the
decision phase.

Fix: idle is a dynamic node, precharged while the clock is low and discharged by either set
node through a minimum nfet, with a weak keeper fed back from the NAND's output. No path conducts
once the decision is held. The energy fell to 0.75 pJ at tt with the 133 fF capacitors, which
then took most of it, and to 0.48 pJ with 70 fF capacitors and a tail of half the current.

## Drawn comparator deciding against 0.5 mV

The first extracted comparator decided every 0.5 mV input the same way: `comparator_delay` found
no output edge at tt or ff_hot, `comparator_hold` counted 3 wrong halves, and its threshold, found
by bisection on one clock cycle with ideal inputs, stood at +0.87 mV against 0.001 mV for the
schematic (tt, 2026-12-23). LVS matched and DRC was clean.

Cause: wiring capacitance that differs between the two halves. The pairs dinp and dinn, setp
and setn, outp and outn ran on separate tracks where they cross the cell's axis, so each had other
neighbours: dinn lay beside the vdd track and dinp beside the set nodes, 0.68 fF apart on 90 fF.
Setting each mirrored pair of coupling capacitors to its mean in the extracted netlist moved the
threshold to -0.10 mV; doing so for the dinp and dinn couplings alone moved it most. With the
pairs crossed over, the totals matched within 0.01 fF and the threshold was still -0.28 mV: the
clock's inverse and the tail gate, which switch as integration starts, ran only on the left, and
0.08 fF more of either on one side was worth 0.2 to 0.4 mV.

Fix: every pair that crosses the axis in a channel takes two tracks and swaps them at the axis,
the met3 jog taken by the p net in one channel and by the n net in the next; clkb, tailg, idle
and clk have a met3 feedthrough at each side and tracks that reach equally far each way. The
threshold came to +0.035 mV, and the comparator benches pass at every corner on the extracted
netlist.

## Drawn comparator's offset ramp changing more than once

On the extracted comparator the model's systematic-offset ramp stopped the model bench: comparator
0 changed its decision 9 times along the ramp of 0.02 mV steps (`signoff sim signoff/daecal.toml
model --corner tt`, 2026-12-23). The measurement required a single change.

Cause: the drawn comparator remembers its last decision. After a 1 its threshold stood 0.15 mV
higher than after a 0 (one cycle after each, bisected on the extracted netlist at tt), so within
that band the decisions alternate. The schematic has no such band (0.002 mV).

Fix: the layout's share was measured and traced to the outputs' coupling to the set nodes
(*Comparator layout*, "Memory"); it stays, at 0.15 LSB after the NOR latch was ratioed (below). The systematic offset is now the centre of
the band where the decisions alternate, and the band's width is printed beside it. The offset
spread keeps the single-change rule, since its 0.5 mV steps are wider than the band.

## Comparator deciding against a full-scale input

In a convert run at ff_hot with mismatch (`signoff sim signoff/daecal.toml convert --corner
ff_hot`, sample 4, 2026-12-23) the first and last of the eight inputs, -0.861 and +0.864 V, came
out as codes 1023 and 0. The first decision of each saw 0.76 V across the top plates and went
the wrong way, and the search ran to the rail. CI had not shown it: mismatch samples run at tt
only. On scratch decks with the inputs at 0 and 1.2 V through 10 kOhm and 5.5 pF, the schematic
comparator of the previous commit decided wrongly at ff_hot in 6 of 12 draws with the upper
input on inp and in 4 of 12 with it on inn, the nominal draw among them.

Cause: a set node rises only as far as its integration node, and that only as far as the tail.
With a large input the input device on the lower input conducts hard and clamps the tail near
that input plus its gate voltage, and the tail cut then stops it there: the set node stood at
0.96 V with the lower input at 0.22 V, and at 0.85 V with it at 0 V (ff_hot, 1.98 V). The latch
had decided rightly, but the NOR latch, whose threshold at 1.98 V is near 1 V, stayed in the old
state with one output half-way.

Fix: the NOR latch is ratioed: its set nfets are 1 um wide against pfets of 0.42/0.3 um, and
each set nfet has an enable in series, gated by tailg, so it conducts only after the decision
and the output held high does not sag during integration. A pull-up of the winning set node to
the supply was tried first: it drove the integration node and the pair back up through the
latch pfet, and the energy at tt rose to 1.86 pJ. With pfets of 1 um the ratioed NOR still
failed in 4 and 5 of 12 draws at ff_hot; with the long pfets every draw decided rightly at ff_hot and
ss_cold, at both signs. The new bench `comparator_overdrive` gives the full-scale decisions a
row at every corner; the previous comparator fails it at ff_hot with 3 wrong halves.

The `comparator_hold` bench then counted one wrong half at ss_cold: the DC solution left the NOR
latch metastable at 0.7 V, and its resolution at the first clock edge kicked the set nodes so
that the first decision went the wrong way. The hold and overdrive benches now start the latch
in the state opposite to their first expected decision, so that the first decision must flip it.

## Convert runs too slow for CI with the redesigned comparator

In a clean-clone run of `.ci/run` on 8 cores (2026-12-23, started 05:28 UTC) the eight convert
runs were all still going after 24 minutes, each on one core at 98 %, against 8 to 10 minutes in
the CI run of 2026-12-22 on the previous comparator. CI then misses its 25 and 60 minutes, and a
run confined to 2 cores would take about four times as long as the convert runs on 8.

Cause: the machine, not the design. On scratch copies of the tt convert deck
cut to its first 120 us, on one thread each and beside that CI run, the previous comparator took
11.6 minutes (7.7 of processor time) and the redesigned schematic 13.2 (8.7); cut to 40 us, the
previous comparator, the redesigned schematic and the extracted drawing took 88, 88 and 98 s. So
the redesign adds about an eighth, and the extraction about a tenth, while the deck as a whole,
unchanged but for the comparator, ran three to four times as long as in the CI run of
2026-12-22. The convert runs of this CI run ended after about 36 minutes. The convert deck had
run on as many threads as ngspice took, and now sets one a run, as the other decks do.

Timed alone on the machine of the next session (`signoff sim signoff/daecal.toml convert --corner
tt --samples 0 -j 1`, three runs side by side on 8 cores, 2026-12-23 07:35 UTC), whole convert
runs at tt took 459 s on the previous comparator (commit c695a0d), 505 s on the redesigned
schematic and 538 s on the extracted drawing, against 8 to 10 minutes in the CI run of
2026-12-22. So the redesign adds a tenth and the extraction another fifteenth, as the scratch
runs had found, and the fourfold time was the machine's: the same runs took four times as long
on the machine of the earlier session, the previous comparator's among them (the scratch runs above).

Fix: none needed in the design. The clean-clone CI runs of this design, on 8 cores and confined
to 2, are timed in the README's table of run times.

## Converter power over its budget on the final comparator

The convert run at tt of the clean-clone CI run of 2026-12-23 gave 0.762 uW against the power
budget of 0.75 uW: comparator 0.386, Vref 0.326, switches 0.050 uW. A convert run at tt on an
earlier drawing of the comparator, before its NOR latch was ratioed, had given 0.660 uW, with the
comparator at 0.391 and Vref at 0.221 uW (`signoff sim signoff/daecal.toml convert --corner tt`).

Cause, from the waveforms of three convert runs at tt (`signoff sim signoff/daecal.toml convert
--corner tt --samples 0`, 2026-12-23): the Vref charge of each conversion follows the codes that
the calibration stored. A CDAC rests at its middle code, 32, and moves by half of (32 - c) in its
capacitor's direction, so a move below 32 turns the 32-unit bit off and the lower bits on, and
the return turns the 32-unit bit on again; a move above 32 adds only its own units. The last
cycle of a conversion, where every CDAC returns, drew 0.27 pC from Vref with the stored codes 53,
32, 32, 32 on both halves (previous comparator, 0.223 uW of Vref power), and 0.8 to 1.7 pC with
58, 34, 33, 33 and 45, 27, 29, 30 (extracted comparator, 0.326 uW). Which codes a nominal run
stores turns on the null search's tie and the comparator's memory (review finding Z1). The
comparator's own share comes from the wiring of the drawing: removing the extracted wiring
capacitance from its netlist took the energy a decision from 0.86 pJ back to the schematic's 0.47
pJ at tt (70 fF capacitors), and removing every wiring capacitance of the set nodes, of the
tail gate or of idle alone saved 0.10 to 0.15 pJ.

Attempts, each on the extracted comparator at tt (`signoff sim signoff/daecal.toml comparator_hold
--corner tt`):

1. Channel tracks at a pitch of 0.8 um instead of 0.62 um (the cell 46.4 um tall): 0.861 pJ a
   decision against 0.860. The coupling sits in the device rows and the met3 feedthroughs, not
   between the channel tracks. Not kept.
2. The met3 feedthroughs of the clock, its inverse, idle, the set nodes and the outputs spread to
   a pitch of 1.7 um: 0.867 pJ. Not kept.
3. The integration capacitors cut from 70 fF to 45 fF (4.6 um square), as far as the 27 ns floor
   of integration at ff_hot allows: 0.771 pJ a decision at tt, integration 31.8 ns at ff_hot,
   noise 0.134, 0.119 and 0.146 mV at tt, ss_cold and ff_hot (limit 0.2). The convert run at tt
   then gave 0.697 uW (comparator 0.348, Vref 0.299 uW, stored codes 58, 34, 33, 33 and 49, 29,
   30, 31), and every row of that run was met.

Fix: the third attempt. The Vref share still moves with the stored codes; a CDAC that does not
cross its middle code on every move would cut it, and belongs with the calibration's rework
(the converter's gain, review finding Z1).

## Datasheet step failing on the comparator's decision time

The clean-clone run of `.ci/run` on 8 cores of 2026-12-23 (commit fe001aa) ended every sign-off
run and then failed in `make datasheet`: `comparator_delay/ff_hot/run.log holds no figures`.

Cause: the datasheet script read only `name = value` lines with one space either side, as
`print` writes them. The comparator's decision time comes from `.meas`, which pads the name with
spaces, and the script's tests wrote only the `print` form.

Fix: the script reads a name and a number separated by any spaces, and a line with more after its
number is still not a figure; two tests read the padded form and refuse a garbled number.

## CI over its 60 minutes on two cores

The clean-clone run of `.ci/run` confined to two cores (`taskset -c 0,1`, commit 758e783,
2026-12-23) took 72.1 minutes, against the aim of 60 and 50.9 minutes for the previous design;
it passed, inside the 120 minutes that CI allows.

Cause: each convert run took 8.0 to 10.4 minutes against 6.8 to 9.3, and each model run 6.0 to
8.1 against 3.0 to 4.5, with the extracted comparator; and the CDAC8 fault's model runs at the
three corners start only after every other run has ended, so their 17.7 minutes stand alone at
the end of the run (the README's table of run times).

Analysis: the model runs were mostly the comparator offset spread. Its ramp stepped twenty
extracted comparators through 61 clock periods, 0.5 mV a step over plus or minus 15 mV. Its deck
from the 758e783 CI run's model folder at tt, rerun alone in ngspice on 2026-12-23 with
signoff's start-up file, took 215 s of one core, and in that CI run it took 4.6 of the CDAC8
fault's 4.7 minutes at tt, beside the line-step and balance decks (about one minute each). Two
ramps on the same files, a coarse one shared by all and a fine one of its own about each coarse
flip, took 130 s: 30 periods, each dearer.

Fix: each comparator finds its own offset by a binary search of its input (`model/comparator_offset.sp`),
eight trials from 8 mV down to 0.0625 mV after one flush period, the decisions held on capacitors
that set the next trials. On the same files its deck took 66 s, and on the same draw (seed
2412) the twenty offsets lay within 0.2 mV of the ramp's; `signoff sim` of the model bench at tt
then took 75 s on eight cores (2026-12-23). The CDAC8 fault stays on `sndr` at every corner. Clean-clone runs of `.ci/run` at
commit fd7e561 (2026-12-23) passed in 45.0 minutes confined to two cores, the CDAC8 fault taking
4.4 of them, and in 15.4 minutes on eight.

## Offset search deck failing its operating point at ss_cold

The first run of the search deck at ss_cold (`signoff sim` of the model bench, 2026-12-23) failed
its operating point: direct
Newton, gmin stepping and source stepping all failed, and ngspice reached the operating point
only through its transient fallback, which the model refuses as a solver fault. The ramp deck
before it had converged with the same twenty comparators.

Cause: each comparator's output latch sits between its two states at rest, and twenty of them
make the operating point fragile; a flush input of -15 mV instead of -20 mV converged, which
shows how narrow it was.

Fix: the search deck starts from zero (`uic`) with no operating point, and its flush period
settles every latch and hold before the first trial. At ss_cold the twenty offsets of the deck
rerun with `uic` in ngspice equalled, to the last digit, those of the failed run, which had taken
the transient fallback.

## CDAC8's terminating unit over its limit in the first seven-bit drawing

The first drawing of the array with a seven-bit CDAC8 placed CDAC8's bit 0 and its terminating
unit in the middle rows of their columns, beside the `top` bar. On the extracted array CDAC8's
step came out at 0.218 to 0.225 units and the terminating unit at 0.1100 units, just over the
0.11 of `cdac_half_step` at ff_hot (`signoff run signoff/cap_array.toml`, 2026-12-23).

Cause: the one-unit lines of bit 0 and the terminating unit ran past the `top` bar and coupled
about 0.2 fF each straight to the top plate, which is a fifth of a CDAC unit's own effect through
the bridge.

Fix: bit 0 moved to the top row of its column and the terminating unit to the mirrored bottom
row, still point-symmetric about the group's centre. The step is now 0.1995 to 0.1997 units and
the terminating unit 0.1034 to 0.1048 (the same run after the change).

## Converter power over its budget with C4 calibrated and a seven-bit CDAC8

The convert run at tt of the array with CDAC4 and a seven-bit CDAC8 gave 0.802 uW against the
power budget of 0.75 uW: comparator 0.346, Vref 0.405, switches 0.051 uW. The run before the
change gave 0.697 uW, with Vref at 0.299 uW (`signoff sim signoff/daecal.toml convert --corner tt
--samples 0`, 2026-12-23, commit b3d81d9).

Cause: the Vref charge of the CDAC moves, as found for the final comparator above. A CDAC whose
code lies two or more steps from its middle moves every conversion, and half of those moves go
below the middle, which turns its top bit off and every bit below on, and turns the top bit on
again on the return. That costs about the middle code's worth of units a conversion, 32 units
for a six-bit CDAC and 64 for CDAC8 (0.021 and 0.042 uW at tt and 50 kS/s). The run stored
C8 to C4 codes of 90, 34, 33, 33, 32 on the p half and 69, 23, 27, 29, 30 on the n half, so
seven CDACs moved, against two (both CDAC8s, codes 58 and 49) in the run before. The estimate,
0.19 against 0.084 uW, matches the 0.106 uW by which Vref rose. The p half's codes sit above the
n half's by about the doubling of a two-step null error (review finding Z1).

Attempts, each judged by the logic bench with the parameters of the model bench at tt on the
extracted array (`make rtl-test`, 2026-12-23), whose check phase replays the conversion moves:

1. Each CDAC rests through a conversion at the middle of the smallest aligned block above its
   middle code that holds both half-distance moves, so a move switches only that block's bits.
   The check-phase residual of the nominal case rose from 0.127 to 0.607 LSB and four cases
   failed 0.5 LSB. Not kept.
2. Every correction made upwards: a half whose CDAC would move down raises the other half's CDAC
   by the same amount instead, which gives the comparator the same difference. Residual 0.572
   LSB in the nominal case, four cases over 0.5 LSB. Not kept.
3. The second attempt on CDAC7 to CDAC4 alone, CDAC8 moving as before: every case within 0.5 LSB,
   but the nominal residual 0.408 LSB against 0.127. With the moves as built the transistor run
   at tt already reads 0.351 LSB, 0.22 LSB above the model's nominal case, so the third attempt
   would leave the residual row no margin. Not kept.

Every attempt lost accuracy because the CDACs are not binary at their middle code. On the
extracted array the top bit of each CDAC weighs 0.6 % less than the bits below it plus one code
(CDAC8: 63.62 against 63.37 + 1 of 127 units), so the step across the middle is a quarter of a
code. The search measures each correction across that step, and the old moves cross it in one
direction too; moves that avoid it no longer match what was measured. The row stands open in
`signoff/pending`, and a CDAC that is binary across its middle code, drawn so, is the next thing
to try, together with the null's rounding (review finding Z1).

## CI over its budget with C4 calibrated

With CDAC4 and the seven-bit CDAC8, `.ci/run` on a clean clone took 32.5 minutes on 8 cores
(commit 533b722) and 100.0 minutes confined to two cores (commit d6c8745), against the
budget of 25 and 60 minutes (the longer calibration may take it to 70 on two cores). Each convert
run took 17 to 19 minutes on two cores, where the run before the change took 7 to 8.5 on the
machine of that run.

Cause: the convert run is longer and each of its cycles costs more. Calibration takes 26 more
cycles and the test-mode shift 14 more, so the run is 368 cycles instead of 328. Each kit MIM
unit is a capacitor and two series resistors with two inner nodes, and each half of the array
now holds 1,122 units where it held 952 (993 active units and 129 dummies), so the two halves add
about 680 nodes. The CDAC drivers grew from 48 to 62. On this machine the first 200 cycles of the
convert run at tt took 607 s against 427 s for the commit before the change, side by side
(`signoff sim signoff/daecal.toml convert --corner tt --samples 0` with the stop moved to cycle
200, 2026-12-23); the first 60 cycles took 145 s against 129 s.

On the development machine of 2026-12-24 the same code (commit 039847d, which changes documents
only) took 56.9 minutes on 8 cores and 165.3 minutes confined to two, over the 120 that CI allows,
with the same figures and datasheet; each convert run took 29 to 36 minutes on two cores and 36 to
46 on 8, where the eight runs share the cores with the rest.

Not fixed yet. The dummy ring is 258 MIM units that the simulation evaluates with both plates on
vss, and the cycles between `cal_done` and test mode run a conversion that test mode aborts; both
are candidates, with the convert bench's quiet stretches.
