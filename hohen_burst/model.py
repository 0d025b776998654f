# ---------------------------------------------------------------------------
# model.py  burst-mode receiver model after Ossieur et al.
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import functools
import itertools
import json
import math
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial.hermite_e import hermegauss
from scipy.optimize import brentq
from scipy.special import erfc, erfcinv


class ModelError(ValueError):
    """A parameter file or pulse response that the model can't use."""


# ---- parameters ---------------------------------------------------------------------------------

@dataclasses.dataclass
class Parameters:
    corner: str
    source: str
    ui_ps: float
    gain: float
    pulse_time_ps: np.ndarray
    pulse_mv: np.ndarray
    pulse_height_mv: float
    dac_step_mv: float
    dac_zero: int
    trim_step_mv: float
    trim_zero: int
    sigma_mv: float
    slicer_sigma_mv: float
    chain_noise_mv: float
    tia_noise_mv: float
    threshold_noise_mv: float
    attack_tau_ns: float
    dac_transfer_mv: dict = dataclasses.field(default_factory=dict)
    trim_transfer_mv: dict = dataclasses.field(default_factory=dict)


NUMBERS = ("ui_ps", "gain", "dac_step_mv", "trim_step_mv", "sigma_mv", "slicer_sigma_mv", "chain_noise_mv",
           "tia_noise_mv", "threshold_noise_mv", "attack_tau_ns")

# A run without mismatch samples writes null for these, which reads back as NaN, and the summary refuses it.
UNMEASURED = ("sigma_mv", "slicer_sigma_mv")

# Transfers map a code to the shift of the slicer input against the zero code, positive up. The DAC's is
# referred to the pad and each trim's to its own slicer input.
TRIMS      = ("even", "odd")
DAC_CODES  = 256
TRIM_CODES = 32


def check_pulse(time_ps, values_mv):
    """A pulse response as two equal-length finite arrays, time rising, with one main cursor above the rest."""
    try:
        time = np.asarray(time_ps, dtype=float)
        value = np.asarray(values_mv, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"pulse response is not numeric ({error})") from None
    if time.ndim != 1 or value.ndim != 1 or len(time) < 3:
        raise ModelError("pulse response needs at least three points of time and value")
    if len(time) != len(value):
        raise ModelError(f"pulse response has {len(time)} times and {len(value)} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ModelError("pulse response holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ModelError("pulse response time is not monotonic")
    if value.max() <= 0 or value.max() <= abs(value.min()):
        raise ModelError("pulse response has no main cursor")
    return time, value


def read_transfer(raw, codes, zero, name):
    """A transfer from its JSON form, each code a decimal string within range, the zero code included."""
    if not isinstance(raw, dict) or not raw:
        raise ModelError(f"{name} must map codes to shifts")
    transfer = {}
    for key, value in raw.items():
        if not (isinstance(key, str) and key.isdigit() and int(key) < codes):
            raise ModelError(f"{name} has a code {key!r} outside 0 to {codes - 1}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} at code {key} is not a finite number")
        transfer[int(key)] = float(value)
    if zero not in transfer:
        raise ModelError(f"{name} has no value at its zero code {zero}")
    return dict(sorted(transfer.items()))


def load_parameters(path):
    """Model parameters of one corner from a JSON file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model parameter file")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled model parameter file ({error})") from None
    if not isinstance(raw, dict):
        raise ModelError(f"{path}: the parameter file must hold one object")
    wanted = set(NUMBERS) | {"corner", "source", "pulse", "dac_zero", "trim_zero"}
    missing = sorted(wanted - set(raw))
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for name in NUMBERS:
        value = raw[name]
        if value is None and name in UNMEASURED:
            raw[name] = math.nan
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not a finite number")
    pulse = raw["pulse"]
    if not isinstance(pulse, dict) or not {"time_ps", "slicer_mv", "height_mv"} <= set(pulse):
        raise ModelError(f"{path}: pulse needs time_ps, slicer_mv and height_mv")
    time, value = check_pulse(pulse["time_ps"], pulse["slicer_mv"])

    # files written before the transfers were measured still serve the lane model, and the summary refuses them
    dac_zero, trim_zero = int(raw["dac_zero"]), int(raw["trim_zero"])
    dac_transfer, trim_transfer = {}, {}
    if "dac_transfer_mv" in raw:
        dac_transfer = read_transfer(raw["dac_transfer_mv"], DAC_CODES, dac_zero, f"{path}: dac_transfer_mv")
    if "trim_transfer_mv" in raw:
        trims = raw["trim_transfer_mv"]
        if not isinstance(trims, dict) or set(trims) != set(TRIMS):
            raise ModelError(f"{path}: trim_transfer_mv needs {' and '.join(TRIMS)}")
        trim_transfer = {side: read_transfer(trims[side], TRIM_CODES, trim_zero, f"{path}: trim_transfer_mv.{side}")
                         for side in TRIMS}
    return Parameters(corner=str(raw["corner"]), source=str(raw["source"]), ui_ps=float(raw["ui_ps"]),
                      gain=float(raw["gain"]), pulse_time_ps=time, pulse_mv=value,
                      pulse_height_mv=float(pulse["height_mv"]), dac_step_mv=float(raw["dac_step_mv"]),
                      dac_zero=int(raw["dac_zero"]), trim_step_mv=float(raw["trim_step_mv"]),
                      trim_zero=int(raw["trim_zero"]), sigma_mv=float(raw["sigma_mv"]),
                      slicer_sigma_mv=float(raw["slicer_sigma_mv"]), chain_noise_mv=float(raw["chain_noise_mv"]),
                      tia_noise_mv=float(raw["tia_noise_mv"]), threshold_noise_mv=float(raw["threshold_noise_mv"]),
                      attack_tau_ns=float(raw["attack_tau_ns"]), dac_transfer_mv=dac_transfer,
                      trim_transfer_mv=trim_transfer)


def save_parameters(parameters, path, offsets=None):
    raw = {name: getattr(parameters, name) for name in ("corner", "source", *NUMBERS, "dac_zero", "trim_zero")}
    for name in UNMEASURED:
        if not math.isfinite(raw[name]):
            raw[name] = None
    raw["pulse"] = {"time_ps": [float(t) for t in parameters.pulse_time_ps],
                    "slicer_mv": [float(v) for v in parameters.pulse_mv],
                    "height_mv": parameters.pulse_height_mv}
    if parameters.dac_transfer_mv:
        raw["dac_transfer_mv"] = {str(code): shift for code, shift in sorted(parameters.dac_transfer_mv.items())}
    if parameters.trim_transfer_mv:
        raw["trim_transfer_mv"] = {side: {str(code): shift for code, shift in sorted(transfer.items())}
                                   for side, transfer in parameters.trim_transfer_mv.items()}
    if offsets is not None:
        raw["offsets"] = dataclasses.asdict(offsets)
    Path(path).write_text(json.dumps(raw, indent=1))


# ---- offsets of one lane ------------------------------------------------------------------------

@dataclasses.dataclass
class Offsets:
    """Offsets of one lane: the chain's at the pad with the DAC at its zero code and the detectors in reset, and each
    slicer's own at its input with its trim at zero code. A positive value moves the slicer input up."""
    pad_mv: float
    even_mv: float
    odd_mv: float


def load_offsets(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model parameter file")
    try:
        raw = json.loads(path.read_text()).get("offsets")
    except (json.JSONDecodeError, AttributeError) as error:
        raise ModelError(f"{path}: garbled model parameter file ({error})") from None
    if not isinstance(raw, dict) or set(raw) != {"pad_mv", "even_mv", "odd_mv"}:
        raise ModelError(f"{path}: offsets need pad_mv, even_mv and odd_mv")
    for name, value in raw.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: offsets.{name} is not a finite number")
    return Offsets(**{name: float(value) for name, value in raw.items()})


# ---- model settings -----------------------------------------------------------------------------

TARGET_BER        = 1e-10
YIELD_TARGET      = 0.997
PENALTY_LIMIT_DB  = 1.0
CHARGING_BITS     = 8
SETTLING_ERROR    = 0.01
BETA_MEAN         = 0.5
MONTE_CARLO       = 20000
BETA_LEVELS       = 201
QUADRATURE_POINTS = 8
ISI_CURSORS       = 8
BURST_MVPP        = 80.0
EYE_WIDTH_PS      = 60.0
DAC_SIGMAS        = 4.0
DAC_PLAN_MV       = 100.0
THRESHOLD_ERROR   = 0.02
PHASE_STEP_PS     = 0.5
RATES             = (("10g", 1), ("5g", 2))


# ---- equations of section III -------------------------------------------------------------------

def attack_tau(ui_ps, bits=CHARGING_BITS, delta=SETTLING_ERROR):
    """Attack time constant in ns, tau = -LT / ln(delta), equation (3) of section III-A."""
    return -bits * ui_ps * 1e-3 / math.log(delta)


def ber(v_dc, s1, s0, sigma_t, weights, abscissas):
    """Bit error rate by the N-point Gaussian quadrature of equation (4), section III-A.

    weights and abscissas hold one row for a transmitted 0 and one for a 1 (x = 0, 1), and each row of
    weights sums to one."""
    if not sigma_t > 0:
        raise ModelError(f"the noise at the decision must be positive, not {sigma_t}")
    weights = np.asarray(weights, dtype=float)
    abscissas = np.asarray(abscissas, dtype=float)
    total = 0.0
    for x, level in ((0, s0), (1, s1)):
        sign = (-1) ** x
        argument = (sign * v_dc - sign * level - abscissas[x]) / (math.sqrt(2) * sigma_t)
        total += np.sum(weights[x] * erfc(argument))
    return total / 4


def threshold_level(beta, mu1, mu0):
    """Decision level V_dc(beta) = beta mu1 + (1 - beta) mu0, equation (5) of section III-A."""
    return beta * mu1 + (1 - beta) * mu0


def yield_estimate(sensitivities, specification):
    """Share of samples whose sensitivity P_i meets P_SPEC, equation (6) of section III-A."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    if sensitivities.size == 0 or np.any(np.isnan(sensitivities)):
        raise ModelError("a yield needs at least one sample and no NaN")
    return float(np.mean(sensitivities <= specification))


def photoelectrons_per_noise_charge(swing_mv, noise_mv):
    """N / N_n from the normalisations (7) and (8) of section III-B.

    The TIA is linear and a 0 is taken as no light, so I_pk / sigma_IN,T equals the swing at the pad over
    the rms noise there."""
    return swing_mv / noise_mv


def beta_of_offset(offset_mv, signal_mv, mean=BETA_MEAN):
    """The level beta of equation (5) for an offset that moves the decision input up by offset_mv, where
    the 1 and the 0 lie signal_mv apart, about a mean level set by the detectors. Moving the input up is the
    same as moving V_dc down."""
    return mean - np.asarray(offset_mv) / signal_mv


def beta_mean(channel, threshold_error):
    """Mean of beta with the detectors' threshold threshold_error of the swing above the mid-level. The
    error is taken on the settled swing at the pad, and beta on the cursor that the slicer samples."""
    return BETA_MEAN + threshold_error / channel.main


@functools.lru_cache(maxsize=8)
def hermite_rule(points):
    nodes, weights = hermegauss(points)
    return nodes, weights / weights.sum()


def gaussian_quadrature(sigma, points=QUADRATURE_POINTS):
    """Weights and abscissas of an N-point Gauss-Hermite rule for a zero-mean Gaussian term."""
    nodes, weights = hermite_rule(points)
    return weights, sigma * nodes


def q_factor(target=TARGET_BER):
    """Distance from level to threshold, in rms noise, at which one level alone gives the target BER."""
    return math.sqrt(2) * erfcinv(2 * target)


# ---- peak-distortion eye ------------------------------------------------------------------------

def cursors(time_ps, pulse_mv, ui_ps, phase_ps):
    """The main cursor at phase_ps and the others one UI apart across the recorded pulse."""
    before = int(math.floor((phase_ps - time_ps[0]) / ui_ps + 1e-9))
    after = int(math.floor((time_ps[-1] - phase_ps) / ui_ps + 1e-9))
    values = np.interp(phase_ps + ui_ps * np.arange(-before, after + 1), time_ps, pulse_mv)
    return values[before], np.delete(values, before)


def inner_eye(time_ps, pulse_mv, ui_ps, phase_ps):
    """Peak-distortion inner eye for a pulse of one symbol, in the pulse's own units."""
    main, others = cursors(time_ps, pulse_mv, ui_ps, phase_ps)
    return main - np.abs(others).sum()


def eye_scan(time_ps, pulse_mv, ui_ps):
    """Inner eye against sampling phase, over one UI either side of the pulse's peak."""
    peak = time_ps[np.argmax(pulse_mv)]
    phases = np.arange(max(peak - ui_ps, time_ps[0]), min(peak + ui_ps, time_ps[-1]), PHASE_STEP_PS)
    return phases, np.array([inner_eye(time_ps, pulse_mv, ui_ps, phase) for phase in phases])


def eye_width(phases, eyes, height):
    """Width of the run of phases around the best one where the eye is at least height."""
    best = int(np.argmax(eyes))
    if eyes[best] < height:
        return 0.0
    low = best
    while low > 0 and eyes[low - 1] >= height:
        low -= 1
    high = best
    while high < len(eyes) - 1 and eyes[high + 1] >= height:
        high += 1
    return float(phases[high] - phases[low])


def half_rate_pulse(time_ps, pulse_mv, ui_ps):
    """Pulse of one 5 Gb/s symbol: the 10 Gb/s pulse plus the same pulse one 10 Gb/s UI later.

    The recorded pulse is taken as zero outside its window, so it must start and end settled."""
    time = np.union1d(time_ps, time_ps + ui_ps)
    value = (np.interp(time, time_ps, pulse_mv, left=0.0, right=0.0)
             + np.interp(time - ui_ps, time_ps, pulse_mv, left=0.0, right=0.0))
    return time, value


# ---- the decision of one rate -------------------------------------------------------------------

@dataclasses.dataclass
class Link:
    """The decision of one rate at one sampling phase. Cursors are referred to the pad through the chain's
    DC gain, as the noise and offsets are, so main is the share of the swing that an isolated bit reaches."""
    ui_ps: float
    phase_ps: float
    time_ps: np.ndarray
    pulse_mv: np.ndarray
    main: float
    isi: np.ndarray
    patterns: np.ndarray


def link(parameters, symbol_bits=1, phase_ps=None):
    """The decision at phase_ps, or at the phase of the largest peak-distortion eye."""
    time, pulse = parameters.pulse_time_ps, parameters.pulse_mv
    if symbol_bits == 2:
        time, pulse = half_rate_pulse(time, pulse, parameters.ui_ps)
    ui = parameters.ui_ps * symbol_bits
    if phase_ps is None:
        phases, eyes = eye_scan(time, pulse, ui)
        phase_ps = float(phases[np.argmax(eyes)])
    main, others = cursors(time, pulse, ui, phase_ps)

    # keep the largest cursors as patterns, and charge the rest at their peak so as to stay pessimistic
    order = np.argsort(-np.abs(others))
    kept = others[order[:ISI_CURSORS]]
    tail = np.abs(others[order[ISI_CURSORS:]]).sum()
    scale = 1.0 / (parameters.pulse_height_mv * parameters.gain)
    patterns = np.array(list(itertools.product((-1.0, 1.0), repeat=len(kept)))).reshape(-1, len(kept))
    return Link(ui_ps=ui, phase_ps=phase_ps, time_ps=time, pulse_mv=pulse, main=(main - tail) * scale,
                isi=kept * scale, patterns=patterns)


def swing_ber(swing_mv, beta, channel, sigma_t, threshold_sigma):
    """BER of (4) for a burst of swing_mv at the pad. The ISI patterns and the threshold's noise make the
    abscissas, and the offset enters through beta in (5)."""
    mu1, mu0 = channel.main * swing_mv / 2, -channel.main * swing_mv / 2
    isi = swing_mv / 2 * channel.patterns @ channel.isi
    node_weights, nodes = gaussian_quadrature(threshold_sigma)
    weights = np.outer(np.full(len(isi), 1.0 / len(isi)), node_weights).ravel()
    ones = (nodes[None, :] - isi[:, None]).ravel()
    zeros = (isi[:, None] - nodes[None, :]).ravel()
    return ber(threshold_level(beta, mu1, mu0), mu1, mu0, sigma_t, [weights, weights], [zeros, ones])


def sensitivity(beta, channel, sigma_t, threshold_sigma, target=TARGET_BER):
    """Swing at the pad (mVpp) at which the BER of (4) falls to target, or inf where it never does."""
    worst = channel.main * min(beta, 1 - beta) - np.abs(channel.isi).sum() / 2
    if worst <= 0:
        return math.inf

    def excess(swing):
        return math.log(max(swing_ber(swing, beta, channel, sigma_t, threshold_sigma), 1e-300)) - math.log(target)

    spread = math.hypot(sigma_t, threshold_sigma)
    high = 4 * spread / worst
    for _ in range(60):
        if excess(high) < 0:
            break
        high *= 2
    else:
        raise ModelError(f"no swing reaches a BER of {target:g} at beta = {beta}")
    return brentq(excess, 1e-3 * spread, high, xtol=1e-9, rtol=1e-12)


def sensitivities(betas, channel, sigma_t, threshold_sigma):
    """Sensitivity of every beta in an array. They are solved at BETA_LEVELS levels across the range drawn
    and interpolated between them, which stays within 2e-5 of solving each one near beta = 1/2 and closer
    in the tails. A sample beside a level that never reaches the BER is solved alone."""
    betas = np.asarray(betas, dtype=float)
    flat = betas.ravel()
    if np.ptp(flat) == 0:
        return np.full(betas.shape, sensitivity(float(flat[0]), channel, sigma_t, threshold_sigma))
    levels = np.linspace(flat.min(), flat.max(), BETA_LEVELS)
    solved = np.array([sensitivity(level, channel, sigma_t, threshold_sigma) for level in levels])
    with np.errstate(invalid="ignore"):
        values = np.interp(flat, levels, solved)
    for index in np.flatnonzero(~np.isfinite(values)):
        values[index] = sensitivity(float(flat[index]), channel, sigma_t, threshold_sigma)
    return values.reshape(betas.shape)


def lane_sensitivity(betas, channel, sigma_t, threshold_sigma):
    """Sensitivity of a lane, the worse of its even and odd slicers."""
    return max(sensitivity(beta, channel, sigma_t, threshold_sigma) for beta in betas)


def sensitivity_at_yield(sensitivities, target):
    """The smallest P_SPEC at which the yield of (6) reaches target."""
    ordered = np.sort(np.asarray(sensitivities, dtype=float))
    if target > 1:
        return math.inf
    return float(ordered[max(math.ceil(target * len(ordered) - 1e-9) - 1, 0)])


# ---- offsets and calibration range --------------------------------------------------------------

def transfer_steps(transfer):
    """Steps between adjacent measured codes, keyed by the higher code."""
    codes = sorted(transfer)
    return {high: transfer[high] - transfer[low] for low, high in zip(codes, codes[1:]) if high == low + 1}


def largest_step(transfer, name):
    """Largest code-to-code step of a transfer either way, since a step back leaves a gap as wide."""
    steps = transfer_steps(transfer)
    if not steps:
        raise ModelError(f"{name} holds no two adjacent codes")
    return max(abs(step) for step in steps.values())


def reach(transfer, zero, name):
    """The smaller of the farthest shifts below and above the zero code."""
    if zero not in transfer:
        raise ModelError(f"{name} has no value at its zero code {zero}")
    below = [abs(shift - transfer[zero]) for code, shift in transfer.items() if code < zero]
    above = [abs(shift - transfer[zero]) for code, shift in transfer.items() if code > zero]
    if not below or not above:
        raise ModelError(f"{name} needs a code on each side of its zero code")
    return min(max(below), max(above))


def dac_step_max(parameters):
    """Largest measured step of the DAC at the pad."""
    return largest_step(parameters.dac_transfer_mv, f"the DAC transfer of corner {parameters.corner}")


def trim_step_max(parameters):
    """Largest measured step of either trim at its slicer input."""
    if set(parameters.trim_transfer_mv) != set(TRIMS):
        raise ModelError(f"the trim transfers of corner {parameters.corner} need {' and '.join(TRIMS)}")
    return max(largest_step(parameters.trim_transfer_mv[side], f"the {side} trim transfer") for side in TRIMS)


def dac_reach(parameters):
    """Reach of the DAC at the pad by the codes that null."""
    return reach(parameters.dac_transfer_mv, parameters.dac_zero, f"the DAC transfer of corner {parameters.corner}")


def trim_reach(parameters):
    """Reach of the shorter trim at its slicer input."""
    if set(parameters.trim_transfer_mv) != set(TRIMS):
        raise ModelError(f"the trim transfers of corner {parameters.corner} need {' and '.join(TRIMS)}")
    return min(reach(parameters.trim_transfer_mv[side], parameters.trim_zero, f"the {side} trim transfer")
               for side in TRIMS)


def residual_lsb(parameters):
    """The 1 LSB left after trim at the pad, the larger of the largest DAC step and the largest trim step
    referred there. Each is taken as at least its mean step, because only some codes are measured and some
    step of the whole range is as large as the mean."""
    dac = max(dac_step_max(parameters), parameters.dac_step_mv)
    trim = max(trim_step_max(parameters), parameters.trim_step_mv)
    return max(dac, trim / parameters.gain)


def residual_sigma(parameters):
    """Gaussian sigma at the pad for the +-1 LSB left after trim. It has the variance of a uniform spread
    over +-1 LSB, which puts its 99.7 % point at 1.7 LSB."""
    return residual_lsb(parameters) / math.sqrt(3)


def trim_sigma(parameters):
    """Each trim takes half the difference of the two slicers' offsets, whose sigma this is."""
    return parameters.slicer_sigma_mv / math.sqrt(2)


def coverage(parameters):
    """Share of chips whose offsets both the DAC and the slicer trims can reach, each by its measured reach."""
    def inside(limit, sigma):
        return 1.0 if sigma == 0 else math.erf(limit / (sigma * math.sqrt(2)))

    return inside(dac_reach(parameters), parameters.sigma_mv) * inside(trim_reach(parameters), trim_sigma(parameters))


def within(half_width, mean, sigma):
    """Probability that a Gaussian beta of sigma, centred mean away from 1/2, lies within half_width of 1/2."""
    if sigma == 0:
        return float(abs(mean) <= half_width)
    scale = sigma * math.sqrt(2)
    return 0.5 * (math.erf((half_width - mean) / scale) + math.erf((half_width + mean) / scale))


def beta_half_width(target, mean, sigma):
    """Half-width about beta = 1/2 that both slicers of a chip stay within with probability target, each
    slicer drawn on its own, which puts the yield of (6) in section III-A in closed form. With mean 0 it is
    sigma sqrt(2) erfinv(sqrt(target)), 3.1745 sigma at 99.7 %."""
    if target > 1:
        return math.inf
    share = math.sqrt(target)
    if sigma == 0:
        return abs(mean)
    high = abs(mean) + sigma
    while within(high, mean, sigma) < share:
        high *= 2
    return brentq(lambda width: within(width, mean, sigma) - share, 0.0, high, xtol=1e-12, rtol=1e-12)


# ---- sensitivity, penalty and yield -------------------------------------------------------------

@dataclasses.dataclass
class Rate:
    name: str
    channel: Link
    offset_free_mv: float
    beta_mean: float
    sigma_beta: float
    beta_half_width: float
    specification_mv: float
    yield_: float
    sensitivity_mv: float
    penalty_db: float
    eye_mv: float
    eye_width_ps: float
    open_width_ps: float
    chips: np.ndarray
    coverage: float


def noise_sigmas(parameters):
    """Direct noise at the decision and the threshold's own noise, both referred to the pad."""
    return math.hypot(parameters.tia_noise_mv, parameters.chain_noise_mv), parameters.threshold_noise_mv


def total_noise(parameters):
    return math.hypot(*noise_sigmas(parameters))


def draw_residuals(parameters, seed, samples=MONTE_CARLO):
    """Residual offsets at the pad of the even and odd slicers, one row a chip."""
    return np.random.default_rng(seed).normal(0.0, residual_sigma(parameters), size=(samples, 2))


def needed_height(parameters, swing_mv=BURST_MVPP):
    """Eye height at the slicer that the residual, the threshold error and the noise at the BER take up."""
    side = residual_lsb(parameters) + THRESHOLD_ERROR * swing_mv + q_factor() * total_noise(parameters)
    return 2 * side * parameters.gain


def worse_sensitivity(half_width, channel, sigma_t, threshold_sigma):
    """Sensitivity of a slicer at beta = 1/2 - half_width or 1/2 + half_width, the worse of the two."""
    if not half_width < BETA_MEAN:
        return math.inf
    return max(sensitivity(BETA_MEAN + sign * half_width, channel, sigma_t, threshold_sigma) for sign in (-1, 1))


def half_width_at(specification_mv, channel, sigma_t, threshold_sigma):
    """Largest half-width about beta = 1/2 within which a slicer still meets the specification."""
    def excess(half_width):
        return min(worse_sensitivity(half_width, channel, sigma_t, threshold_sigma), 1e9) - specification_mv

    if excess(0.0) > 0:
        return 0.0
    return brentq(excess, 0.0, BETA_MEAN, xtol=1e-12)


def analyse_rate(parameters, name, symbol_bits, residuals, swing_mv=BURST_MVPP):
    """Penalty and yield of one rate in closed form, each slicer's beta Gaussian about the mean that the
    threshold error sets. The Monte Carlo chips drawn from residuals serve the yield plot alone."""
    channel = link(parameters, symbol_bits)
    sigma_t, threshold_sigma = noise_sigmas(parameters)
    offset_free = sensitivity(BETA_MEAN, channel, sigma_t, threshold_sigma)
    signal = channel.main * offset_free
    sigma_beta = residual_sigma(parameters) / signal
    specification = offset_free * 10 ** (PENALTY_LIMIT_DB / 10)
    width_at_specification = half_width_at(specification, channel, sigma_t, threshold_sigma)

    # chips out of the calibration's reach fail whatever their residual
    reach = coverage(parameters)
    worst = None
    for error in (THRESHOLD_ERROR, -THRESHOLD_ERROR):
        mean = beta_mean(channel, error)
        half_width = beta_half_width(YIELD_TARGET / reach, mean - BETA_MEAN, sigma_beta)
        at_yield = worse_sensitivity(half_width, channel, sigma_t, threshold_sigma)
        share = within(width_at_specification, mean - BETA_MEAN, sigma_beta) ** 2 * reach
        if worst is None or (at_yield, -share) > (worst[2], -worst[3]):
            worst = (mean, half_width, at_yield, share)
    mean, half_width, at_yield, share = worst
    chips = sensitivities(beta_of_offset(residuals, signal, mean), channel, sigma_t, threshold_sigma).max(axis=1)

    phases, eyes = eye_scan(channel.time_ps, channel.pulse_mv, channel.ui_ps)
    scale = swing_mv / parameters.pulse_height_mv
    return Rate(name=name, channel=channel, offset_free_mv=offset_free, beta_mean=mean, sigma_beta=sigma_beta,
                beta_half_width=half_width, specification_mv=specification, yield_=share, sensitivity_mv=at_yield,
                penalty_db=10 * math.log10(at_yield / offset_free), eye_mv=scale * float(eyes.max()),
                eye_width_ps=eye_width(phases, scale * eyes, needed_height(parameters, swing_mv)),
                open_width_ps=eye_width(phases, eyes, 0.0), chips=chips, coverage=reach)


def peak_eye_mv(parameters, symbol_bits=1, swing_mv=BURST_MVPP):
    """Peak-distortion eye of a burst at the best phase, from the pulse response alone."""
    channel = link(parameters, symbol_bits)
    _, eyes = eye_scan(channel.time_ps, channel.pulse_mv, channel.ui_ps)
    return swing_mv / parameters.pulse_height_mv * float(eyes.max())


def check_parameters(parameters):
    """Parameters that the model can use: every number finite, scales positive, spreads not negative."""
    for name in (*NUMBERS, "pulse_height_mv"):
        value = getattr(parameters, name)
        if not math.isfinite(value):
            raise ModelError(f"{name} of corner {parameters.corner} is {value}, not a finite number")
        positive = name in ("ui_ps", "gain", "pulse_height_mv", "tia_noise_mv")
        if value < 0 or (positive and value == 0):
            raise ModelError(f"{name} of corner {parameters.corner} must be {'positive' if positive else 'at least 0'}")
    check_pulse(parameters.pulse_time_ps, parameters.pulse_mv)
    dac_step_max(parameters), trim_step_max(parameters), dac_reach(parameters), trim_reach(parameters)


def analyse(parameters, seed=1, samples=MONTE_CARLO):
    check_parameters(parameters)
    residuals = draw_residuals(parameters, seed, samples)
    return {name: analyse_rate(parameters, name, bits, residuals) for name, bits in RATES}


def summary(parameters, seed=1):
    """The model's figures at one corner. Sensitivities are swings at the pad at 99.7 % yield. The yield is
    taken at a sensitivity specification of the offset-free sensitivity plus the 1 dB penalty that the
    specification allows, and is the lower of the two rates."""
    return figures(parameters, analyse(parameters, seed))


def monte_carlo_penalty(rate):
    """The penalty at the yield target from the drawn chips, beside the closed form."""
    at_yield = sensitivity_at_yield(rate.chips, YIELD_TARGET / rate.coverage)
    return 10 * math.log10(at_yield / rate.offset_free_mv)


def figures(parameters, rates):
    fast, slow = rates["10g"], rates["5g"]
    dac, trim = dac_reach(parameters), trim_reach(parameters)
    return {
        "noise_mv":             total_noise(parameters),
        "penalty_10g_db":       fast.penalty_db,
        "penalty_5g_db":        slow.penalty_db,
        "yield":                min(fast.yield_, slow.yield_),
        "yield_10g":            fast.yield_,
        "yield_5g":             slow.yield_,
        "sensitivity_10g_mv":   fast.sensitivity_mv,
        "sensitivity_5g_mv":    slow.sensitivity_mv,
        "offset_free_10g_mv":   fast.offset_free_mv,
        "offset_free_5g_mv":    slow.offset_free_mv,
        "sigma_beta_10g":       fast.sigma_beta,
        "sigma_beta_5g":        slow.sigma_beta,
        "beta_mean_10g":        fast.beta_mean,
        "beta_mean_5g":         slow.beta_mean,
        "eye_mv":               fast.eye_mv,
        "eye_5g_mv":            slow.eye_mv,
        "eye_width_ps":         fast.eye_width_ps,
        "eye_width_5g_ps":      slow.eye_width_ps,
        "dac_full_scale_mv":    dac,
        "dac_reach_sigma":      dac / parameters.sigma_mv if parameters.sigma_mv > 0 else math.inf,
        "trim_reach_mv":        trim,
        "trim_reach_sigma":     trim / trim_sigma(parameters) if parameters.slicer_sigma_mv > 0 else math.inf,
        "dac_step_max_mv":      dac_step_max(parameters),
        "trim_step_max_mv":     trim_step_max(parameters) / parameters.gain,
        "residual_lsb_mv":      residual_lsb(parameters),
        "coverage":             coverage(parameters),
        "penalty_mc_10g_db":    monte_carlo_penalty(fast),
        "penalty_mc_5g_db":     monte_carlo_penalty(slow),
        "yield_mc":             min(yield_estimate(rate.chips, rate.specification_mv) * rate.coverage
                                    for rate in (fast, slow)),
        "samples":              len(fast.chips),
    }


# ---- printed reports ----------------------------------------------------------------------------

def verdict(passed):
    return "meets" if passed else "misses"


def row(label, fast, slow="", note=""):
    print(f"  {label:<44}{fast:>10}{slow:>10}  {note}".rstrip())


def header(parameters, path, title):
    print(f"{title}, corner {parameters.corner}, from {path}")
    print(f"parameters: {parameters.source}")


def print_budget(parameters, path, seed=1):
    rates = analyse(parameters, seed)
    fast, slow = rates["10g"], rates["5g"]
    gain, q = parameters.gain, q_factor()
    residual = residual_lsb(parameters) * gain
    threshold = THRESHOLD_ERROR * BURST_MVPP * gain
    noise = q * total_noise(parameters) * gain
    header(parameters, path, "Voltage and timing budget")

    print(f"\nPeak-distortion eye at the slicer input, {BURST_MVPP:g} mVpp burst at the pad")
    row("", "10 Gb/s", "5 Gb/s")
    row("best sampling phase (ps)", f"{fast.channel.phase_ps:.1f}", f"{slow.channel.phase_ps:.1f}")
    row("isolated bit, share of the settled level", f"{fast.channel.main:.3f}", f"{slow.channel.main:.3f}")
    row("eye height (mV)", f"{fast.eye_mv:.1f}", f"{slow.eye_mv:.1f}")

    print(f"\nVoltage budget at the slicer input, each side of the threshold (mV)")
    row("half eye", f"{fast.eye_mv / 2:.1f}", f"{slow.eye_mv / 2:.1f}")
    row("residual offset after trim, 1 LSB", f"{residual:.1f}", f"{residual:.1f}")
    row(f"threshold error, {100 * THRESHOLD_ERROR:g} % of swing", f"{threshold:.1f}", f"{threshold:.1f}")
    row(f"noise at BER {TARGET_BER:g}, {q:.2f} x {total_noise(parameters):.2f} mV x gain", f"{noise:.1f}",
        f"{noise:.1f}")
    margins = [rate.eye_mv / 2 - residual - threshold - noise for rate in (fast, slow)]
    row("margin", f"{margins[0]:.1f}", f"{margins[1]:.1f}", verdict(min(margins) >= 0))

    print(f"\nTiming budget at the slicer input (ps)")
    row("eye width where the eye is open", f"{fast.open_width_ps:.1f}", f"{slow.open_width_ps:.1f}")
    row(f"eye width at a height of {needed_height(parameters):.1f} mV", f"{fast.eye_width_ps:.1f}",
        f"{slow.eye_width_ps:.1f}")
    row("width required", f"{EYE_WIDTH_PS:.1f}", f"{EYE_WIDTH_PS:.1f}")
    row("margin", f"{fast.eye_width_ps - EYE_WIDTH_PS:.1f}", f"{slow.eye_width_ps - EYE_WIDTH_PS:.1f}",
        verdict(min(fast.eye_width_ps, slow.eye_width_ps) >= EYE_WIDTH_PS))

    dac, trim = dac_reach(parameters), trim_reach(parameters)
    needed = DAC_SIGMAS * parameters.sigma_mv
    print(f"\nOffsets and calibration range, as measured code by code")
    row("input-referred offset sigma at the pad (mV)", f"{parameters.sigma_mv:.2f}")
    row("DAC reach at the pad (+- mV)", f"{dac:.2f}", "", f"plan {DAC_PLAN_MV:g} mV")
    row("DAC reach in sigma", f"{dac / parameters.sigma_mv:.2f}", "", verdict(dac >= needed))
    row(f"{DAC_SIGMAS:g} sigma at the pad (mV)", f"{needed:.2f}", "",
        f"against the plan's {DAC_PLAN_MV:g} mV, {verdict(needed <= DAC_PLAN_MV)}")
    row("shorter trim's reach at the slicer (+- mV)", f"{trim:.2f}", "",
        f"{trim / trim_sigma(parameters):.2f} sigma of half the slicers' difference")
    row("DAC step at the pad, mean and largest (mV)", f"{parameters.dac_step_mv:.3f}", f"{dac_step_max(parameters):.3f}")
    row("trim step at the slicer, mean and largest (mV)", f"{parameters.trim_step_mv:.3f}",
        f"{trim_step_max(parameters):.3f}")
    row("residual after trim, 1 LSB at the pad (mV)", f"{residual_lsb(parameters):.3f}", "",
        f"the larger of the DAC's and the trim's / {gain:g}")
    row("share of chips within both ranges", f"{coverage(parameters):.6f}")

    print(f"\nDetector attack (ns)")
    row("tau of (3), L = 8, delta = 0.01", f"{attack_tau(parameters.ui_ps):.3f}", f"{attack_tau(2 * parameters.ui_ps):.3f}")
    row("tau measured at 10 Gb/s", f"{parameters.attack_tau_ns:.3f}", "",
        verdict(parameters.attack_tau_ns <= round(attack_tau(parameters.ui_ps), 3)))

    print()
    for name, value in (("eye_mv", fast.eye_mv), ("eye_5g_mv", slow.eye_mv), ("eye_width_ps", fast.eye_width_ps),
                        ("eye_width_5g_ps", slow.eye_width_ps), ("voltage_margin_mv", min(margins)),
                        ("dac_reach_sigma", dac / parameters.sigma_mv)):
        print(f"{name} = {value:.4g}")


def print_yield(parameters, path, seed=1):
    rates = analyse(parameters, seed)
    fast, slow = rates["10g"], rates["5g"]
    sigma_t, threshold_sigma = noise_sigmas(parameters)
    noise = total_noise(parameters)
    header(parameters, path, "Offset penalty and yield")
    print(f"each chip has an even and an odd slicer, and its sensitivity is the worse of the two at an estimated "
          f"BER of {TARGET_BER:g}; the penalty and yield are in closed form, and {MONTE_CARLO} chips drawn with "
          f"seed {seed} give the yield plot")
    print(f"noise at the decision, referred to the pad: {noise:.3f} mV rms (TIA {parameters.tia_noise_mv:g}, "
          f"chain {parameters.chain_noise_mv:g}, threshold {threshold_sigma:g} mV rms, summed in power)\n")
    row("", "10 Gb/s", "5 Gb/s")
    row("offset-free sensitivity (mVpp at the pad)", f"{fast.offset_free_mv:.2f}", f"{slow.offset_free_mv:.2f}")
    row("the same as N / N_n of (7) and (8)", f"{photoelectrons_per_noise_charge(fast.offset_free_mv, noise):.2f}",
        f"{photoelectrons_per_noise_charge(slow.offset_free_mv, noise):.2f}")
    row("residual sigma at the pad (mV)", f"{residual_sigma(parameters):.3f}", f"{residual_sigma(parameters):.3f}")
    row(f"mean of beta, threshold error {100 * THRESHOLD_ERROR:g} %", f"{fast.beta_mean:.4f}", f"{slow.beta_mean:.4f}")
    row("sigma of beta", f"{fast.sigma_beta:.4f}", f"{slow.sigma_beta:.4f}")
    row(f"half-width of beta at {100 * YIELD_TARGET:g} % yield", f"{fast.beta_half_width:.4f}",
        f"{slow.beta_half_width:.4f}")
    row(f"sensitivity specification, +{PENALTY_LIMIT_DB:g} dB (mVpp)", f"{fast.specification_mv:.2f}",
        f"{slow.specification_mv:.2f}")
    row("yield at the specification", f"{100 * fast.yield_:.3f} %", f"{100 * slow.yield_:.3f} %")
    row(f"sensitivity at {100 * YIELD_TARGET:g} % yield (mVpp)", f"{fast.sensitivity_mv:.2f}", f"{slow.sensitivity_mv:.2f}")
    row(f"penalty at {100 * YIELD_TARGET:g} % yield (dB)", f"{fast.penalty_db:.3f}", f"{slow.penalty_db:.3f}",
        f"limit {PENALTY_LIMIT_DB:g} dB, {verdict(max(fast.penalty_db, slow.penalty_db) <= PENALTY_LIMIT_DB)}")
    print()
    for name, value in figures(parameters, rates).items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.model")
    parser.add_argument("report", choices=("budget", "yield"))
    parser.add_argument("parameters", help="model parameter file of one corner")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        parameters = load_parameters(arguments.parameters)
        if arguments.report == "budget":
            print_budget(parameters, arguments.parameters, arguments.seed)
        else:
            print_yield(parameters, arguments.parameters, arguments.seed)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
