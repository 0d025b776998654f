# ---------------------------------------------------------------------------
# test_phases.py  even and odd slicers on their own clock phases
# ---------------------------------------------------------------------------
from hohen_burst import deck, lanedeck, measure, netlist, spice
from hohen_burst.stimulus import UI, WORD, source_pwl

# Alternating bits at 400 mVpp through the channel, with the detectors acquiring and no request, so the even
# demultiplexer must read one level in every bit and the odd one the other. A slicer on the wrong phase
# decides the same bits as its neighbour.
SWING = 0.4
BITS = 60
WORDS_READ = 1


def alternating_deck(setting, text):
    start = deck.CLOCK_START + 2 * 2 * UI + lanedeck.DATA_PHASE
    times, values = source_pwl([index % 2 for index in range(BITS)], [SWING] * BITS, start)
    # the word clock first rises about 1.8 ns after POR, and the words from its second edge on hold only the pattern
    stop = deck.POR_RELEASE + 1.8e-9 + WORDS_READ * WORD + 100e-12
    body = [*deck.supplies(), *deck.clocks(), *deck.power_on_reset(),
            f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
            *deck.static_inputs({"IDLE": 0, "HALF": 0, "PDRSTREQ": 0, "PDHOLDREQ": 0, "SLIP": 0}
                                | deck.code_bits(128, deck.TRIM_ZERO, deck.TRIM_ZERO)),
            "xlane " + " ".join(lanedeck.PINS) + " lane",
            *netlist.wire_lines([pin for pin in lanedeck.PINS if pin not in netlist.GROUND], prefix="top"),
            f".tran 1p {stop:.4e} 0 {lanedeck.FINE_STEP:.0e} uic", ".control", "run", "set wr_singlescale",
            "set wr_vecnames", "wrdata phases.txt v(wclk) " + " ".join(f"v(de{index}) v(do{index})" for index in range(8)),
            ".endc"]
    return "\n".join(["* hohen-burst slicer phases", deck.header(setting), text, deck.bench_includes(),
                      ".param wirefac=1", *body, ".end", ""])


def test_even_and_odd_demultiplexers_read_opposite_bits_of_an_alternating_pattern(tmp_path):
    setting = {"process": "tt", "vdd": 0.7, "temp": 25, "rfac": 1.0, "cfac": 1.0, "wirefac": 1.0}
    spice.run(alternating_deck(setting, deck.lane_netlist()), tmp_path, "phases", timeout=None)
    table = spice.read_table(tmp_path / "phases.txt")
    _, even, odd = measure.demux_words(table["time"], table["v(wclk)"], [table[f"v(de{index})"] for index in range(8)],
                                       [table[f"v(do{index})"] for index in range(8)], setting["vdd"])
    even, odd = even[-WORDS_READ:], odd[-WORDS_READ:]
    assert len(even) == WORDS_READ, "the word clock gave too few edges"
    assert len(set(even.ravel().tolist())) == 1, f"even words {even.tolist()} do not hold one level"
    assert len(set(odd.ravel().tolist())) == 1, f"odd words {odd.tolist()} do not hold one level"
    assert {int(even[0, 0]), int(odd[0, 0])} == {0, 1}, (f"both slicers read the same bits: even {even.tolist()}, "
                                                         f"odd {odd.tolist()}")
