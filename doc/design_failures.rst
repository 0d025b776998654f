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
     - Not fixed. Three attempts below.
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
     - Not fixed. The study must run on an idle machine until the runner's limit is a count.

1.13 Time step at ff and block testbench corners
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
     - Not fixed. ff keeps its 2 ps step.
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
