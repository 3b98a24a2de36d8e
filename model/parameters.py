import json
import math
from pathlib import Path

BANDS = 8
TRIMS = 16

# SCHEMA
# key: (kind, count), where count is the length of a list or None for one value
SCHEMA = {
    "run": (str, None),              # the run that gave the figures
    "f_ref_hz": (float, None),       # reference frequency
    "n": (int, None),                # feedback division, VCO to the PFD
    "v_preset": (float, None),       # vctrl while preset is high
    "vco_hz": (float, BANDS),        # VCO frequency at v_preset, band 0 to 7
    "kvco_hz_per_v": (float, BANDS),  # VCO gain near v_preset, band 0 to 7
    "vctrl_min": (float, None),      # control range that the VCO fit covers
    "vctrl_max": (float, None),
    "ilfd_free_hz": (float, TRIMS),  # free-running ILFD output, trim 0 to 15
    "ilfd_lock_low": (float, None),  # f_vco / (2 ilfd_free_hz[trim]) range over which the ILFD locks
    "ilfd_lock_high": (float, None),
    "icp_a": (float, None),          # pump current
    "r1_ohm": (float, None),         # loop filter: R1 in series with C1, shunted by C2
    "c1_f": (float, None),
    "c2_f": (float, None),           # C2 with the varactor and pump load on vctrl
}

# Optional keys, with their defaults where a set leaves them out; a default that names a key takes its value
OPTIONAL = {
    "vdd": (float, None, 1.8),          # supply, the bound of vctrl
    "slip_s": (float, None, 0.5e-9),    # up or dn pulse that sets slip
    "slip_pulse_s": (float, None, 1e-9),  # width of the slip pulse
    "corner": (str, None, "unstated"),
    "kvco2_hz_per_v2": (float, BANDS, (0.0,) * BANDS),  # VCO curvature, band 0 to 7
    "v_gain": (float, None, "v_preset"),  # vctrl at which kvco_hz_per_v is the gain of a curved band
}

POSITIVE = ("f_ref_hz", "n", "icp_a", "r1_ohm", "c1_f", "c2_f", "vdd", "slip_s", "slip_pulse_s")


class ParameterError(ValueError):
    pass


def _value(key, value, kind):
    if kind is str:
        if not isinstance(value, str) or not value.strip():
            raise ParameterError(f"{key} must be non-empty text")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{key} must be a number, not {value!r}")
    if kind is int:
        if int(value) != value:
            raise ParameterError(f"{key} must be a whole number, not {value!r}")
        return int(value)
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{key} is not finite")
    return value


def _entry(key, value, kind, count):
    if count is None:
        return _value(key, value, kind)
    if not isinstance(value, (list, tuple)) or len(value) != count:
        raise ParameterError(f"{key} must hold {count} numbers")
    return [_value(f"{key}[{index}]", item, kind) for index, item in enumerate(value)]


def validate(parameters):
    """A checked copy of a parameter set; a missing, unknown or garbled key raises ParameterError."""
    if not isinstance(parameters, dict):
        raise ParameterError("a parameter set is a JSON object")
    unknown = set(parameters) - set(SCHEMA) - set(OPTIONAL)
    if unknown:
        raise ParameterError(f"unknown keys: {', '.join(sorted(unknown))}")
    missing = [key for key in SCHEMA if key not in parameters]
    if missing:
        raise ParameterError(f"missing keys: {', '.join(missing)}")

    checked = {key: _entry(key, parameters[key], kind, count) for key, (kind, count) in SCHEMA.items()}
    for key, (kind, count, default) in OPTIONAL.items():
        if key in parameters:
            checked[key] = _entry(key, parameters[key], kind, count)
        else:
            checked[key] = checked[default] if default in SCHEMA else _entry(key, default, kind, count)

    for key in POSITIVE:
        if checked[key] <= 0:
            raise ParameterError(f"{key} must be positive")
    if any(value <= 0 for value in checked["vco_hz"] + checked["ilfd_free_hz"]):
        raise ParameterError("every oscillator frequency must be positive")
    if not 0 <= checked["vctrl_min"] < checked["v_preset"] < checked["vctrl_max"] <= checked["vdd"]:
        raise ParameterError("vctrl_min < v_preset < vctrl_max must lie inside the supply")
    if not checked["vctrl_min"] <= checked["v_gain"] <= checked["vctrl_max"]:
        raise ParameterError("v_gain must lie inside the control range that the VCO fit covers")
    if not 0 < checked["ilfd_lock_low"] < 1 < checked["ilfd_lock_high"]:
        raise ParameterError("the ILFD's locking range must hold its free-running frequency")
    return checked


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    return validate(parameters)


def save(parameters, path):
    checked = validate(parameters)
    Path(path).write_text(json.dumps(checked, indent=2) + "\n")
    return checked
