# ---------------------------------------------------------------------------
# measure.py  lane measurements from simulated waveforms
# ---------------------------------------------------------------------------
import numpy as np

from .stimulus import DARK, UI, WORD_BITS


class MeasureError(ValueError):
    """A waveform or sweep that can't give the figure asked for."""


def _checked(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    length = len(arrays[0])
    if length < 2 or any(len(array) != length for array in arrays):
        raise MeasureError("waveforms are missing or of unequal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(arrays[0]) < 0):
        raise MeasureError("time is not monotonic")
    return arrays


# ---- edges and samples --------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time, value = _checked(time, value)
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, value, instants):
    time, value = _checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)


# ---- words ----------------------------------------------------------------------------------------

INVALID = 2


def demux_words(time, wclk, even, odd, vdd):
    """The even and odd demux bits at every rising WCLK edge, as arrays of words x 8 (Q0 first).

    A bit further than 20 % of the supply from either rail at the edge is INVALID and never matches.
    """
    edges = crossings(time, wclk, vdd / 2)
    if len(edges) == 0:
        raise MeasureError("WCLK never rises")

    def bits(outputs):
        if len(outputs) != 8:
            raise MeasureError("a demux has eight outputs")
        levels = np.array([sample(time, output, edges) for output in outputs]).T
        word = np.where(levels > 0.8 * vdd, 1, np.where(levels < 0.2 * vdd, 0, INVALID))
        return word

    return edges, bits(even), bits(odd)


def interleave(even_words, odd_words, pairing):
    """One bit stream from the two demuxes: bit 2i from the even stream and 2i+1 from odd bit i + pairing."""
    even, odd = np.ravel(even_words), np.ravel(odd_words)
    count = len(even)
    stream = np.full(2 * count, INVALID)
    stream[0::2] = even
    source = np.arange(count) + pairing
    valid = (source >= 0) & (source < len(odd))
    stream[1::2][valid] = odd[source[valid]]
    return stream


def find_offset(stream, sent):
    """The offset into stream at which the known bits of sent (DARK skipped) match best: (offset, mismatches)."""
    sent = np.asarray(sent)
    known = np.nonzero(sent != DARK)[0]
    if len(known) == 0:
        raise MeasureError("nothing known to align on")
    best = None
    for offset in range(0, len(stream) - len(sent) + 1):
        misses = int(np.count_nonzero(stream[offset + known] != sent[known]))
        if best is None or misses < best[1]:
            best = (offset, misses)
    if best is None:
        raise MeasureError("the received stream is shorter than the burst")
    return best


def align(even_words, odd_words, sent):
    """Pairing of the two demuxes and offset of the first burst, with the fewest mismatches."""
    choices = []
    for pairing in (-1, 0, 1):
        offset, misses = find_offset(interleave(even_words, odd_words, pairing), sent)
        choices.append((misses, abs(pairing), pairing, offset))
    misses, _, pairing, offset = min(choices)
    return pairing, offset, misses


def word_errors(stream, offset, sent):
    """Errored 16-bit words of a burst placed at offset, counting only words whose bits are all known."""
    sent = np.asarray(sent)
    if offset < 0 or offset + len(sent) > len(stream):
        raise MeasureError("the burst lies outside the received stream")
    errors = compared = 0
    for start in range(0, len(sent), WORD_BITS):
        word = sent[start:start + WORD_BITS]
        if np.any(word == DARK):
            continue
        compared += 1
        errors += int(np.any(stream[offset + start:offset + start + WORD_BITS] != word))
    if compared == 0:
        raise MeasureError("the burst has no word to compare")
    return errors, compared


# ---- eye ----------------------------------------------------------------------------------------

def bit_latency(instants, values, sent, start, most=20, bit=UI):
    """Whole bits from the pad grid to the sampling instants, found by correlating decisions with the bits sent.

    Instant t samples pad bit floor((t - start) / bit) - latency.
    """
    sent = np.asarray(sent)
    slots = np.floor((np.asarray(instants) - start) / bit).astype(int)
    best = None
    for latency in range(most + 1):
        index = slots - latency
        inside = (index >= 0) & (index < len(sent))
        known = inside.copy()
        known[inside] = sent[index[inside]] != DARK
        if not np.any(known):
            continue
        score = float(np.sum(values[known] * np.where(sent[index[known]] == 1, 1.0, -1.0)))
        if best is None or score > best[0]:
            best = (score, latency)
    if best is None:
        raise MeasureError("no sampling instant falls on a known bit")
    return best[1]


def inner_eye(values, bits):
    """Smallest one less largest zero; negative when the eye is closed."""
    values, bits = np.asarray(values, dtype=float), np.asarray(bits)
    ones, zeros = values[bits == 1], values[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError("an eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye_opening(time, value, instants, bits, bit, step=1e-12):
    """The span of shifts of every sampling instant over which the inner eye stays open, as (earliest, latest).

    bits[i] is the bit that instants[i] decides. Shifts run up to a bit either way, and the span is the run of open
    shifts with the tallest eye.
    """
    time, value = _checked(time, value)
    instants, bits = np.asarray(instants, dtype=float), np.asarray(bits)
    if len(instants) != len(bits) or len(instants) == 0:
        raise MeasureError("the eye needs one known bit for every sampling instant")
    if bit <= 0 or step <= 0:
        raise MeasureError("the bit time and step must be positive")
    shifts = np.arange(-bit, bit + step / 2, step)
    if instants.min() + shifts[0] < time[0] or instants.max() + shifts[-1] > time[-1]:
        raise MeasureError("a shifted sampling instant lies outside the simulated time")
    heights = np.array([inner_eye(np.interp(instants + shift, time, value), bits) for shift in shifts])
    if heights.max() <= 0:
        raise MeasureError("the eye is closed at every shift")
    best = int(np.argmax(heights))
    low = high = best
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    while high < len(heights) - 1 and heights[high + 1] > 0:
        high += 1
    if low == 0 or high == len(heights) - 1:
        raise MeasureError("the eye stays open a whole bit from the sampling instants")

    # each end where the height passes through zero, between grid points
    def edge(inside, outside):
        return shifts[inside] + (shifts[outside] - shifts[inside]) * heights[inside] / (heights[inside] - heights[outside])

    return float(edge(low, low - 1)), float(edge(high, high + 1))


def sampling_offset(time, value, instants, bits, bit, step=1e-12):
    """Sampling instants less the centre of the eye's widest opening, and that opening's width, in seconds.

    Positive when the slicers sample late in the eye.
    """
    earliest, latest = eye_opening(time, value, instants, bits, bit, step)
    return -(earliest + latest) / 2, latest - earliest


# ---- threshold null -----------------------------------------------------------------------------

def zero_crossing(sweep, output):
    """The sweep value at which output passes through zero; exactly one crossing is allowed."""
    sweep, output = _checked(sweep, output)
    sign = np.sign(output)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    changes = [index for index in changes if not (sign[index] == 0 and index > 0 and sign[index - 1] == 0)]
    if len(changes) != 1:
        raise MeasureError(f"the output crosses zero {len(changes)} times in the sweep, not once")
    index = changes[0]
    if output[index + 1] == output[index]:
        return float(sweep[index])
    return float(sweep[index] - output[index] * (sweep[index + 1] - sweep[index]) / (output[index + 1] - output[index]))


def threshold_error_pct(null, mid, dark_null, dark, swing):
    """Threshold error against the dark reference, as a share of the swing."""
    if swing <= 0:
        raise MeasureError("the swing must be positive")
    return 100.0 * ((null - mid) - (dark_null - dark)) / swing


# ---- energy -------------------------------------------------------------------------------------

def energy_per_bit(time, supply_current, vdd, windows, bits):
    """Supply energy over the windows divided by the bits they carry, in joules.

    supply_current is the source's own current as ngspice gives it, negative while the source delivers.
    """
    time, current = _checked(time, supply_current)
    if bits <= 0:
        raise MeasureError("no bits to share the energy among")
    total = 0.0
    for begin, end in windows:
        if begin < time[0] or end > time[-1] or end <= begin:
            raise MeasureError("an energy window lies outside the simulated time")
        inside = (time > begin) & (time < end)
        grid = np.concatenate([[begin], time[inside], [end]])
        drawn = -np.interp(grid, time, current)
        total += float(np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(grid)))
    if total <= 0:
        raise MeasureError("the supply delivered no energy")
    return vdd * total / bits


def mean_power(time, supply_current, vdd, begin, end):
    """Mean supply power over one window, in watts, with the current signed as ngspice gives it."""
    return energy_per_bit(time, supply_current, vdd, [(begin, end)], 1) / (end - begin)


# ---- settling -----------------------------------------------------------------------------------

def trailing_mean(time, value, begin, end, window):
    """The mean of value over the window before each instant of a grid from begin to end, 50 points a window."""
    time, value = _checked(time, value)
    if window <= 0 or not time[0] <= begin - window < end <= time[-1]:
        raise MeasureError("the averaging window lies outside the simulated time or is empty")
    step = window / 50
    grid = np.arange(begin - window, end + step / 2, step)
    samples = np.interp(grid, time, value)
    area = np.concatenate([[0.0], np.cumsum((samples[1:] + samples[:-1]) / 2)]) * step
    return grid[50:], (area[50:] - area[:-50]) / window


# Share of the settling tolerance below which two successive steps count as a plateau.
PLATEAU_SHARE = 0.1


def final_value(last, middle, first):
    """The limit of a first-order settling from three means spaced equally in time, latest first (Aitken's
    extrapolation). None when the steps do not shrink."""
    later, earlier = last - middle, middle - first
    if earlier == 0 or later == 0:
        return last
    ratio = later / earlier
    if not abs(ratio) < 0.9:
        return None
    return last + later * ratio / (1 - ratio)


def settle_time(time, value, tolerance, begin, end, window, reference=None):
    """Time after begin from which the trailing mean of value stays within tolerance of its final value up to end,
    the mean's distance from that value at end, and the value. The final value is reference when given, and
    otherwise extrapolated from the means at end and two and four windows before it. The time is None when the
    mean is still outside at end, or when it does not converge, and then the distance is its last step."""
    if tolerance <= 0:
        raise MeasureError("the settling tolerance must be positive")
    instants, mean = trailing_mean(time, value, begin, end, window)
    if reference is None:
        points = np.interp([end, end - 2 * window, end - 4 * window], instants, mean)
        if end - 4 * window < begin:
            raise MeasureError("the settling window is too short to extrapolate its final value")
        # On a plateau the steps are noise and a held node's slow drift, whose ratio says nothing, so the last
        # mean is taken once both steps lie far inside the tolerance. A first-order tail whose time constant exceeds
        # about ten times the means' spacing (4 ns for the wake's 0.4 ns) would also pass as settled.
        steps = np.abs(np.diff(points))
        reference = points[0] if np.all(steps < PLATEAU_SHARE * tolerance) else final_value(*points)
        if reference is None:
            return None, float(points[0] - points[1]), float(points[0])
    distance = np.abs(mean - reference)
    outside = np.nonzero(distance > tolerance)[0]
    if len(outside) and outside[-1] == len(distance) - 1:
        return None, float(mean[-1] - reference), float(reference)
    settled = instants[outside[-1] + 1] if len(outside) else instants[0]
    return float(settled - begin), float(mean[-1] - reference), float(reference)
