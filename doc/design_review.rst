Design review
=============

The plan was reviewed before any design work, and again later by reading the plan against the
specification. Each finding below gives its failing case, its severity, the fix taken or the reason
for none, and the test or run that covers it. The benches named are those of ``signoff/daecal.toml``
unless another configuration is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search nulled offset and capacitor error together, so an offset above about 6 mV pinned the
       C8 code at 63 and left up to 2.2 LSB.
     - serious
     - Offset nulled on the other half's CDAC8 and held through the searches.
     - ``residual_mismatch`` (convert, 5 samples); the logic bench's cases with +-12 mV offset and C8
       +-2 % on each half; the model bench's count of searches that end at 0 or 63
       (``saturated_searches``, 200 draws a corner).
   * - R2
     - Monotonic switching moved the comparator common mode to 0.07 V, so offset and noise differed
       between calibration and conversion.
     - serious
     - Merged-capacitor (Vcm-based) switching.
     - ``comparator_noise`` at Vcm, ``linearity*`` rows (convert), ``sndr`` (model).
   * - R3
     - With one half moving per decision, differences between the halves' weights gave missing codes.
     - serious
     - Both halves move every decision; the 1.5 % MIM is on C8 of both halves.
     - The model bench's DNL and INL over all codes after calibration (``dnl_after_lsb``, a ramp of 16
       samples a code at each corner), and ``model_agreement``.
   * - R4
     - Calibration-search noise was missing from the SNDR budget.
     - serious
     - Full-swing measurement, majorities of three on the last two decisions, 0.3 mV noise budget.
     - ``sndr`` (200 draws, each calibrated with comparator noise), ``calibration_cycles`` (logic
       bench); ``scripts/noise_study.py`` at 0.3 and 0.5 mV with and without the majorities, run once
       outside CI (datasheet).
   * - R5
     - The residual at the end of a search showed only quantisation, not the stored code.
     - serious
     - Check phase replays each conversion move with the stored codes applied.
     - ``residual``, ``residual_mismatch`` (convert). A patch applying the full code in conversion
       (``moved()`` without the halving), applied once to a copy outside CI, failed the logic bench's
       check-phase residual at 3.9 LSB (``make logic-bench`` on the copy, 2026-12-22).
   * - R6
     - The CI run had no time budget.
     - serious
     - CPU table in the plan; bridges with series resistance keep the convert run short. CI runs
       the stock ngspice build, 4.4 times slower than the development build, so the convert run
       takes one wide driver on C8 and C7, tolerances chosen per time point (``xtrtol``,
       ``chgtol``) and 50 ns steps in quiet stretches, and is allowed 60 minutes.
     - CI duration recorded in the README, measured with the stock build.
   * - R7
     - A standard-threshold PMOS input pair is subthreshold at Vcm when slow and cold.
     - serious
     - ``pfet_01v8_lvt`` input pair.
     - ``comparator_decision`` row at ``ss_cold`` (comparator_delay, 0.5 mV, under 350 ns).
   * - R8
     - CDAC nodes touched only capacitors, so the operating point was singular.
     - minor
     - Reset switch from each CDAC node to Vcm, closed with ``pre``.
     - convert fails on a singular matrix or a transient operating point (``convert_post.py``,
       ``tests/test_measure.py``); ``cap_array`` bench.
   * - R9
     - A NAND latch does not hold a PMOS StrongARM's decision through reset.
     - minor
     - NOR latch.
     - ``comparator_hold`` row at ``ss_cold`` and ``ff_hot``.
   * - R10
     - Test mode in mid-conversion or mid-calibration corrupted a result.
     - minor
     - Test mode honoured only after ``cal_done``, aborts a conversion, fresh track on exit.
     - The logic bench's cases: test mode at decision 5 and during a search, a forced pattern read
       back, and reset in mid-calibration.
   * - R11
     - CT was undercounted, so the full scale was smaller than stated.
     - minor
     - Superseded by S2: bottom-plate sampling gives a full scale of +-Vref.
     - ``lsb_size`` row (convert).
   * - R12
     - Two planted faults might not fail their rows.
     - minor
     - CDAC8 bits 4 and 5 swapped. No single slip that only raises the comparator's noise failed
       ``comparator_noise``, so the comparator fault crosses the pair's second fingers onto the
       other input, which cancels the pair's gain.
     - ``faults`` check: the comparator fault fails ``comparator_noise``, and the CDAC8 fault fails
       ``sndr`` through the model's weights, measured through the core.
   * - S1
     - Conversion applies (c - 32)/2, but the CDAC has no half unit, so odd codes left up to 0.6 LSB at
       C8's transition.
     - serious
     - Each CDAC's terminating unit has a three-level driver and moves Vref/2 when the half code is
       a half integer.
     - ``residual`` (the check phase replays the half codes); ``cdac_half_step`` row (cap_array
       bench, the terminating unit's step).
   * - S2
     - Top-plate sampling scaled the input by 512/593, so the LSB was 2.02 mV, not 2.34 mV, and inputs
       beyond +-1.03 V clipped.
     - serious
     - Bottom-plate sampling: top plates held at Vcm, all 512 main units on the input.
     - ``lsb_size`` row (convert, measured LSB).
   * - T1
     - The drawn array was to hold only MIM units, while the schematic array held the four CDAC
       reset switches, so LVS would find four transistors with no layout and the extracted CDAC
       nodes x8..x5 would have no DC path.
     - serious
     - The reset switches are a leaf of their own (``cdac_reset``), the array is capacitors only,
       and x8..x5 are ports of the array.
     - ``lvs`` of ``signoff/cap_array.toml``; the extracted runs of ``convert`` and ``cap_array``,
       which fail on a singular matrix or a transient operating point.
   * - T2
     - The model's parameter decks run at the plain corner sections, where the mismatch switch is
       0, so the spreads of the units and the comparator offset come out zero and ``sndr`` passes
       whatever the matching.
     - serious
     - The spread decks load the corner's mismatch section with fixed seeds, print both spreads,
       and fail when either is zero.
     - The model bench prints ``unit_sigma_pct`` and ``offset_sigma_mv`` beside ``sndr_db`` and fails
       when either is zero; the CDAC8 bit-swap fault fails ``sndr``.
   * - T3
     - A model drawing its offset from the 3 mV spread sits about 1.5 LSB away from transistor runs
       that have no mismatch, so half of the eight inputs differ by two codes.
     - serious
     - In the convert bench the model takes that run's own values: nominal units, zero random
       offset, the forced codes.
     - ``model_agreement`` at every corner.
   * - T4
     - One CDAC step moves the loaded top plate by about 0.39 mV, so the null range is about
       +-12 mV, not 14 mV, and a +12 mV offset saturates the null.
     - minor
     - The logic bench takes the null range from the model's measured top plate. On the extracted
       array with the comparator load, +-12 mV needs null codes 61 and 4 (level 60.7 and 3.5), so the
       null does not saturate at 12 mV (``make logic-bench``, parameters of the model bench at tt,
       2026-12-22).
     - The logic bench's cases at +-12 mV, each null checked against the code expected from the
       model, and against the saturated code where the null level lies outside the range.
   * - T5
     - C8 is matched to the corrected sum below it, which carries up to seven inherited search
       steps, so a 2 % MSB error can saturate CDAC8 on adverse draws.
     - minor
     - CDAC8 has a seventh bit with its bridge doubled (32 units), which keeps its step at 0.2 units
       and doubles its range to 12.4 units (``cdac_range``, extracted array). With C8 2 % small and
       adverse lower searches the C8 codes are 38 and 14 of 0 to 127 and the check phase reads
       0.354 LSB; with C8 2 % large they are 89 and 66, 0.354 LSB (``make logic-bench`` with the
       parameters of the model bench at tt on the extracted array of commit 88d478e, 2026-12-23).
       Before the seventh bit the 2 % small case saturated about 2.4 steps short and read 0.58 LSB.
     - The logic bench's cases with C8 2 % large and 2 % small under adverse lower searches, both
       checked (``logic_bench``, no listed miss); ``saturated_searches`` of the model bench.
   * - T6
     - Read literally, the plan raised CDAC8 with a code above 32 when C8 rose, which doubles the
       error instead of cancelling it.
     - minor
     - The CDAC moves by half of (32 - c) in its capacitor's direction, as the controller's
       ``moved()`` does; the README states it so.
     - ``residual`` and ``residual_mismatch`` (the check phase replays each move with the stored
       code); the conversion-move check of ``tests/rtl/tb_sar_ctrl.sv``.
   * - T7
     - With the extracted array and the model, the configurations run one after another need more
       than the 30 minutes that CI aims at.
     - minor
     - ``make test`` runs the configurations side by side, sharing the cores.
     - The CI duration recorded in the README, measured by ``.ci/run`` on a clean clone. With the
       model and the flow it took 2188 s, over the aim (*Design failures*).
   * - U1
     - A conversion started tracking at a falling edge and closed the top-plate switch half a cycle
       later, so the floating top plates followed the bottom plates onto the input (the
       differential top plate jumped about 200 mV at tt).
     - minor
     - Tracking starts half a cycle after the top-plate switch closes, so the input switches see
       held top plates.
     - ``top_plate_rails`` (convert, a step to near negative full scale between the eighth and
       ninth samples); the track-start check of ``tests/rtl/tb_sar_ctrl.sv``.
   * - U2
     - Vref and Vcm reached the converter from ideal sources, so the charge drawn by each decision
       never moved them.
     - minor
     - The convert bench feeds both through 1 kOhm with 100 pF at each pin, which the README
       states as the converter's requirement on its reference.
     - Every row of the convert bench.
   * - V1
     - On the extracted array, C5, C6 and C7 come out 0.14 % to 0.36 % light against the sums below
       them, and C8, matched to the corrected sum below it, needed about 7 of CDAC8's 32 steps
       downwards before any error of its own, so C8 2 % small saturated CDAC8 at +-12 mV offset.
     - serious
     - C8 has 257 units, the added one in the array's ring, which puts C8's own code within about 2
       steps of the middle.
     - The logic bench's +-12 mV cases with the parameters measured at tt
       (``tests/cases/model_typical.txt``); ``lvs`` and ``drc`` of ``signoff/cap_array.toml``.
   * - W1
     - A seventh CDAC8 bit makes each C8 search 13 cycles, so the planned count rises to 160 with
       6-bit nulls and 162 with 7-bit ones, and the convert bench's test-mode window would open
       before ``cal_done`` and shift only part of a 62-bit chain.
     - serious
     - The nulls stay 6-bit searches on CDAC8 (codes 32 to 95) and C4 stays out of the check
       phase, so calibration takes 2 + 24 + 2 x 13 + 8 x 12 + 5 x 2 = 158 cycles. The convert
       bench's test-mode window opens at cycle 176.6, 13.6 cycles after ``cal_done``, and lasts
       62 cycles.
     - ``calibration_cycles`` and ``readout`` (``make logic-bench``, 158 cycles in every case and
       no readout error over the 62 bits, 2026-12-23); ``model_agreement`` of the convert bench,
       whose post-processing reads exactly 62 bits while test mode is high and forces them into
       the model (clean-clone CI run named in the README).
   * - W2
     - Without its integration capacitors the comparator still takes 0.81 of its 1.67 pJ, and the
       dynamic candidates that could reach 0.6 pJ have no DC tail bias, so the held ``.noise``
       instance cannot estimate their noise.
     - serious
     - Built without a dynamic-bias candidate: the integration capacitors are 45 fF, sized for
       the 27 ns integration floor at ff_hot with the noise well inside its 0.2 mV, and the tail
       device is longer, so its DC-biased current still integrates for
       more than 27 ns at ff_hot and the held ``.noise`` instance still applies. The energy is
       cut instead after the latch has decided: a dynamic node stops the tail only then, so the
       integration, and its noise estimate, are as they were.
     - ``comparator_noise`` and the own rows ``comparator_noise_budget`` (0.2 mV),
       ``comparator_energy`` (0.9 pJ at tt), ``comparator_integration`` (27 ns at ff_hot) and
       ``power_budget`` (0.75 uW at tt), with ``residual`` and ``decision_accuracy`` at ff_hot and
       ``comparator_decision`` at ss_cold, all in ``signoff run signoff/daecal.toml`` on the
       extracted comparator (CI run in the README).
   * - W3
     - The CI budget on 2 cores left out the later steps: the recorded run times added to 79 to
       114 minutes on 2 cores before any of them, and every step lengthens the convert runs.
     - serious
     - One calibration mode only, and CI cut to fit 60 minutes on 2 cores: KLU and device bypass
       in the convert and line-step runs, line steps measured on one half and mirrored, the
       sampler and driver benches stepped coarsely between edges, the flow at a lower placement
       density on the cores that the run may use.
     - ``.ci/run`` on a clean clone, on 8 cores and confined to 2, with each run's minutes, in the
       README.
   * - W4
     - Once the comparator has its layout key, every bench simulates the netlist extracted from the
       unchanged GDS, so the crossed-finger fault in ``cells/comparator.spice`` stops reaching any
       simulation.
     - minor
     - Fixed: the fault is a patch of ``layout/comparator.tcl`` that takes the lower row's gate
       stubs to the wrong tracks, with ``build = "make layout"``, so the rebuilt GDS is extracted
       and simulated.
     - The faults check of ``signoff run`` on ``signoff/daecal.toml`` and on
       ``signoff/comparator.toml`` (``comparator_crossed_fingers`` fails ``comparator_noise``; CI
       run in the README).
   * - W5
     - A clock stopped in any state corrupts the next samples: the boost capacitor and the floating
       top plates leak within milliseconds at ff_hot, and a stop before ``cal_done`` leaves a
       wrong code stored.
     - serious
     - Planned with the converter's modes: standby as a parked state entered after ``cal_done`` at
       the end of a conversion. Not built yet; the datasheet requires a running clock.
     - A sampler bench with a 20 ms stop at ff_hot and a logic-bench case that parks, stops and
       restarts the clock, once the mode exists.
   * - X1
     - The bootstrapped gate reaches vin + vdd, and a line at a rail when tracking starts could see
       most of it across one oxide. Run on the schematic at ff_hot with a stiff source, the input
       switches peaked at 2.10 V for under a nanosecond and held 1.92 V, because the boost rises
       with the bottom plate of its capacitor and the lines follow. The bench found instead that a
       conversion aborted by test mode tracked straight from the rails, which held the top-plate
       switch at 2.26 V and the C8 line's switches at 2.03 V.
     - serious
     - Test mode returns the lines to Vcm for one cycle before it tracks, as every conversion
       already did. The top-plate switch then stays within 1.98 V. The C8 line's switches still
       reach 2.03 V at ff_hot, where the supply is the limit itself and later moves kick the
       line 50 mV below ground, which stands open in ``signoff/pending``.
     - ``switch_voltage`` and ``device_voltage`` (``device_voltage`` bench, every device of the
       sampler and drivers, held 1 ns); the test-mode abort check of ``tests/rtl/tb_sar_ctrl.sv``.
   * - X2
     - The main_driver bench drove the switches' gate from a behavioural source, so driver settling
       was judged without the sampler's real edge and droop.
     - minor
     - The bench now drives the gate from the sampler cell, loaded by the half's other drivers.
     - ``driver_settling`` (main_driver).
   * - X3
     - At ss_cold the transistors gave 431 and 593 for -0.186 and +0.189 V and the model 432 and
       592, so ``model_agreement`` sat at its limit.
     - minor
     - The model had the bench's extra C8 capacitor in kit units instead of its own and took every
       line's weight from a step up alone, while the top plate's capacitance rises with its
       voltage. Both are fixed (*Design failures*), which cut the model's residue error from 0.3
       to 0.6 mV to 0.03 to 0.06 mV. Codes still differ by one where the transistor comparator
       decides against the sign of its own input under the clock edge's kick, which the model
       cannot follow.
     - ``model_agreement`` (convert) at every corner.
   * - X4
     - The power row is taken on mid-range inputs only.
     - minor
     - The convert bench also prints the power over its ninth conversion, at -0.975 of full
       scale, which the datasheet gives.
     - ``power_fullscale_uw`` of the convert bench at tt, in the datasheet.
   * - X5
     - With a full-scale input the input device on the lower input clamps the tail, and the tail
       cut holds the set nodes near 0.85 V at ff_hot, under an even NOR latch's threshold: the
       comparator kept its old decision and codes ran to the rail (a convert run at ff_hot with
       mismatch).
     - serious
     - The NOR latch is ratioed and its set nfets are enabled by tailg after the decision
       (*Design failures*).
     - ``comparator_overdrive`` at every corner (own row, full-scale inputs of both signs).
   * - X6
     - The drawn comparator remembers its last decision by 0.35 mV at tt, through its outputs'
       wiring couplings to the set nodes; the schematic's memory is 0.002 mV.
     - minor
     - None yet: with the 45 fF capacitors the band is 0.32, 0.20 and 0.52 mV wide at tt, ss_cold
       and ff_hot (CI run in the README), at most 0.22 LSB, within the decision row's 0.5 mV. A drawing that balances each
       output's coupling to the two set nodes is the next step (*Comparator layout*, Memory).
     - ``offset_memory_mv`` of the model bench's systematic-offset ramp, in the datasheet; the
       ``decision_accuracy`` row of the convert bench.
