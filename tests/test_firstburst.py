# ---------------------------------------------------------------------------
# test_firstburst.py  word sequences of the first-burst decks
# ---------------------------------------------------------------------------
import numpy as np

from hohen_burst import firstburst
from hohen_burst.stimulus import DARK, WORD_BITS


def test_windows_follow_clkdiv():
    words = ["dark", "reset", "hold", ("reset", 0), ("preamble", 1), ("data", 1)]
    bits, swing, reset, hold = firstburst.expand(words, 0.08, 0.4)
    reset, hold = np.array(reset), np.array(hold)
    assert list(np.nonzero(reset)[0]) == list(range(18, 30)) + list(range(50, 62))
    # hold from the dark hold word until the next reset window, then from the first data word on
    assert list(np.nonzero(hold)[0]) == list(range(32, 50)) + list(range(80, 96))
    assert bits[64:68] == [1, 1, 0, 0] and set(bits[:64]) == {DARK}
    assert swing[64] == 0.08 and swing[63] == 0.0


def test_lag_moves_the_pad_and_not_the_windows():
    words = firstburst.CASES["strong_first"][0]
    plain = firstburst.expand(words, 0.08, 0.4)
    late = firstburst.expand(words, 0.08, 0.4, lag=8)
    assert late[2][:-8] == plain[2] and late[3][:-8] == plain[3]
    assert late[0][8:] == plain[0] and late[0][:8] == [DARK] * 8
    first = plain[0].index(1)
    assert late[1][first + 8] == 0.4 and plain[1][first] == 0.4
    assert len(late[0]) == len(words) * WORD_BITS + 8 == len(late[2])
