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
       hb_ctrl raises the same requests in the logic bench around the lane model (``make logic``).
   * - 3
     - A divider reset from the logic stops WCLK, the logic's only clock, so it never leaves
       reset.
     - serious
     - ``clkdiv`` is reset by POR alone. Words are aligned by a slip found once.
     - Lane bench, which starts from POR alone and finds the slip on the first burst, and the Icarus
       reset test (row logic_reset).
   * - 4
     - The gain of a resistively loaded stage is (gm/Id) x swing / 4, so a limiter gain of 3 is out
       of reach and the eye at ss fell to 90 to 112 mV.
     - serious
     - Gain is spread over subtractor (2.2), CTLE (1.1 at DC, 2.2 at 5 GHz) and limiter (1.8).
     - Lane bench ``eye_mv``; rows eye_height and wire_eye, met at ss (164 and 162 mV).
       ``make budget`` prints the model's eye and budget at a corner.
   * - 5
     - A rectifying detector whose charging current falls to the hold leakage approaches its peak
       logarithmically, so the shortfall moves by tens of mV between bursts.
     - serious
     - Closed-loop detectors. An error amplifier drives a current-limited charger, so the output
       settles on the peak itself, and the hold clamps the charger off.
     - Lane bench ``vth_error_pct``, and the detector bench's rows attack_tau and hold_tau. A charger
       left in weak inversion near balance still crept after the first preamble pulse, so both detectors
       now open the charger's path once its replica carries less than a set current (design failures,
       section 1.1).
   * - 6
     - An offset bench with a transient SAR takes 27 CPU minutes a corner.
     - serious
     - DAC code from DC operating points, slicer trip points from short transients.
     - The lane's own dark calibration already runs on DC operating points. The offset bench takes the
       chain's level at each code from DC operating points, but its decisions from the slicers themselves
       in one resumed transient, and costs 31 to 62 CPU s a sample, so it runs outside CI as ``make offset``
       (rows residual_offset and offset_samples in ``signoff/pending``).
   * - 7
     - IDLE falling at guard bit 0 leaves no time to wake before the reset window.
     - serious
     - The burst-start strobe comes ahead of the guard by a lead that hb_ctrl holds at four words while idle
       is enabled (L9, R15).
     - The idle bench at every corner (row idle_wake, and the wake's settling time that it prints).
   * - 8
     - With the DAC trained on the even slicer, the odd trim must cover the slicers' whole
       difference and saturates on 9 % of 20-sample runs.
     - moderate
     - The DAC is trained on both slicers, and each trim covers half the difference.
     - The logic bench, and the offset bench (``make offset``, outside CI), which prints both codes, the
       mean and both trims a sample. See also case 3 of the second review.
   * - 9
     - The input-referred sigma is 22 to 25 mV, so a full scale of 80 mV is only 3.2 to 3.6 sigma.
     - moderate
     - Full scale of the DAC is 100 mV at the pad in 0.78 mV steps.
     - ``bench/blocks/idac8_tb.sp`` (step 1.455 mV at the subtractor output); the lane prints
       ``dark_null_code``. The model bench prints ``sigma_mv`` and ``dac_full_scale_mv`` at each corner.
   * - 10
     - At half speed, halving only the attack current gives 7.2 % of droop over 72 bits.
     - moderate
     - HALF switches in a second, equal hold capacitor in each detector.
     - The detector bench at HALF = 1 (rows attack_tau_half, hold_tau_half and droop_half), and
       ``make lane RATE=5``, a recorded run outside CI.
   * - 11
     - A code that ends at 255 for an offset of +127.5 steps was flagged though in range.
     - moderate
     - The flag rises only if the slicers still decide outward at the end code.
     - Logic bench, row logic_flag.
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
     - The detector bench runs 544 data bits at 200 mVpp at ss (400 of them PRBS7) ahead of 72 identical
       bits and prints the drift and the longest burst that keeps the threshold within 2 % of swing (row
       droop_long). With the creep cut of the detectors the drift was 0.15 % of swing a 100 bits, for bursts
       of up to about 1300 bits, in a run of the bench outside CI.
   * - S2
     - Calibration with the detectors in reset leaves out the offset of the devices that acquire
       the peak, so a threshold can be 10 mV high with every row passing.
     - serious
     - Already handled by the detectors' design, as a run outside CI of a copy of
       ``bench/blocks/detector_tb.sp`` at tt showed. Reset adds a bleed on the hold node and the
       same error amplifier and charger track the input, so their offsets enter the reset level and
       the acquired level alike. A 10 mV threshold offset on either input device moved both levels
       by 9.1 to 10.1 mV, and one on the charger by 0.6 to 1.3 mV. Neither deck is kept.
     - The offset bench takes each sample's residual after its detectors, with their mismatch, have
       acquired an 80 mVpp preamble through the channel (``make offset``, outside CI).
   * - S3
     - With the even and odd decisions pooled, opposite slicer offsets tie between the two trip
       points, so the DAC settles on one slicer's trip point and the other trim runs out.
     - serious
     - The SAR will run once on each slicer's own decisions and load the mean of the two codes,
       then trim each slicer from its own decisions.
     - The logic bench carries a case with opposite slicer offsets near the full trim range (row
       logic_cal).
   * - S4
     - The word slip realigns the data but not the detectors' windows, which clkdiv decodes from
       its own phase after POR.
     - serious
     - ``clkdiv`` has a SLIP input: each word in which it is high delays the word phase by one
       CK period (2 bits), so the logic moves the windows with the data and leaves only the odd bit
       to the word former.
     - ``bench/blocks/clkdiv_tb.sp`` shows one SLIP (a 9-period word). The lane run with POR
       released 8 bits later waits for the word former (``lane_late_por``).

4 Review of the first landed lane
=================================

The landed lane was read with its sign-off run's waveforms and null decks, run at four crossed corners
and on other stimuli, and the coming logic, model and offset bench were worked against it. The following
table holds the findings of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Threshold error 3.19 % at ss against 2 %. About 0.95 mV of 2.4 mV comes from the averaging
       resistors loading the tap followers by (topb - botb)/10 kohm, which dark calibration cannot see,
       and the rest from the detectors charging 14 and 9 mV past the pad's peaks on the first preamble
       pulse. The detector testbench without the channel showed 0.2 %.
     - serious
     - Followers of 1024 fins, 10 kohm averaging resistors, a 5:4 mirror in the top detector and a fast-bleed
       window of half the length. The lane gave -0.35 % at ss in the clean-clone check of commit a8d0416,
       and gives +1.54 % since both detectors cut their charger near balance for the attack time constant. The first attempt's loss of the pulse
       response was a fault of the model bench, which now holds the hold nodes through the start of its
       decks (design failures, section 1.1). The detector testbench is driven through the channel. The
       400 mVpp burst gives 1.92 % at ss and 2.82 % at tt in the clean-clone check of commit 5c582af.
     - Row threshold_error at ss (lane bench), and the project's row threshold_strong for the 400 mVpp
       burst at every corner, which stays listed as unmet in ``signoff/pending``. The detector bench drives
       both detectors through the channel from the lane's settled dark reset (rows attack_tau, hold_tau and
       droop).
   * - L2
     - The dynamic demultiplexer gave 6 of 6 words wrong at ss with doubled wire loads, with an output
       register opened by a 40 ps RC pulse and keeperless flops that float in idle.
     - serious
     - A static demultiplexer: an 8-phase sequence from LDCK, capture latches open for a whole CK period,
       output latches loaded in phase 0.
     - Row wire_errors at every corner (lane bench with doubled wire loads).
   * - L3
     - Every gain is gm R with gm from a fixed current, so with the passives at 0.8 the eye fell to
       51 mV at ss and 82 mV at ff, 105 C, 0.665 V, and rose ninefold at -40 C with the passives at
       1.2.
     - serious
     - Not fixed. Two constant-gm cores were tried and taken back: the first lost the model bench's pulse
       response after its start from the operating point, and the second, with a start-up device, held the
       crossings' eyes at 167 to 613 mV but shrank the slicers' trim step at ff to 1.44 mV, for an infinite
       penalty there (section 1.3 of the design failures).
     - The project's rows eye_ss_cold, eye_ff_hot_low, eye_ss_passives_low and eye_ff_passives_high
       (model bench at each crossing). The two rows with the passives at 0.8 stay listed as unmet in
       ``signoff/pending``.
   * - L4
     - At -40 C with the passives at 1.2 the dark calibration's DC point failed at some codes.
     - serious
     - The spare hold capacitor node is tied to VSS while HALF is low, and the window switch sits next to
       OUT, so no detector node is set by leakage alone. The model bench runs at both crossings, but the
       front end's DC point at dark still fails at codes 144 and 189 at ss, -40 C (ff converges at all 256
       codes), so the finding stays open.
     - The model bench at the crossings ss at -40 C and ff with the passives at 1.2 (rows eye_ss_cold and
       eye_ff_passives_high), and a DC point at each code at both crossings, listed in ``signoff/pending``.
   * - L5
     - The lane ran on a DAC code from the bench's own search and trims at mid code.
     - serious
     - The lane bench measures the model's parameters and this lane's offsets on its blocks, runs
       hb_ctrl's calibration on that model under cocotb, and loads the codes that it finds.
     - Lane bench, which prints the codes and their source; rows lane_errors, threshold_error,
       model_agreement.
   * - L6
     - Requests had to arrive within 150 ps of WCLK (120 ps at ss), less than a placed logic block's
       clock-to-output.
     - serious
     - clkdiv registers both requests at the end of phase 6 and applies them from the next word; hb_ctrl
       raises them a word earlier.
     - ``bench/blocks/clkdiv_tb.sp`` with requests 2 to 1002 ps after WCLK, and a lane run at ss with
       150 ps of extra request delay (``--request-delay 150e-12``, no word error), both outside CI.
   * - L7
     - A code written at edge n reaches the DAC after that word's first samples, so a SAR that reads the
       next word ends at 192 where 135 is right.
     - serious
     - hb_ctrl throws away the first word after every code write and after IDLE falls; the lane model
       delays decisions through the same pipeline.
     - Logic bench cases that need codes 135 and 120; the planted fault logic_no_discard, caught by
       logic_cal.
   * - L8
     - WCLK is parked high while POR holds the divider, so a synchronous reset of hb_ctrl never acts.
     - serious
     - POR resets every register of hb_ctrl asynchronously.
     - Row logic_reset (Icarus reset test with WCLK parked high); a test applies a synchronous reset to a
       copy of the RTL and checks that the reset test then finds unknown bits.
   * - L9
     - A strobe two words ahead of the guard leaves one word or none for a 16-bit wake.
     - moderate
     - The burst-start lead is a register, three words by default, held at four while idle is enabled
       because the threshold's wake at ss needs it (R15).
     - The logic bench prints how many words before the guard IDLE falls (4), and the idle bench drops
       IDLE at that edge (row idle_wake).
   * - L10
     - An offset bench that nulls the subtractor at dark does not calibrate as hb_ctrl does, and with the
       CTLE's offsets the input-referred sigma is near 30 mV.
     - serious
     - The model bench measures sigma at each corner on 20 fixed-seed samples through the limiter (29.1 mV
       at tt on the landed cells); the DAC full scale follows it.
     - Model bench ``sigma_mv`` and ``dac_full_scale_mv``, and the offset bench (``make offset``), which
       repeats hb_ctrl's steps on each slicer's own decisions through the limiter and prints both DAC codes,
       the mean and both trims a sample. The offset bench runs outside CI (rows residual_offset and
       offset_samples in ``signoff/pending``).

5 Review of the trained lane
============================

The trained lane was read again as a designer reads it: hb_ctrl cycle by cycle with a synthesis check,
the model against the paper's equations, every cell's sizes and bias currents, the clean-clone check's
figures and its CPU time a bench, and lane runs on stimuli of their own. A further reading by arithmetic
amended the fixes of R4, R13, R14 and R21 (rows R22 to R26). The following table holds the findings. Rows
that the mismatch and wire-load work takes are open, and their rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A calibration start was taken while the lane was idle or a burst was on. From idle the even MSB was
       decided on a word with 2 of its 8 decisions awake, so a +46 mV pad offset ended at DAC 98 with both
       trims at 0, and a start during a burst sliced it on trial codes.
     - serious
     - A start is taken only while the sequencer is quiet, and the first trial code waits until IDLE has
       been low for two edges. A strobe during calibration is counted as a time-out.
     - Logic bench cases recalibrate_from_idle (+46 mV) and cal_start_in_burst; rows logic_cal and
       logic_sequence.
   * - R2
     - IDLE rose on the first idle word, so a burst not yet aligned by SLIP lost the bits of its last word
       that lie in the next one.
     - serious
     - IDLE rises only after a whole dark word has followed the data.
     - Logic bench cases burst_10g_data_late_14_idle and burst_10g_por_late_14_idle (row logic_words);
       idle bench, row idle_wake.
   * - R3
     - The reset and preamble limits were only compared with zero and the guard limit only refused a long
       lead, so an empty burst slot delivered two valid words of dark-level noise and no time-out.
     - serious
     - Each time-out counts words against its register. The preamble is compared with 1100 with one bit
       error allowed, and on a miss the burst's words are not valid.
     - Logic bench cases empty_slot, preamble_cut_short, guard_limit_1, data_limit_1,
       reset_and_preamble_limits_1 and limits_255; row logic_sequence.
   * - R4
     - HALF could be written at any time, and its spare hold capacitor parked at VSS pulled a held dark
       level from 0.35 V to about 0.18 V. No bench switched HALF and the lane model never read it.
     - serious
     - HALF and idle enable apply only while the sequencer is quiet, followed at once by a reset window and
       a dark hold, or in idle by a window owed to the next strobe. The lane model reads HALF.
     - Logic bench cases half_written_mid_burst and half_written_awake; ``make lane RATE=5``.
   * - R5
     - A decision count or final shift written during calibration acted mid-step, and a lead of 1 was
       accepted with idle enabled.
     - moderate
     - Decision count and shift are latched at the start. The lead is held at its floor while idle is
       enabled.
     - Logic bench cases decisions_written_mid_sar, shift_written_in_refinement and lead_1_idle.
   * - R6
     - The logic bench counted a saturated trim as a flag error, its opposite-slicer cases sat just inside
       the trims, and removing the calibration's PDRSTREQ or tying HALF low changed no figure.
     - moderate
     - trim_saturated is counted on its own, with slicer cases at ±60 mV. The lane model's detectors and
       rate follow PDRSTREQ and HALF.
     - Rows logic_flag and logic_cal; the lane model's tests.
   * - R7
     - The penalty rows passed on an ideal quantiser. The trim step was the mean slope from code 8 to 24,
       which hides the 11 mV step from code 15 to 16 at the trim's zero.
     - serious
     - The model bench measures the DAC at its major carries and both trims at codes 0, 7, 8, 15, 16, 23,
       24 and 31, and the residual after trim takes the largest measured step. The lane model that the logic
       bench closes its loops around takes the measured transfers code by code.
     - Rows penalty_10g and penalty_5g on the measured steps, which now miss and stand in
       ``signoff/pending``; the model's and lane model's tests.
   * - R8
     - β's mean was fixed at ½, so the planted swap of β's sign gave the same penalty and was caught only
       by a convention assertion.
     - serious
     - β's mean moves by 2 % of swing with the worse sign.
     - The planted fault model_beta_sign, caught by a figure of ``test_sign_of_beta``.
   * - R9
     - The four-σ check used 127.5 mean DAC steps, not the reach by the codes that null.
     - serious
     - The measured reaches of the DAC and of the shorter trim enter the coverage, and the model bench
       prints dac_reach_sigma.
     - Row dac_reach at every corner; ``test_a_short_dac_reach_moves_the_figures``.
   * - R10
     - The 99.7 % point came from 20,000 Monte Carlo chips, too coarse for the 0.3 dB stretch row.
     - minor
     - The penalty comes from the closed form at β = ½ − 3.1745 σβ, and the Monte Carlo is kept for the
       yield plot.
     - The model's tests (closed form against the Monte Carlo, seed independence).
   * - R11
     - The check could not take the offset, idle and flow benches within its CPU budget.
     - serious
     - The model bench's trip points come from one resumed ngspice session and its chain samples from DC
       points, which halved its CPU time. The first cause of the lane's stop at ff with a 4 ps step, the
       bench's request flops with no wire on their inner nets, is mended, and ff starts at 3 ps, while a
       second stop keeps 4 ps out. The flow runs on a sparse core with signals up to M5, and its planted
       fault stops detailed routing after its first pass. The weak-burst stretch row is judged at ss
       alone.
     - ``.ci/run``'s CPU table: the clean-clone checks of commits 43fec7a, e089e18 and 0fe5beb used 132.4,
       143.1 and 175.5 CPU minutes and 33.8, 39.0 and 43.9 minutes on 8 cores with the flow and idle
       benches in, every bench run slower by a like share in the slower checks. The 150 CPU minutes hold
       only on a quiet machine, and the offset bench stays outside CI (``signoff/pending``).
   * - R12
     - The limiter's pull-ups drew 1.18 mA in idle, so idle power was about 20 % of active.
     - serious
     - Both pull-ups return to VDD through one PMOS header that IDLE switches off. It carries only
       common-mode current, so the gain is unchanged (1.815 against 1.812 at tt on the limiter's
       testbench).
     - Row idle_power at tt (idle bench).
   * - R13
     - Each trim group's stack node carries one wire load whatever its size, so the trim steps 11 mV from
       code 15 to 16 against 1.2 mV elsewhere.
     - serious
     - The trim is now a 7-fin auxiliary pair beside the input pair, whose gates two static 5-bit R-2R
       ladders set, so no node of the trim is clocked. At tt its largest step is 1.05 times the mean with
       every wire load once and doubled (4.38 mV against 4.18 and 4.16 mV, range -62.7 to +67.0 mV,
       ``python -m hohen_burst.slicertrim`` on commit 5b3cb8d, outside CI).
     - The model bench's largest trim step and trim reach at every corner, the penalty rows, and row
       residual_offset (offset bench).
   * - R14
     - Every stage's gain follows the passives, and the limiter's common mode moves with its tail.
     - serious
     - Open, with R22's amendment.
     - Rows eye_ff_hot_low and eye_ss_passives_low (``signoff/pending``).
   * - R15
     - The wake was not shown. After IDLE falls the bias, the trim filters and VAVG must settle within the
       lead.
     - moderate
     - The idle bench measures the wake at every corner with the lane's loads. At ss the threshold was
       still 1.05 mV off when the guard's reset opened with a three-word lead, so the lead held in idle is
       now four words (five where an extra window is owed).
     - Idle bench wake_settle_ns; row idle_wake at every corner; the logic bench's idle_to_guard_words.
   * - R16
     - blocks.py and lane.py imported each other, and every new bench would tangle further.
     - moderate
     - The corner set-up, netlist copies and the block deck base are in ``hohen_burst/deck.py``, the
       whole-lane transient in ``hohen_burst/lanedeck.py``, and no bench imports another bench's decks.
     - The tests; the model bench at tt gave the figures of the clean-clone check before the move.
   * - R17
     - The first burst after calibration or idle was 4.10 % off at ss against 1.54 % after a 400 mVpp
       burst.
     - serious
     - Open for the first burst after POR, which comes before the SLIP requests align the word clock, so
       its windows fall 8 bits early and it is held after 8 preamble bits. A hold requested a word later
       for such a burst made the 400 mVpp burst worse and was taken back (design failures, section 1.13).
       The burst after idle comes on an aligned word clock in service, and the idle bench now takes it so
       (design failures, section 1.15).
     - The lane's burst1_vth_error_pct (row threshold_strong, in ``signoff/pending``) and the idle bench's
       wake_vth_error_pct (row wake_threshold at ss).
   * - R18
     - At ss and −40 °C the 80 mVpp threshold was −8.51 % off.
     - serious
     - Open. A lane run at ss and −40 °C gave −1.09 % for the 80 mVpp burst with the detectors of commit
       caff735, which were taken back (``SIGNOFF_TEMP=-40 python -m hohen_burst.lane --corner ss`` on
       commit 8d84e28, outside CI). None was run with the present detectors.
     - That lane run only, on the detectors since taken back. No test or CI row covers it yet
       (threshold_cold in ``signoff/pending``).
   * - R19
     - ``make budget`` gave a timing margin of −4.5 ps at tt against the 60 ps kept for spread, duty
       error and aperture.
     - moderate
     - The lane prints sampling_offset_ps, its slicers' sampling instant against the centre of its own
       eye's widest opening, and eye_open_ps.
     - Lane bench at every corner; the datasheet's timing section.
   * - R20
     - Every block testbench named this machine's kit path and fixed the typical corner.
     - moderate
     - Every testbench includes one corner header (models, temperature, supply, rfac and cfac) that
       ``hohen_burst/testbench.py`` writes from ``$PDK_ROOT`` and the locked corners, and its levels follow
       the corner's supply. ``tests/test_dac.py`` takes the same route.
     - ``tests/test_testbench.py`` (no committed file names the kit's path) and ``tests/test_dac.py`` at
       tt; ``make testbench BENCH=clkbuf CORNER=ss``.
   * - R21
     - With every wire load doubled the 80 mVpp threshold was −3.62 % off at ss.
     - serious
     - Open. The lane's dark reference now opens at the dark hold. A new order of the detectors' window
       switches met the row at ss outside CI, but moved the threshold at tt and ff and the offset bench's
       residual, and was taken back (design failures, section 1.12).
     - Row wire_threshold (``signoff/pending``).
   * - R22
     - R14's fix cannot hold every stage's common mode, because I·R grows with absolute temperature.
     - serious
     - Open, amends R14.
     - Rows eye_ss_passives_low and eye_ff_hot_low.
   * - R23
     - A small auxiliary trim pair cannot reach ±48 mV at ss and −40 °C.
     - serious
     - The pair is sized in the lane's own setting (limiter source, clock buffer, wire loads) with 0.7 of
       the input pair's fins and a gate span of +-91 mV, and each gate's network takes the input common
       mode, so the ladders' midpoint sits at it. The slicer testbench at ss and −40 °C gives -87.9 to
       +83.6 mV with a mean step of 5.5 mV, and at ff, 105 °C and 0.665 V -80.4 to +78.1 mV (commit
       5b3cb8d, outside CI). The range at ±2σ of the auxiliary pair's own mismatch was not run apart; the
       model bench's slicer sigma and trim reach take it in with the other devices.
     - The model bench's trim_reach_sigma and coverage at every corner; row residual_offset.
   * - R24
     - R4's fresh window cannot undo the charge that HALF shares with a spare capacitor parked at VSS.
     - serious
     - The spare capacitor is parked at VTT through a transmission gate, and HALF adds a second 20 µA
       window bleed. hb_ctrl owes a HALF change written in idle an extra window after the wake and holds the
       lead at five words for it. On a short deck at ss and 5 Gb/s the 80 mVpp burst after a HALF write is
       −1.25 % off, against −41.8 % with the old cells.
     - Logic bench cases half_written_in_idle and half_in_idle_then_awake; detector bench rows at HALF = 1;
       ``python -m hohen_burst.firstburst --case half_written``.
   * - R25
     - The wire load that moves the threshold can only be inside the detectors.
     - serious
     - Open. One node group at a time, outside CI, found the bottom detector's window node and its
       amplifier, not the sense nodes (0.13 points at most), and a dark-reference window in the lane bench
       that took in the pad's power-up rise. The lane bench's window is mended. The detectors' mend was
       taken back (design failures, section 1.12).
     - Row wire_threshold (``signoff/pending``).
   * - R26
     - The offset bench's 10 CPU s a sample is out of reach.
     - moderate
     - The offset bench takes the chain's level at each DAC code from DC points of the static chain
       through the limiter, and every decision from a resumed transient of the two slicers alone, fed
       through the limiter's output resistance and capacitance and clocked by sources shaped like the
       sample's own clock buffer outputs. hb_ctrl's steps choose the codes, and the slicers are asked
       only the decisions that settle them. In the clean-clone check of commit 0a9401a a sample cost
       13.7 to 14.4 CPU s on average and 17.4 s at most, and the bench 5.3, 5.5 and 5.5 CPU minutes at
       tt, ss and ff (up to 35 CPU s a sample and 33.3 CPU minutes in the check of 1572753). In the
       check of commit 79f5dde a sample cost 6.29 to 6.43 CPU s on average and 8.85 s at most, within
       the 10 s, with the same bench on a less loaded host.
     - Rows offset_samples and residual_offset at every corner; .ci/run's CPU table.

6 hb_ctrl on the transistor lane
================================

A lane run with hb_ctrl's RTL reading the lane's own DE and DO found the fault in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - hb_ctrl never aligned, because the lane reads each word 12 bits late.
     - serious
     - Later four-word lock search, slip by phase less latency, later IDLE, three discards.
     - Rows lane_delivered, lane_windows and logic_windows.
