# ---------------------------------------------------------------------------
# test_logic.py  logic bench script, figures and reset test
# ---------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from hohen_burst import logic, model

CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"


@pytest.fixture
def parameters():
    return model.load_parameters(CASE)


# ---- model file -------------------------------------------------------------------------------------

def test_missing_model_file_fails(tmp_path, capsys):
    assert logic.main(["--model", str(tmp_path / "absent.json"), "--folder", str(tmp_path)]) != 0
    assert "no model parameter file" in capsys.readouterr().err


def test_garbled_model_file_fails(tmp_path, capsys):
    garbled = tmp_path / "model.json"
    garbled.write_text(CASE.read_text()[:-40])
    assert logic.main(["--model", str(garbled), "--folder", str(tmp_path)]) != 0
    assert "garbled" in capsys.readouterr().err


def test_model_file_without_offsets_fails(tmp_path, capsys):
    text = re.sub(r',\s*"offsets":\s*\{[^}]*\}', "", CASE.read_text())
    bare = tmp_path / "model.json"
    bare.write_text(text)
    assert logic.main(["--model", str(bare), "--folder", str(tmp_path)]) != 0
    assert "offsets" in capsys.readouterr().err


# ---- figures ----------------------------------------------------------------------------------------

def result(dac, trime, trimo, flag=0, saturated=0, **extra):
    return {"dac": dac, "trime": trime, "trimo": trimo, "dac_even": dac, "dac_odd": dac, "offset_flag": flag,
            "trim_saturated": saturated, "cycles": 1, "timeouts": 0, "calibration_ends": [400],
            "calibration_start": 6, "leads": [], "idle_leads": [],
            "strobe_cycles": [], "guard_cycles": [], "record": {"half": [0] * 4, "idle": [0] * 4, "pdrstreq": [0] * 4},
            **extra}


def case(name, pad_mv, even_mv=0.0, odd_mv=0.0):
    return {"name": name, "pad_mv": pad_mv, "even_mv": even_mv, "odd_mv": odd_mv}


def test_within_full_scale(parameters):
    step = parameters.dac_step_mv
    assert logic.within_full_scale(parameters, case("zero", 0.0))
    assert logic.within_full_scale(parameters, case("top", -127.5 * step))
    assert not logic.within_full_scale(parameters, case("beyond", -176.0 * step))
    assert not logic.within_full_scale(parameters, case("beyond", 176.0 * step))


def test_worst_residual_in_both_orders(parameters):
    step = parameters.dac_step_mv
    cases = [case("small", 0.0), case("large", 3 * step)]
    results = [result(128, 16, 16), result(128, 16, 16)]
    for order in (slice(None), slice(None, None, -1)):
        _, found, failed = logic.figures(parameters, cases[order], results[order])
        assert found["cal_residual_lsb"] == pytest.approx(3.0)
        assert not failed


def test_expected_flags(parameters):
    step = parameters.dac_step_mv
    assert logic.expected_flags(parameters, case("zero", 0.0)) == (0, 0)
    assert logic.expected_flags(parameters, case("beyond", -176.0 * step)) == (1, 1)
    assert logic.expected_flags(parameters, case("beyond", 176.0 * step)) == (1, 1)
    assert logic.expected_flags(parameters, case("apart", 0.0, 60.0, -60.0)) == (0, 1)
    assert logic.expected_flags(parameters, case("apart", 0.0, -60.0, 60.0)) == (0, 1)
    assert logic.expected_flags(parameters, case("inside", 0.0, 40.0, -40.0)) == (0, 0)
    # a case whose trims saturate next to the ideal DAC code on one side and not on the other may end either way
    edge = next(offset for offset in range(40, 70)
                if logic.expected_flags(parameters, case("edge", 0.0, offset, -offset))[1] is None)
    assert 45 <= edge <= 60
    assert logic.expected_flags(parameters, case("edge", 0.0, -edge, edge)) == (0, None)


def test_flag_errors_count_both_ways(parameters):
    step = parameters.dac_step_mv
    cases = [case("within", 0.0), case("beyond", -176.0 * step)]
    _, found, _ = logic.figures(parameters, cases, [result(128, 16, 16, flag=1),
                                                    result(255, 31, 31, flag=0, saturated=1)])
    assert found["offset_flag_errors"] == 2 and found["flag_errors"] == 2
    _, found, _ = logic.figures(parameters, cases, [result(128, 16, 16, flag=0),
                                                    result(255, 31, 31, flag=1, saturated=1)])
    assert found["flag_errors"] == 0


def test_saturated_trim_is_counted_on_its_own(parameters):
    apart = [case("apart", 0.0, 60.0, -60.0)]
    _, found, _ = logic.figures(parameters, apart, [result(128, 0, 31, saturated=1)])
    assert found["flag_errors"] == 0
    _, found, _ = logic.figures(parameters, apart, [result(128, 0, 31, flag=1, saturated=1)])
    assert found["offset_flag_errors"] == 1 and found["trim_saturated_errors"] == 0
    _, found, _ = logic.figures(parameters, apart, [result(128, 0, 31)])
    assert found["offset_flag_errors"] == 0 and found["trim_saturated_errors"] == 1 and found["flag_errors"] == 1


def test_beyond_full_scale_is_left_out_of_the_residual(parameters):
    step = parameters.dac_step_mv
    cases = [case("within", step), case("beyond", -176.0 * step)]
    _, found, _ = logic.figures(parameters, cases, [result(127, 16, 16), result(255, 31, 31, flag=1, saturated=1)])
    assert found["cal_residual_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_word_errors():
    expected = logic.expected_words(0) + logic.expected_words(1)
    clean = {"words": expected, "checker_error_words": 0, "checked_words": 4, "expected_words": expected}
    assert logic.word_errors(clean) == 0
    assert logic.word_errors(clean | {"words": expected[:3], "checked_words": 3}) == 1
    assert logic.word_errors(clean | {"words": [expected[0] ^ 1] + expected[1:], "checker_error_words": 1}) == 1
    assert logic.word_errors(clean | {"words": expected + [0]}) == 1
    assert logic.word_errors(clean | {"checker_error_words": 2}) == 2


def test_word_errors_against_the_case_own_words():
    expected = logic.expected_words(0)
    kept = {"words": expected, "checker_error_words": 0, "checked_words": 2, "expected_words": expected}
    assert logic.word_errors(kept) == 0
    assert logic.word_errors(kept | {"expected_words": expected + logic.expected_words(1)}) == 2


# ---- sequence ---------------------------------------------------------------------------------------

def timeline(length=30, idle_until=None, resets=(), half_at=None):
    idle = [int(idle_until is not None and cycle < idle_until) for cycle in range(length)]
    half = [int(half_at is not None and cycle >= half_at) for cycle in range(length)]
    pdrstreq = [int(cycle in resets) for cycle in range(length)]
    return {"idle": idle, "half": half, "pdrstreq": pdrstreq}


def test_idle_timing():
    burst = {"record": timeline(idle_until=10, resets=(12, 13)), "strobe_cycles": [10, 14], "guard_cycles": [14, 18]}
    assert logic.idle_timing(burst) == [{"to_idle": 0, "to_guard": 4, "to_window": 2}]
    late = {"record": timeline(idle_until=12, resets=(14,)), "strobe_cycles": [10], "guard_cycles": [15]}
    assert logic.idle_timing(late) == [{"to_idle": 2, "to_guard": 3, "to_window": None}]


def test_half_errors():
    bursts = {"strobe_cycles": [10], "guard_cycles": [14]}
    assert logic.half_errors({"record": timeline(half_at=12), **bursts})
    assert logic.half_errors({"record": timeline(half_at=5), **bursts})
    assert not logic.half_errors({"record": timeline(half_at=5, resets=(5, 13)), **bursts})
    assert not logic.half_errors({"record": timeline(half_at=5, resets=(6, 13)), **bursts})
    asleep = {"strobe_cycles": [9], "guard_cycles": [13]}
    assert not logic.half_errors({"record": timeline(idle_until=9, half_at=5, resets=(11, 12)), **asleep})
    assert logic.half_errors({"record": timeline(idle_until=9, half_at=5, resets=(12,)), **asleep})
    assert logic.half_errors({"record": timeline(idle_until=10, half_at=5, resets=(11, 12)), **asleep})
    woken = {"strobe_cycles": [20], "guard_cycles": [23]}
    assert not logic.half_errors({"record": timeline(idle_until=9, half_at=5, resets=(11, 22)), **woken})
    assert logic.half_errors({"record": timeline(idle_until=9, half_at=5, resets=(10, 22)), **woken})
    assert logic.half_errors({"record": timeline(idle_until=9, half_at=5, resets=(22,)), **woken})


def test_sequence_errors():
    clean = result(128, 16, 16)
    assert logic.sequence_errors(case("plain", 0.0), clean) == []
    assert logic.sequence_errors(case("plain", 0.0) | {"timeouts": 1}, clean)
    assert logic.sequence_errors(case("plain", 0.0), clean | {"timeouts": 1})
    assert logic.sequence_errors(case("again", 0.0) | {"recalibrate": 8}, clean)
    assert logic.sequence_errors(case("again", 0.0) | {"recalibrate": 8}, clean | {"calibration_ends": [400, 900]}) == []
    assert logic.sequence_errors(case("idle", 0.0) | {"idle_enable": 1}, clean | {"idle_leads": [4, 3]})
    assert logic.sequence_errors(case("awake", 0.0), clean | {"leads": [1, 1]}) == []


def test_shortest_calibration():
    assert logic.shortest_calibration(case("default", 0.0)) == 21 * 4 + 2 * 131
    assert logic.shortest_calibration(case("slow", 0.0) | {"decisions": 64, "final_shift": 3}) == 21 * 11 + 2 * 4
    clean = result(128, 16, 16)
    assert logic.sequence_errors(case("default", 0.0), clean | {"calibration_ends": [6 + 346]}) == []
    assert logic.sequence_errors(case("default", 0.0), clean | {"calibration_ends": [6 + 345]})


def window(phase, reset_end, hold, on_burst=0, held=True):
    return {"phase": phase, "reset_end_bits": reset_end, "hold_bits": hold, "reset_on_burst_bits": on_burst,
            "held_to_end": held}


def test_window_errors():
    plain = case("default", 0.0)
    assert logic.window_errors(plain, {"windows": [window(8, -10, 8), window(0, -2, 16), window(1, -3, 15)]}) == 0
    assert logic.window_errors(plain, {"windows": [window(0, -2, 14), window(8, -10, 0), window(8, -10, 18)]}) == 3
    assert logic.window_errors(plain, {"windows": [window(8, None, None), window(8, -10, 8, on_burst=3),
                                                   window(8, -10, 8, held=False)]}) == 3
    aligned = plain | {"aligned_from": 1}
    assert logic.window_errors(aligned, {"windows": [window(8, -10, 8), window(0, -2, 16)]}) == 0
    assert logic.window_errors(aligned, {"windows": [window(8, -10, 8), window(2, -4, 14)]}) == 1


def test_unmeasured_figure_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "cases", lambda parameters, offsets: [case("only", 0.0)])
    monkeypatch.setattr(logic, "run_cases", lambda *arguments: [result(128, 16, 16)])
    monkeypatch.setattr(logic, "reset_test", lambda *arguments: {"unknown_bits": 0})
    assert logic.main(["--folder", str(tmp_path)]) != 0
    assert "no case gave strobe_to_idle_words" in capsys.readouterr().err


def test_failed_case_is_reported(parameters):
    _, _, failed = logic.figures(parameters, [case("broken", 0.0)], [{"name": "broken", "error": "no edge"}])
    assert len(failed) == 1


# ---- reset test -------------------------------------------------------------------------------------

def test_reset_test_passes_the_design(tmp_path):
    assert logic.reset_test(tmp_path / "reset")["unknown_bits"] == 0


def test_synchronous_reset_leaves_unknown_outputs(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(logic.RTL, copy)
    changed = 0
    for path in copy.glob("*.sv"):
        text = path.read_text()
        changed += text.count("@(posedge wclk or posedge por)")
        path.write_text(text.replace("@(posedge wclk or posedge por)", "@(posedge wclk)"))
    assert changed >= 5
    assert logic.reset_test(tmp_path / "reset", rtl=copy)["unknown_bits"] > 0

