# ---------------------------------------------------------------------------
# channel.py  channel S21, pulse response and loss plot
# ---------------------------------------------------------------------------
import argparse
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hohen_burst import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "channel.sp"

# ---- bench settings ------------------------------------------------------------
Z0         = 50.0
F_START    = 100e6
F_STOP     = 40e9
F_POINTS   = 400          # 100 MHz steps, so the sweep is a uniform FFT grid
F_LOSS     = 5e9
T_STOP     = 1.5e-9
T_MAX_STEP = 0.25e-12
DT         = 1e-12


@dataclass(frozen=True)
class Pulse:
    """Trapezoid source pulse, its width taken between the 50 % points."""
    amplitude: float = 1.0
    delay:     float = 50e-12
    rise:      float = 42e-12
    fall:      float = 42e-12
    width:     float = 100e-12

    @property
    def top(self):
        return self.width - (self.rise + self.fall) / 2

    @property
    def rise_middle(self):
        return self.delay + self.rise / 2

    @property
    def fall_middle(self):
        return self.delay + self.rise + self.top + self.fall / 2

    def spice(self, period=10e-9):
        return (f"pulse(0 {self.amplitude:g} {self.delay:g} {self.rise:g} "
                f"{self.fall:g} {self.top:g} {period:g})")

    def waveform(self, t):
        ramp = lambda x: np.clip(x, 0, None)
        t1 = self.delay + self.rise + self.top
        return self.amplitude * (
            (ramp(t - self.delay) - ramp(t - self.delay - self.rise)) / self.rise
            - (ramp(t - t1) - ramp(t - t1 - self.fall)) / self.fall)

    def spectrum(self, f):
        # Each edge is a step smoothed by a box as long as the edge:
        #   X(f) = A / (j w) * [sinc(f tr) exp(-j w t_r) - sinc(f tf) exp(-j w t_f)]
        # with t_r and t_f the edge midpoints. The closed form is used instead of
        # an FFT of the sampled pulse, which would add half a sample of delay.
        f = np.asarray(f, dtype=float)
        w = 2 * np.pi * f
        edges = (np.sinc(f * self.rise) * np.exp(-1j * w * self.rise_middle)
                 - np.sinc(f * self.fall) * np.exp(-1j * w * self.fall_middle))
        with np.errstate(divide="ignore", invalid="ignore"):
            x = self.amplitude * edges / (1j * w)
        return np.where(f == 0, self.amplitude * (self.fall_middle - self.rise_middle), x)


BIT = Pulse()


# ---- decks -----------------------------------------------------------------------

def ac_deck(model=DECK, data="s21.dat"):
    return f"""\
channel S21 between 50 ohm source and load
.include {model}
Vsource  source  0        dc 2 ac 2
Rsource  source  in       {Z0:g}
Xchannel in      out      channel
Rload    out     0        {Z0:g}
.control
set wr_singlescale
set wr_vecnames
op
let s21_dc = v(out)
print s21_dc
ac lin {F_POINTS} {F_START:g} {F_STOP:g}
let s21 = v(out)
wrdata {data} s21
.endc
.end
"""


def pulse_deck(model=DECK, pulse=BIT, data="pulse.dat"):
    return f"""\
channel single-bit pulse response
.include {model}
Vsource  source  0        {pulse.spice()}
Rsource  source  in       {Z0:g}
Xchannel in      out      channel
Rload    out     0        {Z0:g}
.control
set wr_singlescale
set wr_vecnames
tran {T_MAX_STEP:g} {T_STOP:g} 0 {T_MAX_STEP:g}
wrdata {data} v(out)
.endc
.end
"""


# ---- simulation ------------------------------------------------------------------

def simulate_s21(folder, model=DECK, name="channel_ac"):
    folder = Path(folder)
    log = spice.run(ac_deck(model, f"{name}.dat"), folder, name)
    table = spice.read_table(folder / f"{name}.dat")
    return table["frequency"], table["s21"], spice.values(log)["s21_dc"]


def simulate_pulse(folder, model=DECK, pulse=BIT, name="channel_pulse"):
    folder = Path(folder)
    spice.run(pulse_deck(model, pulse, f"{name}.dat"), folder, name)
    table = spice.read_table(folder / f"{name}.dat")
    return table["time"], table["v(out)"]


# ---- measurements ----------------------------------------------------------------

def loss_db(f, s21, at=F_LOSS):
    return -np.interp(at, f, 20 * np.log10(np.abs(s21)))


def predict_pulse(f, s21, s21_dc, pulse=BIT, dt=DT):
    """Load voltage for the source pulse, from S21 on a uniform grid f = k df."""
    df = f[1] - f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6) or not np.isclose(f[0], df, rtol=1e-6):
        raise ValueError("S21 must be sampled at df, 2 df, 3 df and so on")

    # The window is 1 / df long and the response repeats with that period.
    samples = int(round(1 / (df * dt)))
    bins = samples // 2 + 1
    if bins <= len(f):
        raise ValueError("dt too coarse for the S21 band")

    h = np.zeros(bins, dtype=complex)
    h[0] = np.real(s21_dc)
    h[1:len(f) + 1] = s21
    grid = np.arange(bins) * df

    # Incident wave is half the source voltage in a matched system.
    spectrum = pulse.spectrum(grid) * h / 2
    v = np.fft.irfft(spectrum, n=samples) * samples * df
    return np.arange(samples) * dt, v


def pulse_error(t_predicted, v_predicted, t_simulated, v_simulated, floor=0.01):
    """Peak and rms of predicted minus simulated, as shares of the simulated peak.

    The rms is taken over the span where the simulated pulse exceeds floor
    times its peak, so a long quiet tail does not dilute it.
    """
    span = t_predicted <= t_simulated[-1]
    t = t_predicted[span]
    simulated = np.interp(t, t_simulated, v_simulated)
    difference = v_predicted[span] - simulated
    peak = np.max(np.abs(simulated))

    active = np.flatnonzero(np.abs(simulated) >= floor * peak)
    window = slice(active[0], active[-1] + 1)
    return (np.max(np.abs(difference)) / peak,
            np.sqrt(np.mean(difference[window] ** 2)) / peak)


# ---- plot ------------------------------------------------------------------------

def plot_loss(f, s21, path, model=DECK):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gain = 20 * np.log10(np.abs(s21))
    marker = -loss_db(f, s21)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(f / 1e9, gain, color="tab:blue")
    axes.plot(F_LOSS / 1e9, marker, "o", color="tab:red")
    axes.annotate(f"{marker:.2f} dB at {F_LOSS / 1e9:g} GHz", (F_LOSS / 1e9, marker),
                  xytext=(8, 8), textcoords="offset points")
    ticks = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 40]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel insertion loss, 50 ohm source and load")
    axes.grid(True, which="both", alpha=0.3)
    try:
        source = Path(model).resolve().relative_to(ROOT)
    except ValueError:
        source = Path(model)
    figure.text(0.01, 0.01, f"ngspice ac of {source}, 150 fF pad included", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# ---- command line ----------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Channel loss and pulse response")
    parser.add_argument("--plot", type=Path, help="write the |S21| plot to this PNG")
    parser.add_argument("--folder", type=Path, help="run folder (default: temporary)")
    arguments = parser.parse_args()

    folder = arguments.folder or Path(tempfile.mkdtemp(prefix="channel_"))
    f, s21, s21_dc = simulate_s21(folder)
    t_simulated, v_simulated = simulate_pulse(folder)
    t_predicted, v_predicted = predict_pulse(f, s21, s21_dc)
    peak_error, rms_error = pulse_error(t_predicted, v_predicted, t_simulated, v_simulated)

    print(f"loss_db_dc  = {-20 * np.log10(abs(s21_dc)):.3f}")
    for at in (F_LOSS, 10e9, 20e9):
        print(f"{'loss_db_%gg' % (at / 1e9):11} = {loss_db(f, s21, at):.3f}")
    print(f"pulse_peak  = {np.max(v_simulated):.4f}")
    print(f"peak_error  = {peak_error:.4f}")
    print(f"rms_error   = {rms_error:.4f}")

    if arguments.plot:
        arguments.plot.parent.mkdir(parents=True, exist_ok=True)
        plot_loss(f, s21, arguments.plot)


if __name__ == "__main__":
    main()
