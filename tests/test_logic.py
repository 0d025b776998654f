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

def result(dac, trime, trimo, flag=0, **extra):
    return {"dac": dac, "trime": trime, "trimo": trimo, "dac_even": dac, "dac_odd": dac, "offset_flag": flag,
            "trim_saturated": 0, "cycles": 1, **extra}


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


def test_flag_errors_count_both_ways(parameters):
    step = parameters.dac_step_mv
    cases = [case("within", 0.0), case("beyond", -176.0 * step)]
    _, found, _ = logic.figures(parameters, cases, [result(128, 16, 16, flag=1), result(255, 31, 31, flag=0)])
    assert found["flag_errors"] == 2
    _, found, _ = logic.figures(parameters, cases, [result(128, 16, 16, flag=0), result(255, 31, 31, flag=1)])
    assert found["flag_errors"] == 0


def test_beyond_full_scale_is_left_out_of_the_residual(parameters):
    step = parameters.dac_step_mv
    cases = [case("within", step), case("beyond", -176.0 * step)]
    _, found, _ = logic.figures(parameters, cases, [result(127, 16, 16), result(255, 31, 31, flag=1)])
    assert found["cal_residual_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_word_errors():
    expected = logic.expected_words(0) + logic.expected_words(1)
    clean = {"words": expected, "checker_error_words": 0, "checked_words": 4}
    assert logic.word_errors(clean) == 0
    assert logic.word_errors(clean | {"words": expected[:3], "checked_words": 3}) == 1
    assert logic.word_errors(clean | {"words": [expected[0] ^ 1] + expected[1:], "checker_error_words": 1}) == 1
    assert logic.word_errors(clean | {"words": expected + [0]}) == 1
    assert logic.word_errors(clean | {"checker_error_words": 2}) == 2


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
