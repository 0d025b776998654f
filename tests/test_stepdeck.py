# ---------------------------------------------------------------------------
# test_stepdeck.py  short lane deck for the largest time step
# ---------------------------------------------------------------------------
import re
from argparse import Namespace

import numpy as np
import pytest

from hohen_burst import deck, stepdeck
from hohen_burst.stimulus import WORD


@pytest.fixture(scope="module")
def text():
    setting = deck.settings(Namespace(corner="ff", wire=1, weak=80, rate=10))
    edges = 2.77e-9 + WORD * np.arange(len(stepdeck.REQUESTS["slip"]))
    return stepdeck.step_deck(setting, deck.lane_netlist(), edges, 8e-9, 4e-12)


def test_every_request_flop_switches_both_ways(text):
    assert all(0 in levels and 1 in levels for levels in stepdeck.REQUESTS.values())
    for name in stepdeck.REQUESTS:
        source = re.search(rf"^V{name}_d {name}_d 0 PWL\((.*)\)$", text, re.MULTILINE)
        assert source, f"no D source for {name}"
        levels = {float(value) for value in source.group(1).split()[1::2]}
        assert levels == {0.0, 0.735}
        assert re.search(rf"^x{name}_ff {name}_d wclk {name} vddb 0 bench_dff$", text, re.MULTILINE)


def test_transient_takes_the_asked_step_and_the_corner(text):
    assert re.search(r"^\.tran 1p 8\.0000e-09 0 4e-12 uic$", text, re.MULTILINE)
    assert "7nm_FF.pm" in text and ".temp -40" in text
    assert text.count("xlane ") == 1
