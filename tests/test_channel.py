# ---------------------------------------------------------------------------
# test_channel.py  channel model and measurement code checks
# ---------------------------------------------------------------------------
import os

import numpy as np
import pytest

from hohen_burst import channel, spice

# ---- known-answer network ------------------------------------------------------
# 50 ohm in series and 300 fF at OUT, between 50 ohm ports:
#   S21 = G / (1 + j w tau), G = 2/3, tau = 300 fF * (50 || 100) = 10 ps
RC_MODEL = """\
.subckt channel IN OUT
Rseries IN  OUT 50
Cshunt  OUT 0   300f
.ends channel
"""
RC_GAIN = 2 / 3
RC_TAU  = 10e-12

SKEWED = channel.Pulse(amplitude=1.0, delay=50e-12, rise=30e-12, fall=60e-12, width=100e-12)


def rc_s21(f):
    return RC_GAIN / (1 + 2j * np.pi * f * RC_TAU)


def rc_pulse(t, pulse):
    """Closed-form load voltage: each edge is a ramp through the pole."""
    def ramp(x):
        x = np.clip(x, 0, None)
        return x - RC_TAU * (1 - np.exp(-x / RC_TAU))

    t1 = pulse.delay + pulse.rise + pulse.top
    return RC_GAIN / 2 * pulse.amplitude * (
        (ramp(t - pulse.delay) - ramp(t - pulse.delay - pulse.rise)) / pulse.rise
        - (ramp(t - t1) - ramp(t - t1 - pulse.fall)) / pulse.fall)


def worst(a, b):
    return np.max(np.abs(a - b)) / np.max(np.abs(b))


# ---- channel runs --------------------------------------------------------------

@pytest.fixture(scope="module")
def channel_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    return channel.simulate_s21(folder), channel.simulate_pulse(folder)


@pytest.fixture(scope="module")
def rc_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    model = folder / "rc.sp"
    model.write_text(RC_MODEL)
    return channel.simulate_s21(folder, model), channel.simulate_pulse(folder, model)


def test_loss_at_5ghz(channel_runs):
    (f, s21, _), _ = channel_runs
    assert channel.loss_db(f, s21) == pytest.approx(6.0, abs=0.3)


def test_pulse_matches_fft_prediction(channel_runs):
    (f, s21, s21_dc), (t, v) = channel_runs
    t_predicted, v_predicted = channel.predict_pulse(f, s21, s21_dc)
    peak_error, rms_error = channel.pulse_error(t_predicted, v_predicted, t, v)
    assert rms_error < 0.03
    assert peak_error < 0.05


# ---- measurement code against closed forms ----------------------------------------

def test_rc_s21_from_ngspice(rc_runs):
    (f, s21, s21_dc), _ = rc_runs
    assert len(f) == channel.F_POINTS
    assert f[0] == pytest.approx(channel.F_START)
    assert f[-1] == pytest.approx(channel.F_STOP)
    assert s21_dc == pytest.approx(RC_GAIN, rel=1e-6)
    assert np.max(np.abs(s21 - rc_s21(f))) < 1e-4
    assert channel.loss_db(f, s21, 1 / (2 * np.pi * RC_TAU)) == pytest.approx(
        -20 * np.log10(RC_GAIN / np.sqrt(2)), abs=0.01)


def test_rc_pulse_from_ngspice(rc_runs):
    (f, s21, s21_dc), (t, v) = rc_runs
    assert worst(v, rc_pulse(t, channel.BIT)) < 2e-3

    t_predicted, v_predicted = channel.predict_pulse(f, s21, s21_dc)
    peak_error, rms_error = channel.pulse_error(t_predicted, v_predicted, t, v)
    assert peak_error < 1e-2


def test_fft_pulse_against_closed_form():
    # A band far beyond the pulse keeps truncation out of the comparison.
    df = 100e6
    f = np.arange(1, 4000) * df
    t, v = channel.predict_pulse(f, rc_s21(f), RC_GAIN, SKEWED)
    expected = rc_pulse(t, SKEWED)
    tolerance = 1e-3
    assert worst(v, expected) < tolerance

    # the same check fails on the usual slips
    swapped = channel.Pulse(SKEWED.amplitude, SKEWED.delay, SKEWED.fall, SKEWED.rise, SKEWED.width)
    assert worst(v, rc_pulse(t, swapped)) > 5 * tolerance
    assert worst(v, np.interp(t - channel.DT, t, expected)) > 5 * tolerance
    assert worst(2 * v, expected) > 5 * tolerance


def test_pulse_spectrum_against_fft():
    dt = 0.1e-12
    t = np.arange(20000) * dt
    sampled = np.fft.rfft(SKEWED.waveform(t)) * dt
    f = np.fft.rfftfreq(len(t), dt)
    band = f < 100e9
    assert np.max(np.abs(SKEWED.spectrum(f[band]) - sampled[band])) < 1e-3 * SKEWED.spectrum(0.0)


def test_predict_pulse_rejects_bad_grid():
    f = np.array([1e9, 2e9, 4e9])
    with pytest.raises(ValueError):
        channel.predict_pulse(f, rc_s21(f), RC_GAIN)


# ---- runner ---------------------------------------------------------------------

def test_missing_table_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0.0 1.0\n 1e-12 nan\n",
    " time v(out)\n 0.0 1.0\n 1e-12\n",
    " time v(out)\n 0.0 1.0\n 1e-12 1.0x\n",
    "\x00\x00\x00\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)


def test_table_columns(tmp_path):
    path = tmp_path / "mixed.dat"
    path.write_text(" frequency  mag  frequency  s21  s21\n"
                    " 1e9  0.5  1e9  0.3  -0.4\n"
                    " 2e9  0.25 2e9  0.2  -0.1\n")
    table = spice.read_table(path)
    assert set(table) == {"frequency", "mag", "s21"}
    assert table["s21"][0] == pytest.approx(0.3 - 0.4j)
    assert table["mag"][1] == pytest.approx(0.25)


@pytest.mark.parametrize("line", [
    "Error: measure  tdelay  when(WHEN) : out of interval",
    " .meas tran tdelay when v(out)=0.35 cross=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    "tran simulation(s) aborted",
    "Could not find include file: Unable to open bench/absent.sp",
    "foo: no such command available in ngspice",
    "stdin line 4: error: unknown subckt",
])
def test_log_error_line_raises(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log(f"Circuit: bench\n\n{line}\nvalue = 1.0\n")


def test_failed_run_raises(tmp_path):
    deck = """\
failed measurement
V1 in 0 dc 0.2
R1 in 0 1k
.control
tran 1p 10p
meas tran crossing when v(in)=5
.endc
.end
"""
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "failed")


def test_values():
    log = "Circuit: bench\ntdelay              =  4.25e-11 at=  1.0e-9\nv(out) = -3.5e-01\nNote: x\n"
    assert spice.values(log) == {"tdelay": pytest.approx(4.25e-11), "v(out)": pytest.approx(-0.35)}


def test_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    env = spice.environment(tmp_path)
    assert env["SPICE_USERINIT_DIR"] == str(tmp_path.resolve())
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert any(line.startswith("osdi ") and line.endswith("bsimcmg.osdi") for line in lines)

    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert spice.environment(tmp_path / "other") is os.environ

    monkeypatch.delenv("SPICE_USERINIT_DIR")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(spice.SpiceError):
        spice.environment(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError):
        spice.environment(tmp_path)
