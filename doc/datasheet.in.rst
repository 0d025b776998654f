.. The figures of the clean-clone check are placeholders @bench:where:figure@, filled from the check's
   command logs by python -m hohen_burst.datasheet into doc/datasheet.rst (make datasheet). Edit this file,
   never the output. Figures of runs outside CI are written here as numbers, each with its run.

=====================
hohen-burst datasheet
=====================

1 Description
=============

hohen-burst is a DC-coupled burst-mode receiver slice for the upstream port of an optical line
terminal. It takes the single-ended output of a burst-mode TIA at a pad and delivers 16-bit words at
625 MHz from 10 Gb/s NRZ, or at 312.5 MHz from 5 Gb/s in its half-speed mode. Between bursts an idle
state turns off the current-mode stages and the slicer clocks while the trained codes are kept. The
lane is written as ngspice subcircuits on the ASAP7 predictive FinFET models at 0.7 V, and its control
logic, hb_ctrl, is SystemVerilog on the word clock. The lane is a pre-layout design, and only hb_ctrl
is placed and routed.

Each burst's decision threshold is the mean of a top and a bottom peak detector, which acquire during
a 16-bit 1100 preamble and hold through the data. Because the slice is DC coupled, every offset of the
chain lands on the decision. The signal and both detector outputs pass through copies of one source
follower, so their level shifts cancel, and the threshold path is calibrated at dark as a whole. With
the detectors held in reset, an 8-bit current DAC at the subtractor's load nulls the offsets of the
followers, detectors and amplifiers together. Each slicer's 5-bit trim then removes what is left for
that slicer. hb_ctrl finds every code by successive approximation on the slicers' own decisions.

The lane contains the blocks in the following table, each one subcircuit in ``cells/``. Values are
nominal.

+----------------------+-----------------------------------------------+-----------------------------------------------+
| Block                | Function                                      | Main values                                   |
+======================+===============================================+===============================================+
| term                 | 50 ohm termination from PAD to VTT            | 10 pF VTT decoupling                          |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| follower (3)         | NMOS source follower for the signal and each  | 80 uA sink                                    |
|                      | detector                                      |                                               |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| pkdet_top, pkdet_bot | peak detectors with reset, hold and creep cut | 20 fF hold, HALF adds 20 fF, 40 uA charger    |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| subtractor           | PMOS pair, signal against the detectors' mean | 10 kohm averaging, 0.89 mA tail, 280 ohm      |
|                      |                                               | loads                                         |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| idac8                | 8-bit R-2R current DAC into the subtractor's  | 0.78 mA, exact null at code 127               |
|                      | loads                                         |                                               |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| ctle                 | source-degenerated PMOS stage                 | 1.1 mA a side, zero at 1.7 GHz                |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| limamp               | resistively loaded PMOS limiting stage        | 1.14 mA, 188 ohm, 0.45 Vppd                   |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| clkbuf               | buffers to the even, odd and divider clocks   | slicer and demux clocks gated by IDLE         |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| slicer (2)           | StrongARM with output latch, and a 5-bit trim | code 16 is balanced, static R-2R ladders set  |
|                      | by an auxiliary input pair                    | the auxiliary pair's gates                    |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| demux8 (2)           | CMOS 1:8 deserializer                         | 8 bits a WCLK period                          |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| clkdiv               | divide-by-8 word clock, window decode, SLIP   | reset by POR alone, never gated               |
+----------------------+-----------------------------------------------+-----------------------------------------------+
| bias                 | mirrors IBIAS into VBN and VBP                | 20 uA, lines clamped in idle                  |
+----------------------+-----------------------------------------------+-----------------------------------------------+

2 Block diagram
===============

The data path runs from left to right. The TIA model, the channel, the clock source and POR belong to
the testbench.

::

    TIA model     channel             lane
    50 ohm    ->  RLGC ladder  ->  PAD -+- term, 50 ohm to VTT
    0.35 V        6 dB at 5 GHz         +- follower ----------------------------+
                  150 fF at pad         +- pkdet_top - follower -+- R -+         |
                                        +- pkdet_bot - follower -+- R -+- VAVG -+-> subtractor
                                                                                    idac8 at its load
                                                                                     |
                       +-> slicer E -> demux8 E -> DE[7:0]                           v
          limamp <-----+                                                            ctle
            ^          +-> slicer O -> demux8 O -> DO[7:0]                           |
            +------------------------------------------------------------------------+

    CKP, CKN 5 GHz -> clkbuf -> slicers, demuxes, clkdiv -> WCLK 625 MHz
    POR, PDRSTREQ, PDHOLDREQ, SLIP -> clkdiv -> reset and hold windows, word phase
    IBIAS 20 uA -> bias -> VBN, VBP for every tail
    hb_ctrl on WCLK: sequencer, SAR calibration, word former with SLIP, PRBS7 checker, registers

3 Pins
======

The lane's pins are listed in the following table. Digital inputs are CMOS levels on VDD, and the DAC
and trim codes are offset binary about 128 and 16. The DAC's terminating leg lies on OUTP, so its exact
null is at code 127 and its range is -127 to +128 LSB.

+----------------------------+--------+---------------------------------------------------------------------+
| Pin                        | Type   | Function                                                            |
+============================+========+=====================================================================+
| PAD                        | in     | TIA signal after the channel, 0.35 V at dark                        |
+----------------------------+--------+---------------------------------------------------------------------+
| VTT                        | supply | termination return, 0.35 V from the board                           |
+----------------------------+--------+---------------------------------------------------------------------+
| VDD, VSS                   | supply | 0.7 V supply and ground                                             |
+----------------------------+--------+---------------------------------------------------------------------+
| CKP, CKN                   | in     | bench clock, 5 GHz (2.5 GHz at half speed)                          |
+----------------------------+--------+---------------------------------------------------------------------+
| IBIAS                      | in     | 20 uA reference current                                             |
+----------------------------+--------+---------------------------------------------------------------------+
| POR                        | in     | power-on reset of clkdiv, from the testbench and never from hb_ctrl |
+----------------------------+--------+---------------------------------------------------------------------+
| PDRSTREQ, PDHOLDREQ        | in     | word requests for the detectors' reset and hold windows             |
+----------------------------+--------+---------------------------------------------------------------------+
| SLIP                       | in     | word request that lengthens clkdiv's next word by 2 bits            |
+----------------------------+--------+---------------------------------------------------------------------+
| IDLE, HALF                 | in     | idle state, and half speed with the second hold capacitors          |
+----------------------------+--------+---------------------------------------------------------------------+
| D7..D0, TE4..TE0, TO4..TO0 | in     | DAC code, even and odd slicer trims                                 |
+----------------------------+--------+---------------------------------------------------------------------+
| DE7..DE0, DO7..DO0         | out    | even and odd demultiplexer words, bit 0 the oldest                  |
+----------------------------+--------+---------------------------------------------------------------------+
| WCLK                       | out    | word clock, the bench clock divided by 8                            |
+----------------------------+--------+---------------------------------------------------------------------+

hb_ctrl's ports are listed in the following table. Every port is timed on WCLK, and POR resets every
register.

+---------------------------------------------------+------+-----------------------------------------------------------+
| Port                                              | Type | Function                                                  |
+===================================================+======+===========================================================+
| wclk, por                                         | in   | word clock and power-on reset                             |
+---------------------------------------------------+------+-----------------------------------------------------------+
| de[7:0], dodd[7:0]                                | in   | the lane's DE and DO                                      |
+---------------------------------------------------+------+-----------------------------------------------------------+
| pdrstreq, pdholdreq, slip, idle, half             | out  | requests and modes to the lane                            |
+---------------------------------------------------+------+-----------------------------------------------------------+
| dac[7:0], trime[4:0], trimo[4:0]                  | out  | codes to the lane                                         |
+---------------------------------------------------+------+-----------------------------------------------------------+
| burst_start, cal_start                            | in   | the MAC's burst-start strobe and calibration start        |
+---------------------------------------------------+------+-----------------------------------------------------------+
| word[15:0], word_valid, calibrated                | out  | aligned data word (bit 0 sent first), its valid flag,     |
|                                                   |      | calibration done                                          |
+---------------------------------------------------+------+-----------------------------------------------------------+
| reg_write, reg_address[3:0], reg_write_data[15:0] | in   | register write port (section 5.4)                         |
+---------------------------------------------------+------+-----------------------------------------------------------+
| reg_read_data[15:0]                               | out  | register read data, combinational on reg_address, sampled |
|                                                   |      | at the second WCLK edge after the address                 |
+---------------------------------------------------+------+-----------------------------------------------------------+

4 Operating conditions
======================

The lane is specified over the conditions in the following table. Resistors and capacitors are ideal
and spread with the corner.

+-----------------------------------------------------------+-------+------+-------+------+
| Condition                                                 | Min   | Typ  | Max   | Unit |
+===========================================================+=======+======+=======+======+
| Supply VDD                                                | 0.665 | 0.7  | 0.735 | V    |
+-----------------------------------------------------------+-------+------+-------+------+
| Junction temperature                                      | -40   | 25   | 105   | °C   |
+-----------------------------------------------------------+-------+------+-------+------+
| Resistors and capacitors against nominal                  | 0.8   | 1.0  | 1.2   |      |
+-----------------------------------------------------------+-------+------+-------+------+
| VTT, through 2 ohm and 0.1 nH from the board              |       | 0.35 |       | V    |
+-----------------------------------------------------------+-------+------+-------+------+
| IBIAS                                                     |       | 20   |       | uA   |
+-----------------------------------------------------------+-------+------+-------+------+
| Bench clock at 10 Gb/s, rail to rail, 20 ps edges, 50 ohm |       | 5    |       | GHz  |
+-----------------------------------------------------------+-------+------+-------+------+
| Bench clock at 5 Gb/s                                     |       | 2.5  |       | GHz  |
+-----------------------------------------------------------+-------+------+-------+------+
| Burst swing at the terminated pad (50 mVpp as a stretch)  | 80    |      | 400   | mVpp |
+-----------------------------------------------------------+-------+------+-------+------+
| Wire load on every local net                              |       | 0.15 |       | fF   |
+-----------------------------------------------------------+-------+------+-------+------+
| Threshold mismatch a transistor, one sigma                |       | 10   |       | mV   |
+-----------------------------------------------------------+-------+------+-------+------+

The corners of the sign-off are given in the following table.

+--------+---------+---------+-----------+----------+
| Corner | Devices | VDD (V) | Temp (°C) | Passives |
+========+=========+=========+===========+==========+
| tt     | tt      | 0.7     | 25        | 1.0      |
+--------+---------+---------+-----------+----------+
| ss     | ss      | 0.665   | 105       | 1.2      |
+--------+---------+---------+-----------+----------+
| ff     | ff      | 0.735   | -40       | 0.8      |
+--------+---------+---------+-----------+----------+

The crossings of these ranges (ss at -40 °C, ff at 105 °C and 0.665 V, ss with the passives at 0.8
and ff with the passives at 1.2) are run by the model bench and given in section 7.4.

The source is the testbench's TIA model (50 ohm, 0.35 V centre, 42 ps edges), whose 3 mV rms of noise
only the model uses. The channel is the project's own 50 ohm RLGC ladder with skin and dielectric loss,
ending in 150 fF of pad and ESD capacitance, with 6.03 dB of loss at 5 GHz (``python -m
hohen_burst.channel``, ngspice ac outside CI). No compliance with a standard is claimed.

.. figure:: plots/channel_loss.png

   Insertion loss of the testbench channel with its 150 fF pad, from an ngspice ac run of the
   testbench's channel model outside CI, drawn by ``python -m hohen_burst.channel --plot
   doc/plots/channel_loss.png --folder build/channel`` (part of ``make plots``).

5 Training sequence and registers
=================================

5.1 Calibration
---------------

hb_ctrl calibrates when ``cal_start`` is asserted while the sequencer is quiet, normally once after POR.
The whole calibration runs at dark with the detectors in reset, in the following steps.

1. hb_ctrl raises PDRSTREQ in every word of the calibration and loads DAC 128 and trims 16. If the lane
   was idle, IDLE falls and the first trial code waits for the wake.
2. The DAC code is found MSB first on the even slicer's decisions alone. After each trial code two
   words are thrown away, because the first is read before the code acts and the second still holds
   old decisions. A trial bit is kept when fewer than half of the counted decisions are high.
3. A second DAC code is found in the same way on the odd slicer's decisions alone.
4. The DAC is loaded with the mean of the two codes, rounded half up. Pooled decisions would tie
   between the two slicers' trip points, while the mean leaves each trim half the difference of the
   slicers' offsets.
5. Both 5-bit trims are found MSB first at once, each on its own slicer's decisions.
6. Each trim is refined between its code c and c + 1. A slicer walks by one code, at most four times,
   while c already decides high or c + 1 still decides low, and then keeps the code nearer its trip
   point.
7. The final codes are held for one more reset word, one word of dark hold follows, and
   ``calibrated`` rises.

The offset flag (Status bit 2) rises only if the DAC ended at 0 or 255 with a trim saturated in the
same direction, so an offset just inside full scale is not flagged. A saturated trim is reported apart
from it (Status bit 3). With the reset values each SAR step takes three words and each refinement step
130 words, so a calibration takes between about 330 and 1370 words (0.5 to 2.2 us at 10 Gb/s),
counted from the RTL.

.. figure:: plots/training_trace.png

   hb_ctrl's DAC and trim codes at every WCLK edge after POR, from the RTL under cocotb on Icarus
   around the lane model, drawn outside CI by ``python -m hohen_burst.traceplot --output
   doc/plots/training_trace.png`` (part of ``make plots``). The lane model takes the typed-in tt
   parameters of ``tests/cases/model_tt.json``, with offsets of -1.6 mV at the pad and +2.0 and
   -3.0 mV at the slicers. The dashed line marks the end of calibration.

5.2 Bursts and word alignment
-----------------------------

A burst is one guard word, one word of 1100 preamble and the data words, placed on the word grid by
the MAC's ranging. hb_ctrl runs each burst in the following steps.

1. The MAC asserts ``burst_start`` a lead of words ahead of the guard (register Lead). If the lane was
   idle, IDLE falls at the next edge.
2. PDRSTREQ is raised in the word before the guard, and clkdiv resets both detectors over bits 2 to 13
   of the guard word.
3. The detectors acquire over the preamble's 8 ones and 8 zeros. PDHOLDREQ is raised in the preamble
   word, and clkdiv holds the detectors from the first data word until the next reset window.
4. The data words (register DataWords) are delivered on ``word`` with ``word_valid``.
5. Once two whole dark words have followed the data, IDLE rises again if idle is enabled. By then the
   last data word has been read from DE and DO.

The word former finds the word alignment once, on the first burst after POR or after a relock. A word
reaches DE and DO 12 bits after the end of its word clock period at the pad, or 11 at half speed
(ReadLatency and ReadLatencyHalf in ``hb_pkg``, measured on the transistor lane), so the word former
keeps the last four words read. Two edges after the burst's first data word it searches them for the
preamble followed by the first 16 PRBS7 bits, at offsets of 0 to 32 bits, and takes the lowest offset
that matches. The offset less the read latency is the burst's phase against its guard word, and Status
reports it. The word former raises one SLIP request for each 2
bits of that phase, each in a word where neither that word nor the one before carries preamble or data
and once the burst's last data word has been read, and clkdiv lengthens that word by 2 bits. The reset
and hold windows of later bursts then fall on their own guard and preamble, within the odd bit that
SLIP cannot move. The data words are taken at the offset that remains, each one edge after the search
could first see it. A HALF change moves that offset by the change in read latency. On every later burst
the preamble is checked at that offset with one bit error allowed, and a miss makes the burst's words
invalid.

A burst that comes before the alignment has its windows up to 15 bits early against its own words, so
it is held after 1 to 16 of its preamble bits, and the MAC must leave at least one dark word after it.
The largest phase needs seven SLIP requests, for which 8 dark words must follow the first burst. A burst
that comes sooner is read correctly with its windows off by the phase still to slip.

A strobe is refused when the lane is not calibrated, when calibration runs, when an earlier strobe's
guard has not begun, when its lead exceeds GuardLimit or when the reset windows that it needs exceed
ResetLimit. A refused strobe, a preamble miss, a guard with PreLimit at 0 and data beyond DataLimit
each count a time-out.

5.3 Half speed and idle
-----------------------

HALF and the idle enable are applied only while the sequencer is quiet, because a HALF change shares
charge onto the hold nodes. Awake, a HALF change is followed at once by a reset window and a dark hold.
In idle the window is owed to the next strobe, whose lead is then held at five words. In half speed the
bench clock is 2.5 GHz and the second hold capacitor doubles both detector time constants, so the
attack and the droop keep their share of the swing.

In idle the tails, the limiter's pull-ups and the slicer and demultiplexer clocks are off, while the
bias mirror, clkdiv, WCLK and the codes stay. The lead is then held at four words or more, so that the
lane has settled before the guard's reset window opens.

5.4 Registers
-------------

The registers are listed in the following table. Writes act at the next WCLK edge, except the Control
register's bits 1 and 0, which wait for a quiet sequencer (Status bit 5). Counters saturate.

+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| Addr | Name       | Bits          | Access | Reset  | Function                                                       |
+======+============+===============+========+========+================================================================+
| 0    | Control    | [3:0]         | RW     | 0x0002 | bit 0 HALF, bit 1 idle enable, bit 2 relock and bit 3 checker  |
|      |            |               |        |        | restart (both write only)                                      |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 1    | Lead       | [3:0]         | RW     | 4      | burst-start lead in words, read back as held (at least 1, or 4 |
|      |            |               |        |        | in idle, 5 when a window is owed)                              |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 2    | Decisions  | [7:0]         | RW     | 8      | decisions a slicer for each SAR step, in words of 8, latched   |
|      |            |               |        |        | at the start                                                   |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 3    | FinalShift | [3:0]         | RW     | 10     | each refinement step counts 2^n decisions a slicer (n at least |
|      |            |               |        |        | 3), latched at the start                                       |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 4    | DataWords  | [7:0]         | RW     | 2      | data words a burst                                             |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 5    | GuardLimit | [7:0]         | RW     | 8      | longest lead accepted, in words                                |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 6    | ResetLimit | [7:0]         | RW     | 2      | most reset windows that a strobe may need                      |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 7    | PreLimit   | [7:0]         | RW     | 1      | preamble limit in words, of which only 0 acts, ending every    |
|      |            |               |        |        | burst at its guard                                             |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 8    | DataLimit  | [7:0]         | RW     | 64     | most data words a burst                                        |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 9    | Codes      | [7:0]         | R      | 0x0080 | DAC code in force                                              |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 10   | Trims      | [12:8], [4:0] | R      | 0x1010 | odd and even trim codes in force                               |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 11   | Status     | [11:8], [5:0] | R      | 0x0000 | phase found at the lock in bits 11 to 8, then control write    |
|      |            |               |        |        | pending, locked, trim saturated, offset flag, calibration busy |
|      |            |               |        |        | and calibrated in bits 5 to 0                                  |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 12   | ErrorWords | [15:0]        | R      | 0      | data words with a PRBS7 error                                  |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 13   | ErrorBits  | [15:0]        | R      | 0      | data bits in error                                             |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 14   | SarCodes   | [15:0]        | R      | 0x8080 | odd slicer's DAC code in bits 15 to 8, even slicer's in bits 7 |
|      |            |               |        |        | to 0                                                           |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+
| 15   | Counts     | [15:0]        | R      | 0      | time-outs in bits 15 to 8, data words checked in bits 7 to 0   |
+------+------------+---------------+--------+--------+----------------------------------------------------------------+

6 Timing
========

6.1 Clocks and word timing
--------------------------

At 10 Gb/s the bench clock is 5 GHz and the two slicers sample on its two phases. WCLK is the bench
clock divided by 8, 625 MHz (1.6 ns), or 312.5 MHz at half speed. The slice has no CDR. The data's phase
against the bench clock was set once at tt on the centre of the 80 mVpp eye and is kept at every
corner. At 5 Gb/s it was set again on the centre of the half-rate eye, because the data path's delay
against the clock is fixed in time.

Counted from WCLK at the pin in CK periods (200 ps at 10 Gb/s), DE changes after 3.5 and DO after 4,
which were 701 and 800 ps in the demux8 testbench at tt (transistor schematic, outside CI). clkdiv
samples SLIP after 4 CK periods and PDRSTREQ and PDHOLDREQ after 7, and each request acts in the next
word. The reset window covers bits 2 to 13 of that word, and the hold lasts from its start to the next
reset window.

6.2 Request budgets
-------------------

``flow/constraint.sdc`` derives every budget from WCLK's period, so the 10 Gb/s run covers half
speed, and each request must settle one CK period ahead of its sampling edge. The budgets at 10 Gb/s
are given in the following table, with a 5 % derate on every path.

+-------------------------------+------------------------------------------+
| Ports                         | Budget from WCLK at the pin              |
+===============================+==========================================+
| PDRSTREQ, PDHOLDREQ           | clock-to-output at most 1.2 ns           |
+-------------------------------+------------------------------------------+
| SLIP                          | clock-to-output at most 0.6 ns           |
+-------------------------------+------------------------------------------+
| IDLE, HALF, DAC, TRIME, TRIMO | the whole word, 1.6 ns                   |
+-------------------------------+------------------------------------------+
| DE, DO into hb_ctrl           | taken to arrive 0.6 to 0.9 ns after WCLK |
+-------------------------------+------------------------------------------+
| MAC inputs and outputs        | 40 % of the word on each side, 0.64 ns   |
+-------------------------------+------------------------------------------+

In the flow bench's run in the clean-clone check of commit @check:commit@ (routed layout, slow
corner), the tightest request had a clock-to-output of @flow:tt:request_clock_to_output_ns@ ns against
a budget of @flow:tt:request_budget_ns@ ns, which leaves @flow:tt:request_margin_ns@ ns (row
flow_request, at least 0).

6.3 Latency from pad to word
----------------------------

The youngest bit of a demultiplexer word reaches DE or DO about 4 bit times after it reaches the pad,
3.9 to 4.3 at tt, ss and ff from the bit's start at the pad to DE's change (lane bench runs of commit
a8c598c outside CI, transistor schematic). In the same runs DE and DO changed 0.69 to 0.80 ns after
WCLK, so hb_ctrl reads them at the following WCLK edge. On the pad's word grid, where WCLK edge k lies
at bit 16k, the word read at an edge ends 12 bits before it at tt, ss and ff (read_latency_bits, section
7.1), and hb_ctrl's ReadLatency is that figure. At 5 Gb/s it ends 11 bits before it (lane run at tt
outside CI on commit 715b5f3), which is ReadLatencyHalf. An aligned data word is registered on ``word`` two
edges after the edge that reads its youngest bit, which is three word clock periods (4.8 ns at 10 Gb/s)
after the word ends at the pad, and the checker counts it at the next edge.

6.4 Sampling phase
------------------

The lane bench prints the slicers' sampling instant less the centre of the widest opening of the
80 mVpp eye, and the width of that opening. In the clean-clone check of commit @check:commit@
(transistor schematic) the sampling offset was @lane:tt:sampling_offset_ps@, @lane:ss:sampling_offset_ps@
and @lane:ff:sampling_offset_ps@ ps at tt, ss and ff, with openings of @lane:tt:eye_open_ps@,
@lane:ss:eye_open_ps@ and @lane:ff:eye_open_ps@ ps. The lane run at 5 Gb/s and tt outside CI gave
+3.76 ps with an opening of 194 ps. The alternating-bit phase
deck at 400 mVpp (``python -m hohen_burst.phasedeck``, outside CI) gave -0.63, -0.51 and +1.47 ps at
tt, ss and ff. The timing margin of ``make budget`` has not been reworked from these figures.

7 Electrical characteristics
============================

7.1 Lane at 10 Gb/s
-------------------

The lane bench (``python -m hohen_burst.lane``, behind ``make lane``) measures the model's parameters on
the blocks at the corner and runs hb_ctrl's RTL calibration on that model (cocotb on Icarus). hb_ctrl's
RTL then runs inside the transistor lane's transient (Icarus under ngspice's d_cosim). It reads the
lane's own WCLK, DE and DO and drives PDRSTREQ, PDHOLDREQ, SLIP, IDLE, HALF and the codes through
1 kohm, 300 ps after each WCLK edge, with its registers at their reset values. Because a dark SAR on
the transistors would cost too much, its calibration starts from its last reset word with the codes
found on the model. Two bursts of 400 and then 80 mVpp, each a guard word, a preamble word and 32
PRBS7 bits, reach the terminated pad 5 dark words apart. The first starts 8 bits after the start of
hb_ctrl's guard word at the pad, so hb_ctrl must align the word clock on it. The word errors and data
bits are those of hb_ctrl's ``word``, ``word_valid`` and checker against the bits sent. The following
table gives the clean-clone check of commit @check:commit@ (transistor schematic with hb_ctrl's RTL,
the model's eye from the model).

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 22

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Word errors, both bursts
     - @lane:tt:word_errors@
     - @lane:ss:word_errors@
     - @lane:ff:word_errors@
     - 0 at every corner
   * - Data bits checked by hb_ctrl
     - @lane:tt:data_bits@
     - @lane:ss:data_bits@
     - @lane:ff:data_bits@
     - at least 64
   * - Windows outside each burst's guard and preamble (bits)
     - @lane:tt:window_error_bits@
     - @lane:ss:window_error_bits@
     - @lane:ff:window_error_bits@
     - 0, the project's own
   * - Eye at the slicer input, 80 mVpp (mV)
     - @lane:tt:eye_mv@
     - @lane:ss:eye_mv@
     - @lane:ff:eye_mv@
     - at least 120 at ss
   * - Model's eye against the lane's (%)
     - @lane:tt:eye_model_error_pct@
     - @lane:ss:eye_model_error_pct@
     - @lane:ff:eye_model_error_pct@
     - at most 20 at every corner
   * - Threshold error, 80 mVpp after 400 mVpp (%)
     - @lane:tt:vth_error_pct@
     - @lane:ss:vth_error_pct@
     - @lane:ff:vth_error_pct@
     - within ±2 at ss
   * - Threshold error, 400 mVpp first burst (%)
     - @lane:tt:burst1_vth_error_pct@
     - @lane:ss:burst1_vth_error_pct@
     - @lane:ff:burst1_vth_error_pct@
     - at most 2, the project's own (not met)
   * - Energy over both bursts' data (pJ/bit)
     - @lane:tt:energy_pj_bit@
     - @lane:ss:energy_pj_bit@
     - @lane:ff:energy_pj_bit@
     - at most 1.3 at tt
   * - DAC code from hb_ctrl
     - @lane:tt:dac_code@
     - @lane:ss:dac_code@
     - @lane:ff:dac_code@
     - 0 to 255
   * - Even and odd trims from hb_ctrl
     - @lane:tt:trim_even_code@, @lane:tt:trim_odd_code@
     - @lane:ss:trim_even_code@, @lane:ss:trim_odd_code@
     - @lane:ff:trim_even_code@, @lane:ff:trim_odd_code@
     - 0 to 31
   * - Phase that hb_ctrl found on the first burst (bits)
     - @lane:tt:ctrl_slip_found@
     - @lane:ss:ctrl_slip_found@
     - @lane:ff:ctrl_slip_found@
     - 8
   * - Read latency on the pad's grid (bits)
     - @lane:tt:read_latency_bits@
     - @lane:ss:read_latency_bits@
     - @lane:ff:read_latency_bits@
     - 12, hb_ctrl's ReadLatency

The threshold error is the pad voltage that nulls the subtractor with the detectors' held values, less
the burst's mid-level, over its swing, against the same null taken at dark before the first burst. The
400 mVpp burst comes before hb_ctrl aligns the word clock, so its windows fall 8 bits early and it is
held after 8 preamble bits. Its row (threshold_strong) stands in ``signoff/pending``. The 80 mVpp
burst is held about a bit after its preamble ends, because clkdiv's hold follows the word clock edge.
Its error at ff lies beyond 2 %, where the specification does not bind it, and is listed there too. The
word errors count the bits simulated and nothing more, because a short run proves no low error rate.
The transient's largest step was @lane:tt:step_ps@, @lane:ss:step_ps@ and @lane:ff:step_ps@ ps at tt,
ss and ff.

With its second burst at 50 mVpp at ss (the stretch row weak_burst) the same check gave
@lane:ss+weak_mvpp=50:word_errors@ word errors over @lane:ss+weak_mvpp=50:data_bits@ data bits and
an eye of @lane:ss+weak_mvpp=50:eye_mv@ mV (transistor schematic).

.. figure:: plots/eye_tt.png

   The 80 mVpp burst at the slicer input over the second burst's data at tt, from the lane run at tt of
   the clean-clone check of commit @check:commit@ (transistor schematic). Drawn by ``python -m
   hohen_burst.plots --eye doc/plots/eye_tt.png --folder build/signoff/hohen-burst/spec/lane/tt`` in
   that check's clone. ``make plots`` draws it from the last ``make lane`` run at tt.

.. figure:: plots/eye_ss.png

   The same at ss, from the lane run at ss of the same check, drawn with ``--folder
   build/signoff/hohen-burst/spec/lane/ss``.

7.2 Half speed
--------------

The lane run at 5 Gb/s and tt outside CI (``make lane RATE=5`` on the RTL of commit 792277d, transistor
schematic with hb_ctrl's RTL) gave 0 word errors over the 64 data bits that hb_ctrl delivered. hb_ctrl
found phase 8 with a read latency of 11 bits, and no window fell outside its burst's guard and preamble.
The eye was 211 mV, the threshold errors +0.60 % for the 80 mVpp burst and +0.66 % for the 400 mVpp
first burst, and the energy 0.90 pJ/bit, in 14.9 CPU minutes. The model's eye at the lane's phase was
20.3 % off the lane's. The row model_agreement holds that difference to 20 % at 10 Gb/s only. At half
speed the lane bench gives the lane six more dark reset words ahead of calibration's last, so the second
hold capacitors start from dark as after a calibration. The half-speed lane has not been run at ss or
ff.

7.3 Detectors
-------------

The detector bench (``python -m hohen_burst.detector``) holds both detectors, the three followers and
the subtractor with its load, driven through the channel from the TIA model. Each deck starts from the
DC point with the detectors in reset and settles through the lane's dark reset windows, three words at
10 Gb/s and two at 5 Gb/s. It then runs either the preamble at 80 mVpp for the attack, or a 200 mVpp
burst of 72 ones and 72 zeros in hold for the droop and the hold time constant. The following table
gives its figures from the clean-clone check of commit @check:commit@ (transistor schematic).

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 22

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Attack time constant, 10 Gb/s (ns)
     - @detector:tt:attack_tau_ns@
     - @detector:ss:attack_tau_ns@
     - @detector:ff:attack_tau_ns@
     - at most 0.174
   * - Hold time constant, leakage included (ns)
     - @detector:tt:hold_tau_ns@
     - @detector:ss:hold_tau_ns@
     - @detector:ff:hold_tau_ns@
     - at least 100
   * - Droop over 72 identical bits, 200 mVpp (%)
     - @detector:tt:droop_pct@
     - @detector:ss:droop_pct@
     - @detector:ff:droop_pct@
     - at most 5 at ss
   * - Attack time constant, HALF = 1 (ns)
     - @detector:tt:attack_tau_half_ns@
     - @detector:ss:attack_tau_half_ns@
     - @detector:ff:attack_tau_half_ns@
     - at most 0.347, the project's own
   * - Hold time constant, HALF = 1 (ns)
     - @detector:tt:hold_tau_half_ns@
     - @detector:ss:hold_tau_half_ns@
     - @detector:ff:hold_tau_half_ns@
     - at least 100, the project's own
   * - Droop over 72 identical bits, HALF = 1 (%)
     - @detector:tt:droop_half_pct@
     - @detector:ss:droop_half_pct@
     - @detector:ff:droop_half_pct@
     - at most 5 at ss, the project's own

The attack limit is -LT/ln(delta) with L = 8 charging bits and delta = 0.01. At ss the bench also runs
544 data bits, 400 of them PRBS7, in hold ahead of the identical bits. The threshold then drifts
@detector:ss:drift_pct_per_100_bits@ % of swing a 100 bits, and @detector:ss:droop_long_pct@ % at the
end (row droop_long, at most 5 %, the project's own), so a burst of up to
@detector:ss:longest_burst_bits@ bits keeps it within 2 % of swing. Longer bursts need detectors that
refresh without creeping.

7.4 Crossings
-------------

At each crossing of the specification's ranges the model bench measures the dark point, the gain and
the transistor pulse response, and gives the peak-distortion eye of the 80 mVpp burst. The following
table gives these rows of the project's own from the clean-clone check of commit @check:commit@ (model
on the transistor schematic's pulse response).

.. list-table::
   :header-rows: 1
   :widths: 40 20 16 24

   * - Crossing
     - Eye (mV)
     - Gain
     - Limit
   * - ss at -40 °C (eye_ss_cold)
     - @model:ss+temp=-40:eye_mv@
     - @model:ss+temp=-40:gain@
     - at least 120 mV
   * - ff at 105 °C and 0.665 V (eye_ff_hot_low)
     - @model:ff+temp=105+vdd=0.665:eye_mv@
     - @model:ff+temp=105+vdd=0.665:gain@
     - at least 120 mV (not met)
   * - ss, passives at 0.8 (eye_ss_passives_low)
     - @model:ss+rfac=0.8+cfac=0.8:eye_mv@
     - @model:ss+rfac=0.8+cfac=0.8:gain@
     - at least 120 mV (not met)
   * - ff, passives at 1.2 (eye_ff_passives_high)
     - @model:ff+rfac=1.2+cfac=1.2:eye_mv@
     - @model:ff+rfac=1.2+cfac=1.2:gain@
     - at least 120 mV

Every stage's gain is gm R with gm from a fixed bias current, so the eye follows the passives. Two
constant-gm biases were tried and taken back (design review, finding L3, and the design failures,
section 1.3).

8 Power
=======

The idle bench (``python -m hohen_burst.idle``) runs the whole lane on hb_ctrl's codes with idle
enabled. It takes the active power over a burst's data and the idle power over the last idle word, on
the lane's VDD with the clock buffers and clkdiv, then wakes the lane on hb_ctrl's strobe and checks the
next burst. The following table gives its figures at 10 Gb/s from the clean-clone check of commit
@check:commit@ (transistor schematic).

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 22

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Active power (mW)
     - @idle:tt:active_power_mw@
     - @idle:ss:active_power_mw@
     - @idle:ff:active_power_mw@
     -
   * - Idle power (mW)
     - @idle:tt:idle_power_mw@
     - @idle:ss:idle_power_mw@
     - @idle:ff:idle_power_mw@
     -
   * - Idle power against active (%)
     - @idle:tt:idle_pct@
     - @idle:ss:idle_pct@
     - @idle:ff:idle_pct@
     - at most 10 at tt
   * - Word errors in the burst after idle
     - @idle:tt:wake_errors@
     - @idle:ss:wake_errors@
     - @idle:ff:wake_errors@
     - 0 at every corner
   * - Threshold error of that burst, 80 mVpp (%)
     - @idle:tt:wake_vth_error_pct@
     - @idle:ss:wake_vth_error_pct@
     - @idle:ff:wake_vth_error_pct@
     - within ±2 at ss, the project's own
   * - Threshold settled to 0.25 mV after IDLE falls (ns)
     - @idle:tt:wake_settle_ns@
     - @idle:ss:wake_settle_ns@
     - @idle:ff:wake_settle_ns@
     -

IDLE fell @idle:tt:wake_lead_ns@, @idle:ss:wake_lead_ns@ and @idle:ff:wake_lead_ns@ ns ahead of the
guard at tt, ss and ff. The burst after idle is taken on an aligned word clock, as after the bursts
that come before any idle state in service, so POR is released on the pad's grid in this bench. The
first burst after POR, before the SLIP requests, is the lane's first burst (section 7.1). The energy
per bit at 10 Gb/s is given in section 7.1.

At 5 Gb/s and tt the idle bench, run outside CI on commit 0d93b29, before the burst after idle was
aligned, gave an active power of 4.55 mW and an idle power of 0.027 mW (0.60 % against the 10 %), with 0
word errors and a threshold error of +0.39 % in the burst after idle. The lane run at 5 Gb/s outside CI
gave 0.91 pJ/bit. Both are on the transistor schematic.

9 Offset, penalty and yield
===========================

9.1 Offset and trim
-------------------

Each slicer's trim is a 7-fin auxiliary pair beside its 10-fin input pair. Two static 5-bit R-2R
ladders, one on the code and one on its complement, set the auxiliary gates through resistive networks
that also take the input common mode, so the gate difference is (2c - 32)/32 of about +-91 mV and
code 16 is balanced. No node of the trim is clocked, so a wire load only adds to a static filter, and
the gates settle to 0.1 % within 0.4 ns of a code change, well inside the two words that hb_ctrl
discards after it.

The offset bench (``python -m hohen_burst.offset``, behind ``make offset``) draws a threshold offset of
10 mV sigma for every transistor of the front end, CTLE, limiter, clock buffer and both slicers, for 20
fixed seeds. It calibrates each sample by hb_ctrl's own steps. The chain's level at each DAC code that
the steps reach comes from a DC operating point of the static chain through the limiter. The decisions
come from the two slicers themselves in one resumed transient, fed through the limiter's output resistance
and capacitance and clocked by sources shaped like the sample's own clock buffer outputs. A slicer reads
high above its trip point and a higher trim code lowers that point, so most of hb_ctrl's decisions follow
from a few others, and only those few are asked, each placed by the difference of the slicer's decision
nodes after the clock edge. Each slicer's trim common-mode node starts precharged to its clocked level,
and no decision counts before two of that node's time constants. The residual is each slicer's trip
point referred to the pad, less the mid-level of an 80 mVpp preamble that the sample's own detectors
acquired through the channel. The following table gives its figures from the clean-clone check of
commit @check:commit@ (offset bench, seed 1, transistor schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Worst residual at the pad (mV)
     - @offset:tt:residual_max_mv@
     - @offset:ss:residual_max_mv@
     - @offset:ff:residual_max_mv@
     - at most 4
   * - Samples trimmed
     - @offset:tt:samples@
     - @offset:ss:samples@
     - @offset:ff:samples@
     - at least 20
   * - Input-referred sigma before trim (mV)
     - @offset:tt:sigma_mv@
     - @offset:ss:sigma_mv@
     - @offset:ff:sigma_mv@
     -
   * - DAC reach at the pad (mV)
     - @offset:tt:dac_full_scale_mv@
     - @offset:ss:dac_full_scale_mv@
     - @offset:ff:dac_full_scale_mv@
     -
   * - Residual, 20 mV planted on a CTLE tail (mV)
     - @offset:tt:planted_residual_mv@
     - @offset:ss:planted_residual_mv@
     - @offset:ff:planted_residual_mv@
     - at most 4
   * - Largest CPU time of a sample (s)
     - @offset:tt:sample_cpu_s@
     - @offset:ss:sample_cpu_s@
     - @offset:ff:sample_cpu_s@
     -
   * - CPU time of the run (min)
     - @offset:tt:cpu_min@
     - @offset:ss:cpu_min@
     - @offset:ff:cpu_min@
     -

The residual left after trim is set mostly by the detectors' own mismatch, which the dark calibration
cannot see, and by half a trim step. The sigma agrees with the model bench's (section 9.2) within the
spread that 20 samples leave. Each of a sample's 25 to 40 decisions is a clock period of the slicers'
transient. In this check no sample cost more than the 10 CPU s planned, while in the check of commit
0a9401a, on a more loaded host, a sample cost up to 17.4 CPU s.

9.2 Model
---------

The model bench (``python -m hohen_burst.blocks``) measures the model's parameters on the transistor
blocks, with 20 fixed-seed mismatch samples for the offset sigma, and runs the model. The model follows
Section III of "Influence of Random DC Offsets on Burst-Mode Receiver Sensitivity" with a p-i-n front
end (G = 1) and Gaussian beta. The penalty is quoted at 99.7 % yield and an estimated BER of 1e-10,
with 3 mV rms from the TIA, the chain's noise from a .noise run, the threshold's noise and no jitter.
The residual after trim takes the largest measured trim step, and beta's mean moves by the 2 %
threshold error. The yield is taken at the offset-free sensitivity plus 1 dB. The following table gives
the clean-clone check of commit @check:commit@ (model, on parameters from the transistor schematic).

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 22

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Penalty at 99.7 % yield, 10 Gb/s (dB)
     - @model:tt:penalty_10g_db@
     - @model:ss:penalty_10g_db@
     - @model:ff:penalty_10g_db@
     - at most 1, 0.3 stretch (not met)
   * - Penalty at 99.7 % yield, 5 Gb/s (dB)
     - @model:tt:penalty_5g_db@
     - @model:ss:penalty_5g_db@
     - @model:ff:penalty_5g_db@
     - at most 1, 0.3 stretch (not met)
   * - Yield at the offset-free sensitivity plus 1 dB, lower rate
     - @model:tt:yield@
     - @model:ss:yield@
     - @model:ff:yield@
     -
   * - Noise at the pad, as assumed (mV rms)
     - @model:tt:noise_mv@
     - @model:ss:noise_mv@
     - @model:ff:noise_mv@
     -
   * - Input-referred offset sigma (mV)
     - @model:tt:sigma_mv@
     - @model:ss:sigma_mv@
     - @model:ff:sigma_mv@
     -
   * - DAC step at the pad, mean (mV)
     - @model:tt:dac_step_mv@
     - @model:ss:dac_step_mv@
     - @model:ff:dac_step_mv@
     -
   * - DAC reach over sigma, codes that null
     - @model:tt:dac_reach_sigma@
     - @model:ss:dac_reach_sigma@
     - @model:ff:dac_reach_sigma@
     - at least 4
   * - Largest trim step at the pad (mV)
     - @model:tt:trim_step_max_mv@
     - @model:ss:trim_step_max_mv@
     - @model:ff:trim_step_max_mv@
     -
   * - Share of chips that DAC and trims reach
     - @model:tt:coverage@
     - @model:ss:coverage@
     - @model:ff:coverage@
     -
   * - Gain from pad to slicer input
     - @model:tt:gain@
     - @model:ss:gain@
     - @model:ff:gain@
     -

The residual after trim is set by the DAC's largest step and the trim's largest step referred to the
pad, both near 1 mV since the trim has no clocked node. The stretch goal of 0.3 dB is not met.

.. figure:: plots/bathtub.png

   Estimated BER against sampling phase for the 80 mVpp burst and for a burst at the 99.7 % yield
   sensitivity, with beta at its 99.7 % point, at both speeds. Model on the typed-in tt parameters of
   ``tests/cases/model_tt.json``, not on the model bench's, drawn outside CI by ``python -m
   hohen_burst.modelplots --parameters tests/cases/model_tt.json`` (part of ``make plots``).

.. figure:: plots/yield_sensitivity.png

   Yield against sensitivity over the Monte Carlo chips at both speeds, from the same model run and
   command as the bathtub.

9.3 Calibration in the logic
----------------------------

The logic bench (``python -m hohen_burst.logic``) runs hb_ctrl's RTL under cocotb on Icarus around
the lane model in 53 cases, from random offsets and the ends of the DAC and trims to bursts at both
speeds, awkward starts and writes, and each time-out. The reset test fails on any unknown output bit.
The following table gives the clean-clone check of commit @check:commit@ (RTL).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - Worst calibration residual (LSB)
     - @logic:tt:cal_residual_lsb@
     - at most 1
   * - Word errors, both speeds
     - @logic:tt:word_errors@
     - 0
   * - Offset and saturation flags wrong
     - @logic:tt:flag_errors@
     - 0
   * - Sequences ending otherwise than expected
     - @logic:tt:sequence_errors@
     - 0, the project's own
   * - Output bits unknown after reset
     - @logic:tt:reset_unknown_bits@
     - 0

10 Wire-load study
==================

Layout on this kit is stood in for by doubling every net's wire load. The following table gives the
lane with doubled loads from the clean-clone check of commit @check:commit@ (transistor schematic).
Its figures with single loads are those of section 7.1.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 22

   * - Figure, wire loads x2
     - tt
     - ss
     - ff
     - Limit
   * - Word errors
     - @lane:tt+wirefac=2:word_errors@
     - @lane:ss+wirefac=2:word_errors@
     - @lane:ff+wirefac=2:word_errors@
     - 0 at every corner
   * - Eye, 80 mVpp (mV)
     - @lane:tt+wirefac=2:eye_mv@
     - @lane:ss+wirefac=2:eye_mv@
     - @lane:ff+wirefac=2:eye_mv@
     - at least 120 at ss
   * - Threshold error, 80 mVpp (%)
     - @lane:tt+wirefac=2:vth_error_pct@
     - @lane:ss+wirefac=2:vth_error_pct@
     - @lane:ff+wirefac=2:vth_error_pct@
     - within ±2 at ss (not met)
   * - Threshold error, 400 mVpp (%)
     - @lane:tt+wirefac=2:burst1_vth_error_pct@
     - @lane:ss+wirefac=2:burst1_vth_error_pct@
     - @lane:ff+wirefac=2:burst1_vth_error_pct@
     -

The following table gives the subtractor's gain and bandwidth from the pad to its differential output,
loaded by the DAC, CTLE and limiter, from ``hohen_burst.wireload.subtractor_ac`` outside CI (transistor
schematic).

+-----------------+-------+-------+-------+-------+-------+-------+
| Figure          | x1 tt | x2 tt | x1 ss | x2 ss | x1 ff | x2 ff |
+=================+=======+=======+=======+=======+=======+=======+
| Gain            | 2.22  | 2.22  | 1.65  | 1.65  | 2.06  | 2.06  |
+-----------------+-------+-------+-------+-------+-------+-------+
| Bandwidth (GHz) | 13.3  | 13.3  | 10.1  | 10.0  | 11.2  | 11.1  |
+-----------------+-------+-------+-------+-------+-------+-------+

Two causes of the threshold's move with the loads were found outside CI. The lane bench's dark reference
opened its pad window at a PDHOLD pulse during power-up, which is mended, and each detector's window
switch at OUT closes again after PDRST falls onto a node left at the rail, which is not (design failures,
section 1.12). ``make wireload`` runs the lane, the model bench, the detector bench and the subtractor at
x1 and x2 side by side. Its run at tt on commit 5b3cb8d, outside CI and before the DAC's wider reach, gave
detector hold time constants of 820 and 460 ns, attack 0.043 ns at both, and threshold errors of +0.82
and -3.60 % for the 80 mVpp burst.

11 Logic layout
===============

hb_ctrl is laid out by the stock ORFS flow for ASAP7 (``flow/run``, one core), synthesized at the slow
corner and repaired at the slow and fast corners with a 20 ps hold margin, at 15 % core utilisation and
with signals up to M5. The flow bench times the routed layout at both corners with a 5 % derate. The
following table gives the clean-clone check of commit @check:commit@ (routed layout).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow and fast corners (ns)
     - @flow:tt:setup_slack_ns@
     - at least 0
   * - Worst hold slack, slow and fast corners (ns)
     - @flow:tt:hold_slack_ns@
     - at least 0
   * - Routing violations
     - @flow:tt:drc_violations@
     - 0

DE and DO change late in the word, so only the word former's lock search and a data word's selection
at the offset already kept work from them in the cycle in which they arrive. The phase and the SLIP
requests are worked out a word later from the kept offset, and the time-out count takes a preamble miss
a word after that (design failures, sections 1.17 and 1.19). The register read port is a two-cycle
path. The request budget is given in section 6.2.

.. figure:: plots/layout.png

   Routed layout of hb_ctrl from the flow bench's run in the clean-clone check of commit
   @check:commit@, drawn in that check's clone by ``hohen_burst/layoutplot.py --folder
   build/signoff/hohen-burst/spec/flow/tt/flow`` under KLayout's Python (``make layout-plot`` draws it
   from the last run of ``make flow``).

12 Check and planted faults
===========================

The clean-clone check runs ``.ci/run`` in a fresh clone, which runs the tests and then ``signoff run
signoff/hohen-burst.toml``. On commit @check:commit@ it used @check:cpu_min@ CPU minutes and
@check:wall_min@ minutes of wall time on 8 cores, against a budget of 200 CPU minutes and 60 minutes.
The lane runs took @lane:tt:cpu_min@, @lane:ss:cpu_min@ and @lane:ff:cpu_min@ CPU minutes at tt, ss
and ff, the detector bench @detector:tt:cpu_min@, @detector:ss:cpu_min@ and @detector:ff:cpu_min@, the
model bench @model:tt:cpu_min@, @model:ss:cpu_min@ and @model:ff:cpu_min@, the idle bench
@idle:tt:cpu_min@, @idle:ss:cpu_min@ and @idle:ff:cpu_min@, the offset bench @offset:tt:cpu_min@,
@offset:ss:cpu_min@ and @offset:ff:cpu_min@, the logic bench @logic:tt:cpu_min@ and the flow bench
@flow:tt:cpu_min@. The check ends
SIGNOFF OPEN, because every row that it misses stands in ``signoff/pending``, and it caught all six
planted faults in 755 s. Only SIGNOFF PASS is a sign-off. The check of commit 1572753 had used 289.4
CPU minutes and 83.9 minutes on the same host. The block measurements that every training repeats, the
lane's timing run and pad nulls, the detector bench's settling and the offset bench's decisions were
made cheaper since (design failures, sections 1.6, 1.9, 1.10 and 1.11).

The planted faults are listed in the following table. Each is a patch under ``tests/faults/`` that the
sign-off applies to a copy of the project.

+-----------------------+----------------------------------------------+-----------------------------------------------+
| Fault                 | Slip                                         | Caught by                                     |
+=======================+==============================================+===============================================+
| odd_slicer_even_clock | the odd slicer on the even clock             | ``tests/test_phases.py``, a lane deck of      |
|                       |                                              | alternating bits                              |
+-----------------------+----------------------------------------------+-----------------------------------------------+
| dac_msb_leg           | the DAC's MSB leg resistor given the series  | ``tests/test_dac.py``, the DAC's steps at its |
|                       | value                                        | major carries                                 |
+-----------------------+----------------------------------------------+-----------------------------------------------+
| logic_no_discard      | the SAR reads the word after a code write    | the logic bench's row logic_cal               |
+-----------------------+----------------------------------------------+-----------------------------------------------+
| model_beta_sign       | the sign of beta swapped                     | the model's tests                             |
+-----------------------+----------------------------------------------+-----------------------------------------------+
| model_pulse_reader    | the pulse-response reader garbled            | the model's tests                             |
+-----------------------+----------------------------------------------+-----------------------------------------------+
| flow_route_cut_short  | detailed routing stopped after its first     | the flow bench's row flow_drc                 |
|                       | pass                                         |                                               |
+-----------------------+----------------------------------------------+-----------------------------------------------+

13 Not met
==========

The rows in the following table are not met. Each stands in ``signoff/pending`` with its reason and
the attempts made.

+-------------------------------------+---------+-------------------------------------------------------------+
| Row                                 | Section | Cause                                                       |
+=====================================+=========+=============================================================+
| threshold_strong                    | 7.1     | the first burst comes before the word clock is aligned      |
+-------------------------------------+---------+-------------------------------------------------------------+
| eye_ff_hot_low, eye_ss_passives_low | 7.4     | the gain follows the passives                               |
+-------------------------------------+---------+-------------------------------------------------------------+
| wire_threshold                      | 10      | the node that moves the threshold is not found              |
+-------------------------------------+---------+-------------------------------------------------------------+

``signoff/pending`` also lists parts of the plan not done yet and figures beyond a limit at a corner
that the specification does not bind, among them half speed at ss and ff, the sampling phase in the
timing budget, the 80 mVpp threshold error at ff, the crossings at which a block testbench does not
start, and the CI budget.
