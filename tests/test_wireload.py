# ---------------------------------------------------------------------------
# test_wireload.py  known-answer tests of the subtractor's ac figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from hohen_burst import measure, wireload

FREQUENCY = np.logspace(6, 11, 201)


@pytest.mark.parametrize("pole", [5e9, 10e9])
def test_single_pole_gives_its_pole(pole):
    gain, bandwidth = wireload.gain_and_bandwidth(FREQUENCY, 2.0 / np.sqrt(1 + (FREQUENCY / pole) ** 2))
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert bandwidth == pytest.approx(pole, rel=2e-3)


def test_double_pole_narrows_the_band():
    response = 3.0 / (1 + (FREQUENCY / 8e9) ** 2)
    _, bandwidth = wireload.gain_and_bandwidth(FREQUENCY, response)
    assert bandwidth == pytest.approx(8e9 * np.sqrt(np.sqrt(2) - 1), rel=2e-3)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY, np.full_like(FREQUENCY, 2.0)),
    (FREQUENCY[:1], np.ones(1)),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, 1.0)),
    (FREQUENCY[::-1], 1.0 / (1 + FREQUENCY / 1e9)),
    (FREQUENCY, np.zeros_like(FREQUENCY)),
])
def test_flat_short_garbled_or_reversed_sweeps_fail(frequency, gain):
    with pytest.raises(measure.MeasureError):
        wireload.gain_and_bandwidth(frequency, gain)
