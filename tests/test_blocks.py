# ---------------------------------------------------------------------------
# test_blocks.py  known-answer tests of the model bench's measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from hohen_burst import blocks, deck, measure, netlist, spice
from hohen_burst.stimulus import UI


# ---- pulse --------------------------------------------------------------------------------------

def pulse_runs(delay=250e-12, height=0.2, even=0.03):
    """Plus and minus runs of a chain whose pulse response is a triangle of known height, with a common
    even-order term that the difference must remove."""
    time = np.arange(0.0, 1.5e-9, 1e-12)
    pad = np.where((time >= 300e-12) & (time < 400e-12), 0.04, 0.0)
    triangle = height * np.clip(1 - np.abs(time - 300e-12 - delay) / 100e-12, 0, None)
    return time, even + triangle / 2, even - triangle / 2, 0.35 + pad, 0.35 - pad


def test_pulse_response_is_plus_less_minus_from_the_pad_arrival():
    time, plus, minus, pad_plus, pad_minus = pulse_runs()
    grid, value = blocks.pulse_response(time, plus, minus, pad_plus, pad_minus)
    assert grid[1] - grid[0] == pytest.approx(5e-12)
    assert grid[-1] == pytest.approx(600e-12)
    assert value.max() == pytest.approx(0.2, rel=0.01)
    assert grid[np.argmax(value)] == pytest.approx(100e-12 + 250e-12, abs=3e-12)


def test_pulse_response_with_swapped_runs_has_no_main_cursor():
    time, plus, minus, pad_plus, pad_minus = pulse_runs()
    with pytest.raises(measure.MeasureError):
        blocks.pulse_response(time, plus, minus, pad_minus, pad_plus)
    _, value = blocks.pulse_response(time, minus, plus, pad_plus, pad_minus)
    assert value.max() < 1e-9


@pytest.mark.parametrize("broken", ["nan", "short", "backwards"])
def test_garbled_pulse_runs_fail(broken):
    time, plus, minus, pad_plus, pad_minus = pulse_runs()
    if broken == "nan":
        plus = plus.copy()
        plus[100] = np.nan
    elif broken == "short":
        minus = minus[:-5]
    else:
        time = time[::-1]
    with pytest.raises(measure.MeasureError):
        blocks.pulse_response(time, plus, minus, pad_plus, pad_minus)


def test_pulse_window_outside_the_run_fails():
    time, plus, minus, pad_plus, pad_minus = pulse_runs()
    with pytest.raises(measure.MeasureError):
        blocks.pulse_response(time, plus, minus, pad_plus, pad_minus, length=2e-9)


# ---- DAC step, full scale and gain --------------------------------------------------------------

def test_step_is_positive_when_a_higher_code_lowers_the_null():
    codes = [0, 128, 255]
    nulls = [0.35 + 0.78e-3 * (128 - code) for code in codes]
    assert blocks.step_per_code(codes, nulls) == pytest.approx(0.78e-3)
    assert blocks.step_per_code(codes, nulls[::-1]) == pytest.approx(-0.78e-3, rel=1e-3)


@pytest.mark.parametrize("codes, nulls", [([128], [0.35]), ([0, 255], [0.4]), ([0, 255], [0.4, np.nan]), ([5, 5], [0.3, 0.4])])
def test_step_needs_two_good_codes(codes, nulls):
    with pytest.raises(measure.MeasureError):
        blocks.step_per_code(codes, nulls)


@pytest.mark.parametrize("low_end, high_end", [(0.45, 0.27), (0.43, 0.25)])
def test_full_scale_takes_the_shorter_reach_in_both_orders(low_end, high_end):
    reach = blocks.full_scale([0, 128, 255], [low_end, 0.35, high_end])
    assert reach == pytest.approx(min(abs(low_end - 0.35), abs(high_end - 0.35)))


def test_full_scale_needs_the_zero_code_and_both_sides():
    with pytest.raises(measure.MeasureError):
        blocks.full_scale([0, 255], [0.45, 0.25])
    with pytest.raises(measure.MeasureError):
        blocks.full_scale([128, 255], [0.35, 0.25])


def test_slope_around_the_null_ignores_the_limited_ends():
    sweep = np.linspace(0.2, 0.5, 601)
    output = np.tanh(4.0 * (sweep - 0.349) / 0.2) * 0.2
    assert blocks.slope_at(sweep, output, 0.349, 2e-3) == pytest.approx(4.0, rel=1e-3)
    assert blocks.slope_at(sweep, -output, 0.349, 2e-3) == pytest.approx(-4.0, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        blocks.slope_at(sweep, output, 0.9, 2e-3)


# ---- trip point ---------------------------------------------------------------------------------

def run_search(search, decide):
    """Drive a search generator with decide(request) until it returns."""
    request = next(search)
    count = 0
    while True:
        count += 1
        try:
            request = search.send(decide(request))
        except StopIteration as finished:
            return finished.value, count


@pytest.mark.parametrize("trip", [-0.0123, 0.0, 0.0309, -0.0319, 0.045, -0.11, 0.25])
def test_trip_search_brackets_a_known_trip_point(trip):
    (low, high), count = run_search(blocks.trip_search(-0.032, 0.032, 0.125e-3, 0.3), lambda level: int(level > trip))
    assert low <= trip <= high and high - low <= 0.125e-3
    assert count <= 11 if abs(trip) < 0.032 else count <= 24


def test_trip_search_stops_at_its_limit():
    with pytest.raises(measure.MeasureError, match="beyond 300 mV"):
        run_search(blocks.trip_search(-0.032, 0.032, 0.125e-3, 0.3), lambda level: int(level > 0.31))


def test_trip_search_with_swapped_decisions_runs_out_of_range():
    with pytest.raises(measure.MeasureError, match="beyond 300 mV"):
        run_search(blocks.trip_search(-0.032, 0.032, 0.125e-3, 0.3), lambda level: int(level < 0.01))


@pytest.mark.parametrize("decision", [2, None, 0.5])
def test_trip_search_rejects_garbled_decisions(decision):
    with pytest.raises(measure.MeasureError, match="neither 0 nor 1"):
        run_search(blocks.trip_search(-0.032, 0.032, 0.125e-3, 0.3), lambda level: decision)


def test_trip_search_needs_a_bracket_wider_than_its_resolution():
    with pytest.raises(measure.MeasureError):
        next(blocks.trip_search(0.01, 0.01, 0.125e-3, 0.3))


def slicer(gap=0.011, step=0.0012, offset=-0.0048, carry=0.008):
    """Trip point against trim code of a slicer whose trim steps by step, with a gap at 15 to 16 and a smaller one at
    7 to 8 and 23 to 24. A higher code lowers the trip point."""
    trips, level = {16: offset}, offset
    for code in range(15, -1, -1):
        level += gap if code == 15 else carry if code == 7 else step
        trips[code] = level
    level = offset
    for code in range(17, 32):
        level -= carry if code == 24 else step
        trips[code] = level
    return trips


@pytest.mark.parametrize("gap", [0.011, 0.0012, 0.022, -0.004])
def test_trim_plan_finds_every_code_and_the_gap(gap):
    curve = slicer(gap=gap)
    found, _ = run_search(blocks.trim_plan(), lambda request: int(request[1] > curve[request[0]]))
    assert list(found) == list(blocks.TRIM_PLAN)
    for code, trip in found.items():
        assert trip == pytest.approx(curve[code], abs=0.125e-3 if code == blocks.TRIM_ZERO else 0.5e-3)
    shifts = blocks.transfer(found, blocks.TRIM_ZERO)
    assert shifts[15] == pytest.approx(-gap, abs=0.7e-3)
    assert shifts[24] - shifts[23] == pytest.approx(0.008, abs=1e-3)
    assert shifts[31] > 0 > shifts[0]


@pytest.mark.parametrize("trip", [-0.01231, 0.00003, 0.00107, 0.03091, -0.03187, 0.04507])
def test_narrow_bracket_ends_on_the_cell_of_the_wide_one(trip):
    decide = lambda level: int(level > trip)
    low, high, width = blocks.on_grid(-0.032, 0.032, 0.125e-3, 0.0, 64)
    assert (low, high) == pytest.approx((-0.004, 0.004)) and width == pytest.approx(0.125e-3)
    wide, wide_count = run_search(blocks.trip_search(-0.032, 0.032, width, 0.3), decide)
    narrow, narrow_count = run_search(blocks.trip_search(low, high, width, 0.3), decide)
    assert narrow == pytest.approx(wide, abs=1e-12)
    assert narrow_count < wide_count if abs(trip) < 0.004 else narrow_count <= 2 * wide_count


def test_trim_plan_guesses_from_a_step_over_as_many_codes():
    curve = slicer(gap=0.0027, step=0.0039, offset=-0.0007, carry=0.0034)
    found, count = run_search(blocks.trim_plan(), lambda request: int(request[1] > curve[request[0]]))
    assert count <= 36
    for code, trip in found.items():
        assert trip == pytest.approx(curve[code], abs=0.125e-3 if code == blocks.TRIM_ZERO else 0.5e-3)


def test_trim_plan_must_start_at_the_zero_code():
    with pytest.raises(measure.MeasureError):
        next(blocks.trim_plan(codes=(15, 16)))


def test_session_reads_the_latest_values_and_fails_on_a_missing_one():
    session = object.__new__(spice.Session)
    session.name = "test"
    session.send = lambda lines: "ngspice 12 -> print probe0 probe1\nprobe0 = 7.000624e-01\nprobe1 = -3.5e-03\n"
    assert session.latest(["v(nomqe)", "v(nomqo)"]) == [pytest.approx(0.7000624), pytest.approx(-3.5e-3)]
    with pytest.raises(spice.SpiceError, match="printed no v"):
        session.latest(["v(nomqe)", "v(nomqo)", "v(s1qe)"])


def test_trip_changes_move_only_the_bits_that_differ():
    bench = object.__new__(blocks.ModelBench)
    bench.setting = {"vdd": 0.7}
    changes = bench.trip_changes(("nom", "o"), (15, 0.004), 16, 0.25)
    assert changes["vipnomo"] == pytest.approx(0.252) and changes["vinnomo"] == pytest.approx(0.248)
    assert {key: value for key, value in changes.items() if key.endswith("_src")} == {
        "vnomto0_src": 0.7, "vnomto1_src": 0.7, "vnomto2_src": 0.7, "vnomto3_src": 0.7, "vnomto4_src": 0.0}
    assert set(bench.trip_changes(("nom", "e"), (16, -0.004), 16, 0.25)) == {"vipnome", "vinnome"}


def test_model_bench_drives_its_codes_straight_from_their_sources():
    bench = object.__new__(blocks.ModelBench)
    assert bench.drivers({"TE0": 1, "TO4": 0}, "nom") == ["Vnomte0_src nomte0 0 {vdd}", "Vnomto4_src nomto4 0 {0}"]
    assert bench.static({"D7": 1}) == ["Vd7_src d7 0 {vdd}"]
    plain = object.__new__(deck.Bench)
    assert plain.static({"D7": 1}) == deck.static_inputs({"D7": 1})
    assert plain.drivers({"TE0": 1}, "nom")[1] == "xnomte0_drv nomte0_src nomte0 vddb 0 bench_buffer"


def test_transfer_needs_the_zero_code():
    assert blocks.transfer({16: -0.005, 15: 0.006}, 16) == pytest.approx({15: -0.011, 16: 0.0})
    with pytest.raises(measure.MeasureError):
        blocks.transfer({15: 0.006, 17: -0.006}, 16)


# ---- attack -------------------------------------------------------------------------------------

def detector(tau, level, start=1e-9, before=0.35, reach=0.04, ripple=0.0):
    """A detector that charges exponentially with time constant tau only during the charging bits."""
    time = np.arange(0.0, start + 40 * UI, 0.5e-12)
    charged = np.zeros_like(time)
    for index, bit in enumerate(blocks.PREAMBLE_BITS):
        if bit == level:
            charged += np.clip(time - start - index * UI, 0, UI)
    value = before + reach * (1 - np.exp(-charged / tau)) + ripple * np.sin(2 * np.pi * time / (4 * UI))
    return time, value, start


@pytest.mark.parametrize("tau", [20e-12, 45e-12, 90e-12])
def test_attack_tau_of_a_known_exponential(tau):
    time, value, start = detector(tau, 1)
    assert blocks.attack_tau(time, value, start, 1) == pytest.approx(tau, rel=0.02)


def test_attack_tau_of_a_falling_bottom_detector_counts_only_its_zeros():
    time, value, start = detector(40e-12, 0, reach=-0.04)
    assert blocks.attack_tau(time, value, start, 0) == pytest.approx(40e-12, rel=0.02)


def test_slower_detector_gives_the_larger_tau_in_both_orders():
    taus = []
    for tau in (30e-12, 60e-12):
        time, value, start = detector(tau, 1)
        taus.append(blocks.attack_tau(time, value, start, 1))
    assert max(taus) == pytest.approx(60e-12, rel=0.02) and max(taus[::-1]) == pytest.approx(60e-12, rel=0.02)


def test_attack_tau_fails_on_a_still_or_garbled_detector():
    time, value, start = detector(40e-12, 1, reach=0.0)
    with pytest.raises(measure.MeasureError):
        blocks.attack_tau(time, value, start, 1)
    time, value, start = detector(40e-12, 1)
    value[2000] = np.inf
    with pytest.raises(measure.MeasureError):
        blocks.attack_tau(time, value, start, 1)
    with pytest.raises(measure.MeasureError):
        blocks.attack_tau(time[:1000], value[:1000], start, 1)


# ---- noise --------------------------------------------------------------------------------------

def test_band_rms_of_white_and_first_order_noise():
    frequency = np.logspace(5, 11, 1201)
    white = np.full_like(frequency, 10e-9)
    assert blocks.band_rms(frequency, white, (1e6, 20e9)) == pytest.approx(10e-9 * np.sqrt(20e9 - 1e6), rel=1e-6)
    pole = 2e9
    first_order = 10e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    exact = 10e-9 * np.sqrt(pole * (np.arctan(20e9 / pole) - np.arctan(1e6 / pole)))
    assert blocks.band_rms(frequency, first_order, (1e6, 20e9)) == pytest.approx(exact, rel=2e-3)


def test_band_rms_fails_outside_the_run_or_on_garbled_input():
    frequency = np.logspace(6, 10, 81)
    with pytest.raises(measure.MeasureError):
        blocks.band_rms(frequency, np.ones(81), (1e6, 20e9))
    with pytest.raises(measure.MeasureError):
        blocks.band_rms(frequency, np.ones(80), (1e6, 1e9))
    broken = np.ones(81)
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        blocks.band_rms(frequency, broken, (1e6, 1e9))


# ---- mismatch copies ----------------------------------------------------------------------------

CELLS = """
.subckt pair a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=2
N2 b a vss vss nmos_lvt l=20n nfin=2
.ends pair
.subckt top in out vdd vss
xone in mid vdd vss pair
xtwo mid out vdd vss pair
R1 in out {1k*rfac}
.ends top
"""


def test_every_instance_gets_its_own_draws():
    cells, _ = netlist.read(CELLS)
    draws = deck.draw(cells, [("xfe", "top")], np.random.default_rng([1, 0]))
    assert sorted(draws) == ["xfe.xone.n1", "xfe.xone.n2", "xfe.xtwo.n1", "xfe.xtwo.n2"]
    assert len(set(draws.values())) == 4
    again = deck.draw(cells, [("xfe", "top")], np.random.default_rng([1, 0]))
    assert again == draws

    out = []
    name = deck.copy(cells, "top", "xfe", draws, out)
    copies, _ = netlist.read("\n".join(out))
    assert name in copies and len(copies) == 3
    lines = [element.line for cell in copies.values() for element in cell.elements if element.name.startswith("n")]
    assert sorted(float(line.split("delvtrand=")[1]) for line in lines) == pytest.approx(sorted(draws.values()), rel=1e-5)


def test_copy_without_draws_is_the_cell_itself_and_a_missing_draw_fails():
    cells, _ = netlist.read(CELLS)
    assert deck.copy(cells, "top", "xfe", {}, []) == "top"
    with pytest.raises(deck.DeckError):
        deck.copy(cells, "top", "xfe", {"xfe.xone.n1": 0.01}, [])


def test_nodeset_keeps_the_nets_and_instances_of_the_deck():
    body = ["Vpad pad 0 0.35", "Rload pad xfe_mid {1k*rfac}", "xbias ibias idle vbn vbp vdd 0 bias", ".nodeset v(pad)=0.3",
            ".control", "Rlate late 0 1k"]
    nodes = {"pad": 0.35, "xfe_mid": 0.2, "xbias.awake": 0.7, "xtop_xfe.extra": 0.35, "emf": 0.35, "late": 0.1}
    assert deck.nodeset(nodes, body) == ".nodeset v(pad)=0.350000 v(xfe_mid)=0.200000 v(xbias.awake)=0.700000"


def test_inlined_node_names_read_as_the_instance_names_them():
    nodes = {"xfe_top": 0.34, "xtop_xfe.extra": 0.35, "xtop_xfe.xamp.out": 0.4, "limp": 0.25, "xbias.awake": 0.7}
    assert deck.hierarchical(nodes) == {"xfe.top": 0.34, "xfe.xtop.extra": 0.35, "xfe.xtop.xamp.out": 0.4,
                                        "limp": 0.25, "xbias.awake": 0.7}


def test_hold_partners_find_the_capacitor_behind_the_pass_gate():
    cells, _ = netlist.read("""
.subckt det in out half vss
Nchg out in vss vss nmos_lvt l=20n nfin=2
Chold out vss {20f*cfac}
Npass out half extra vss nmos_rvt l=20n nfin=2
Cextra extra vss {20f*cfac}
Nlate late in vss vss nmos_lvt l=20n nfin=1
Clate late vss {10f*cfac}
.ends det
""")
    assert deck.hold_partners(cells["det"]) == ["extra"]


def test_limiter_load_is_the_parallel_of_its_rail_resistors():
    cells, _ = netlist.read("""
.subckt split inp outp outn vdd vss
Rdown outp vss {233*rfac}
Rup vdd outp {0.955k*rfac}
Rother outp outn {1k*rfac}
Rn outn vss {430*rfac}
.ends split
""")
    assert deck.load_ohms(cells["split"], "outp") == pytest.approx(1 / (1 / 233 + 1 / 955))
    assert deck.load_ohms(cells["split"], "outn") == pytest.approx(430)
    with pytest.raises(deck.DeckError):
        deck.load_ohms(cells["split"], "inp")
