"""Model parameter file"""

import json
import math
from pathlib import Path

CODES = 16

# Operating-point figures of one device, as PSP reports them
# Capacitances are the intrinsic ones; overlap (cgsol, cgdol) and junction (cjs, cjd) parts come separately.
DEVICE_KEYS = (
    "ids", "gm", "gmb", "gds",
    "cgg", "cgd", "cgs", "cgb",
    "cdd", "cdg", "cds", "cdb",
    "css", "csg", "csd", "csb",
    "cbb", "cbg", "cbd", "cbs",
    "cgsol", "cgdol", "cjs", "cjd",
    "sid", "sfl",
    "w", "l", "mult", "exponent",
)
# sid is the drain current's white noise density (A2/Hz) and sfl its flicker density at 1 Hz, as PSP reports them.
DEVICES = (
    "m1n", "m2n", "m3n", "m4n",
    "m1p", "m2p", "m3p", "m4p",
    "follower", "sink",
    "reference", "mirror", "reference_p",
)
DIVIDER_KEYS = ("g_shift", "g_bottom", "c_shift_x", "c_shift_gate", "c_bottom_gate", "c_bypass", "bypass_area_um2")
WIRE_NODES = ("in", "x1", "first", "second", "out")

# Bank branches per biquad, each with a capacitance and a loss conductance at the bank frequency per code
# Each comes from the core as the netlist holds it, drawn or not, less the model's own SSF devices.
BRANCHES = {
    "n": ("c1", "c2", "x", "coupling"),
    "p": ("c1", "c2", "c2_out", "c2_x", "coupling"),
}

# The buffer less its follower and sink (well, switch and wiring): input and output to ground, and across
BUFFER_BRANCHES = ("in", "across", "out")
UNIT_KEYS = ("fixed", "per_lsb", "area_um2", "unit_f")

# A follower's degeneration resistor: its conductance, the capacitance across it and from each end to the substrate
# A biquad whose M1 has its source on the output holds null.
DEGENERATION_KEYS = ("g", "c_across", "c_source", "c_out")


class ModelError(ValueError):
    """A parameter file or figure that the model cannot use."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} must be a number, not {type(value).__name__}")
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite")
    return float(value)


def _table(data, where):
    if not isinstance(data, dict):
        raise ModelError(f"{where} must be a table, not {type(data).__name__}")
    return data


def _entry(data, key, where):
    if key not in data:
        raise ModelError(f"{where} has no {key}")
    return data[key]


def _numbers(data, keys, where):
    data = _table(data, where)
    return {key: _number(_entry(data, key, where), f"{where}.{key}") for key in keys}


def _branch(data, where):
    if not isinstance(data, list) or len(data) != CODES:
        raise ModelError(f"{where} must list {CODES} codes")
    return [_numbers(entry, ("c", "g"), f"{where}[{code}]") for code, entry in enumerate(data)]


def check(data):
    """The parameters with every key present and every number finite, or ModelError."""
    data = _table(data, "parameters")
    checked = {
        "corner": str(_entry(data, "corner", "parameters")),
        "frequency_hz": _number(_entry(data, "frequency_hz", "parameters"), "frequency_hz"),
        "source_ohm": _number(_entry(data, "source_ohm", "parameters"), "source_ohm"),
        "load_f": _number(_entry(data, "load_f", "parameters"), "load_f"),
        "temperature_c": _number(_entry(data, "temperature_c", "parameters"), "temperature_c"),
    }
    devices = _table(_entry(data, "devices", "parameters"), "devices")
    checked["devices"] = {name: _numbers(_entry(devices, name, "devices"), DEVICE_KEYS, f"devices.{name}") for name in DEVICES}
    checked["divider"] = _numbers(_entry(data, "divider", "parameters"), DIVIDER_KEYS, "divider")
    buffer = _table(_entry(data, "buffer", "parameters"), "buffer")
    checked["buffer"] = {name: _numbers(_entry(buffer, name, "buffer"), ("c", "g"), f"buffer.{name}") for name in BUFFER_BRANCHES}
    checked["wire_f"] = _numbers(_entry(data, "wire_f", "parameters"), WIRE_NODES, "wire_f")

    degeneration = _table(_entry(data, "degeneration", "parameters"), "degeneration")
    checked["degeneration"] = {}
    for biquad in BRANCHES:
        found = _entry(degeneration, biquad, "degeneration")
        where = f"degeneration.{biquad}"
        checked["degeneration"][biquad] = None if found is None else _numbers(found, DEGENERATION_KEYS, where)
        if found is not None and checked["degeneration"][biquad]["g"] <= 0:
            raise ModelError(f"{where}.g must be positive")

    banks = _table(_entry(data, "banks", "parameters"), "banks")
    units = _table(_entry(data, "units", "parameters"), "units")
    checked["banks"], checked["units"] = {}, {}
    for biquad, names in BRANCHES.items():
        found = _table(_entry(banks, biquad, "banks"), f"banks.{biquad}")
        checked["banks"][biquad] = {name: _branch(_entry(found, name, f"banks.{biquad}"), f"banks.{biquad}.{name}") for name in names}
        found = _table(_entry(units, biquad, "units"), f"units.{biquad}")
        checked["units"][biquad] = {
            name: _numbers(_entry(found, name, f"units.{biquad}"), UNIT_KEYS, f"units.{biquad}.{name}") for name in ("c1", "c2")
        }
    for name in ("source_ohm", "load_f", "frequency_hz"):
        if checked[name] <= 0:
            raise ModelError(f"{name} must be positive")
    return checked


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    try:
        return check(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


GENERATED = ("Generated by the model bench (python3 -m model.bench, run by signoff sim or signoff run at one corner); "
             "do not edit")


def save(data, path):
    """Write the checked parameters with a note that names their generator; load reads past the note."""
    body = check(data)
    Path(path).write_text(json.dumps({"generated": GENERATED, **{key: body[key] for key in sorted(body)}}, indent=1) + "\n")
