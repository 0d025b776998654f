=============================
hohen-burst design failures
=============================

1 Record
========

Each failure met while the lane was designed is listed below with its cause and its fix. Figures are
from the block testbench named in the entry, at the typical corner unless stated.

1.1 Detectors and follower
--------------------------

The following failures were met on ``bench/blocks/detector_tb.sp``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Operating point did not converge with both detectors in one deck.
     - The hold nodes sit inside stiff high-gain loops with no DC path.
     - ``.options rshunt=1e12`` in every deck that holds the detectors, the lane's included.
   * - The peak crept about 10 mV above the reset point during acquisition.
     - The charger current at loop balance is exponential in the amplifier's output, and a 5 uA
       reset bleed put the reset point far from the end of acquisition.
     - A 0.5 uA tracking bleed in reset, a 20 uA bleed timed to the first 0.7 ns of the window, and
       20 fF of hold capacitance.
   * - With HALF = 1 the top detector fell 35 mV short of a 400 mVpp peak.
     - A 20 uA charger had too little headroom near 0.55 V to charge 40 fF in the preamble.
     - Charger and its current limit raised to 8 fins (40 uA).
   * - The behavioural detectors would not run (singular matrix).
     - Internal nodes named ``half`` and ``hold`` were the pins HALF and PDHOLD, because ngspice
       ignores case.
     - Internal nodes renamed.
   * - The threshold of the 80 mVpp burst after the 400 mVpp one was 3.19 % of swing at ss in the lane
       (review finding L1), while the detector testbench gave 0.2 %.
     - The testbench took its dark reference from a settled reset and had no channel. In the lane, the
       averaging resistors draw 7 to 34 uA from the tap followers, which dark calibration cannot see, the
       followers' sinks go into triode as their outputs near 0.1 V, so the bottom tap reads high, and the top
       detector creeps 15 mV past the peak at ss, twice the bottom, because its single-stage error amplifier
       (gain about 7) still conducts at balance.
     - Followers of 1024 fins in weak inversion, 10 kohm averaging resistors, a 5:4 mirror in the top
       detector's error amplifier and a shorter fast-bleed window (two rows below). The lane gave -0.32 %
       at ss, -0.65 % at tt and -1.36 % at ff in runs outside CI, and -0.35, -0.79 and -1.36 % in the
       clean-clone check. The detector testbench now drives the detectors from the TIA
       model through the channel, from zero and with the lane's reset and hold timing.
   * - On the first attempt at L1 (512-fin followers, 10 kohm, 5:4 mirror) the model bench's pulse response
       fell from 255 mV to 20 mV at tt with its DC gain unchanged at 4.1, so the model lost the lane and
       hb_ctrl found no slip on it. The attempt was taken back.
     - A fault of the bench. The pulse decks start under ``uic`` from the chain's operating point at dark,
       which holds no device-internal nodes, so these start at zero. Their first step kicked the top hold
       node up through the tap follower's gate capacitance, by 30 mV with 64 fins and by 260 mV with 512.
       A settled reset bleeds only 0.5 uA, so the top was still 230 mV high when it was held, and the
       subtractor and limiter were saturated through the pulse.
     - The model bench holds both hold nodes at their dark values through a bench switch for the first
       0.5 ns of the pulse and dark-settling decks. The pulse response at tt is 255 mV on the landed cells
       as before, 254 mV on the first attempt's cells and 257 mV on the present ones.
   * - Second attempt at L1: the first attempt's cells with 1024-fin followers and a 6:4 mirror in the top
       detector gave 1.67 % at ss in the lane and 2.41 % for the 400 mVpp burst, too little margin against
       2 %.
     - The 20 uA fast bleed's window (100 kohm and 10 fF) lasted about 1 ns of the 1.2 ns reset window at
       ss. The top detector climbed back from the bleed only in the last 0.2 ns, so it was still rising when
       the dark reference was held, 2 to 3 mV below its settled point.
     - Window resistor 50 kohm, and the top's mirror back to 5:4. In the detector testbench at ss the error
       fell from 1.27 % to 0.69 %, and at ff the top is still brought down from a 400 mVpp peak within the
       reset window.
   * - The 400 mVpp burst's threshold error was 4.6 to 5.5 % at the three corners (the project's row
       threshold_strong).
     - With 64 fins at 80 uA the bottom tap's output falls to a few tens of mV at the burst's trough,
       where its sink is in triode, and the 5 kohm averaging resistors load both taps unequally. In the
       lane the first burst is also held after only 8 preamble bits, because the word grid is aligned by
       SLIP only after it, and the bottom detector is then further from its trough than the top from its
       peak.
     - Partly fixed by the follower and averaging changes above: 2.79 % at tt, 2.25 % at ss and 1.61 % at ff
       (lane runs outside CI).
       The followers alone still give 1.9 % at tt, 1.5 % at ss and 2.5 % at ff with ideal held values
       200 mV either side of 0.35 V. Followers of 2048 fins with 20 kohm would bring that to 1.1, 0.8 and
       1.5 %, but were not run in the lane.
   * - With the present front end the model bench's offset penalty at tt rose from 0.32 to 0.40 dB, although
       the offset sigma fell from 29.1 to 23.9 mV.
     - The DAC's step at the pad grew from 0.93 to 1.08 mV and its reach fell from 124 to 115 mV. The
       followers' dark output rose from 0.16 to 0.24 V, so the subtractor's tail lost current as the pad rose
       and code 0 nulled 183 mV above the dark null, which steepened the fitted step (section 1.2).
     - The stacked subtractor tail of section 1.2: step 0.89 mV and penalty 0.31 dB at tt.
   * - With the present front end the model bench in CI found the DAC's reach at the pad at 59 mV at ss and
       39 mV at ff, against 130 and 104 mV before, with sigma at 24 mV.
     - Code 0 no longer nulls anywhere below 0.55 V at the pad at ss and ff, because the 1024-fin signal
       follower sits higher and the subtractor's signal side compresses above about 0.45 V, so the reach is
       taken on the side of code 64 (pad_sweep decks). The linear reach, 128 steps, is 121 mV at ss and
       94 mV at ff.
     - Traced to the subtractor's tail and fixed there (section 1.2). The offset bench must still show the
       codes that calibrate at each corner.
   * - At -40 C with the passives at 1.2 the front end's DC point failed at some DAC codes (144, 192)
       (review finding L4).
     - Two nodes in each detector are set only by leakage: the spare hold capacitor node while HALF is low,
       and the node between the off window switch and the bleed source.
     - The spare node is tied to VSS by a 1-fin switch while HALF is low, and the window switch sits next to
       OUT. The model bench then runs at both crossings (eye 390 mV at ss and 433 mV at ff).
   * - With the spare node parked, the front end's DC point at dark (detectors in reset, each of the 256
       codes on its own operating point) still fails at codes 144 and 189 at ss, -40 C with the passives at
       1.2, while ff converges at every code.
     - Not traced. ngspice reports a singular matrix at the spare node and the parking switch, and gmin
       stepping, source stepping and the transient operating point all fail. Without the bench's start
       value on the spare nodes, four other codes fail at each crossing (131, 141, 187, 201 at ss and 52,
       58, 195, 198 at ff).
     - Not fixed yet.
   * - The detector bench gave an attack time constant of 0.301 ns at ss against 0.174 ns (0.040 ns at tt,
       0.032 ns at ff), and 0.43 to 0.60 ns at half speed against 0.347 ns. The model bench's deck, which
       starts from a DC point 40 to 60 mV away from the lane's reset levels, gave 0.302 ns, so its start was
       not the cause.
     - After the first preamble pulse the top kept creeping about 0.65 mV a pulse. A DC sweep at ss showed
       the charger still carrying 108 nA with OUT at IN and 43 nA with OUT 10 mV above it, because the 5:4
       mirror leaves the charger in weak inversion near balance. A mirror ratio only shifts that curve, and
       a stacked charger halves it, which is too little.
     - Three recorded attempts below.
   * - First attempt at the attack: two inverters between the error amplifier and the charger's gate.
     - The top stayed flat after the first pulse, but reset became a 25 mV sawtooth, the top overshot the
       peak by 12 mV, and the detector bench's check of a settled reset failed (17 mV between windows).
     - Taken back.
   * - Second attempt: a creep cut. A replica of the charger is compared with 0.5 uA and opens an lvt switch
       in series with the charger outside reset.
     - At ss the attack fell to 0.217 ns (top) and 0.130 ns (bottom). The top still crept 1.1 mV on the
       second pulse and then through the switch's leakage.
     - Third attempt below.
   * - Third attempt, kept: the top's cut at 1 uA, the bottom's at 0.5 uA (its trickle), both switches rvt.
     - The detector bench gave 0.130 ns at ss, 0.078 ns at tt and 0.043 ns at ff, and 0.059 ns at ss at half
       speed. In lane runs outside CI the 80 mVpp burst's threshold error moved from -0.39 to +1.54 % at ss,
       from -0.79 to +2.17 % at tt and from -1.36 to -1.94 % at ff, and the 400 mVpp burst's to 1.92, 2.82 and
       1.66 %. With every wire load doubled at ss it was -3.62 % (-5.8 % before). Every lane run had no word
       error.
     - Kept, because it meets the attack at every corner and the threshold row at ss, where the
       specification binds it. The error at tt, 2.17 %, is above the figure that binds at ss and is listed
       in ``signoff/pending``. The top's and bottom's cut currents differ (1 and 0.5 uA). Whether that
       causes the shift was not checked, and a fourth attempt waits for the rest of the specification.

1.2 Subtractor and DAC
----------------------

The following failures were met on ``bench/blocks/subtractor_tb.sp`` and ``idac8_tb.sp``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Subtractor gain was 1.88 at the first sizing.
     - gm/Id of 17 and the pair's output resistance.
     - Pair raised to 400 fins a side (gm/Id about 20).
   * - Subtractor bandwidth was 5.8 GHz.
     - The signal moved VAVG through the reference device's gate capacitance, since VAVG is driven
       from 2.5 kohm.
     - 100 fF from VAVG to VSS.
   * - The DAC's code sweep needed gmin stepping at every point and aborted at some codes.
     - Bits stepped mid-rail turned both steering devices of a pair off.
     - One DC operating point a code with full-rail bits, with ``.nodeset`` on the bias and output
       nodes.
   * - The model bench gave the DAC's reach at the pad as 115, 58.8 and 39.2 mV at tt, ss and ff, against
       four sigma of about 97 mV, because code 0 did not null within 0.2 V of the dark pad at ss and ff.
     - DC sweeps of the front end at codes 0, 128 and 255 showed the tail current falling as the pad rose.
       Once Nsig turns off, the tail node sits at VAVG plus the Vsg of Nref, 0.53 V at ss, where the 188-fin
       tail had 0.13 V left and fell from 0.85 to 0.66 mA, the DAC's own full scale, so code 0 nulled only
       at 0.6 V. At ff the tail stayed saturated but fell from 0.92 to 0.84 mA, below the DAC's 0.86 mA
       (194 fins on the same VBP), and code 0 never nulled.
     - Third attempt below.
   * - First attempt: an slvt pair lowered the tail node by 55 mV and gave 110, 122 and 96 mV at tt, ss and
       ff, short on the side of code 255 at ff. With 202 DAC source fins code 255 reached 104 mV at ff but
       code 0 moved to 176 mV, and with 210 fins code 0 was lost.
     - The single tail device still changed its current by 7.5 % over the tail node's 0.12 V swing at ff,
       so no DAC current reaches far enough on one side and stays inside the tail on the other.
     - The tail's output resistance (next rows).
   * - Second attempt: two equal stacked 400-fin tail devices with the slvt pair gave 112.5, 118 and 109 mV,
       but code 0 nulled 136 mV up at ff and was lost with 2 % fewer tail fins (2 x 392).
     - An equal stack still moved 4.5 % over the swing at ff, and the 400-fin pair steers fully within
       about 130 mV when cold.
     - Third attempt below.
   * - Third attempt, kept: the tail is an 852-fin lower device under a 284-fin upper one, so its current
       changes by 3 % over the swing at tt and ff (9 % at ss), and the slvt pair has 320 fins a side.
     - The model bench gave a reach of 117.7, 123.5 and 116.7 mV at tt, ss and ff, steps of 0.89, 0.95 and
       0.90 mV, and the tail draws 0.90, 0.89 and 0.89 mA. In pad sweeps at ff, 1.4 % fewer tail fins gave
       123 mV (code 0 at 147 mV) and 2.1 % more gave 110 mV. With 5.6 % more the front end's dark point at
       ff failed at the detector's spare hold node (finding L4).
     - Kept. The subtractor testbench at tt gives a gain of 2.12 (2.21 before), a bandwidth of 12.8 GHz
       (11.4) and 0.66 mW (0.61). The lane at ss, on codes 117, 17 and 17 from hb_ctrl, had no word error
       in 64 data bits, an eye of 172 mV (165 before), a threshold error of -0.39 % (2.09 % for the 400 mVpp
       burst) and 0.39 pJ/bit. The crossings gave eyes of 398, 84.0, 53.8 and 430 mV (391, 78.4, 49.8 and
       432 before).
   * - With the stacked tail the model bench's sigma rose from 23.9, 24.3 and 24.2 mV to 26.6, 26.6 and
       27.7 mV at tt, ss and ff.
     - The fixed-seed draws are taken in the order of the transistors, and the stacked tail adds one in the
       subtractor, so every later device got another draw. With each device keeping its old draw, sigma at ff
       was 24.3 mV.
     - None needed. The reach is 4.2 sigma or more on the new draws. Twenty samples give sigma to about
       16 %.
   * - The DAC's reach at ff was 116.7 mV, 3.86 sigma of the model bench's 30.3 mV.
     - At ff the subtractor pair was almost fully steered at the end codes. The DAC's full scale was only
       2.6 % under the tail current at code 0, the tail current rose 2.2 % as its node fell towards code
       255, and the terminating leg's extra LSB lay on the lower codes. The steering devices stayed
       saturated at every null (outputs 0.195 to 0.26 V against leg ends at 0.39 to 0.41 V).
     - 12 ohm source resistors in the subtractor pair, loads of 312 ohm (280 before), 197 source fins
       (194) and the terminating leg on OUTP, so the null is at code 127. Model bench, outside CI: reach
       4.54, 4.83 and 4.56 sigma at tt, ss and ff, mean step 1.00, 1.08 and 1.03 mV. The DAC's full scale
       is now 1.4 % under the tail at code 0 at ff, so the reach there is sensitive to the DAC's current.
   * - Fewer pair fins (240 or 200) raised the reach but also the DAC step at ss, to 1.09 and 1.21 mV.
     - The tail node rises at code 0, so the ss tail loses current there.
     - Taken back, in favour of the source resistors.
   * - A flatter tail (240 fins over 2400) balanced the ends at ff but cut the ss eye from 178.8 to
       173.9 mV.
     - The wide lower device's capacitance on the tail node.
     - Taken back, in favour of moving the terminating leg.
   * - Larger loads alone lowered the subtractor testbench's gain at ss once its outputs sat above about
       0.29 V.
     - The steering devices and the pair lose drain headroom. The DAC's output conductance is already
       0.44 mS at 0.27 V at ss, against about 3 mS of load.
     - Loads held at 312 ohm.

1.3 CTLE, limiter and bias
--------------------------

The following failures were met on ``bench/blocks/ctle_tb.sp``, ``limamp_tb.sp`` and ``bias_tb.sp``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The first CTLE reached only 1.55 at 5 GHz.
     - 160 input fins gave gm/Id of about 10.
     - 400 input fins (gm/Id 15).
   * - The bias mirrors were 6 % low at ss.
     - Single-device mirrors ran at unequal drain voltages and the idle pass gates dropped 40 mV.
     - Stacked internal mirrors and 48-fin pass gates (3.6 % at ss).
   * - The CTLE's peaking moved once the bench drove it from 280 ohm.
     - The source resistance of the subtractor's loads adds a pole against the input capacitance.
     - Degeneration capacitor retuned from 320 to 280 fF.
   * - The behavioural bias view's matrix was singular.
     - An internal node named ``idle`` was the pin IDLE.
     - Node renamed.
   * - With the passives at 0.8 the 80 mVpp eye fell to 51 mV at ss and 82 mV at ff, 105 C, 0.665 V (review
       finding L3).
     - Every stage's gain is gm R with gm from the fixed IBIAS and R spread by 20 %.
     - Not fixed. A constant-gm core on a resistor scaled by rfac sets both line currents, so every tail
       follows 1/rfac, with the CTLE and limiter pairs near weak inversion and the limiter's loads at 430 ohm
       to VSS. This held the model bench's eye at 167 to 613 mV over the crossings, but the first attempt lost
       the model bench's pulse response and the second the trims' reach at ff (rows below). Both were taken
       back to the IBIAS mirror, and one recorded attempt is left.
   * - In the first attempt at L3 the model bench's pulse response collapsed to under 1 mV, because VBN fell
       from 352 to 140 mV within 3 ns, while the transistor lane at ss gave an eye of 383 mV.
     - The model bench starts each transient from the chain's operating point, but the transistors' internal
       nodes start at 0 V, and the first step threw the core's reference from 0.44 to 0.95 V, which turned the
       core off. Its stacked diodes recharged their middle nodes only through the lower device, and the
       0.6 uA start-up current had 1632 PMOS fins to pull on, so the core came back only after 10 to 30 ns
       against the 2 ns that the bench lets the chain settle. It had no second DC state: from 0 V and on a
       supply ramp it started within 3.0 to 6.2 ns at tt and at ss, -40 C.
     - Second attempt: single devices in the core, the VBN feed on a diode of its own, and a 4-fin rvt
       start-up device between the reference and the core's NMOS gate that conducts only while the core is
       off. After the same disturbance VBN and VBP were back within 2 mV after 0.9 to 1.5 ns at tt, ss and ff.
   * - The second attempt at L3 met the crossings and the lane at ss (no word error, eye 359 mV), but the
       model bench at ff gave an infinite penalty at a yield of 97.1 %, and the bias drew 0.26 mW.
     - The slicers' trim step fell to 1.44 mV at ff against 3.09 mV at tt, so the trims reached only 22 mV.
       The limiter's output common mode is half its tail current times its load, which the constant-gm bias
       makes proportional to absolute temperature, so it fell from 0.24 V at tt to 0.205 V at ff, -40 C, and
       the PMOS StrongARM's trim step shrinks with its input common mode (slicer testbench at ff, -40 C:
       3.55 mV at 0.25 V, 1.87 mV at 0.205 V).
     - Taken back. The limiter's output common mode must be held apart from its tail current, or the trim
       units must follow the slicer pair's current at its own input common mode.

1.4 Slicer and clock buffer
---------------------------

The following failures were met on ``bench/blocks/slicer_tb.sp`` and ``clkbuf_tb.sp``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The slicer decided wrongly at +-5 mV, with hysteresis.
     - The SR latch's gate load depends on the stored state, so it loaded the two decision nodes
       unequally.
     - An inverter between each decision node and the latch.
   * - The slicer had -7 mV of offset at trim code 16.
     - The trim select gates were driven unequally and kicked the integrating nodes unequally.
     - A device held on by the bias between each trim switch and its node, and equal inverters on
       both select polarities.
   * - The trim step was first 13 mV and then 0.5 mV.
     - The unit currents did not scale with the input pair.
     - Units gated from VBN on slvt devices, and a constant 32 units split between the two sides.
   * - The behavioural lane stopped with "timestep too small" at a clock edge in the clock
       buffer's view.
     - Not traced. It appeared with the first version of the view.
     - The later version, fitted to the measured delays, ran the whole behavioural lane with no
       word error in 2 minutes.
   * - CKE trailed CKO by 1.1 ps.
     - The CKD gate loaded only the CKP phase.
     - A spare copy of that gate on the CKN phase.
   * - The offset bench's worst samples all loaded trim code 15. The slicer's trip point moved about
       11 mV at its input from code 15 to 16 at tt with no mismatch, against about 1.2 mV between most
       other codes, and 8.3 mV from 7 to 8 (``python -m hohen_burst.slicertrim``, one slicer with its clock
       buffer and wire loads, outside CI).
     - Every trim group's stack node carries one 0.15 fF wire load, whatever the group's size, and must
       follow the tail through its switch at each evaluation, so each group loses a fixed part of its
       current and the 1-unit group runs at about half strength. Without the stack nodes' wire loads the
       step from 15 to 16 was 3.0 mV, and without the select lines' it stayed at 11 mV. The slicer
       testbench carries no wire loads, so it showed a uniform step of 3.45 mV.
     - After the three attempts below, a new trim with no clocked node: a 7-fin auxiliary pair beside the
       input pair, whose gates two static 5-bit R-2R ladders set through resistive networks that also take
       the input common mode, so a wire load only adds to a static filter. At tt with wire loads
       (``python -m hohen_burst.slicertrim``, commit 5b3cb8d, 40k gate networks on 4 fF) every step lay between 3.1 and
       4.4 mV against a mean of 4.2 mV, monotonic, with single and doubled loads. The model bench on commit
       82019b1 gave a largest trim step at the pad of 0.86, 1.27 and 0.74 mV at tt, ss and ff (2.56, 5.16
       and 1.63 mV before), and the penalty at 10 Gb/s went from 1.38, 2.99 dB and no finite figure to
       0.58, 0.77 and 0.65 dB.
   * - With 40k gate networks on 4 fF the trim gates took about 1.2 ns to settle after a code change, so
       the model bench left six periods after each change and the offset bench would have needed as many.
     - The networks' time constant was about 0.19 ns.
     - 20k on 2 fF (about 55 ps), with two periods after each change in both benches. The model bench's
       run fell from about 285 to 215 CPU s a corner, with no error at +-2.5 mV in the slicer testbench.
   * - First attempt: an NMOS grounding each off group's stack node.
     - Codes 0 to 1, 7 to 8, 15 to 16 and 30 to 31 stepped 1.5, 7.25, 9.5 and 1.75 mV at tt. The floating
       off nodes were a small part of the problem, and the clamps' drains added a fixed load to every group.
     - Taken back.
   * - Second attempt: no series switch, each group's gate switched between the bias (slvt NMOS) and VDD
       (PMOS).
     - The trim became non-monotonic at tt (-5.75, +4.25 and +11.25 mV from 0 to 1, 7 to 8 and 15 to 16).
       Each gate node took the tail's and drain's kick itself, the wire load diluted it only in the small
       groups, and the pass devices were too weak to hand it to the shared filter in time.
     - Taken back.
   * - Third attempt: switches of four fins a unit (64, 32, 16, 8 and 4) and select drivers scaled with them
       (16, 8, 4, 2 and 1 fins).
     - At tt the curve was monotonic with a mean step of 2.5 mV and 5.3 to 5.6 mV from 15 to 16, but at ss
       that step was 9.7 mV (3.9 times the mean), and the range was about +-39 mV at tt and ss and +-33 mV
       at ff. The clock to Q grew by 4 ps and the power by 8 uW. The offset bench with it (4 ps step,
       outside CI) still left 6.98 mV at tt (7.00 mV on the present slicer at the same step) and 11.7 mV at
       ss on samples that loaded trim 15.
     - Taken back, because the offset bench's residual did not improve. A trim of identical units, each
       with its own switch and stack node so that the wire load scales with the weight, is the next
       candidate (about 100 more devices a slicer), untried.
   * - With the new trim's first sizing (6-fin auxiliary pair, ladder share 0.096 of the gate) the model
       bench at tt found the shorter trim's reach at 2.66 sigma of half the slicers' difference, 0.992 of
       chips within reach and no finite penalty.
     - The auxiliary pair's own mismatch raised the slicer's sigma from 15.3 to 21.1 mV, and in the lane's
       setting (limiter source, clock buffer, wire loads) the trim reached -38.9 to +41.7 mV against about
       +-50 mV in the slicer testbench.
     - 7 fins and a ladder share of 0.13: reach 4.04, 3.76 and 4.40 sigma at tt, ss and ff, slicer sigma
       22.8, 24.1 and 20.6 mV (model bench, outside CI).

1.5 Demultiplexer and divider
-----------------------------

The following failures were met on ``bench/blocks/demux8_tb.sp`` and ``clkdiv_tb.sp``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - LDCK at CK + 38 ps left 35 ps after the even demux's sampling point.
     - Too little delay in the LDCK path.
     - Two stacked delay stages (CK + 56 ps).
   * - The behavioural views' digital nets merged with the pins CK, D and LDCK.
     - ngspice names are not case-sensitive.
     - Internal digital nets renamed.
   * - The demux's load pulse peaked at 0.24 V and no word was loaded.
     - Three small inverters gave only 10 ps of delay.
     - 2.5 fF on the delay node, for a 40 ps pulse.
   * - The operating point of the dynamic demux and divider did not converge at ss and ff.
     - Dynamic nodes float at DC.
     - The benches start from zero (``uic``), as the lane does.
   * - At ss with every wire load doubled all six words were wrong (review finding L2).
     - The output register opened for a 40 ps pulse set by 2.5 fF, and the C2MOS flops had no keepers, so the
       timing moved with the wire loads and the nodes floated while the clock was gated.
     - A static demultiplexer: LDCK is shifted through four static flops into an 8-phase sequence locked to
       the word, eight transmission-gate capture latches each open for a whole CK period, and the output
       latches open in phase 0. Every latch input settles a CK period before it is read.
   * - LDCK came 115 ps after CKD at ss with doubled wire loads, 1 ps inside the even demultiplexer's set-up.
     - The stacked delay chain was centred for the old retiming on CKO rising.
     - LDCK is j2 through two plain inverters: 49 ps of set-up and 51 ps of hold at ss, 23.5 ps of hold at ff.
   * - A request had to arrive within 150 ps of WCLK at tt and 120 ps at ss (review finding L6).
     - PDRSTREQ was sampled every CK period and the hold latch only in phase 0.
     - Both requests go into static flops clocked at the end of phase 6 and act from the next word. Requests
       arriving 2 to 1002 ps after WCLK gave the same windows, and the lane with 150 ps of extra request delay
       at ss had no word error.
   * - PDHOLD now rises at bit 1.21 of the first data word instead of 1.77, which moved the ss threshold from
       3.19 % to 3.78 % on the earlier front end.
     - The hold is decoded from the registered request at the start of the word.
     - Accepted. The threshold row at ss is not met either way and stays listed.
   * - After the clocks are gated for idle, the first word repeats the word in flight and the next even word is
       garbled.
     - The capture phases restart from where the clock stopped.
     - Words are correct from the third WCLK edge after IDLE falls; the idle bench must discard two words.

1.6 Lane
--------

The following failures were met on the lane bench (``python -m hohen_burst.lane``).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The lane's transient stopped at its first point after 6 minutes of gmin stepping
       ("timestep too small" at the initial time point).
     - The slicers' latches, the flops of the demultiplexers and divider and the detectors' hold
       loops leave ngspice's operating point without a unique solution.
     - The lane powers up from zero (``uic``) and spends a word and the POR time settling before
       the dark calibration word.
   * - The pad swing came out at half the burst's amplitude.
     - The TIA source was given half the pad swing, although its EMF must swing twice the pad.
     - The bench passes the pad swing, and a test holds the EMF to twice it.
   * - The lane took 80 ms a time point, 33 minutes a run.
     - Two thirds of its 1392 devices were static master-slave flops in the two demultiplexers and
       the divider.
     - Dynamic C2MOS flops in the 5 GHz shift registers and the divider, and static latches opened
       by a 40 ps pulse in the output register (740 devices), and a 2 ps largest time step.
   * - The 400 mVpp burst lost isolated ones after runs of zeros.
     - The slicers sampled at the trailing edge of the eye, 50 ps late.
     - The data grid moved 50 ps later against the bench clock, which centred the 80 mVpp eye.
   * - The last data word fell outside the simulated time.
     - The demultiplexers deliver a word up to 12.5 CK periods after its first bit.
     - Two trailing words after the second burst.
   * - At ss with every wire load doubled, all six words of both bursts are wrong while the eye at
       the slicer input is 162 mV.
     - Not traced to a node yet, but it lies in the dynamic demultiplexer: the same lane with the
       earlier static demultiplexer (24-device flops with keepers) gave no word error there, and
       stronger clock inverters in the dynamic one did not help.
     - The demultiplexer was replaced by a static one (section 1.5).
   * - The lane's SLIP replay predicted one word too late.
     - The lane model lengthened the word after the SLIP request, while the divider lengthens the word in which
       it is registered.
     - The model was corrected, and the lane bench checks every word clock edge against the record's within
       30 ps.
   * - A lane run with POR released 8 bits late, the logic's slips and its dark reference took 19 CPU minutes
       at tt.
     - Four dark words between the bursts for the SLIP requests, and a 2 ps largest time step.
     - One trailing word instead of two. A 4 ps largest step moved the tt run's eye by 0.5 mV, its threshold
       by 0.03 % and its energy not at all, and took 29 % less CPU time, but at ff a 4 ps and a 3 ps step both
       stopped with "timestep too small", so the lane kept 2 ps and cost 16 to 21 CPU minutes a run.
   * - The clean-clone check took 65 minutes on 8 cores and about 250 CPU minutes, over both budgets.
     - Ten lane runs at a 2 ps step (three corners, doubled wire loads, the 50 mVpp stretch and the planted
       slicer-clock fault), each about 21.5 CPU minutes, and four crossings that measured every block.
     - The slicer-clock fault is caught by a 6 ns lane deck of alternating bits (``tests/test_phases.py``, about
       3.5 CPU minutes), the crossings measure only the dark point, gain and pulse response (72 CPU seconds at
       ff with the passives at 1.2), and tt and ss run at a 4 ps step (14.6 CPU minutes for a tt lane run
       outside CI). ff keeps 2 ps, and a 4 ps run that stops is run again at 2 ps. The next clean-clone check
       still used 207.8 CPU minutes in 53 minutes, so the model bench's transients now settle 1 ns
       instead of 2 (pulse peak within 0.4 % and eye within 0.5 % at tt and ss), the word clock timing run
       stops after its second edge, and the phases deck reads one word. The check after that took
       39 minutes and 168.1 CPU minutes.
   * - At ff the 4 ps and 3 ps runs stopped with "timestep too small" about 17 ps after a word clock edge,
       naming VTT, the clock input or the POR driver.
     - Not traced. Damping the VTT inductor, removing it, tighter or looser tolerances, Gear integration,
       trapezoidal damping (xmu 0.4, which only moved the stop to the word clock timing run) and ideal bench
       drivers in place of the request flops each still stopped within the first 6 ns. The word clock timing
       run stops the same way at 2 ps at ff and keeps 1 ps.
     - ff runs at 2 ps.
   * - With the static code and mode bits driven through 1 kohm from ideal sources instead of bench buffers (a
       cost cut tried for the lane), the front end's dark operating point failed at ff.
     - Not traced. The buffers' output stage gives those nets another starting point for Newton.
     - Taken back. The static bits keep their bench buffers.
   * - With every wire load doubled the lane's threshold error for the 80 mVpp burst was -7.3, -5.8 and -6.8 %
       at tt, ss and ff in the clean-clone check, against -0.8, -0.4 and -1.4 % with single loads, while the
       words and eyes stayed clean. The earlier front end moved alike at ss (3.9 to -0.8 %, outside CI).
     - Not traced. No row binds it.
     - Not fixed yet. Listed for the wire-load study.
   * - Besides its transient a lane run spent about 80 CPU s on side runs at tt and ss, 37 to 40 s in the word
       clock timing run and 40 to 42 s in the three pad nulls.
     - The timing run took 1 ps steps up to 2.5 words after POR and kept every node. Each null was its own
       ngspice run, which swept the pad at 0.05 mV from 60 mV below the held values to 60 mV above them, 2,600
       to 7,100 DC points.
     - The timing run starts at a 2 ps step (1.5 ps at ff, where 2 ps stops at the first clock edge), stops
       2.25 words after POR and saves only WCLK. The nulls of a run share one ngspice session that starts from
       a nodeset of the dark point. Each sweeps the span at 1 mV, then at 0.05 mV only between the two coarse
       points around the crossing, on the points of the former sweep. Both versions were run on the saved
       results of lane runs of commit 8aa3e61 at tt and ss, side by side beside other jobs. The side runs took
       23.1 and 23.4 CPU s against 79.8 and 80.5 s. The predicted word clock edges moved by +0.33 ps at tt
       and +0.26 ps at ss (+0.17 ps at ff and +0.33 ps at 5 Gb/s and tt in the timing run alone), grid_start
       did not move, and no null moved by more than 2e-7 mV. A whole lane run at tt (commit 648e627) matched
       the old code's figures, except that the first burst's threshold error moved from 2.69779 to 2.69765 %
       because the request edges moved with the first edge. It used 694.5 CPU s against 657.2 s, and the idle
       bench at tt 626.0 s against 699.1 s with idle_pct 1.16554 against 1.1656 %. The transient's own CPU
       time on this loaded host varies by more than the saving.

1.7 Logic
---------

The following failures were met on the logic bench (``python -m hohen_burst.logic``), with hb_ctrl
under cocotb on Icarus around the lane model.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The case that needs DAC code 135 ended 1.0 step off.
     - The final trim step chose code c + 1 when more than half of the decisions were high, which
       is the wrong way round for a code that moves the slicer input up.
     - c + 1 is chosen when fewer than half of the decisions are high.
   * - A plain SAR left up to 1.4 DAC steps of residual under the model's dark noise (about
       4 DAC steps rms at the slicer, referred to the pad).
     - One trim step is 1.2 DAC steps at the pad, and a majority of 8 decisions cannot place a
       code within one step under that noise.
     - Each trim ends with a finish step that compares codes c and c + 1 over 2^final_shift
       decisions (register 3, 1024 by default) and keeps the code nearer the trip point.
   * - With the slicers' offsets near plus and minus 50 mV the odd trim saturated and the residual
       was 1.39 steps.
     - At 8 decisions a step the mean of the two DAC codes carries about 2 steps of noise, which
       used up the trim's last step.
     - The cases at the ends of the trim and DAC ranges program 64 decisions a step. The default of
       8 stays, and this limit of it is recorded here.
   * - Register writes in the first word after POR were lost.
     - The bench raised WCLK while it was still parked high, so the first rising edge never came.
     - WCLK falls before its first rising edge, as the divider does after POR.
   * - With POR released 8 bits off the word grid and the bursts back to back, the slips went out
       after the second burst, and both bursts acquired over only half the preamble.
     - A SLIP loses 2 bits, so it may go out only where no data is, and there was no such word
       between the bursts.
     - The lane's timeline leaves four dark words between the bursts, one for each SLIP request.
   * - One of four data words was lost in the two cases that slip with the bursts back to back.
     - The lane model lengthened the word after the SLIP request, while the divider swallows its
       clock at the end of the word in which the request is registered, so the 2 lost bits lie one
       word earlier than the logic allowed for.
     - The lane model lengthens the word in which SLIP is registered, and hb_ctrl sends a SLIP only
       when both that word and the one before carry no data.

1.8 Model
---------

The following failures were met on the model's own tests (``tests/test_model.py``).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The Monte Carlo of 20,000 chips took 11 s.
     - The Gauss-Hermite rule was rebuilt on every BER call, and each chip's sensitivity was
       solved on its own.
     - The rule is cached, and the sensitivity is solved at 201 levels of beta and interpolated,
       within 2e-5 of the direct solution (a test checks 400 chips).
   * - A parameter file without mismatch samples gave a yield that was not a number.
     - sigma_mv was NaN and nothing stopped it.
     - The summary refuses any parameter that is not finite and positive.

1.9 Model bench
---------------

The following failures were met on the model bench (``python -m hohen_burst.blocks``).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Operating points with the slicers in the deck did not converge.
     - The slicers' output latches leave the operating point without a unique solution.
     - Transients start from rest with the chain's dark operating point as initial condition, and settle
       before they measure (1 ns since the hold nodes are clamped through the first 0.5 ns).
   * - A 5 ps largest step stopped with "timestep too small" at IBIAS.
     - Not traced.
     - The bench's transients use a 2 ps largest step.
   * - Adding one wire capacitor flipped the front end's DC point with the detectors in reset between
       converging and failing.
     - The detectors' loops in reset have their hold nodes set by a loop of high gain.
     - A nodeset on the hold nodes and on the spare hold capacitor nodes. Mismatch samples settle in a 25 ns
       transient from the nominal point and must move less than 0.2 mV over its last 2 ns; this matched the DC
       point within 5 uV on two seeds.
   * - Near its trip point a slicer's decisions depended on the ones before (0, 0, 0, 0, 1, 0, 1, 0).
     - Kick-back on the trim filter carries over from one evaluation to the next.
     - The search bracket keeps the whole span where the decisions disagree.
   * - At ff, 105 C and 0.665 V trim code 0 tripped beyond 300 mV.
     - The trim's end units leave the pair far from balance there.
     - The trim step is taken between codes 8 and 24.
   * - With the first attempt at the front end (section 1.1), the chain did not null the DAC's code 0
       anywhere between 0.15 and 0.55 V at the pad at ff.
     - The subtractor's signal input compresses above about 0.45 V at the pad when cold, where the larger
       signal follower put its output 60 to 70 mV higher.
     - The step and full scale come from the codes among 0, 64, 128, 192 and 255 that null, so the printed
       full scale is what the chain can follow at that corner.
   * - Every lane, idle and model run measures the blocks first, and the part that a lane's training repeats
       took 127.5 CPU s at tt, 56 s of it in the trim session, 28 s in the two pulse runs and 17 s in the
       attack deck.
     - Each trim code was bisected from a 24 or 40 mV bracket. The static code bits of every deck went
       through bench drivers, which cost a third of a pulse run. The attack deck waited 1 ns on a DC point
       that does not move, and the noise runs found their operating points by gmin stepping.
     - A code whose step over as many codes is already known starts from 8 steps of its former grid around
       the trip point that this step predicts, so the search ends on the same final bracket. The zero code
       starts from 4 mV and the slicer samples from 64 mV either side, on their former grids, and the trim
       session takes 52 periods instead of 73. Static bits come from ideal sources (the dark points converge
       at tt, ss, ff and the four crossings), the attack deck releases its reset 0.1 ns in, and the noise
       runs start from the dark point's node voltages. Timed step by step in
       ``python -m hohen_burst.blocks --corner tt``, the training's part took 60.6 CPU s and the whole run
       100.6 s (commit 0693362), against 127.5 and 181.4 s for a725a4e. Offsets, gain, DAC transfer and
       attack time matched at tt, ss and ff, and the trim transfer at tt and ss, while at ff two trim codes
       moved by one grid step (0.31 mV) and trim_step_mv by 0.002 mV. The pulse moved by 0.18 mV at most,
       eye_mv by 0.05 % and eye_5g_mv by 0.08 % at most over the corners and the four crossings.
       slicer_sigma_mv moved from 21.12 to 21.25 mV at tt, because the former search had halved one sample
       once more than its 4 mV width asked for (a span equal to the width only to rounding).

1.10 Detector bench
-------------------

The following failures were met on the detector bench (``python -m hohen_burst.detector``).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The droop decks stopped with "timestep too small" at tt at both speeds with a 4 ps largest step.
     - A long run of identical bits before an edge. Not traced further.
     - A 2 ps largest step in the droop decks.
   * - The attack deck at 5 Gb/s stopped at its final point at ss with a 2 ps largest step.
     - Not traced.
     - A 1 ps largest step in the attack decks.
   * - At half speed at ss the bottom's reset level still moved 0.188 mV between the last two dark reset
       windows, against the bench's limit of 0.1 mV.
     - With the second hold capacitor the bottom climbs from its start at zero more slowly.
     - One more dark reset word at 5 Gb/s than at 10 Gb/s.
   * - The lane at ss with every wire load doubled stopped in its training, because the attack deck's
       dark reset still moved 0.115 mV from one window to the next against the bench's 0.1 mV.
     - Three dark reset words at 10 Gb/s were too few with the larger wire loads.
     - Four words at 10 Gb/s and five at 5 Gb/s. The residue at ss with doubled wire loads fell to
       0.023 mV.
   * - The clean-clone check of commit 10ba7b0 used 233.7 CPU minutes against 200, with the model bench's
       attack taken from the detector bench's settled deck.
     - That deck cost about 60 CPU s in each of the 12 model and lane trainings of a check, against 15 s
       for the model bench's own short deck, and a low-priority run of the wire-load study beside the check
       slowed every bench run.
     - The model bench takes the attack from its own short deck again. With the present detectors it gives
       0.130 ns at ss and 0.043 ns at ff, as the detector bench does, and 0.043 ns at tt against the
       bench's 0.078 ns. The attack rows are judged on the detector bench alone.
   * - The clean-clone check of commit 1572753 used 289.4 CPU minutes against 200, 28.6 of them in the
       detector bench (8.6, 11.4 and 8.6 at tt, ss and ff).
     - Every deck powered up from zero and settled through four dark reset words at 10 Gb/s and five at
       5 Gb/s ahead of the guard. Each deck ran at its largest step from start to end (accepted points
       within 4 % of its length over the step), so its cost followed its simulated time. The settling
       held 54 % of the accepted points at tt and 41 % at ss, where the long burst held 24 %. Ten static
       code and mode bits had a bench driver each, a fifth of the deck's transistors.
     - Each deck starts from the DC point with the detectors in reset and runs three dark reset words at
       10 Gb/s and two at 5 Gb/s (next row). The 10 Gb/s attack deck runs at 2 ps, and the static bits
       come straight from their sources. Run side by side with the former bench under ``signoff sim
       signoff/hohen-burst.toml detector --corner C -j 1`` on commit 7179da2, the bench took 197 against
       375 CPU s at tt and 294 against 479 CPU s at ss. At ff it took 222 CPU s, against 405 for the
       former bench beside an earlier form of this one. The droop at ss rose from 0.207 to 0.208 %, the
       long burst's from 1.144 to 1.146 % and the 10 Gb/s attack time constant at ff by 0.19 %. Every
       other figure moved by less than 0.05 %, or 0.0002 points of droop.
   * - From the DC point with two dark reset words at 10 Gb/s, the droop at ss came out 0.007 points
       above a run from zero through eleven words, while the detectors' reset residue was 0.013 mV.
     - The DC point leaves the early window's delay node at VDD, 70 mV above its level at the end of a
       settled window, and each 10 Gb/s word keeps about a seventh of the distance (10, 1.5 and 0.2 mV
       after one, two and three words at ss). With two words the top detector's held level at the start
       of the hold was 0.03 mV low. The residue check reads the detectors alone.
     - Three words at 10 Gb/s, 0.001 points from the run through eleven words. At 5 Gb/s two words gave
       the former deck's droop within 0.0001 points.
   * - From the DC point a 4 ps largest step still stopped the droop decks with "timestep too small" at
       tt and ss at both speeds, at the source's first edge after 72 identical bits.
     - Not traced. ngspice cut the step to 5e-24 s there.
     - The droop decks keep 2 ps. A 1 ps step moved the droop at ss by +0.003 points at 10 Gb/s and
       -0.0004 at 5 Gb/s, and the hold time constant by 0.2 % and 0.1 %.
   * - With a 2 ps step the attack time constant at 5 Gb/s and ff rose from 0.0380 to 0.0561 ns (0.0380
       ns at 1 and 0.5 ps). A 4 ps step doubled it at tt.
     - The bottom detector passes its settled level 0.9 bits into its charging time and overshoots it by
       3.5 mV (0.12 of its reach), so its residual stays below delta for about 1.5 ps there. A 2 ps step
       can step over that dip, and the crossing then moves to the next pair of charging bits.
     - The 5 Gb/s attack deck keeps 1 ps, which is within 0.07 % of 0.5 ps at tt, ss and ff. At 10 Gb/s
       2 ps gave the 1 ps figures at tt and ss and 0.19 % more at ff (0.24 % against 0.5 ps).

1.11 Offset bench
-----------------

The following failures were met on the offset bench (``python -m hohen_burst.offset``).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - A table of the chain's level at every DAC code from one DC sweep with swept code bits fell back to
       gmin stepping at every point, took 133 s, and then stopped with "timestep too small". Gray-ordered
       ramps failed alike.
     - A code step drives the bits through the bench's inverter chains.
     - DC points only at the codes that a search asks for, with ``.options noopiter``, about 0.2 s each.
   * - With two clock periods of settling after the start, sample 0 went to DAC code 128 instead of 115, and
       the identical slicers of the planted case ended at 127 and 143.
     - The start from rest (uic) had not settled.
     - Five periods; the planted case then ends at 143 and 143.
   * - With the demultiplexers in the calibration deck 2 ns cost 29.8 CPU s, against 8.5 s without them.
     - Their flops add most of the deck's transistors.
     - Left out, as in the model bench's trip search; the slicers' latches hold their outputs.
   * - residual_offset missed at every corner on the first run: 5.58, 8.32 and 5.13 mV at tt, ss and ff
       against 4 mV, with every worst sample on trim code 15.
     - The slicer's trip point moves 10.7 mV at its input from trim code 15 to 16 with no mismatch (9.5 and
       19.4 mV on sample 3's two slicers) against about 1.2 mV between other codes, so a slicer whose trim
       falls in that gap keeps up to the whole gap (trip points from the model bench's search at tt,
       outside CI).
     - In the slicer (section 1.4).
   * - The bench cost 31 to 53 CPU s a sample against the 10 s planned.
     - The calibration transient, about 5.5 simulated ns at 5 CPU s a ns with 244 transistors (the slicers
       138 of them), holds about 40 decisions, each the slicers' own. Three cuts (a 4 ps step, bench
       drivers in place of the clock buffer, three periods of settling in place of five) each flipped a
       decision that sat within a few microvolts of its trip point, and were taken back.
     - Not cut. The bench is left out of CI, whose 200 CPU minutes it would overrun beside the lane,
       model and detector benches, and runs as ``make offset`` (see the next rows).
   * - A 4 ps largest step in the calibration transient stopped at ff with "timestep too small" at IBIAS
       during the nominal calibration, and at tt it moved samples' residuals by up to 1.7 mV against 2 ps.
     - The step moves decisions that sit near a trip point, and near the trim's gap from code 15 to 16 one
       decision moves the residual by the whole gap.
     - The bench keeps a 2 ps step.
   * - Every run stopped at the first calibration transient with "'str' object has no attribute
       'CLOCK_START'".
     - When the deck helpers moved into ``deck.py``, the calibration's deck text was given the name
       ``deck`` inside the method, which hid the module there.
     - The text has a name of its own.
   * - The DC point of the slicer deck (both slicers without the clock buffer and limiter copies) failed
       gmin and source stepping and ended in ngspice's transient fallback, about 6 CPU s at tt. At ff, and
       with the clock buffer, bias cell and limiter copies back in at tt, the fallback stopped with "timestep
       too small".
     - Not traced. The output latches and the trim's stack nodes, which only leakage holds, are the likely
       cause.
     - A 1 Gohm shunt on every node of these decks in place of 1 Tohm. The DC point then converges in
       dynamic gmin stepping in about 0.5 CPU s at tt, and ``--check-deck`` at tt moved no trip point with
       it.
   * - At sample 0's loaded codes (DAC 169, trims 12 and 22) at tt, the slicer deck put the odd slicer's trip
       0.59 mV higher at the pad than the deck with the clock buffer and limiter copies.
     - The present slicer's decisions there depend on the ones before. On the slicer deck alone, that trip at
       the limiter moved by 2 mV as the start of its search moved by 6 mV.
     - ``--check-deck`` holds both trims at code 16, where the two decks agree within 0.05 mV at the pad at
       tt and 0.07 mV at ff on the nominal and samples 0 and 1.
   * - At a725a4e the bench (``--corner tt --seed 1``, 20 samples) cost 24.6 CPU s a sample on average and
       27.9 s at most on a host that other jobs loaded to about 7 of its 8 cores, and about 34 s in the
       clean-clone check of 1572753, against the 10 s planned. Half of it went to the calibration transient
       (about 37 periods a sample), a fifth to the preamble run, and the rest to about ten DC points of the
       static chain and two pad sweeps of 151 and 241 points.
     - Every one of hb_ctrl's decisions was asked of the slicers in turn with its discarded periods, though most
       of them follow from a few others, and the sweeps ran far past their crossings.
     - hb_ctrl's steps run on the decisions known so far and on estimates from the difference of each slicer's
       decision nodes after the clock edge, and only the decisions that settle the others are asked. The pad
       sweeps keep the points about their crossings, the static chain takes the TIA and channel as their DC
       resistance (about a quarter off each DC point) and the preamble run a 4 ps step. At 4b4e373 the same
       run kept the codes of the nominal, all 20 samples and the planted case, and moved the residuals by at
       most 0.07 mV (the next rows give ss and ff). With ``--samples 3`` at tt a sample cost 14.1 CPU s on
       average and 14.4 s at most at a load of about 4.5 on 8 cores, where a725a4e run at the same time took
       29.9 s at most. That is still over the 10 s planned: the transient holds about 17 periods, the
       preamble run costs 3.1 s and the DC points 2.2 s.
   * - While the bench was made cheaper, moving its first decision one period earlier (to 0.45 ns) sent sample
       1's odd slicer at tt to DAC code 141 instead of 142.
     - Started from its DC point, each slicer's trim common-mode node takes charge from the first clock edges
       and sheds it with about 0.67 ns at tt (0.96 ns at ss, 0.44 ns at ff). On sample 1's deck at tt the node
       sat about 4 mV off its clocked level at 0.3 ns and held the odd slicer's trip point about 2 mV low at
       0.35 ns and 0.2 mV low at 2 ns. a725a4e took its DAC decisions from 0.65 ns to about 2 ns.
     - The node is precharged through an initial condition to its clocked level, fitted once a corner from a
       plain and a trial start of the nominal slicer deck, and decisions count only after two of its time
       constants. At ss sample 1's odd slicer, held at its trip point, then decided high and low in turn from
       0.55 ns to 8 ns with no drift.
   * - At ff sample 2's odd DAC code and the planted case's even one ended one code away from a725a4e's (162
       against 163, 153 against 152), and at ss sample 1's odd trim (18 against 19).
     - A slicer's decision near its trip point follows its own earlier decisions. At ff sample 2's odd slicer
       read -25.7 mV at trim code 16 low after ten low decisions and high after ten high ones, and its trip
       point lay between -25.7 and -24 mV after lows and between -27 and -25.7 mV after highs. At ss sample
       1's odd slicer decided high and low in turn at the DAC mean's level at trim code 19, and sample 0's
       decided both ways at every level tried from -4.30 to -4.15 mV at code 17. The two benches reach those
       levels after different decisions.
     - Not traced or mended in the slicer (signoff/pending, slicer_hysteresis). The codes differ only where a
       decision fell inside that band, by one code.
   * - A table of every code's level from one DC sweep, the code bits as behavioural sources of the swept
       variable and the drivers left out, failed gmin stepping at codes away from 128. Ramped in four steps a
       code it fell back to gmin stepping at nearly every point (33 CPU s for 40 codes). Node sets of every
       node from the nominal's DC point let code 128 converge in 7 iterations but no other code.
     - The DAC's own gate drivers switch between the points.
     - DC points at the codes that hb_ctrl's steps ask for, as before.
   * - A 4 ps largest step in the slicer transient moved sample 0's trip points at code 16 by 0.25 and 0.87 mV
       at the limiter against 2 ps, and a 6 ps step in the preamble run stopped with a timestep too small at
       ff for six of the nominal and samples 0 to 7.
     - The slicers decide on microvolts, and the preamble run's start at ff is stiff.
     - The slicer transient keeps 2 ps, the preamble run takes 4 ps.
   * - The clean-clone check of commit 1572753, the first with the offset bench, took 83.9 minutes and
       289.4 CPU minutes against CI's 60 and 200.
     - Every lane, idle and model run repeated block measurements that searched each trip point from a
       wide bracket, the lane's timing run and pad nulls ran at a fine step from zero, the detector bench
       settled every deck from zero, and the offset bench asked the slicers every decision of hb_ctrl's
       steps (up to 35 CPU s a sample).
     - The cheaper measurements in the rows of sections 1.6, 1.9, 1.10 and this section. The clean-clone
       check of commit 0a9401a took 50.8 minutes and 167.9 CPU minutes (bench runs 148.5: lanes 64.9,
       idle 26.4, flow 20.2, offset 16.3, detector 12.1, model 8.0, logic 0.6; faults 755 s of wall
       time). Its figures moved from the earlier check's as those rows give, and the threshold with
       doubled loads by the lane bench's dark-hold window (section 1.12).

1.12 Wire-load study
--------------------

The following failure was met on ``make wireload``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The first run of ``make wireload`` at ss stopped: the lane and the model bench at single wire loads
       each ended on an ngspice run that hit the runner's 600 s limit.
     - The study ran at low priority beside a clean-clone check that kept all eight cores busy, and the
       runner's limit is in seconds of wall time.
     - The study must run on a machine with cores to spare. Its run at tt on commit 5b3cb8d, beside two
       other jobs, ran to its end and printed its table.
   * - With doubled wire loads at ss the lane's dark level read 346.6 mV against 350.0 mV, which took 4.5
       points off the 80 mVpp threshold error (-6.73 % against -2.19 %, runs outside CI on the cells of
       commit 857c0af).
     - PDHOLD pulses to 0.68 V at 73 ps while the lane powers up from zero, and the dark reference opened
       its pad window at that first rise, so the pad's own rise was averaged in.
     - The window now opens at the dark hold whose values the reference holds (commit 9cf611c).
   * - With the dark level mended, one more wire load on the bottom detector's window node moved the
       error by -2.30 points at ss, and on its drive, mirror and tail by +1.82 points (the lane's deck
       without slicers, demultiplexers and limiter, outside CI). The sense nodes moved it by 0.13 points
       at most.
     - The window switch at OUT closed again about 0.4 ns after PDRST fell, onto a node that the window
       had left at the rail, and kicked each detector about 5 mV towards the middle in every hold and
       preamble by an amount set by that node's wire load.
     - Tried and taken back. With the switch at OUT following PDRST and the switch at the rail following
       the window, a 30 uA bottom tail and the top's cut at 2 uA (commit caff735), ``signoff sim ... lane``
       outside CI gave +1.76 % at ss with doubled loads and +1.75 % with single loads, with no word error.
       The same detectors moved the error to +2.61 % at tt and +3.10 % at ff, and the burst after idle to
       +2.64 % and +2.62 %. The offset bench then left 4.26 mV at tt (its planted case 2.07 mV against
       0.40 mV), because the threshold's own error enters the residual after the preamble, and its
       preamble run at ff stopped on sample 2 (timestep too small at vtt_wire). With doubled loads the
       attack at ss reached 0.1737 ns against the 0.174 ns of row attack_tau (``make wireload CORNER=ss``
       on commit e1dcd92). The detectors of commit a725a4e were restored (commit 1ef62aa).

1.13 Logic repairs
------------------

The following failures were met on the logic bench while hb_ctrl was repaired for the review of the trained
lane. Unless stated, a row's figures come from the new cases run on the RTL of commit d929d26, before the
repair, through ``python -m hohen_burst.logic``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - A calibration started from idle with a +46 mV pad offset ended at DAC 98 (even 128), both trims at
       0, 10.5 steps of residual, and a strobe during it was not counted (case recalibrate_from_idle).
     - The start was taken while IDLE was high, so the even MSB was decided on a word with 2 of its 8
       decisions awake.
     - A start is taken only while the sequencer is quiet, and the first trial code waits until IDLE has
       been low for two edges, so one whole word is thrown away after the wake. Strobes refused during a
       calibration are counted as time-outs.
   * - A start during the first burst's preamble moved the DAC to 192 (62.6 steps) and broke a data word
       (case cal_start_in_burst).
     - The calibration's reset request and the sequencer's hold request reached the lane in the same word.
     - Same fix as above.
   * - The decision count written during the DAC's MSB step left DAC 99 and 11.5 steps (case
       decisions_written_mid_sar). The final shift written during the trims' refinement cut the
       calibration to 191 words against the 300 that its start settings need, and left 1.91 steps in one
       run and 0.33 in another, as the model's noise fell (case shift_written_in_refinement).
     - Both settings were read live by the SAR, so the refinement went on over 8 decisions a code.
     - Both are latched when a calibration starts. The bench holds every calibration to the length that
       its start settings need, which catches the shift whatever the noise.
   * - A lead of 1 was accepted with idle enabled (case lead_1_idle).
     - The lead register had no floor.
     - The lead reads back and acts as at least 3 while idle is enabled, and at least 4 while an extra
       window is owed (see below).
   * - With the data 14 bits behind the word clock and idle enabled, one data word was delivered wrong
       (case burst_10g_data_late_14_idle).
     - IDLE rose with the first dark word, which still held the last 14 bits of data.
     - IDLE rises only after a whole dark word has followed the data.
   * - An empty burst slot delivered two words of dark-level noise, a burst with only 4 preamble bits
       delivered two wrong words, and neither counted a time-out (cases empty_slot and
       preamble_cut_short).
     - Nothing checked the preamble, and the reset and preamble limits were only compared with zero.
     - The preamble word is compared with the 1100 pattern at the word former's slip. On a miss the
       burst's words are not valid and a time-out is counted. Before the first lock the lock search
       stands for the check. The reset limit counts the burst's reset words (two with an extra window, so
       its default is now 2).
   * - With 2 bit errors allowed in the preamble check, preamble_cut_short still passed on the repaired
       RTL (seed 147).
     - Its 12 dark bits were decided with 2 errors against the pattern. Random dark bits pass 2 errors in
       12 with a chance of 79 in 4096.
     - One bit error is allowed, a chance of 13 in 4096.
   * - HALF written during the 80 mVpp burst broke 2 of its words. HALF written in idle was followed only
       by the next guard's own window, and HALF written between bursts with idle disabled by no window
       until the next guard (cases half_written_mid_burst, half_written_in_idle and half_written_awake).
     - HALF acted at once. Its spare capacitor, parked at VSS, halves each hold node's voltage. In idle
       the detectors are unpowered, so a window there does nothing, and one window after the wake may not
       restore the bottom detector in the circuit.
     - A control write waits for a quiet sequencer. An awake lane gets a reset window and a dark hold at
       once, and IDLE waits for them. In idle the window is owed to the next strobe and placed in the word
       before the guard's, two words after IDLE falls with the lead of 4 that the owed window holds. A lane
       woken without a strobe gets the owed window two words after IDLE falls (case
       half_in_idle_then_awake).
   * - The first version of the decisions case, written 8 words after the start, passed the unrepaired
       RTL with DAC codes 80 and 70 and 0.51 steps; the first HALF case, written during the 400 mVpp
       burst, passed it with no word error.
     - The trims absorbed the split DAC codes. The shared charge moved the threshold by about 175 mV,
       less than that burst's half swing.
     - The decisions are written during the MSB step, and HALF during the 80 mVpp burst.
   * - The first version of the POR case, released 14 bits off the grid, passed the unrepaired RTL.
     - A release 14 bits late puts the data only 2 bits behind the word clock.
     - A release 2 bits off the grid was added, which puts the data 14 bits behind. Both cases stay.
   * - Removing the calibration's PDRSTREQ, or tying HALF low, changed no figure of the bench.
     - The model's detectors started at the dark level, and the model ignored HALF.
     - The model's hold nodes start at VSS, HALF rising shares their charge with a spare capacitor at VSS,
       the detectors are unpowered while the slicers sleep, and the bench clock follows HALF. Without the
       calibration's PDRSTREQ the residual is 225 steps; with HALF tied low 10 words are wrong and 4 cases
       miss their time-out count. The spare capacitor has since been parked at VTT (section 1.16), and
       the model follows it.
   * - The routed hb_ctrl missed setup by 460 ps at the slow corner on paths from DE and DO into the
       calibration's codes (flow bench).
     - DE and DO settle 3.5 to 4.5 CK periods after WCLK, and the calibration counted, accumulated and
       compared the word's decisions and formed the next code in the same cycle (1249 ps at the slow corner
       against 797 ps).
     - Only the counts of ones are taken at the edge that reads DE and DO, and the search uses them an
       edge later, so the calibration throws away two counts after each trial code instead of one. The
       planted fault logic_no_discard was regenerated against it and gives 60.7 LSB.
   * - With the counts registered, the case slicers_opposite_low_high (±50 mV) ended at DAC 127 and the odd
       trim at 31, reported saturated, where the bench expected no saturation (logic_flag missed by one).
     - The case lies at the edge of the trims: the odd slicer needs trim 31.3 at the ideal DAC 128 and 31.6
       at 127, and with 3 mV of noise the searches end within a code of their ideal ones, so either answer
       is right. The bench's rule demanded one answer from the ideal codes alone.
     - The bench expects saturation only when every DAC code next to the rounded mean leaves a slicer more
       than a code beyond the trim's range, no saturation only when every one leaves both within it, and
       accepts either in between (printed as at the edge). The ±60 mV cases still expect saturation.
   * - The first burst after POR was held after 8 preamble bits at 10 Gb/s (review finding R17).
     - The word clock is aligned by SLIP only after the first burst, so its reset and hold windows fell
       8 bits early against its words.
     - Not fixed. hb_ctrl was made to request the hold of a burst before alignment a word later, so its
       detectors acquired over the whole preamble and the first data word. In a check of that change
       outside CI the 400 mVpp first burst's threshold error rose from 2.82, 1.92 and 1.66 % to 6.26, 7.12
       and 4.23 % at tt, ss and ff, because the detectors then took the peaks of the data word's runs of 7
       ones and 6 zeros, and the burst after idle stayed 4.06 % off at ss. The change was taken back.

1.14 Model and model bench after the review of the trained lane
---------------------------------------------------------------

The following failures were met on the model's tests and on the model bench at tt, in
``signoff sim signoff/hohen-burst.toml model --corner tt`` and in runs of the bench's steps outside CI
that logged each ngspice run's CPU time. All ran beside other jobs with a load average of 7 to 8 on 8
cores, so their CPU times are high by an unknown share.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The penalty rows passed on an ideal quantiser (review finding R7).
     - The residual after trim was taken as 1 LSB of the mean trim step from code 8 to 24, which hides the
       step from code 15 to 16 at the trim's zero.
     - The model bench measures both trims at codes 0, 7, 8, 15, 16, 23, 24 and 31 and the DAC at its major
       carries, and the residual takes the largest step. At tt the step from 15 to 16 is 10.56 mV at the
       slicer (2.66 mV at the pad), and the penalty is 1.41 dB at 10 Gb/s against 1 dB. Both penalty rows
       are listed as pending until the trim is repaired.
   * - The DAC's largest step at its major carries, 0.82 mV at the pad at tt, came out below its mean step of
       0.89 mV.
     - The ladder's largest steps lie elsewhere than at the carries 63/64, 127/128 and 191/192.
     - The residual takes each largest step as at least its mean step. The trim's step still sets it at every
       corner.
   * - At ff the penalty has no finite value, and sign-off reports both penalty rows as not measured.
     - The trim's measured reach is 30.6 mV above code 16 and 38.3 mV below it, 2.82 sigma of half the
       slicers' difference, so 0.48 % of chips saturate a trim and the yield never reaches 99.7 % (99.2 %).
     - Not fixed. The trim gets a new design, and both rows are listed as pending.
   * - The planted swap of beta's sign gave the same penalty to five digits (R8).
     - The sensitivity is even about beta = 1/2, and beta's mean was held at 1/2.
     - Beta's mean moves by the 2 % threshold error, the worse sign taken, and the model's tests check the
       sensitivity of a slicer whose offset cancels the threshold error. The swap fails that figure.
   * - The DAC's four sigma were judged on 127.5 mean steps, not on the reach measured by the codes that
       null (R9).
     - The measured full scale was printed and dropped.
     - The coverage takes the measured reach of the DAC and of the shorter trim, and the bench prints
       dac_reach_sigma (4.71 at tt).
   * - The 99.7 % point moved by 0.0034 dB from seed to seed (R10).
     - It came from 20,000 Monte Carlo chips.
     - The penalty and yield come from the closed form at the half-width of beta that both slicers keep
       with a probability of 99.7 %, 3.1745 sigma with the mean at 1/2. The chips remain for the yield
       plot, and the model prints their penalty beside the closed form's (1.38 against 1.41 dB at tt).
   * - The model bench used 370 CPU s at tt in the review's clean-clone check, 247 s of it in the trip
       searches (R11).
     - Each trip search ran a staircase of levels over two or three runs, each from rest, and each chain
       sample settled for 25 ns and swept 501 points.
     - The trip points come from one resumed transient in which every slicer bisects one level a period on
       its own decisions, and each chain sample takes a DC point started from the nominal one and a 4 mV
       sweep. Run side by side at tt, the bench took 194 CPU s against 434 s for the previous code (181 and
       241 s in two runs of signoff sim), 54 to 62 s of it in the trim session and 60 s in the slicer
       samples. The nominal part that every lane's training repeats took 138 CPU s at tt, against 196 s for
       the previous code in the same conditions. Both stay above the 150 and 60 CPU s aimed at, because each
       slicer is now searched at eight trim codes instead of one or two.
   * - One run that held both pad pulses, the negative one 800 ps after the positive one, moved the eye
       from 226 to 187 mV at tt.
     - The chain's output still drifts by about 10 mV a ns after the 1 ns of settling, which cancels only
       between two runs with the same timing.
     - Taken back. The pulses keep a run each.
   * - A 4 ps largest step in the trip session cut its CPU time from 80 to 47 s at tt, but the trim's
       transfer shrank by about 2 % and the trip point at code 16 moved by 0.19 mV against 2 ps. The slicer
       samples' session with it stopped at ff with "timestep too small" at IBIAS after 158 ps.
     - The step is too coarse for the latch's regeneration. The stop at IBIAS was not traced.
     - Both sessions keep a 2 ps step.
   * - With the carry codes in the fit, the mean DAC step fell from 0.888 to 0.864 mV at tt.
     - The ladder's steps are not uniform, so a least-squares slope depends on the codes fitted.
     - The mean step is fitted on codes 0, 64, 128, 192 and 255 as before, and the carries enter only
       the largest step.

1.15 Idle bench
---------------

The following failures were met on the idle bench (``python -m hohen_burst.idle``) and, for the limiter, on
``bench/blocks/limamp_tb.sp``. Figures are at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Idle power was planned at about 20 % of active against 10 % (review finding R12). In idle the limiter
       alone drew 825 uW on its testbench.
     - IDLE turns off every tail, but the limiter's split loads (955 ohm up and 233 ohm down on each side)
       still carry 1.18 mA from VDD to VSS.
     - Both pull-ups return to VDD through one 384-fin PMOS header gated by IDLE. The header carries only
       their common-mode current, so the gain (1.812 before, 1.815 after) and the limited swing (0.458 and
       0.459 Vppd) are unchanged. The output common mode falls 3.4 mV and the limiter's idle power is
       0.075 uW. The idle bench gives 0.88 % of active power.
   * - The burst after idle lost its last data word, so the run showed 2 word errors, and the active power over
       its data came out 15 % low (3.94 against 4.61 mW).
     - hb_ctrl raises IDLE on the first word whose kind is idle (review finding R2). With POR released 8 bits
       late and no SLIP yet, that word clock edge comes 8 bits before the last data bit reaches the pad. The
       slicer clocks stop before those bits are decided, and the demultiplexers deliver their previous word
       again.
     - Not fixed here. The fix is in hb_ctrl, which must raise IDLE only after a whole dark word has followed
       the data. With a record from an hb_ctrl that does so, the same deck gave no word error at tt and ss. The
       bench stops its active window at the edge where IDLE rises again and keeps the word errors as
       delivered.
   * - The wake looked unsettled at the guard, 2.4 mV off the threshold before idle.
     - The lane had not settled before idle. It powers up from zero 5 ns before the dark hold, and its
       threshold at dark still moved 0.6 mV in 0.4 ns when IDLE rose. The window also ran past the opening
       of the guard's reset window, which clkdiv opens at bit 2 of its own guard word, 6 bits ahead of the
       pad's guard on a grid 8 bits off.
     - The settling is taken against a final value extrapolated from the last 0.8 ns of the wake, and the
       window ends where the reset window opens.
   * - At ss the threshold at dark was still 1.05 mV off its final value when the guard's reset window opened,
       4.83 ns after IDLE fell, against 0.25 mV (review finding R15). At tt it was 0.10 mV off.
     - With the strobe three words ahead of the guard the wake has 4.8 ns before the reset window. The
       threshold's last settling runs with a time constant of about 0.8 ns at ss, near the 0.72 ns of VAVG.
     - Not fixed here. hb_ctrl's default lead must grow to four words. On a record with a four-word lead the
       threshold settled within 0.25 mV 5.90 ns after IDLE fell at ss, 0.5 ns before the reset window opened.
   * - The 80 mVpp burst after idle was 4.20 % off at ss (+2.52 % at tt, -1.14 % at ff) in the clean-clone
       check of commit 43fec7a, against the project's +-2 % (row wake_threshold), with no word error.
     - The bench replayed hb_ctrl's first burst after calibration, with POR released 8 bits off the pad's
       grid as in the lane bench. That burst comes before the SLIP requests, so its reset window and hold
       fell 8 bits early against its own words, which is review finding R17 and not the wake. During idle
       both hold nodes rise about 45 mV and return to within 0.5 mV after the wake.
     - The idle bench takes the burst after idle on an aligned word clock (POR on the pad's grid, no SLIP to
       make), as after the bursts that come before any idle state in service. The lane bench still runs
       the unaligned first burst. The same bench at ss then gave +0.61 %, no word error and a threshold
       settled within 0.25 mV 5.90 ns after IDLE fell, 0.19 ns before the guard's reset window (run outside
       CI on commit 2e62cd3 with this change).
   * - With the burst after idle aligned, the idle bench reported the threshold at ff as never settled
       after the wake (clean-clone check of commit 537f26e), though its mean at the pad stayed within
       0.01 mV of -3.53 mV from 2.9 ns after IDLE fell.
     - The final value is extrapolated from three trailing means (Aitken's method), which gives none when
       the steps do not shrink. On a plateau the steps are noise and the held nodes' slow drift, so their
       ratio is near 1.
     - Once both steps lie within a tenth of the tolerance the last mean is taken as the final value. The
       same tables then give 4.32, 5.90 and 2.94 ns at tt, ss and ff. The rule would also take a
       first-order tail slower than about 4 ns as settled, which no row binds, because wake_settle_ns
       has no limit.

1.16 Half speed and the first burst
-----------------------------------

The following failures were met on the half-speed lane (``make lane RATE=5``), the detector bench, the
sampling-phase deck (``python -m hohen_burst.phasedeck``) and the first-burst decks (``python -m
hohen_burst.firstburst``), which run the detectors, followers and subtractor through the channel over the
lane's word sequence.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - With HALF written between a 400 mVpp burst and an 80 mVpp burst at 5 Gb/s, the 80 mVpp burst was
       -41.8 % off at ss (first-burst deck, case half_written, review finding R24).
     - The spare hold capacitor was parked at VSS, so HALF rising pulled the held top from 0.514 to 0.310 V
       and the bottom from 0.169 to 0.104 V. One guard window then lifted the bottom only to 0.245 V, below
       the burst's trough (0.316 V).
     - The spare capacitor is parked at VTT, and HALF adds a second 20 uA bleed to the early window. HALF
       now leaves the bottom at 0.240 V, the window brings it to 0.345 V, and the burst is -1.25 % off.
   * - With HALF's second 20 uA window bleed on a switch of its own, the detector bench at ss gave a hold
       time constant of 821 ns against 1565 ns before (1588 against 3155 ns with HALF = 1), and the long
       burst's drift rose from 0.154 to 0.225 % of swing a 100 bits.
     - The new switch's off current added to that of the first bleed's switch, which sets most of the hold
       leakage.
     - The second bleed's source reaches VSS (VDD in the bottom detector) through a HALF select device and
       the first bleed's switch. The bench then gave 1301 and 2645 ns, a droop of 0.18 and 0.28 % and a
       drift of 0.182 % a 100 bits, every row met.
   * - With the 10 Gb/s data phase the slicers sampled 50.8 ps ahead of the eye's centre at 5 Gb/s (phase
       deck of alternating bits at tt).
     - The data path's delay against the clock's is fixed in time, and at 5 Gb/s a 10 Gb/s centre falls a
       quarter bit off the half-rate centre.
     - The half-rate grid opens 60 ps after a bench clock edge instead of 10 ps. The phase deck then gave
       -0.8 ps, and the lane's 80 mVpp burst +3.8 ps.
   * - The half-speed lane at tt gave a threshold error of +29.9 % for the 80 mVpp burst and +6.3 % for the
       400 mVpp burst, with no word error.
     - The lane's dark reference follows one reset window from its start at zero, and with the second hold
       capacitor the bottom detector was held at 0.309 V against about 0.345 V after a settled reset, so
       the dark null lay 20 mV low. hb_ctrl's calibration resets the detectors in every one of its words,
       so this is a fault of the bench.
     - Not fixed. The lane must replay more of the calibration's reset words before its threshold is
       judged at half speed. Listed.
   * - In the lane the 80 mVpp burst that comes first after calibration was 4.10 % off at ss, against 1.54 %
       after the 400 mVpp burst (review finding R17).
     - The first burst comes before the SLIP requests align the word clock, so its reset window and hold
       fall 8 bits early against its own words and it is held after 8 preamble bits. In the first-burst
       deck at ss the 80 mVpp burst is +5.56 % off with the windows 8 bits early, against +2.12 % with
       them on its words and +2.58 % after a 400 mVpp burst, and at tt the 400 mVpp burst is +3.07 % off
       so against +0.28 % (2.82 % in the lane). The detectors reach the same reset point
       after a dark hold as after a burst (top within 1.0 mV, bottom within 2.1 mV) and hold the weak
       preamble within 0.4 mV of each other.
     - Not fixed in the detectors. The hold of a burst that comes before the alignment must be requested
       a word later by hb_ctrl. Listed.
   * - The same deck's dark reference is held with the top 3.4 mV low and the bottom 2.0 mV high against a
       settled reset, which adds about 1 % to every burst's threshold error at ss (+2.12 % against +1.06 %
       after six dark reset windows).
     - As at half speed, the lane's dark reference follows one reset window from zero.
     - Not fixed, because the 10 Gb/s lane deck is kept as it was checked. Listed.
   * - The first-burst decks at 5 Gb/s stopped with "timestep too small", at the final point at tt and at
       the HALF edge at ss, with a 2 ps largest step.
     - Not traced.
     - A 1 ps largest step at 5 Gb/s and wherever HALF is switched, as in the detector bench's attack decks.

1.17 Logic flow
---------------

The following failures were met on the flow bench (``python -m hohen_burst.flow``), which runs hb_ctrl
through the stock ORFS flow for ASAP7 on one core and times the routed layout at the slow and fast
corners. Figures are from its run in ``build/flow`` unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Timing repair at the floorplan made over 1000 moves without moving the worst slack from
       -1387 ps, on a path from DO to the calibration's DAC register at the slow corner.
     - The platform maps every adder onto its half and full adder cells (HAxp5, FAx1), which come in
       one size each, so the resizer could neither upsize nor rebuild the decision count's 16-bit
       carry chain.
     - ``ADDER_MAP_FILE`` is left empty and ABC builds the adders from gates. The worst synthesized path
       from DO into the calibration's registers fell from 1995 to 1262 ps at the slow corner.
   * - Setup slack is -460 ps at the slow corner (+102 ps at the fast corner), on paths from DE and DO
       into the calibration's registers, so the row flow_setup is not met.
     - DE and DO change 3.5 and 4 CK periods after WCLK (701 and 800 ps in a copy of the demultiplexer
       testbench run to 6.6 ns at tt), so a path from them has less than half a word. hb_ctrl counts
       the word's decisions, adds them to its 16-bit count, compares the sum with the SAR threshold and
       forms the next code in that same cycle: 1249 ps from DE to a trim register at the slow corner after
       repair, against 797 ps from DE's latest change, as constrained, to the register's set-up time.
     - The cause is in the RTL. The calibration now registers each word's decision counts at the edge
       that reads DE and DO and searches on them an edge later, with two words discarded after each
       code write (commit 47fe976). The paths that then remained are in the last two rows.
   * - Timing repair after the clock tree ran for over 800 moves and several CPU minutes without
       closing.
     - Repair of the total negative slack worked through all 149 failing endpoints of the paths above.
     - ``TNS_END_PERCENT = 0``: repair works on the worst path until it closes or stalls (171 moves,
       39 s).
   * - One run of the flow used 37.7 CPU minutes (2261 s, 41 minutes of wall time on a loaded machine)
       against the 6 planned, and 33.8 under ``signoff sim``.
     - Detailed routing took 1742 CPU s of it: pin access alone took 134 s in global routing and 155 s
       again in detailed routing, and each of the first two full routing passes about 7 minutes, the
       first leaving 856 violations (most of them end-of-line keep-out and spacing on M2).
     - Not fixed at this step. The next row cuts the run.
   * - With a core utilisation of 15 % and a placement density of 0.25, detailed routing's first pass
       still took 5.5 CPU minutes (8.5 on a loaded machine) and left 575 to 602 violations, against 7.6
       minutes and 856 violations at 40 %.
     - The pass time did not follow the density. The sparse core is 2.7 times larger, with 332,000 V1 cuts in the M1 to M2 rail stitching against 124,000. Pin access takes
       about 80 s in global routing and again in detailed routing at any density.
     - The sparse core is kept, because the second pass then leaves 24 violations (93 at 40 %) and the
       later passes are short. Rail stitching with one V1 cut every 0.54 um (28,500 cuts) ran the first
       pass no faster through 80 % of it, so the platform's grid is kept.
   * - The flow bench's run on commit 07b0cd3 used 18.5 CPU minutes under ``signoff sim`` (1109.8 s) and
       its planted fault 12.0 (721.7 s), against about 6 each.
     - Ahead of detailed routing the run takes 4.0 CPU minutes: twelve ORFS steps of 2 to 13 s each, 33 s
       of clock tree and repair, and 104 s of global routing. Detailed routing then takes 81 s of pin access and two full passes of about 5.5 minutes each
       (602 and 24 violations), after which two short passes reach 0.
     - Partly fixed: CORE_UTILIZATION = 15, PLACE_DENSITY = 0.25, MAX_ROUTING_LAYER = M5, ABC_AREA = 1
       (3948 cells), SKIP_REPORT_METRICS = 1 and no drop analysis. The fault now stops detailed routing
       after its first pass (602 violations), so its run skips the later passes. In the clean-clone
       check of commit 43fec7a the flow bench used 15.0 CPU minutes and the whole check 132.4, within
       CI's budget.
   * - Setup slack is -144 ps at the slow corner (+112 ps at the fast corner) with the calibration's
       counts registered (commit 07b0cd3), on paths from DE and DO into the sequencer's time-out count.
     - The word former decodes a preamble miss from DE and DO, and the sequencer adds it to its time-out
       count in the same cycle: 952 ps of logic from the latest change of DO at 900 ps, against 808 ps
       to the register's set-up.
     - Fixed in the next row: the word former registers the miss, and the sequencer counts it a word
       later.
   * - With the miss registered, setup slack was -61 ps at the slow corner (flow bench under ``signoff
       sim`` on commit eefa161), on the register read path from reg_address to reg_read_data. The
       paths from DE into the word former's word register, its preamble miss and its rejection flag
       were then 18 to 40 ps short when the routed layout was timed again with that path exempted.
     - The read port is a mux on reg_address, and the SDC gave it 20 % of the word between the MAC's
       two 40 % budgets. The word former searched the three latest words for the lock pattern, selected
       the word at the slip found and counted the preamble's bit errors in the cycle in which DE and DO
       arrive, 700 to 900 ps after WCLK.
     - The MAC samples reg_read_data at the second WCLK edge after it sets the address, which the SDC
       now states as a two-cycle path. The word former is split into a lock stage, which alone works
       from DE and DO, and a word stage a word behind it, which selects the word and checks the
       preamble on registered words. Words reach ``word`` one WCLK period later. The next run on
       commit 81b56e5 gave +92 ps of setup and +22 ps of hold slack, no routing violation and
       316 ps of SLIP's budget left.
   * - The flow bench used 20.2 CPU minutes in the clean-clone check of commit 0a9401a, most of them in
       two full detailed-routing passes, and its planted fault ran the flow again to the first pass.
     - About 60 % of each pass sets up routing workers, each of which loads a 2 um margin around its
       tile with the platform's 332,000 V1 cuts of the M2 rail stitching. Reading the Liberty files
       costs about 8.5 s in each of 17 steps, and pin access 80 to 110 s in global routing.
     - Not in main yet. A trial on a branch (a grid without the M2 rails, global routing holding back
       three quarters of each layer, detailed routing reusing global routing's pin access, tiles twice as
       wide) took 924.8 CPU s against 1423.6 s for commit a725a4e run beside it, with no routing
       violation, +122 ps of setup and +21 ps of hold slack, and the planted fault still caught (781
       violations after its first pass). No IR-drop analysis was run on that grid. Tried with little or no gain on
       the check's database: a placement density of 0.5 (873 violations after the first pass), M4 as the
       top layer, M3 as the top or bottom layer (DRT-0255, pins unreachable), the V1 cuts alone removed
       (12 % faster), tiles three or four times as wide, and allocator settings.

1.18 Time step at ff and block testbench corners
------------------------------------------------

The following failures were met on the short lane deck for the time step (``python -m hohen_burst.stepdeck``,
the lane from zero through a dark start, one 400 mVpp burst and a request change at each of four word clock
edges, 8 ns), on one lane run at ff, and on the block testbenches run at a corner through
``python -m hohen_burst.testbench``. All runs were outside CI.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - At ff a 4 ps largest step stopped with "timestep too small" about 17 ps after a word clock edge
       (section 1.6). The short deck stopped at 4.386 ns, 16.5 ps after the second edge.
     - The bench's request flops. Their inner nets held only their devices' own 0.1 to 0.2 fF, so a flop
       that changed state swung them rail to rail inside one step at ff and -40 C. From the next step on every
       node of the deck was NaN (ngspice's debug output), which is why ngspice named a different node each
       time. The stop followed the hold request's flop alone and stayed with that flop's output left
       unconnected from the lane.
       With the lane's 0.15 fF wire load on each bench net the deck still stopped (4.39 ns), with 0.45 fF it
       ran.
     - Every inner net of the bench drivers carries 0.6 fF times cfac of wire. The short deck at ff runs at
       4 ps in 115.0 CPU s against 202.8 CPU s at 2 ps with the former drivers, which stop at 4 ps.
   * - With the request flops mended, a 4 ps step still stopped at ff about 42 ps after a CKN edge while
       the pad was dark: at 5.642 ns in the lane run, and at 10.642 ns in a 12 ns short deck, 0.25 ns after
       its burst ended.
     - Not traced. In the last step before the stop the clock nets and the odd slicer's integrating nodes
       moved 0.3 to 0.4 V each, while the limiter's output differed by 45 mV, so the slicer was not near
       its metastable point. The same 12 ns deck with the burst's data running to its end ran at 4 ps.
       With 0.3 fF more on both slicers' drains, tail and clock inverter output together the 12 ns deck
       ran at 4 ps, but with any one of those nets alone, or with the decision nodes, it still stopped (at
       0.44, 6.05 or 10.64 ns), and with 1 fF more on CKE, CKO and CKD it stopped at 4.57 ns, so no single
       net was found.
     - Not traced. ff starts at 3 ps instead, at which a whole lane at ff ran through (9.2 CPU minutes against
       16.9 at 2 ps, 0 word errors, eye 197 mV, the model's eye within 0.1 %, run outside CI beside a
       check); a run that stops at 3 ps runs again at 2 ps.
   * - Short decks built from the cell files alone (two inverters, or the clock buffer and divider) stopped
       at 2 ps at ff, and the clock buffer and divider at 4 ps at tt as well, at the first clock edge or
       during power-up.
     - Those decks carried none of the lane's wire loads, so every net held only its devices' capacitance.
     - A short deck stands for the lane only when it is built from ``deck.lane_netlist``, with its wire loads.
   * - The DAC testbench's operating point failed at one code at ss and -40 C (crossing_idac8_cold).
     - The testbench drove the code inputs at 0.7 V whatever the corner, 35 mV above the 0.665 V supply at
       ss. With those levels the point at code 44 failed (timestep too small at VBN).
     - The code inputs follow the supply of the corner header. All 256 points converge at ss and -40 C,
       four of them after a singular-matrix warning.
   * - The clock buffer testbench at ff with the passives at 1.2 (crossing_clkbuf_ff_high) still fails its
       operating point (timestep too small at VBN).
     - Not traced.
     - Listed in signoff/pending.

1.19 hb_ctrl on the transistor lane
-----------------------------------

The following failures were met once the lane bench ran hb_ctrl's own RTL inside the transistor lane's
transient (Icarus under ngspice's d_cosim, commit 20f9644), reading the lane's WCLK, DE and DO with the
first burst 8 bits after its guard word, and on the logic bench once its lane model read each word as
late as the lane does. Lane figures are from ``python -m hohen_burst.lane`` at tt, ss and ff outside CI,
logic figures from ``python -m hohen_burst.logic``, and timing from ``python -m hohen_burst.flow``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - hb_ctrl delivered no word at tt and ss, found no slip and counted 2 time-outs, although the bits
       on DE and DO were right but for the last two.
     - The word former searched once, at the edge after the first data word, over the last three words
       read. It followed the logic bench's lane model, which gave each word at the edge at which its
       period ended at the pad. On the lane a word is read 12 bits later on the pad's word grid, so the
       search saw the lock pattern only for bursts 0 to 3 bits after their guard word.
     - The word former keeps four words and searches them two edges after the first data word, at
       offsets of 0 to 32 bits. The lane model reads each word 12 bits late, and the logic bench runs
       first bursts at every phase from 0 to 15 bits, each followed by 8 dark words for the slips.
   * - Aligned on the read words, the windows of later bursts fall about 12 bits late. A lane run at ss
       reported with the issue that asked for this repair, with the first burst 2 bits after its guard
       word, locked and held the 80 mVpp burst from data bit 10, with −3.9 % of threshold error at the
       end of its preamble. That run was not repeated here.
     - SLIP moved the word clock until the words read were aligned, but the reset and hold windows
       follow the word clock, not the words read.
     - SLIP moves the word clock by the burst's phase, the offset found less the read latency, rounded
       down to 2 bits, and the words are read at the offset that remains. The second burst is now held
       16.8 to 17.2 bits after its preamble starts at tt, ss and ff, and its threshold error is +0.78,
       −1.05 and −3.01 % against +0.82, −0.95 and −3.02 % with the replayed requests of the check of
       0a9401a.
   * - The second burst's last 2 data bits never reached DE and DO at tt and ss.
     - IDLE rose one word after the last data word and stopped the slicer and demultiplexer clocks
       before that word was loaded onto DE and DO.
     - IDLE waits for two dark words after the data.
   * - With each word read 12 bits late the calibration residual rose to 20.05 LSB.
     - Two discarded words after each trial code covered a lane with no latency. The first word counted
       still held decisions taken at the previous code.
     - Three words are discarded. The logic bench's residual is 0.70 LSB, and a calibration takes at
       least 346 words at the default settings against 300.
   * - With the search on DE and DO and the word taken at its offset in the same cycle, setup slack was
       −102 ps at the slow corner.
     - The path ran from DE through the 33 compares and the offset's selection into the word register,
       in the half word that DE leaves.
     - The words are taken a word later from the registered words, where they lie at the offset itself,
       and the phase is worked out a word after the search. Setup slack was then +19.4 ps, with the
       preamble check still reading DE. The check now reads only registered words too, and the setup
       slack is +52.0 ps at the slow corner, the hold slack +22.4 ps at the fast corner, with no routing
       violation, in a flow run of 14.0 CPU minutes.
   * - A first trial with an 11-bit latency in the lane model put the odd slicer's decisions on DE, and
       the calibration ran both trims to their ends.
     - The model gave the even slicer the even bits of its grid whatever the latency.
     - The model gives the even slicer the decisions that reach DE. The lane bench then measured 12
       bits, not 11, on the pad's grid at tt, ss and ff, and the model and hb_ctrl both take 12. With 11
       hb_ctrl found phase 9 for the burst 8 bits late and still slipped 8 bits.
   * - At 5 Gb/s and tt the lane delivered every word, but hb_ctrl found phase 7 for the burst 8 bits
       late, and the second burst was held 14.7 bits after its preamble started (window_error_bits 0.25,
       commit 715b5f3).
     - At half speed a word is read 11 bits after its period on the pad's grid, not 12.
     - ReadLatencyHalf (11) stands for the latency while HALF is high. The logic bench's lane model takes
       each rate's latency, and its cases that write HALF between bursts then lost a burst to a preamble
       miss, because the kept offset still held the old latency. A HALF change now moves the offset by the
       change in latency, and the logic bench runs first bursts at 5 Gb/s at phases 7 and 8 as well.
   * - The next lane run at 5 Gb/s stopped on hb_ctrl's log, whose ``word`` was unknown from the first
       edge on (commit f9f0423).
     - HALF rises before the calibration, while nothing is locked, and the move by the change in latency
       took the unused offset below zero, where the word's selection reaches past the registered words.
     - The offset moves only while locked, and the selection reads zeros beyond the registered words. The
       logic bench now fails a case whose ``word`` is unknown after any edge, which its three cases at
       5 Gb/s did before the fix.
   * - In the clean-clone check of commit f9f0423 the lane at ss with every wire load doubled stopped with
       "time reversal in Icarus Shim VPI" at 15.9 ns, so the rows wire_errors, wire_eye and wire_threshold
       had no value at ss. The other six lane runs of the check were clean.
     - Icarus under d_cosim can't go back in time. ngspice rejected a time step, 2 ps long, after hb_ctrl
       had taken an event in it. XSPICE would cut trtol to 1 to make such rejections rare, and the lane
       deck keeps 7 (xtrtol) for the lane's own step control and CPU time.
     - Such a run goes again at the next finer step, as a run that stops with "timestep too small" does.
       The same deck at 3 ps ran to its end with no time reversal (ngspice alone, outside CI).
   * - On the logic bench the repaired RTL misplaced windows in the cases burst_10g_por_late_8 and
       burst_10g_data_late_14_idle, whose second burst follows the first with no dark word between.
     - Before the alignment a burst's data reaches up to 15 bits into the word after it, and the next
       guard's reset window opens at bit 2 of that word, on the first burst's last data bits.
     - Not a fault of hb_ctrl, which cannot know the phase before the first burst's preamble. The
       datasheet's section 5.2 asks the MAC for one dark word after a burst that comes before the
       alignment, and both cases now leave one.
   * - With the lane model's latency one bit longer than ReadLatency (12 against 11, an early trial),
       the case at phase 1 lost its second burst to a preamble miss, and with it one bit shorter the
       windows of the aligned burst fell 2 bits early.
     - SLIP moves the word clock in steps of 2 bits by the phase that the read latency gives. An
       overestimate at phase 1 slips 2 bits, which puts the burst into the word before its guard word.
     - ReadLatency is the latency that the lane bench measures at every corner (12, and 11 at half
       speed), and the cases with a latency off by a bit were dropped. The lane prints read_latency_bits
       at every corner, so a change of latency shows there. Listed as read_latency_fixed.
   * - ``python -m hohen_burst.firstburst`` could not run, because ``lanedeck.pad_null`` had been removed
       (commit 648e627).
     - The function was taken out with the lane deck's single null, and nothing that CI runs calls it.
     - It is back, as one null in an ngspice session of its own.
