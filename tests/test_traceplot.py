# ---------------------------------------------------------------------------
# test_traceplot.py  training trace reader
# ---------------------------------------------------------------------------
import pytest

from hohen_burst import traceplot


def record(length, end):
    cycles = {"dac": list(range(length)), "trime": [16] * length, "trimo": [17] * length, "pdrstreq": [1] * length}
    return {"cycles": cycles, "calibration_end": end, "dac": 9, "trime": 16, "trimo": 17}


def test_trace_runs_a_few_words_past_calibration():
    edges, codes = traceplot.trace(record(40, 20))
    assert edges == list(range(20 + traceplot.TAIL_WORDS))
    assert codes["dac"][5] == 5
    assert codes["trimo"][-1] == 17


def test_trace_stops_at_the_record_end():
    edges, _ = traceplot.trace(record(22, 20))
    assert edges[-1] == 21


@pytest.mark.parametrize("length, end", [(10, 20), (10, 0)])
def test_a_record_that_ends_before_calibration_fails(length, end):
    with pytest.raises(traceplot.TraceError):
        traceplot.trace(record(length, end))
