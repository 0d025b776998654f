# ---------------------------------------------------------------------------
# test_measure.py  known-answer tests of the lane measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from hohen_burst import measure
from hohen_burst.stimulus import DARK, PREAMBLE, UI, burst, prbs7, source_pwl

VDD = 0.7


# ---- edges --------------------------------------------------------------------------------------

def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75, 3.75])


@pytest.mark.parametrize("time, value", [([], []), ([0, 1], [0.0]), ([0, 1], [0.0, np.nan]), ([1, 0], [0.0, 1.0])])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


def test_sample_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample([0, 1], [0, 1], [1.5])


# ---- words --------------------------------------------------------------------------------------

def digital(bits_per_word, edges, width=1e-9):
    """Rail waveforms that hold each word's bit around its WCLK edge."""
    time = np.sort(np.concatenate([edges - width / 2, edges + width / 2 - 1e-12]))
    level = np.repeat(np.asarray(bits_per_word, dtype=float), 2) * VDD
    return time, level


def test_demux_words_read_each_output_at_the_clock_edge():
    edges = np.array([2e-9, 4e-9, 6e-9])
    even = [[1, 0, 1], [0, 0, 1], [1, 1, 0], [0, 1, 0], [1, 0, 0], [0, 0, 0], [1, 1, 1], [0, 1, 1]]
    time, _ = digital(even[0], edges)
    clock_time = np.arange(0, 8e-9, 0.25e-9)
    clock = np.where((clock_time % 2e-9) >= 1e-9, 0.0, VDD)
    grid = np.union1d(clock_time, time)
    wclk = np.interp(grid, clock_time, clock)
    outputs = [np.interp(grid, *digital(row, edges)) for row in even]
    found, words, _ = measure.demux_words(grid, wclk, outputs, outputs, VDD)
    assert len(found) == 3
    assert words.tolist() == np.array(even).T.tolist()


def test_demux_words_mark_a_mid_rail_bit_invalid():
    time = np.array([0, 1, 2, 3.0])
    wclk = np.array([0, 0, VDD, VDD])
    outputs = [np.full(4, VDD)] * 7 + [np.full(4, VDD / 2)]
    _, words, _ = measure.demux_words(time, wclk, outputs, outputs, VDD)
    assert words[0].tolist() == [1] * 7 + [measure.INVALID]


def test_interleave_pairs_even_and_odd_in_both_orders():
    even, odd = np.array([[1, 2, 3]]), np.array([[7, 8, 9]])
    assert measure.interleave(even, odd, 0).tolist() == [1, 7, 2, 8, 3, 9]
    assert measure.interleave(even, odd, 1).tolist() == [1, 8, 2, 9, 3, measure.INVALID]
    assert measure.interleave(even, odd, -1).tolist() == [1, measure.INVALID, 2, 7, 3, 8]


def received(sent_stream, offset, total):
    stream = np.zeros(total, dtype=int)
    stream[offset:offset + len(sent_stream)] = np.where(np.asarray(sent_stream) == DARK, 0, sent_stream)
    return stream


def test_offset_and_word_errors_of_a_known_slip():
    sent = np.array(burst(prbs7(32)))
    stream = received(sent, 21, 160)
    offset, misses = measure.find_offset(stream, sent)
    assert (offset, misses) == (21, 0)
    assert measure.word_errors(stream, offset, sent) == (0, 3)

    stream[offset + 16 + 5] ^= 1
    stream[offset + 48 + 15] ^= 1
    assert measure.word_errors(stream, offset, sent) == (2, 3)


def test_align_finds_the_odd_pairing():
    sent = np.array(burst(prbs7(32)))
    stream = received(sent, 18, 192)
    even = stream[0::2].reshape(-1, 8)
    odd = np.roll(stream[1::2], 1).reshape(-1, 8)
    pairing, offset, misses = measure.align(even, odd, sent)
    assert (pairing, offset, misses) == (1, 18, 0)


def test_a_burst_past_the_stream_fails():
    sent = np.array(burst(prbs7(32)))
    with pytest.raises(measure.MeasureError):
        measure.word_errors(np.zeros(40, dtype=int), 0, sent)
    with pytest.raises(measure.MeasureError):
        measure.find_offset(np.zeros(40, dtype=int), sent)


# ---- eye ----------------------------------------------------------------------------------------

def test_inner_eye_is_smallest_one_less_largest_zero_in_both_orders():
    assert measure.inner_eye([0.1, 0.3, -0.2, -0.05], [1, 1, 0, 0]) == pytest.approx(0.15)
    assert measure.inner_eye([-0.05, -0.2, 0.3, 0.1], [0, 0, 1, 1]) == pytest.approx(0.15)
    assert measure.inner_eye([0.1, -0.3], [0, 1]) == pytest.approx(-0.4)


def test_inner_eye_needs_both_levels():
    with pytest.raises(measure.MeasureError):
        measure.inner_eye([0.1, 0.2], [1, 1])


def test_bit_latency_of_a_delayed_pattern():
    sent = np.array([DARK] * 16 + PREAMBLE + prbs7(32))
    start, latency = 1e-9, 3
    instants = start + (np.arange(len(sent)) + latency + 0.5) * UI
    values = np.array([0.0 if bit == DARK else (0.1 if bit else -0.1) for bit in sent])
    assert measure.bit_latency(instants, values, sent, start) == latency
    assert measure.bit_latency(instants + UI, values, sent, start) == latency + 1


def jittered_nrz(bits, bit, start, late=20e-12, ramp=20e-12, level=0.1):
    """Waveform whose crossings come late after the bit boundary where a run of two or more bits ends, and on the
    boundary after a single bit."""
    times, values = [0.0], [level if bits[0] else -level]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        crossing = start + index * bit + (late if index > 1 and bits[index - 1] == bits[index - 2] else 0.0)
        high = level if bits[index] else -level
        times += [crossing - ramp / 2, crossing + ramp / 2]
        values += [-high, high]
    time = np.arange(0, start + (len(bits) + 2) * bit, 0.5e-12)
    return np.interp(time, times, values), time


@pytest.mark.parametrize("bit", [UI, 2 * UI])
@pytest.mark.parametrize("late", [25e-12, -25e-12])
def test_sampling_offset_against_a_jittered_eye(bit, late):
    bits = np.array(prbs7(60))
    start = 1e-9
    value, time = jittered_nrz(bits, bit, start)
    chosen = np.arange(4, 56)
    instants = start + (chosen + 0.5) * bit + late
    offset, width = measure.sampling_offset(time, value, instants, bits[chosen], bit)
    # the opening runs from 20 ps after one boundary to the next, so its centre lies 10 ps past mid-bit
    assert offset == pytest.approx(late - 10e-12, abs=0.5e-12)
    assert width == pytest.approx(bit - 20e-12, abs=0.5e-12)


def test_sampling_offset_fails_on_a_closed_eye_or_a_missing_bit():
    bits = np.array(prbs7(60))
    value, time = jittered_nrz(bits, UI, 1e-9)
    chosen = np.arange(4, 56)
    instants = 1e-9 + (chosen + 0.5) * UI
    with pytest.raises(measure.MeasureError, match="closed"):
        measure.sampling_offset(time, value, instants, 1 - bits[chosen], UI)
    with pytest.raises(measure.MeasureError):
        measure.sampling_offset(time, value, instants, bits[chosen][:-1], UI)
    with pytest.raises(measure.MeasureError):
        measure.sampling_offset(time[:2000], value[:2000], instants, bits[chosen], UI)


# ---- threshold ----------------------------------------------------------------------------------

def test_zero_crossing_of_a_line_and_its_mirror():
    sweep = np.linspace(0.30, 0.40, 101)
    assert measure.zero_crossing(sweep, 2.0 * (sweep - 0.3512)) == pytest.approx(0.3512, abs=1e-9)
    assert measure.zero_crossing(sweep, -2.0 * (sweep - 0.3512)) == pytest.approx(0.3512, abs=1e-9)


@pytest.mark.parametrize("output", [lambda s: s + 1, lambda s: np.cos(200 * s)])
def test_zero_crossing_needs_exactly_one(output):
    sweep = np.linspace(0.30, 0.40, 101)
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing(sweep, output(sweep))


def test_threshold_error_sign_and_scale():
    assert measure.threshold_error_pct(0.3516, 0.3500, 0.3510, 0.3500, 0.080) == pytest.approx(0.75)
    assert measure.threshold_error_pct(0.3496, 0.3500, 0.3510, 0.3500, 0.080) == pytest.approx(-1.75)
    with pytest.raises(measure.MeasureError):
        measure.threshold_error_pct(0.35, 0.35, 0.35, 0.35, 0.0)


# ---- energy -------------------------------------------------------------------------------------

def test_energy_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -np.where(time < 5e-9, 1e-3, 3e-3)
    one = measure.energy_per_bit(time, current, 0.7, [(1e-9, 3e-9)], 20)
    assert one == pytest.approx(0.7 * 1e-3 * 2e-9 / 20)
    two = measure.energy_per_bit(time, current, 0.7, [(1e-9, 3e-9), (6e-9, 8e-9)], 40)
    assert two == pytest.approx(0.7 * (1e-3 + 3e-3) * 2e-9 / 40)


def test_energy_fails_on_a_window_outside_or_a_sign_error():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, -np.ones(101) * 1e-3, 0.7, [(9e-9, 11e-9)], 10)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.ones(101) * 1e-3, 0.7, [(1e-9, 2e-9)], 10)


# ---- stimulus -----------------------------------------------------------------------------------

def test_prbs7_period_and_start():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:8] == [1, 1, 1, 1, 1, 1, 1, 0]


def test_source_swings_twice_the_pad_amplitude_with_25_ps_edges():
    bits = [DARK, 1, 1, 0, DARK]
    times, values = source_pwl(bits, [0.2] * 5, 1e-9)
    assert values.max() == pytest.approx(0.35 + 0.2)
    assert values.min() == pytest.approx(0.35 - 0.2)
    rise = np.interp([0.2, 0.8], (values[1:3] - 0.35) / 0.2, times[1:3])
    assert rise[1] - rise[0] == pytest.approx(25.2e-12, rel=0.01)
