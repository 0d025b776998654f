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
aligned by the four SLIP requests that hb_ctrl makes after the first burst. Unless a figure names
another run, it is from the `signoff run` of the clean-clone CI check of commit 5c582af. The
transient's largest step is 4 ps at tt and ss and 2 ps at ff, where a coarser step stops ngspice.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Word errors, 400 then 80 mVpp | 0 | 0 | 0 | 0 at every corner |
| Data bits compared | 64 | 64 | 64 | at least 64 |
| Eye at the slicer input, 80 mVpp burst | 216 mV | 173 mV | 199 mV | 120 mV at ss |
| Model's eye at the lane's sampling phase | 210 mV | 176 mV | 196 mV | within 20 % |
| Threshold error, 80 mVpp after 400 mVpp | +2.17 % | +1.54 % | -1.94 % | 2 % at ss |
| Threshold error, 400 mVpp burst | 2.82 % | 1.92 % | 1.66 % | 2 %, the project's own (not met at tt) |
| Energy over both bursts' data | 0.46 pJ/bit | 0.39 pJ/bit | 0.54 pJ/bit | 1.3 pJ/bit at tt |
| DAC code, then trims, from hb_ctrl | 120, 16, 16 | 117, 17, 17 | 122, 16, 16 | 0 to 255, 0 to 31 |
| Slip found on the first burst | 8 bits | 8 bits | 8 bits | 8 |
| CPU time of the run | 14.8 min | 14.4 min | 20.4 min | none |

Both detectors now stop charging once the charger's replica carries less than a set current, because
the charger left in weak inversion near balance crept on after the first preamble pulse and missed the
attack time constant at ss (design failures, section 1.1). This moved the 80 mVpp burst's threshold
error from -0.35 to +1.54 % at ss and from -0.79 to +2.17 % at tt against the previous check, above the 2 % that the
specification binds at ss. That is listed in `signoff/pending`.

With the second burst at 50 mVpp (a stretch row) the same check gave 0, 0 and 0 word errors at tt,
ss and ff, with eyes of 145, 111 and 130 mV.

### 2.1 Detectors

The detector bench (`python -m hohen_burst.detector`) holds both detectors, the three followers and
the subtractor with its load, driven through the channel from the TIA model. Each deck starts from
rest and settles through dark resets as the lane does, then runs the 1100 preamble at the weak burst's
swing for the attack, and a 200 mVpp burst with 72 ones and 72 zeros in hold for the droop and hold
time constant. The following table gives its figures from the same check.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Attack time constant, 10 Gb/s | 0.078 ns | 0.130 ns | 0.043 ns | 0.174 ns |
| Hold time constant, leakage included | 1641 ns | 1565 ns | 1965 ns | at least 100 ns |
| Droop over 72 identical bits, 200 mVpp | 0.17 % | 0.12 % | 0.19 % | 5 % at ss |
| Attack time constant, HALF = 1, 5 Gb/s | 0.044 ns | 0.059 ns | 0.039 ns | 0.347 ns, the project's own |
| Hold time constant, HALF = 1 | 3584 ns | 3155 ns | 3615 ns | at least 100 ns, the project's own |
| Droop over 72 identical bits, HALF = 1 | 0.12 % | 0.30 % | 0.13 % | 5 % at ss, the project's own |
| CPU time of the run | 7.4 min | 10.0 min | 7.5 min | none |

At ss the bench also runs 544 data bits (400 of them PRBS7) in hold ahead of the 72 identical bits.
The threshold then drifts 0.15 % of swing a 100 bits, so a burst of up to 1300 bits keeps it within
2 % of swing (row droop_long, 0.89 % at the end). Longer bursts need detectors that refresh without
creeping.

### 2.2 Offset and trim

The offset bench (`python -m hohen_burst.offset`, the script behind `make offset`) draws a threshold
offset of 10 mV sigma for every transistor of the front end, CTLE, limiter, clock buffer and both
slicers, for 20 fixed seeds. It calibrates each sample exactly as hb_ctrl does: the chain's level at
each DAC code from a DC operating point, and each decision from the slicers themselves in one resumed
transient, first a DAC search on each slicer's own decisions, then their mean, then each trim. The
residual is each slicer's trip point referred to the pad, less the mid-level of an 80 mVpp preamble
that the sample's own detectors acquired through the channel. The following table gives its figures
for seed 1 at each corner, from runs outside CI on the present cells.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst residual at the pad | 6.89 mV | 13.06 mV | 5.16 mV | 4 mV (not met) |
| Samples trimmed | 20 | 20 | 20 | at least 20 |
| Samples over 4 mV | 3 | 7 | 1 | none |
| Input-referred sigma before trim | 20.5 mV | 19.2 mV | 22.3 mV | none |
| DAC reach at the pad | 117.7 mV | 123.5 mV | 116.7 mV | four sigma |
| Residual of the planted case (20 mV on one CTLE tail) | 0.13 mV | 0.31 mV | 0.53 mV | 4 mV |
| CPU time of the run | 17.0 min | 16.4 min | 18.1 min | none |

Every sample over 4 mV loads trim code 15 on one slicer. With the 0.15 fF wire load on every net the
slicer's trip point steps about 11 mV at its input from trim code 15 to 16 and 8 mV from 7 to 8, against
about 1.2 mV between most other codes, because each trim group's stack node carries one wire load
whatever the group's size. Three attempts on the slicer's trim did not lower the residual (design
failures, section 1.4). At about 50 CPU s a sample the bench does not fit in CI beside the lane, model
and detector benches, so it runs outside CI. Both rows stay in `signoff/pending`.

### 2.3 Wire loads

The wire-load study doubles every net's wire load. The following table gives the figures at x1 and x2.
The lane figures are from the same check, and the subtractor's gain and bandwidth (pad to the
subtractor's differential output, loaded by the DAC, CTLE and limiter) from
`hohen_burst.wireload.subtractor_ac` outside CI on the present subtractor.

| Figure | x1 tt | x2 tt | x1 ss | x2 ss | x1 ff | x2 ff |
|---|---|---|---|---|---|---|
| Word errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Eye at the slicer input, 80 mVpp | 216 mV | 215 mV | 173 mV | 170 mV | 199 mV | 197 mV |
| Threshold error, 80 mVpp | +2.17 % | -1.03 % | +1.54 % | -3.62 % | -1.94 % | -6.25 % |
| Threshold error, 400 mVpp | 2.82 % | 1.46 % | 1.92 % | 0.28 % | 1.66 % | 1.18 % |
| Subtractor gain | 2.22 | 2.22 | 1.65 | 1.65 | 2.06 | 2.06 |
| Subtractor bandwidth | 13.3 GHz | 13.3 GHz | 10.1 GHz | 10.0 GHz | 11.2 GHz | 11.1 GHz |

The rows wire_errors and wire_eye are met. The detectors' attack at ss with doubled wire loads was
0.130 ns, as with single loads (one attack deck of the detector bench outside CI). `make wireload`
runs the lane, the model bench, the detector bench and the subtractor's ac run at x1 and x2 at one
corner and prints them side by side. Its one run so far, started at low priority beside a CI check,
was starved until ngspice runs hit the runner's 600 s limit, so no table from it is given here. The
threshold error's move under doubled wire loads is not traced and is listed in `signoff/pending`.

### 2.4 Model

The model bench (`python -m hohen_burst.blocks`) measures the model's parameters on the transistor
blocks, with 20 fixed-seed mismatch samples for the offset sigma, and runs the model on them. The
following table gives its figures from the same check. The penalty is at 99.7 % yield and an
estimated BER of 1e-10, with the noise that the model assumes: 3 mV rms from the TIA, the chain's own
from a .noise run, and the threshold's.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Offset sensitivity penalty, 10 Gb/s | 0.31 dB | 0.52 dB | 0.33 dB | 1 dB (0.3 dB stretch) |
| Offset sensitivity penalty, 5 Gb/s | 0.30 dB | 0.52 dB | 0.32 dB | 1 dB (0.3 dB stretch) |
| Noise at the pad, as the model assumes it | 3.14 mV | 3.17 mV | 3.10 mV | none |
| Input-referred offset sigma | 25.0 mV | 25.4 mV | 25.9 mV | none |
| DAC step at the pad | 0.89 mV | 0.95 mV | 0.90 mV | none |
| DAC reach at the pad, codes that null | 117.7 mV | 123.5 mV | 116.7 mV | four sigma |
| Peak-distortion eye, 80 mVpp, best phase | 226 mV | 178 mV | 201 mV | none |
| Gain from pad to slicer input | 3.97 | 2.69 | 4.63 | none |

The subtractor's tail is now a stacked pair, so its current no longer falls below the DAC's full scale
when the pad rises, and code 0 nulls at every corner (design failures, section 1.2). The offset
bench's sigma is 19 to 22 mV against the model bench's 25 to 26 mV. The two benches draw different
devices and take the offset differently, and the gap is listed. The logic bench
(`python -m hohen_burst.logic`, 34 cases around the model) gave a worst calibration residual of
0.74 LSB, no word error at 10 and 5 Gb/s, no flag error and no unknown output bit after reset.

At each crossing of the specification's ranges the model bench measures the dark point, the gain
and the transistor pulse response, and gives the peak-distortion eye of the 80 mVpp burst. The
following table gives these rows of the project's own from the same check.

| Crossing | Eye | Gain | Limit |
|---|---|---|---|
| ss at -40 C (eye_ss_cold) | 398 mV | 7.99 | 120 mV |
| ff at 105 C and 0.665 V (eye_ff_hot_low) | 84.0 mV | 1.76 | 120 mV (not met) |
| ss with the passives at 0.8 (eye_ss_passives_low) | 53.8 mV | 1.13 | 120 mV (not met) |
| ff with the passives at 1.2 (eye_ff_passives_high) | 430 mV | 10.31 | 120 mV |

Every gain is gm R with gm from a fixed bias current, so the eye follows the passives (review finding
L3, two recorded attempts taken back).

### 2.5 Logic layout

hb_ctrl is laid out by the kit's stock ORFS flow for ASAP7 (`flow/run`, one core), synthesized at the
slow corner and repaired at the slow and fast corners with a 20 ps hold margin. The flow bench then times
the routed layout at both corners with a 5 % derate on the SDC in `flow/`, which derives every port
budget from WCLK's period. DE and DO change 3.5 and 4 CK periods after WCLK, and clkdiv samples PDRSTREQ
and PDHOLDREQ 7 CK periods and SLIP 4 CK periods after WCLK, each with one CK period of set-up allowed.
The following table lists the figures of the flow bench's run under
`signoff sim signoff/hohen-burst.toml flow --corner tt`, which equal those of a run of `flow/run` alone.

| Figure | Value | Row |
|---|---|---|
| worst setup slack, slow and fast corners | -0.460 ns | flow_setup, at least 0 (not met) |
| worst hold slack, slow and fast corners | 0.019 ns | flow_hold, at least 0 |
| routing violations | 0 | flow_drc, 0 |
| SLIP's clock-to-output at the slow corner, from WCLK at the pin | 0.314 ns against 0.600 ns | flow_request, budget left at least 0 |

Setup fails on the calibration's paths from DE and DO, because hb_ctrl counts and compares a word's
decisions in the cycle in which they arrive (design failures, section 1.13). The routed layout is
plotted in `doc/plots/layout.png` (`make layout-plot`, from the run of `flow/run` alone). The run under
`signoff sim` used 33.8 CPU minutes and 37 minutes of wall time on one core, most of them in detailed
routing, which is more than CI's budget holds.

### 2.6 Faults and the check

All figures come from the transistor schematic with 0.15 fF of wire load on every net; the penalty,
noise and sigma come from the model on parameters that the model bench measured on the schematic. The
channel's loss at 5 GHz is 6.03 dB (`python -m hohen_burst.channel`, ngspice ac of `bench/channel.sp`).

Six planted faults, each a patch under `tests/faults/` that the sign-off applies to a copy of the
project, show that the checks catch a designer's slip. The following table lists them.

| Fault | Slip | Caught by |
|---|---|---|
| `odd_slicer_even_clock` | the odd slicer on the even clock | `tests/test_phases.py`, a 4.5 ns lane deck of alternating bits at tt |
| `dac_msb_leg` | the DAC's MSB leg resistor given the series value | `tests/test_dac.py`, the DAC's steps at its major carries at tt |
| `logic_no_discard` | the SAR reads the word after a code write | the logic bench's row logic_cal |
| `model_beta_sign` | the sign of the threshold level swapped | the model's tests |
| `model_pulse_reader` | the pulse-response reader garbled | the model's tests |
| `flow_route_cut_short` | detailed routing stopped after its second pass | the flow bench's row flow_drc (93 violations in a run of the patched copy) |

The clean-clone check of commit 5c582af (`.ci/run` in a fresh clone with an empty HOME, on 8 cores) ended SIGNOFF OPEN, with 24 of 34 specification items passed and 5 of 5 faults caught. It took 2379 s, of which the rows took 2045 s and the faults 260 s. `make check` used 205.0 CPU minutes, 197.7 of them in the bench runs, against a budget of 60 minutes on 8 cores and 200 CPU minutes, so the check ran 5.0 CPU minutes over its budget. The detector bench (25 CPU minutes at three corners) is what this issue added to it, and each lane run took 1 to 2 CPU minutes more than in the previous check, which was not traced. This is listed in `signoff/pending`.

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
| `make offset [CORNER=...] [SEED=n]` | 20 fixed-seed mismatch samples trimmed as hb_ctrl trims, one line a sample, and the worst residual |
| `make wireload [CORNER=...]` | the lane, the model bench, the detector bench and the subtractor's gain and bandwidth with single and doubled wire loads, side by side |
| `make plots` | the channel loss, the typical eye, the model's bathtub and its yield against sensitivity in `doc/plots/` |
| `make flow` | hb_ctrl through the stock ORFS flow for ASAP7 in `build/flow` (`flow/run`), then its slack at the slow and fast corners, routing violations and request timing |
| `make layout-plot` | `doc/plots/layout.png` from the last flow run's GDS, with KLayout's Python (`$PYTHON_EXE`) |

`make lane RATE=5` is not built yet; it says so and exits non-zero.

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
| `flow/` | hb_ctrl's ORFS configuration and SDC, the post-CTS step, the run script and its timing script |
| `bench/` | TIA model, channel, bench drivers, `blocks/` testbenches of each block |
| `hohen_burst/` | lane bench, model bench (`blocks.py`), detector bench, offset bench, wire-load study, slicer trim sweep, the model, the lane model and logic bench, flow bench, measurements, channel analysis, ngspice runner, plots and the layout plot |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | pytest, `cases/` inputs written here, `faults/` planted bugs |
