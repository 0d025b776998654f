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
     - None yet. The row stands in ``signoff/pending``.
