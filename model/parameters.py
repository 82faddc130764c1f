import json
import math
from pathlib import Path


class ParameterError(ValueError):
    pass


# every field the model reads, and whether it may be zero or negative
SCHEMA = {
    "tank": {"inductance_h": "positive", "capacitance_f": "positive", "resistance_ohm": "positive"},
    "front_end": {"conductance_s": "any", "capacitance_f": "any"},
    "stage1": {"gain": "positive", "highpass_hz": "positive", "pole_hz": "positive"},
    "stage2": {"gain": "positive", "highpass_hz": "positive", "pole_hz": "positive"},
    "noise": {"frequency_hz": "positive list", "density_v_rthz": "positive list"},
    "schmitt": {"upper_v": "any", "lower_v": "any", "load_ratio": "positive"},
    "detector": {
        "top_v": "positive",
        "recharge_v_per_s": "positive",
        "discharge_v_per_s": "positive",
        "pulse_s": "positive",
        "assert_v": "positive",
        "release_v": "positive",
    },
    "damp": {"threshold_v": "positive", "dwell_s": "positive", "shunt1_ohm": "positive", "shunt2_ohm": "positive"},
    "decoder": {"clock_hz": "positive", "sample_delay": "positive", "edge_window": "positive"},
    "transistors": {"gain_db": "any", "noise_uvrms": "positive", "assert_us": "positive", "hold_us": "positive"},
}
CORNER_FIELDS = {"name": str, "process": str, "vdd": float, "temp": float, "iref": float}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _check_field(value, kind, where):
    if kind.endswith("list"):
        if not isinstance(value, list) or not value:
            raise ParameterError(f"{where} is not a non-empty list")
        numbers = [_number(item, where) for item in value]
        if any(number <= 0 for number in numbers):
            raise ParameterError(f"{where} holds a value that is not positive")
        return numbers
    number = _number(value, where)
    if kind == "positive" and number <= 0:
        raise ParameterError(f"{where} is not positive: {number!r}")
    return number


def validate(parameters):
    if not isinstance(parameters, dict):
        raise ParameterError("the parameter file does not hold an object")
    checked = {}

    corner = parameters.get("corner")
    if not isinstance(corner, dict):
        raise ParameterError("the parameter file has no corner")
    checked["corner"] = {}
    for field, kind in CORNER_FIELDS.items():
        if field not in corner:
            raise ParameterError(f"corner.{field} is missing")
        value = corner[field]
        checked["corner"][field] = value if kind is str else _number(value, f"corner.{field}")

    for group, fields in SCHEMA.items():
        if not isinstance(parameters.get(group), dict):
            raise ParameterError(f"group {group} is missing")
        checked[group] = {}
        for field, kind in fields.items():
            if field not in parameters[group]:
                raise ParameterError(f"{group}.{field} is missing")
            checked[group][field] = _check_field(parameters[group][field], kind, f"{group}.{field}")

    noise = checked["noise"]
    if len(noise["frequency_hz"]) != len(noise["density_v_rthz"]) or len(noise["frequency_hz"]) < 2:
        raise ParameterError("noise.frequency_hz and noise.density_v_rthz differ in length or hold one point")
    if any(later <= earlier for earlier, later in zip(noise["frequency_hz"], noise["frequency_hz"][1:])):
        raise ParameterError("noise.frequency_hz does not increase")
    if checked["schmitt"]["upper_v"] <= checked["schmitt"]["lower_v"]:
        raise ParameterError("schmitt.upper_v is not above schmitt.lower_v")
    if checked["detector"]["release_v"] <= checked["detector"]["assert_v"]:
        raise ParameterError("detector.release_v is not above detector.assert_v")
    if checked["detector"]["discharge_v_per_s"] <= checked["detector"]["recharge_v_per_s"]:
        raise ParameterError("detector.discharge_v_per_s does not exceed the recharge")
    if checked["damp"]["shunt2_ohm"] >= checked["damp"]["shunt1_ohm"]:
        raise ParameterError("damp.shunt2_ohm is not below damp.shunt1_ohm")
    checked["sources"] = parameters.get("sources", {})
    return checked


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid json: {error}") from None
    return validate(parameters)


def save(parameters, path):
    validate(parameters)
    Path(path).write_text(json.dumps(parameters, indent=2, sort_keys=True) + "\n")
