# ---------------------------------------------------------------------------
# model.py  burst-mode receiver model after Ossieur et al.
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

import numpy as np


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


NUMBERS = ("ui_ps", "gain", "dac_step_mv", "trim_step_mv", "sigma_mv", "slicer_sigma_mv", "chain_noise_mv",
           "tia_noise_mv", "threshold_noise_mv", "attack_tau_ns")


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
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not a finite number")
    pulse = raw["pulse"]
    if not isinstance(pulse, dict) or not {"time_ps", "slicer_mv", "height_mv"} <= set(pulse):
        raise ModelError(f"{path}: pulse needs time_ps, slicer_mv and height_mv")
    time, value = check_pulse(pulse["time_ps"], pulse["slicer_mv"])
    return Parameters(corner=str(raw["corner"]), source=str(raw["source"]), ui_ps=float(raw["ui_ps"]),
                      gain=float(raw["gain"]), pulse_time_ps=time, pulse_mv=value,
                      pulse_height_mv=float(pulse["height_mv"]), dac_step_mv=float(raw["dac_step_mv"]),
                      dac_zero=int(raw["dac_zero"]), trim_step_mv=float(raw["trim_step_mv"]),
                      trim_zero=int(raw["trim_zero"]), sigma_mv=float(raw["sigma_mv"]),
                      slicer_sigma_mv=float(raw["slicer_sigma_mv"]), chain_noise_mv=float(raw["chain_noise_mv"]),
                      tia_noise_mv=float(raw["tia_noise_mv"]), threshold_noise_mv=float(raw["threshold_noise_mv"]),
                      attack_tau_ns=float(raw["attack_tau_ns"]))


def save_parameters(parameters, path, offsets=None):
    raw = {name: getattr(parameters, name) for name in ("corner", "source", *NUMBERS, "dac_zero", "trim_zero")}
    raw["pulse"] = {"time_ps": [float(t) for t in parameters.pulse_time_ps],
                    "slicer_mv": [float(v) for v in parameters.pulse_mv],
                    "height_mv": parameters.pulse_height_mv}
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
