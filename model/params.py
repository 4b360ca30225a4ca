"""Reading model_params.json, the block figures that the model bench extracts at one corner."""

import json
import math
from pathlib import Path


class ParameterError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected an object at the top")
    check(data)
    return data


def number(data, *keys):
    """data[k1][k2]... as a finite float."""
    value = walk(data, keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{'.'.join(keys)} is not a finite number: {value!r}")
    return float(value)


def numbers(data, *keys, depth=1):
    """data[k1][k2]... as nested lists of finite floats, `depth` levels deep."""
    value = walk(data, keys)
    _check_nested(value, depth, ".".join(keys))
    return value


def walk(data, keys):
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"no parameter {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def _check_nested(value, depth, name):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{name} is not a non-empty list")
    for item in value:
        if depth > 1:
            _check_nested(item, depth - 1, name)
        elif isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ParameterError(f"{name} holds a value that is not a finite number: {item!r}")


# every scalar that the model reads
SCALARS = [
    ("vdd",), ("vref",), ("dz",), ("fclk",),
    ("load", "capacitance"), ("load", "esr"),
    ("loop", "full_ma"),
    ("gate", "ceiling"), ("gate", "mid_vreg"), ("gate", "capacitance"), ("gate", "pull_up"), ("gate", "decay"),
    ("gate", "coupling"), ("gate", "top_vreg"), ("gate", "top_capacitance"), ("gate", "top_pull"),
    ("comparator", "low_offset_mv"), ("comparator", "high_offset_mv"),
    ("comparator", "low_kick_mv"), ("comparator", "high_kick_mv"),
    ("comparator", "noise_uv"), ("comparator", "preamp_pole_hz"), ("comparator", "preamp_lag_ns"),
    ("delay", "register_ps"), ("delay", "current_on_ps"), ("delay", "current_off_ps"),
    ("delay", "gate_rise_ps"), ("delay", "gate_fall_ps"), ("delay", "data_rise_ps"), ("delay", "data_fall_ps"),
] + [("loop", point, key) for point in ("light", "full") for key in ("load", "vreg", "dc_db", "fu_hz", "pm_deg")]


def check(data):
    for keys in SCALARS:
        number(data, *keys)
    grid = numbers(data, "array", "vreg")
    supplies = numbers(data, "array", "vin")
    units = numbers(data, "array", "units", depth=3)
    off = numbers(data, "array", "off", depth=2)
    if len(units) != len(supplies) or len(off) != len(supplies):
        raise ParameterError("array.units and array.off need one entry for each of array.vin")
    for per_supply, leak in zip(units, off):
        if len(per_supply) != 16:
            raise ParameterError(f"array.units holds {len(per_supply)} units at a supply, not 16")
        if any(len(row) != len(grid) for row in per_supply) or len(leak) != len(grid):
            raise ParameterError("array tables and array.vreg differ in length")
    gates = numbers(data, "gate", "gate")
    if len(numbers(data, "gate", "sink")) != len(gates):
        raise ParameterError("gate.sink and gate.gate differ in length")
    table = numbers(data, "gate", "current", depth=2)
    if len(table) != len(numbers(data, "gate", "vreg")) or any(len(row) != len(gates) for row in table):
        raise ParameterError("gate.current needs a row for each of gate.vreg, each as long as gate.gate")
    overdrives = numbers(data, "decision", "overdrive_mv")
    for side in ("low", "high"):
        for direction in ("rise_ns", "fall_ns"):
            if len(numbers(data, "decision", side, direction)) != len(overdrives):
                raise ParameterError(f"decision.{side}.{direction} and decision.overdrive_mv differ in length")
    line_grid = numbers(data, "loadline", "vreg")
    if len(numbers(data, "loadline", "current")) != len(line_grid):
        raise ParameterError("loadline.current and loadline.vreg differ in length")
    for values, name in ((grid, "array.vreg"), (line_grid, "loadline.vreg"), (supplies, "array.vin")):
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise ParameterError(f"{name} does not rise")
