# ---------------------------------------------------------------------------
# test_phasedeck.py  sampling instant against the alternating eye's centre
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from hohen_burst import measure, phasedeck
from hohen_burst.stimulus import UI

VDD = 0.7


def table(bit, late, delay=30e-12, start=1e-9):
    """Alternating bits at the limiter delay after the pad grid, and clocks that sample late after mid-bit."""
    time = np.arange(0.0, start + (phasedeck.BITS + 2) * bit, 0.5e-12)
    edges = start + delay + bit * np.arange(phasedeck.BITS + 1)
    level = np.where(np.floor((time - start - delay) / bit).astype(int) % 2 == 0, 0.2, -0.2)
    level = np.where(time < edges[0], -0.2, level)
    # 20 ps linear edges centred on each boundary
    for edge in edges:
        near = np.abs(time - edge) < 10e-12
        after = np.interp(edge + 10e-12, time, level)
        level[near] = after * (time[near] - edge) / 10e-12
    period = 2 * bit
    phase = (start + delay + bit / 2 + late) % period

    def clock(offset):
        return np.where(((time - phase - offset) % period) < bit, VDD, 0.0)

    return {"time": time, "v(xlane.limp)": level / 2, "v(xlane.limn)": -level / 2,
            "v(xlane.cke)": clock(0.0), "v(xlane.cko)": clock(bit), "v(pad)": level}, start


@pytest.mark.parametrize("bit", [UI, 2 * UI])
@pytest.mark.parametrize("late", [12e-12, -17e-12])
def test_offset_of_clocks_placed_off_the_centre(bit, late):
    found, start = table(bit, late)
    offset, width = phasedeck.offset_of(found, start, bit, VDD)
    assert offset == pytest.approx(late, abs=1e-12)
    assert width == pytest.approx(bit, abs=2e-12)


def test_offset_needs_sampling_instants():
    found, start = table(UI, 0.0)
    found["v(xlane.cke)"] = np.zeros_like(found["time"])
    found["v(xlane.cko)"] = np.zeros_like(found["time"])
    with pytest.raises(phasedeck.PhaseError):
        phasedeck.offset_of(found, start, UI, VDD)
