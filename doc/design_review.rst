Design review
=============

The plan was reviewed before any design work, and again later by reading the plan against the
specification. Each finding below gives its failing case, its severity, the fix taken or the reason
for none, and the test or run that covers it. A test marked *later* comes with the part it guards
(model, logic bench, planted faults) and stands in ``signoff/pending`` until then.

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
     - ``residual_mismatch`` (convert, 5 samples). *Later:* logic-bench case with +-12 mV offset and C8
       +-2 %, and the model's count of searches that end at 0 or 63.
   * - R2
     - Monotonic switching moved the comparator common mode to 0.07 V, so offset and noise differed
       between calibration and conversion.
     - serious
     - Merged-capacitor (Vcm-based) switching.
     - ``comparator_noise`` at Vcm, ``linearity*`` rows (convert). *Later:* ``sndr``.
   * - R3
     - With one half moving per decision, differences between the halves' weights gave missing codes.
     - serious
     - Both halves move every decision; the 1.5 % MIM is on C8 of both halves.
     - *Later:* model DNL at codes 255/256, 511/512 and 767/768, and ``model_agreement``.
   * - R4
     - Calibration-search noise was missing from the SNDR budget.
     - serious
     - Full-swing measurement, majorities of three on the last two decisions, 0.3 mV noise budget.
     - ``tests/rtl/tb_sar_ctrl.sv`` counts the calibration cycles. *Later:* ``sndr`` with a noisy
       calibration, ``calibration_cycles``.
   * - R5
     - The residual at the end of a search showed only quantisation, not the stored code.
     - serious
     - Check phase replays each conversion move with the stored codes applied.
     - ``residual``, ``residual_mismatch`` (convert). *Later:* planted fault applying the full code.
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
     - ``tests/rtl/tb_sar_ctrl.sv`` cases. *Later:* logic bench.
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
     - ``faults`` check of ``signoff/daecal.toml`` (comparator fault). *Later:* the CDAC8 fault,
       which comes with the model.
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
     - *Later:* the model bench's printed spreads, and the CDAC8 bit-swap fault failing ``sndr``.
   * - T3
     - A model drawing its offset from the 3 mV spread sits about 1.5 LSB away from transistor runs
       that have no mismatch, so half of the eight inputs differ by two codes.
     - serious
     - In the convert bench the model takes that run's own values: nominal units, zero random
       offset, the forced codes.
     - *Later:* ``model_agreement`` at every corner.
   * - T4
     - One CDAC step moves the loaded top plate by about 0.39 mV, so the null range is about
       +-12 mV, not 14 mV, and a +12 mV offset saturates the null.
     - minor
     - The null range is stated from the extracted top plate with the comparator load.
     - *Later:* the logic-bench case at +12 mV, checked against its expected saturated code.
   * - T5
     - C8 is matched to the corrected sum below it, which carries up to seven inherited search
       steps, so a 2 % MSB error can saturate CDAC8 on adverse draws.
     - minor
     - The range budget counts the inherited steps; a seventh bit on CDAC8 and CDAC7 if the case
       saturates.
     - *Later:* the logic-bench case with C8 2 % large and adverse lower errors, and the model's
       count of searches that end at 0 or 63.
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
     - The CI duration recorded in the README, measured by ``.ci/run`` on a clean clone.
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
