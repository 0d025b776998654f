==========================
hohen-burst design review
==========================

1 Scope
=======

The plan of the lane was reviewed against the specification before any circuit was designed, by
readings that had only the requirements and the plan, and again later by a second reading of the
plan. Each reading worked concrete cases through the plan by arithmetic, and each fault it could show
is listed below with its fix and the test or run that covers it. No limit of the specification was
eased. A finding whose test is not built yet says so, and its test stands in ``signoff/pending``
under the key given.

2 First review
==============

The following table holds the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The mean of the two detector outputs was formed by two half devices of the subtractor's
       reference side. Square law moves the balance by 7.7 mV at 80 mVpp, and at 400 mVpp the
       bottom half cuts off. Calibration at dark never sees it.
     - serious
     - Each detector output is buffered by the same follower as the signal and averaged by two
       equal resistors into one reference device (``cells/subtractor.sp``). The threshold is
       measured as the pad voltage that nulls the subtractor.
     - Lane bench, ``vth_error_pct`` by the null method for both bursts; row threshold_error at
       ss (pending).
   * - 2
     - A reset pulse from the logic moves only on word-clock edges, so the 12-bit window in the
       guard can't be made and a late release starves the top detector.
     - serious
     - The logic raises word-level requests (PDRSTREQ, PDHOLDREQ). ``clkdiv`` decodes the reset
       window (guard bits 2 to 13) and the hold from its own phases in 2-bit steps.
     - Lane bench, whose bench flops drive only the requests on WCLK edges; row lane_typical.
       The logic bench's check of the request words is not built yet (``logic_bench``).
   * - 3
     - A divider reset from the logic stops WCLK, the logic's only clock, so it never leaves
       reset.
     - serious
     - ``clkdiv`` is reset by POR alone. Words are aligned by a slip found once.
     - Lane bench, which starts from POR alone and finds the slip on the first burst. The Icarus
       reset test is not built yet (``logic_bench``).
   * - 4
     - The gain of a resistively loaded stage is (gm/Id) x swing / 4, so a limiter gain of 3 is out
       of reach and the eye at ss fell to 90 to 112 mV.
     - serious
     - Gain is spread over subtractor (2.2), CTLE (1.1 at DC, 2.2 at 5 GHz) and limiter (1.8).
     - Lane bench ``eye_mv``; rows eye_height and wire_eye, met at ss (164 and 162 mV).
       ``make budget`` is not built yet (``budget_target``).
   * - 5
     - A rectifying detector whose charging current falls to the hold leakage approaches its peak
       logarithmically, so the shortfall moves by tens of mV between bursts.
     - serious
     - Closed-loop detectors. An error amplifier drives a current-limited charger, so the output
       settles on the peak itself, and the hold clamps the charger off.
     - Lane bench ``vth_error_pct``. The attack_tau and hold_tau rows wait for the detector bench
       (``detector_bench``).
   * - 6
     - An offset bench with a transient SAR takes 27 CPU minutes a corner.
     - serious
     - DAC code from DC operating points, slicer trip points from short transients.
     - The lane's own dark calibration already runs on DC operating points. The offset bench is not
       built yet (``offset_bench``). ``.ci/run`` prints its duration.
   * - 7
     - IDLE falling at guard bit 0 leaves no time to wake before the reset window.
     - serious
     - The burst-start strobe comes two words ahead of the guard.
     - Not built yet (``idle_bench``).
   * - 8
     - With the DAC trained on the even slicer, the odd trim must cover the slicers' whole
       difference and saturates on 9 % of 20-sample runs.
     - moderate
     - The DAC is trained on both slicers, and each trim covers half the difference.
     - Not built yet (``offset_bench``, ``logic_bench``). See also case 3 of the second review.
   * - 9
     - The input-referred sigma is 22 to 25 mV, so a full scale of 80 mV is only 3.2 to 3.6 sigma.
     - moderate
     - Full scale of the DAC is 100 mV at the pad in 0.78 mV steps.
     - ``bench/blocks/idac8_tb.sp`` (step 1.455 mV at the subtractor output); the lane prints
       ``dark_null_code``. The model bench is not built yet (``model_bench``).
   * - 10
     - At half speed, halving only the attack current gives 7.2 % of droop over 72 bits.
     - moderate
     - HALF switches in a second, equal hold capacitor in each detector.
     - ``bench/blocks/detector_tb.sp`` at HALF = 1 (run outside CI). The detector bench row at
       HALF = 1 and ``make lane RATE=5`` are not built yet (``detector_bench``, ``half_speed``).
   * - 11
     - A code that ends at 255 for an offset of +127.5 steps was flagged though in range.
     - moderate
     - The flag rises only if the slicers still decide outward at the end code.
     - Not built yet (``logic_bench``).
   * - 12
     - A dark reference taken after the guard's reset cancels the reset residue.
     - moderate
     - The dark null is taken before the first burst.
     - Lane bench, ``vth_error_pct`` against the null in the dark hold before the first burst.
   * - 13
     - The block powers left out the DAC and the followers.
     - minor
     - The budget counts both.
     - Lane bench ``energy_pj_bit``; row energy.

3 Second review
===============

The following table holds the cases of the second review, each checked by the shortest simulation
that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Detectors frozen after the preamble droop through the whole burst, so a burst of several
       hundred bits moves the threshold by 20 % of swing at the allowed hold time constant of
       100 ns.
     - serious
     - Hold is kept. A run outside CI of a copy of ``bench/blocks/detector_tb.sp`` at ss with 400 PRBS7 data bits and then 72 identical
       bits at 200 mVpp moved the detectors' mean by 0.4 % of swing a 100 bits in hold (2.1 to
       2.5 % at the end), against 1.5 % a 100 bits when the detectors kept acquiring, because the
       charger leaks upward whenever it is not clamped. Bursts much longer than 1000 bits still
       need detectors that refresh without creeping.
     - Still open. The detector bench case with several hundred data bits ahead of the 72
       identical bits is not built yet (``detector_long_burst``).
   * - S2
     - Calibration with the detectors in reset leaves out the offset of the devices that acquire
       the peak, so a threshold can be 10 mV high with every row passing.
     - serious
     - Already handled by the detectors' design, as a run outside CI of a copy of
       ``bench/blocks/detector_tb.sp`` at tt showed. Reset adds a bleed on the hold node and the
       same error amplifier and charger track the input, so their offsets enter the reset level and
       the acquired level alike. A 10 mV threshold offset on either input device moved both levels
       by 9.1 to 10.1 mV, and one on the charger by 0.6 to 1.3 mV. Neither deck is kept.
     - The offset bench must take each sample's residual after the detectors have acquired a
       preamble (``offset_bench``, not built yet).
   * - S3
     - With the even and odd decisions pooled, opposite slicer offsets tie between the two trip
       points, so the DAC settles on one slicer's trip point and the other trim runs out.
     - serious
     - The SAR will run once on each slicer's own decisions and load the mean of the two codes,
       then trim each slicer from its own decisions.
     - Not built yet. The logic bench carries a case with opposite slicer offsets near the
       full trim range (``logic_bench``).
   * - S4
     - The word slip realigns the data but not the detectors' windows, which clkdiv decodes from
       its own phase after POR.
     - serious
     - ``clkdiv`` has a SLIP input: each word in which it is high delays the word phase by one
       CK period (2 bits), so the logic moves the windows with the data and leaves only the odd bit
       to the word former.
     - ``bench/blocks/clkdiv_tb.sp`` shows one SLIP (a 9-period word). The lane run with POR
       released 8 bits later waits for the word former (``lane_late_por``).
