# hohen-burst

hohen-burst is a DC-coupled burst-mode receiver slice for the upstream port of an optical line
terminal. It takes the single-ended output of a burst-mode TIA at a pad, finds each burst's decision
threshold from top and bottom peak detectors during a 16-bit 1100 preamble, and delivers 16-bit
words at 625 MHz from 10 Gb/s NRZ, or at 312.5 MHz from 5 Gb/s with HALF set. Between bursts an
idle state stops the slicers' and demultiplexers' clocks and turns off the analog tails with the codes
held. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V, written as hand-made
ngspice subcircuits, with its control logic (hb_ctrl) in SystemVerilog, laid out by the kit's stock
OpenROAD flow.

The threshold path is calibrated at dark level as a whole: with the detectors held in reset, an 8-bit
DAC at the subtractor's load nulls the offsets of the followers, detectors and amplifiers together,
and each slicer's 5-bit trim then removes what is left for that slicer. hb_ctrl finds the codes by
successive approximation on each slicer's own decisions.

The datasheet, `doc/datasheet.rst`, gives the pins, registers, training sequence, timing and every
figure with the run that made it. The design review is in `doc/design_review.rst` and the design
failures with their causes and fixes in `doc/design_failures.rst`.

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
    clkdiv decodes the detectors' reset and hold windows from PDRSTREQ and PDHOLDREQ
    bias mirrors IBIAS (20 uA) into VBN and VBP for every tail, and IDLE clamps them off
    hb_ctrl (RTL on WCLK): burst sequencer, SAR calibration, PRBS7, word former with SLIP, registers

## 2 Results

The following table gives the main figures from the `signoff run` of the clean-clone CI check of commit
79f5dde, on the transistor schematic with 0.15 fF of wire load on every net. The lane runs two bursts of
64 data bits each (400 then 80 mVpp) on the codes that hb_ctrl found on the model of the same corner,
with hb_ctrl's RTL reading the lane's own DE and DO and delivering the words. The datasheet's section 7
gives the rest.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Word errors, both bursts (hb_ctrl's words) | 0 | 0 | 0 | 0 |
| Eye at the slicer input, 80 mVpp burst | 214 mV | 168 mV | 198 mV | 120 mV at ss |
| Threshold error, 80 mVpp burst | +0.78 % | -1.05 % | -3.01 % | within ±2 % at ss |
| Energy per bit | 0.45 pJ | 0.38 pJ | 0.53 pJ | 1.3 pJ at tt |
| Idle power, share of active | 1.04 % | 1.19 % | 1.21 % | 10 % at tt |
| Word errors after idle | 0 | 0 | 0 | 0 |
| Detector attack time constant | 0.0434 ns | 0.0869 ns | 0.0409 ns | 0.174 ns |
| Worst residual offset after trim, 20 samples | 2.37 mV | 3.17 mV | 3.62 mV | 4 mV |
| Offset penalty at 99.7 % yield, 10 Gb/s (model) | 0.60 dB | 0.79 dB | 0.71 dB | 1 dB |

The check ended SIGNOFF OPEN, with 38 of 42 spec items and 6 of 6 planted faults passed. Every row that
it judged unmet is listed with its reason in `signoff/pending`, which CI prints. It took 26.3 minutes and
100.2 CPU minutes on 8 cores, within CI's 60 minutes and 200 CPU minutes. A short run proves no low
error rate, and ngspice's devices are silent in transient: the word errors count the bits simulated and
nothing more.

`make offset SEED=3` draws another fixed set of 20 samples. At tt on commit eae0907, outside CI, it gave a
worst residual of 3.26 mV and an input-referred sigma of 30.0 mV in 4.9 CPU minutes.

### 2.1 Half speed

`make lane RATE=5` runs both bursts at 5 Gb/s on the transistor lane (schematic) at tt (bench clock 2.5
GHz, HALF high, the detectors' second hold capacitors in, WCLK 312.5 MHz), with hb_ctrl's RTL in the
loop on the codes that hb_ctrl found on the model at half speed. It is a recorded run outside CI, on the
RTL of commit 792277d. The following table gives its figures.

| Figure | Value |
|---|---|
| Word errors, both bursts | 0 |
| Data bits checked by hb_ctrl | 64 |
| Phase found on the first burst, read latency | 8 bits, 11 bits |
| Eye at the slicer input, 80 mVpp burst | 211 mV |
| Threshold error, 80 mVpp burst | +0.60 % |
| Threshold error, 400 mVpp burst (first after calibration) | +0.66 % |
| Energy per bit | 0.90 pJ |
| Model's eye against the lane's | 20.3 % |
| CPU time | 14.9 min |

The run had no failure. The model's eye at the lane's sampling phase was 20.3 % off the lane's, against
the 20 % that the row model_agreement holds at 10 Gb/s, which is listed in `signoff/pending`. The
half-speed lane has not been run at ss or ff.

The idle bench runs at half speed too (`python -m hohen_burst.idle --rate 5`). Its run at tt outside CI,
on commit 0d93b29, before the burst after idle was aligned (datasheet, section 8), gave an idle power of
0.027 mW against 4.55 mW active (0.60 %), no word error over the 32 data bits of the burst after idle
and a threshold error of +0.39 % for that burst, in 14.2 CPU minutes.

### 2.2 Wire loads

On ASAP7 no analog block is drawn, so a doubled wire load on every net stands in for layout. `make
wireload` runs the lane, the model bench, the detector bench and the subtractor's AC testbench with
single and doubled loads. The following table gives its run at tt on commit 5b3cb8d, outside CI,
before the offset DAC's wider reach and the slicer trim's faster gate networks.

| Figure | x1 | x2 |
|---|---|---|
| Detector attack time constant | 0.043 ns | 0.043 ns |
| Detector hold time constant | 820 ns | 460 ns |
| Droop over 72 bits | 0.17 % | 0.18 % |
| Threshold error, 80 mVpp burst | +0.82 % | -3.60 % |
| Threshold error, 400 mVpp burst | +2.70 % | +1.45 % |
| Eye at the slicer input, 80 mVpp burst | 214 mV | 212 mV |
| Word errors, both bursts | 0 | 0 |
| Subtractor gain | 2.05 | 2.05 |
| Subtractor bandwidth | 11.2 GHz | 11.1 GHz |
| Offset penalty at 99.7 % yield, 10 Gb/s (model) | 0.63 dB | 0.62 dB |

The threshold row with doubled loads (wire_threshold, at ss) is judged by the clean-clone check and
listed in `signoff/pending` while it misses.

## 3 Use

Every target creates the Python environment (numpy, scipy, matplotlib, pytest and cocotb 2.1.0 in
`.venv`) on first use. The following table lists the targets.

| Command | What it does |
|---|---|
| `make lane [CORNER=tt\|ss\|ff] [WIRE=1\|2] [RATE=10\|5] [WEAK=80]` | the model of the corner, hb_ctrl's calibration on it, and two bursts through the transistor lane on its codes, with hb_ctrl's RTL in the loop (d_cosim) |
| `make budget [CORNER=...]` | the model's parameters from the blocks, then the peak-distortion eye and the voltage and timing budget |
| `make yield [CORNER=...]` | the same parameters, then the offset Monte Carlo, the penalty and the yield at both speeds |
| `make logic` | hb_ctrl around the lane model (cocotb on Icarus) and the reset test |
| `make offset [CORNER=...] [SEED=n]` | 20 fixed-seed mismatch samples trimmed as hb_ctrl trims, one line a sample, and the worst residual |
| `make wireload [CORNER=...]` | the lane, the model bench, the detector bench and the subtractor's gain and bandwidth with single and doubled wire loads, side by side |
| `make flow` | hb_ctrl through the stock ORFS flow for ASAP7 in `build/flow` (`flow/run`), then its slack at the slow and fast corners, routing violations and request timing |
| `make testbench BENCH=cell [CORNER=...]` | one block's own testbench |
| `make plots` | the channel loss, both eyes, the model's bathtub and yield, and the training trace in `doc/plots/` |
| `make datasheet COMMIT=... CPU_MIN=... WALL_MIN=...` | `doc/datasheet.rst` from `doc/datasheet.in.rst` and the command logs of a check's `build/signoff/hohen-burst/spec` (`SPEC=`) |
| `make layout-plot` | `doc/plots/layout.png` from the last flow run's GDS, with KLayout's Python (`$PYTHON_EXE`) |
| `make check` | the tests, then `signoff run signoff/hohen-burst.toml` |

`.ci/run` is the CI entry. It installs what the image lacks, runs `make check`, prints the CPU time of
every bench run and of the whole check, and prints `signoff/pending`.

## 4 Tools

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model and d_cosim's library for Icarus
(`ivlng.so`, which the lane bench uses to run hb_ctrl inside the transient), Icarus Verilog (`.ci/run`
installs Debian's package where the image has none), OpenROAD and the stock ORFS flow in `$FLOW_HOME`,
KLayout's Python for the layout plot, GNU make, Python 3.11 and `signoff`, the sign-off command
installed on the machine. `signoff` judges every row of the specification from the project's benches.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is on
the pending list.

## 5 Files

The following table lists the folders.

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, `frontend.sp` and `lane.sp` above them, `behavioural/` views of the first lane |
| `rtl/`, `tb/` | hb_ctrl in SystemVerilog, its cocotb bench and reset test, and its wrapper for the lane's transient |
| `flow/` | hb_ctrl's ORFS configuration and SDC, the post-CTS step, the run script and its timing script |
| `bench/` | TIA model, channel, bench drivers, `blocks/` testbenches of each block |
| `hohen_burst/` | the lane, model, detector, idle, offset and flow benches, the wire-load study, the model, the lane model and logic bench, measurements, channel analysis, ngspice runner and plots |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet and its template, design review, design failures, plots |
| `tests/` | pytest, `cases/` inputs written here, `faults/` planted bugs |
