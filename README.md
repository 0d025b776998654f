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
`make lane`), one run for each corner of the specification on the transistor schematic, with two bursts
of 64 bits each. Each run first measures the model's parameters and this lane's own offsets on its
blocks at that corner, runs hb_ctrl's calibration on that model (the RTL under cocotb on Icarus), and
then loads the codes that hb_ctrl found and replays its requests into the transistor lane. The pad's
word grid lies 8 bits off the word clock, as after a POR released 8 bits late, so every run is
aligned by the four SLIP requests that hb_ctrl makes after the first burst. The figures are from the
`signoff run` of the clean-clone CI check of commit a8d0416, from which this release differs in
documents only. The transient's largest step is 4 ps at tt and
ss and 2 ps at ff, where a coarser step stops ngspice.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Word errors, 400 then 80 mVpp | 0 | 0 | 0 | 0 at every corner |
| Data bits compared | 64 | 64 | 64 | at least 64 |
| Eye at the slicer input, 80 mVpp burst | 217 mV | 165 mV | 204 mV | 120 mV at ss |
| Model's eye at the lane's sampling phase | 212 mV | 170 mV | 200 mV | within 20 % |
| Threshold error, 80 mVpp after 400 mVpp | -0.79 % | -0.35 % | -1.36 % | 2 % at ss |
| Threshold error, 400 mVpp burst | 2.75 % | 2.22 % | 1.61 % | 2 %, the project's own (not met) |
| Energy over both bursts' data | 0.46 pJ/bit | 0.38 pJ/bit | 0.54 pJ/bit | 1.3 pJ/bit at tt |
| DAC code, then trims, from hb_ctrl | 122, 16, 16 | 117, 17, 17 | 121, 16, 16 | 0 to 255, 0 to 31 |
| Slip found on the first burst | 8 bits | 8 bits | 8 bits | 8 |
| CPU time of the run | 13.5 min | 13.4 min | 18.4 min | none |

With every wire load doubled, the same check gave 0, 0 and
0 word errors at tt, ss and ff and eyes of 211, 161 and
200 mV (limit 120 mV at ss). The threshold error of the 80 mVpp burst then moved to
-7.30, -5.79 and -6.78 %, which no row
binds; this is listed for the wire-load study. With the second burst at 50 mVpp (a stretch row) it gave
0, 0 and 0 word errors, with
eyes of 142, 106 and 134 mV.

The model bench (`python -m hohen_burst.blocks`) measures the model's parameters on the transistor
blocks, with 20 fixed-seed mismatch samples for the offset sigma, and runs the model on them. The
following table gives its figures from the same check. The penalty is at 99.7 % yield and an
estimated BER of 1e-10, with the noise that the model assumes: 3 mV rms from the TIA, the chain's own
from a .noise run, and the threshold's.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Offset sensitivity penalty, 10 Gb/s | 0.40 dB | 0.53 dB | 0.26 dB | 1 dB (0.3 dB stretch) |
| Offset sensitivity penalty, 5 Gb/s | 0.39 dB | 0.53 dB | 0.25 dB | 1 dB (0.3 dB stretch) |
| Noise at the pad, as the model assumes it | 3.13 mV | 3.16 mV | 3.09 mV | none |
| Input-referred offset sigma | 23.9 mV | 24.3 mV | 24.2 mV | none |
| DAC step at the pad | 1.08 mV | 0.95 mV | 0.74 mV | none |
| DAC reach at the pad, codes that null | 115 mV | 58.8 mV | 39.2 mV | four sigma (not met) |
| Peak-distortion eye, 80 mVpp, best phase | 227 mV | 171 mV | 204 mV | none |
| Gain from pad to slicer input | 4.05 | 2.58 | 4.87 | none |

The DAC's reach is taken from the codes whose null the chain can follow at the pad. At ss and ff
code 0 does not null below 0.55 V at the pad, where the subtractor's signal side compresses behind
the larger signal follower, so the reach falls to the side of code 64. Its linear reach, 128 steps, is
larger. This is listed in `signoff/pending` for the offset bench. The logic bench
(`python -m hohen_burst.logic`, 34 cases around the model) gave a worst calibration residual of
0.74 LSB, no word error at 10 and 5 Gb/s, no flag error and no unknown output bit after
reset.

At each crossing of the specification's ranges the model bench measures the dark point, the gain
and the transistor pulse response, and gives the peak-distortion eye of the 80 mVpp burst. The
following table gives these rows of the project's own from the same check.

| Crossing | Eye | Gain | Limit |
|---|---|---|---|
| ss at -40 C (eye_ss_cold) | 391 mV | 8.00 | 120 mV |
| ff at 105 C and 0.665 V (eye_ff_hot_low) | 78.4 mV | 1.67 | 120 mV (not met) |
| ss with the passives at 0.8 (eye_ss_passives_low) | 49.8 mV | 1.07 | 120 mV (not met) |
| ff with the passives at 1.2 (eye_ff_passives_high) | 432 mV | 11.09 | 120 mV |

Every gain is gm R with gm from a fixed bias current, so the eye follows the passives (review finding
L3, two recorded attempts taken back).

All lane figures come from the transistor schematic with 0.15 fF of wire load on every net; the
penalty, noise and sigma come from the model on parameters that the model bench measured on the
schematic. The channel's loss at 5 GHz is 6.03 dB (`python -m hohen_burst.channel`, ngspice ac of
`bench/channel.sp`). The 400 mVpp burst's threshold is still above 2 % at tt and ss because the
followers compress at the burst's trough and the first burst is held after 8 preamble bits.

Four planted faults, each a patch under `tests/faults/` that the sign-off applies to a copy of the
project, show that the checks catch a designer's slip. The following table lists them.

| Fault | Slip | Caught by |
|---|---|---|
| `odd_slicer_even_clock` | the odd slicer on the even clock | `tests/test_phases.py`, a 4.5 ns lane deck of alternating bits at tt |
| `logic_no_discard` | the SAR reads the word after a code write | the logic bench's row logic_cal |
| `model_beta_sign` | the sign of the threshold level swapped | the model's tests |
| `model_pulse_reader` | the pulse-response reader garbled | the model's tests |

The clean-clone check of commit a8d0416 (`.ci/run` in a fresh clone with an empty HOME, on 8 cores)
took 2363 s, of which the rows took 1883 s and the faults 268 s. `make check` used 168.1 CPU minutes,
158.5 of them in the bench runs, against a budget of 60 minutes on 8 cores and 200 CPU minutes.

A short run proves no low error rate, and ngspice's devices are silent in transient: the word
errors count the bits simulated and nothing more. Rows of the specification that are not met yet are
listed, with their reasons, in `signoff/pending`.

## 3 Use

Every target creates the Python environment (numpy, scipy, matplotlib, pytest and cocotb 2.1.0 in
`.venv`) on first use.

| Command | What it does |
|---|---|
| `make lane [CORNER=tt\|ss\|ff] [WIRE=1\|2]` | the model of the corner, hb_ctrl's calibration on it, and two bursts through the transistor lane on its codes |
| `make budget [CORNER=...]` | the model's parameters from the blocks, then the peak-distortion eye and the voltage and timing budget |
| `make yield [CORNER=...]` | the same parameters, then the offset Monte Carlo, the penalty and the yield at both speeds |
| `make logic` | hb_ctrl around the lane model (cocotb on Icarus) and the reset test |
| `make check` | the tests, then `signoff run signoff/hohen-burst.toml` |
| `make plots` | the channel loss, the typical eye, the model's bathtub and its yield against sensitivity in `doc/plots/` |

`make lane RATE=5`, `make offset` and `make wireload` are not built yet; each says so and exits
non-zero.

## 4 Tools

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, Icarus Verilog (`.ci/run` installs
Debian's package where the image has none), GNU make, Python 3.11 and `signoff`, the sign-off
command installed on the machine. `signoff` judges every row of the
specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means every miss is on the pending list.

## 5 Files

The following table lists the folders.

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, `frontend.sp` and `lane.sp` above them, `behavioural/` views of the first lane for fast runs (their divider still applies requests in the word that raises them) |
| `rtl/`, `tb/` | hb_ctrl in SystemVerilog, its cocotb bench and reset test |
| `bench/` | TIA model, channel, bench drivers, `blocks/` testbenches of each block |
| `hohen_burst/` | lane bench, model bench (`blocks.py`), the model, the lane model and logic bench, measurements, channel analysis, ngspice runner, plots |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | pytest, `cases/` inputs written here, `faults/` planted bugs |
