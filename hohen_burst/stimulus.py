# ---------------------------------------------------------------------------
# stimulus.py  burst patterns and TIA source waveform
# ---------------------------------------------------------------------------
import numpy as np

UI = 100e-12
WORD_BITS = 16
WORD = WORD_BITS * UI
DARK = -1

GUARD = [DARK] * WORD_BITS
PREAMBLE = [1, 1, 0, 0] * 4


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1), first bit out first."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def burst(data):
    """Guard, preamble and data of one burst, as a list of bits with DARK in the guard."""
    if len(data) % WORD_BITS:
        raise ValueError("burst data must fill whole words")
    return GUARD + PREAMBLE + list(data)


def source_pwl(bits, amplitudes, start, centre=0.35, edge=42e-12):
    """PWL points of the TIA's open-circuit EMF for one symbol a bit.

    amplitudes gives the pad swing (peak to peak) for each bit. The EMF swings twice the pad swing, because the
    nominal 50 ohm termination halves it. A linear edge of 42 ps is 25 ps from 20 to 80 %.
    """
    def level(bit, swing):
        return centre if bit == DARK else centre + (swing if bit else -swing)

    levels = [level(bit, swing) for bit, swing in zip(bits, amplitudes)]
    times, values = [0.0], [centre]
    previous = centre
    for index, value in enumerate(levels):
        boundary = start + index * UI
        if value != previous:
            times += [boundary - edge / 2, boundary + edge / 2]
            values += [previous, value]
            previous = value
    if times[1:] and times[1] <= 0:
        raise ValueError("the first edge must come after time zero")
    return np.array(times), np.array(values)
