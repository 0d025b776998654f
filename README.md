# hohen-burst

hohen-burst is a DC-coupled burst-mode receiver slice for the upstream port of an optical line
terminal. It takes the single-ended output of a burst-mode TIA at a pad, finds each burst's decision
threshold from top and bottom peak detectors during a 16-bit 1100 preamble, and delivers 16-bit
words at 625 MHz from 10 Gb/s NRZ. It is a pre-layout design on the ASAP7 predictive FinFET kit at
0.7 V, written as hand-made ngspice subcircuits, with its control logic (hb_ctrl) in SystemVerilog.
The threshold path is calibrated at dark level as a whole: with the detectors held in reset, an 8-bit
DAC at the subtractor's load nulls the offsets of the followers, detectors and amplifiers together,
and each slicer's 5-bit trim then removes what is left for that slicer. hb_ctrl finds the codes by
successive approximation on each slicer's own decisions.

## 1 Block diagram

The data path runs left to right. The TIA model, the channel, the clock source and POR belong to the
bench.

    TIA model   channel            lane
    50 ohm  ->  RLGC ladder  -> PAD -+- term (50 ohm to VTT)
    0.35 V      6 dB @ 5 GHz         +- follower ------------------------------+
                150 fF at pad        +- pkdet_top - follower -+- R -+           v
                                     +- pkdet_bot - follower -+- R -+-> VAVG -> subtractor -> ctle -> limamp -+-> slicer E -> demux8 E -> DE[7:0]
                                                                         idac8 at the load                    +-> slicer O -> demux8 O -> DO[7:0]
    CKP/CKN 5 GHz -> clkbuf -> slicers, demuxes, clkdiv -> WCLK 625 MHz
    clkdiv decodes the detectors' reset and hold windows from PDRSTREQ and PDHOLDREQ, each registered in
    the middle of the word that requests it and applied from the next; POR alone resets it
    bias mirrors IBIAS (20 uA) into VBN and VBP for every tail
    hb_ctrl (RTL on WCLK): burst sequencer, SAR calibration, PRBS7, word former with SLIP, registers

## 2 Results

The lane figures below are from the lane bench (`python -m hohen_burst.lane`, the script behind
`make lane`), one run for each corner of the specification, with two bursts of 64 bits each, the DAC
code that each corner's dark calibration found and both trims at 16. The tt column was run by
`signoff sim signoff/hohen-burst.toml lane --corner tt`, and the ss and ff columns outside signoff on
the same cells with the same script. `signoff run` in a clean clone repeated every column and gave
the same figures; the 50 mVpp rows come from that run alone.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Word errors, 400 then 80 mVpp | 0 | 0 | 0 | 0 at every corner |
| Data bits compared | 64 | 64 | 64 | at least 64 |
| Eye at the slicer input, 80 mVpp burst | 211 mV | 164 mV | 200 mV | 120 mV at ss |
| Threshold error, 80 mVpp after 400 mVpp | 0.67 % | 3.19 % | 0.38 % | 2 % at ss (not met) |
| Threshold error, 400 mVpp burst | 5.3 % | 5.4 % | 4.6 % | none |
| Energy over both bursts' data | 0.46 pJ/bit | 0.39 pJ/bit | 0.54 pJ/bit | 1.3 pJ/bit at tt |
| Dark calibration code | 130 | 133 | 129 | 0 to 255 |
| Word errors, every wire load doubled | 0 | 6 of 6 | 0 | 0 (not met at ss) |
| Eye at the slicer input, wire loads doubled | 208 mV | 162 mV | 198 mV | 120 mV at ss |
| Word errors, second burst at 50 mVpp | 0 | 0 | 0 | 0 (stretch) |
| Eye at the slicer input, 50 mVpp burst | 140 mV | 108 mV | 133 mV | none |

All figures come from the transistor schematic with 0.15 fF of wire load on every net (0.3 fF where
doubled). The channel's loss at 5 GHz is 6.03 dB (`python -m hohen_burst.channel`, ngspice ac of
`bench/channel.sp`). The 400 mVpp burst's threshold is high because the follower compresses below
0.3 V at its input, which calibration at dark can't see. That burst still has an eye of 368 to 422 mV
at the slicer.

A short run proves no low error rate, and ngspice's devices are silent in transient: the word
errors count the bits simulated and nothing more. Rows of the specification that are not met yet are
listed, with their reasons, in `signoff/pending`.

## 3 Use

Two commands do all the set-up on a fresh machine. Both create the Python environment (numpy,
scipy, matplotlib, pytest in `.venv`) on first use.

| Command | What it does |
|---|---|
| `make lane [CORNER=tt\|ss\|ff] [WIRE=1\|2]` | two bursts through the transistor lane, prints the figures |
| `make check` | the tests, then `signoff run signoff/hohen-burst.toml` |
| `make plots` | the channel loss and the typical eye in `doc/plots/` |

`make lane RATE=5`, `make offset`, `make budget`, `make yield` and `make wireload` are not built yet;
each says so and exits non-zero.

## 4 Tools

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, GNU make, Python 3.11 and
`signoff`, the sign-off command installed on the machine. `signoff` judges every row of the
specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means every miss is on the pending list.

## 5 Files

The following table lists the folders.

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, `frontend.sp` and `lane.sp` above them, `behavioural/` views for fast runs |
| `bench/` | TIA model, channel, bench drivers, `blocks/` testbenches of each block |
| `hohen_burst/` | lane bench, measurements, channel analysis, ngspice runner, plots |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | pytest, `faults/` planted bugs |
