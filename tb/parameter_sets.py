"""Parameter sets for the logic bench: the model's corner sets and the bench's own sets derived from them."""

import json
from pathlib import Path

from model import loop, parameters

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
DERIVED_KEYS = {"base", "about", "scale", "shift_hz", "set", "fc_hz"}


class CaseError(ValueError):
    pass


def fc_hz(checked, band=None):
    """The model's unity-gain frequency with the gain of one band (the target's nearest by default)."""
    target = checked["f_ref_hz"] * checked["n"]
    if band is None:
        band = min(range(len(checked["vco_hz"])), key=lambda k: abs(checked["vco_hz"][k] - target))
    return loop.unity_gain_hz(checked | {"kvco_hz_per_v": checked["kvco_hz_per_v"][band]})


def derive(base, recipe):
    """A set derived from base: lists scaled, shifted or replaced, or the pump current set for an fc."""
    unknown = set(recipe) - DERIVED_KEYS
    if unknown:
        raise CaseError(f"unknown keys in a derived set: {', '.join(sorted(unknown))}")
    if not str(recipe.get("about", "")).strip():
        raise CaseError("a derived set must say what it is for (about)")
    derived = json.loads(json.dumps(base))

    for key, factor in recipe.get("scale", {}).items():
        if key not in derived:
            raise CaseError(f"cannot scale {key}: not in the base set")
        factors = factor if isinstance(factor, list) else None
        if isinstance(derived[key], list):
            derived[key] = [value * (factors[index] if factors else factor) for index, value in enumerate(derived[key])]
        else:
            derived[key] = derived[key] * factor
    for key, shift in recipe.get("shift_hz", {}).items():
        if key not in derived or not isinstance(derived[key], list):
            raise CaseError(f"cannot shift {key}: not a list in the base set")
        shifts = shift if isinstance(shift, list) else [shift] * len(derived[key])
        if len(shifts) != len(derived[key]):
            raise CaseError(f"{key} needs {len(derived[key])} shifts")
        derived[key] = [value + delta for value, delta in zip(derived[key], shifts)]
    for key, value in recipe.get("set", {}).items():
        if key not in derived:
            raise CaseError(f"cannot set {key}: not in the base set")
        derived[key] = value

    if "fc_hz" in recipe:
        # The pump current is scaled so that the model gives this fc; fc rises with Icp.
        goal = float(recipe["fc_hz"])
        checked = parameters.validate(derived)
        low, high = 0.05, 20.0
        for _ in range(60):
            middle = (low * high) ** 0.5
            if fc_hz(checked | {"icp_a": base["icp_a"] * middle}) < goal:
                low = middle
            else:
                high = middle
        derived["icp_a"] = base["icp_a"] * (low * high) ** 0.5

    derived["run"] = f"{recipe['about']}; derived from: {base['run']}"
    return parameters.validate(derived)


def load(name):
    """A parameter set by file name in tests/cases; a missing or garbled set raises."""
    path = CASES / name
    if not path.is_file():
        raise CaseError(f"parameter set {path} is missing")
    if name.startswith("corner_"):
        return parameters.load(path)
    try:
        recipe = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CaseError(f"{path} is not JSON: {error}") from error
    if "base" not in recipe:
        return parameters.validate(recipe)
    return derive(load(recipe["base"]), recipe)
