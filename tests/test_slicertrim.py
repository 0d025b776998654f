# ---------------------------------------------------------------------------
# test_slicertrim.py  known-answer tests of the trim curve figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from hohen_burst import slicertrim


# ---- search steps -------------------------------------------------------------------------------

def test_halving_keeps_the_half_that_holds_the_trip():
    assert slicertrim.halve((-0.08, 0.08), 0.0, 1) == (-0.08, 0.0)
    assert slicertrim.halve((-0.08, 0.08), 0.0, 0) == (0.0, 0.08)


def test_majority_of_decisions():
    assert slicertrim.majority([1, 1, 0]) == 1
    assert slicertrim.majority([0, 0, 1, 0]) == 0
    assert slicertrim.majority([0, 1]) == 1
    with pytest.raises(slicertrim.TrimError):
        slicertrim.majority([])
    with pytest.raises(slicertrim.TrimError):
        slicertrim.majority([0, 2])


# ---- curve figures ------------------------------------------------------------------------------

def test_even_curve_meets_the_step_rule():
    codes = np.arange(32)
    figures = slicertrim.trim_figures(codes, 48.0 - 3.0 * codes)
    assert figures["mean_step"] == pytest.approx(3.0)
    assert figures["ratio"] == pytest.approx(1.0)
    assert figures["monotonic"]
    assert (figures["low_end"], figures["high_end"]) == (-45.0, 48.0)
    assert slicertrim.meets(figures)


def test_mid_code_gap_is_found():
    codes = np.arange(32)
    trips = 1.2 * codes + np.where(codes >= 16, 9.5, 0.0)
    figures = slicertrim.trim_figures(codes, trips)
    assert figures["largest_at"] == 15
    assert figures["largest_step"] == pytest.approx(10.7)
    assert figures["ratio"] > 2
    assert not slicertrim.meets(figures)


def test_reversed_step_is_not_monotonic():
    codes = np.arange(8)
    trips = 2.0 * codes
    trips[4:] -= 3.0
    figures = slicertrim.trim_figures(codes, trips)
    assert not figures["monotonic"]
    assert not slicertrim.meets(figures)


@pytest.mark.parametrize("codes, trips", [([0, 1], [0.0, 1.0]), ([0, 2, 3], [0.0, 1.0, 2.0]),
                                          ([0, 1, 2], [0.0, np.nan, 2.0]), ([0, 1, 2], [0.0, 1.0])])
def test_broken_curves_fail(codes, trips):
    with pytest.raises(slicertrim.TrimError):
        slicertrim.trim_figures(codes, trips)


# ---- sweep deck ---------------------------------------------------------------------------------

def test_sweep_deck_halves_each_code_and_prints_both_slicers():
    body = slicertrim.sweep_body([15, 16], 0.25, 430.0, {"vbn": 0.33}, span=0.08, halvings=3)
    control = body[body.index(".control"):]
    assert control.count("run") == 6
    assert "alter vte4_src dc = $supply" in control
    assert "alter vto3_src dc = $supply" in control
    for code in (15, 16):
        for side in "eo":
            assert f"print trip_{side}_{code}" in control
    assert any(line.startswith("Cdemuxe qe 0") for line in body)
    assert any(line.startswith(".tran") and line.endswith("uic") for line in body)
