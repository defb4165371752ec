import json
import math
from dataclasses import dataclass

import numpy as np

TRIM_CODES = 16
GROUPS = 11  # bits 9..0, then the sampling unit
MSB = slice(0, 5)
LSB = slice(5, 10)
SAMPLE = 10
GROUP_UNITS = np.array([16, 8, 4, 2, 1, 16, 8, 4, 2, 1, 1], dtype=float)
TRIM_UNITS = (0.25, 0.5, 1.0, 2.0)  # TRIM[0] to TRIM[3]


@dataclass(frozen=True)
class Weights:
    """Top-plate weights dY/dV of each bottom-plate group, one row per trim code."""

    vref: float
    corner: str
    p: np.ndarray  # (16, 11)
    n: np.ndarray  # (16, 11)

    def to_dict(self):
        return {
            "vref": self.vref,
            "corner": self.corner,
            "p": {"w": self.p.tolist()},
            "n": {"w": self.n.tolist()},
        }


# LOADING

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{where} is not finite: {value!r}")
    return float(value)


def _side(data, side):
    if not isinstance(data.get(side), dict):
        raise ValueError(f"missing key '{side}' or it is not an object")
    rows = data[side].get("w")
    if rows is None:
        raise ValueError(f"missing key '{side}.w'")
    if not isinstance(rows, list) or len(rows) != TRIM_CODES:
        count = len(rows) if isinstance(rows, list) else "no"
        raise ValueError(f"{side}.w has {count} rows, expected {TRIM_CODES} (one a trim code)")

    table = np.empty((TRIM_CODES, GROUPS))
    for trim, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != GROUPS:
            count = len(row) if isinstance(row, list) else "no"
            raise ValueError(f"{side}.w[{trim}] has {count} entries, expected {GROUPS}")
        for group, value in enumerate(row):
            where = f"{side}.w[{trim}][{group}]"
            weight = _number(value, where)
            if weight <= 0:
                raise ValueError(f"{where} must be positive, got {weight}")
            table[trim, group] = weight
    return table


def parse_weights(data):
    if not isinstance(data, dict):
        raise ValueError("weights must be a JSON object")
    for key in ("vref", "corner", "p", "n"):
        if key not in data:
            raise ValueError(f"missing key '{key}'")

    vref = _number(data["vref"], "vref")
    if vref <= 0:
        raise ValueError(f"vref must be positive, got {vref}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError(f"corner must be a non-empty string, got {data['corner']!r}")

    return Weights(vref, data["corner"], _side(data, "p"), _side(data, "n"))


def load_weights(path):
    with open(path, encoding="utf-8") as file:
        text = file.read()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    try:
        return parse_weights(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def write_weights(weights, path):
    def rows(table):
        return ",\n".join("   " + json.dumps([float(value) for value in row]) for row in table)

    text = (f'{{"vref": {json.dumps(weights.vref)}, "corner": {json.dumps(weights.corner)},\n'
            f' "p": {{"w": [\n{rows(weights.p)}]}},\n'
            f' "n": {{"w": [\n{rows(weights.n)}]}}}}\n')
    with open(path, "w", encoding="utf-8") as file:
        file.write(text)


# WEIGHTS FROM CAPACITANCES

@dataclass(frozen=True)
class SideCapacitors:
    """Capacitances of one side of the split array, in farads."""

    msb: tuple  # bits 9..5
    lsb: tuple  # bits 4..0
    sample: float
    bridge: float
    x_parasitic: float
    y_parasitic: float
    trim: tuple  # TRIM[0] to TRIM[3]


def nominal_capacitors(unit=50e-15, x_parasitic=60e-15, y_parasitic=110e-15,
                       bridge_excess=0.06, trim_units=TRIM_UNITS):
    ideal_bridge = unit + x_parasitic / 31
    return SideCapacitors(
        msb=tuple(units * unit for units in (16, 8, 4, 2, 1)),
        lsb=tuple(units * unit for units in (16, 8, 4, 2, 1)),
        sample=unit,
        bridge=(1 + bridge_excess) * ideal_bridge,
        x_parasitic=x_parasitic,
        y_parasitic=y_parasitic,
        trim=tuple(units * unit for units in trim_units),
    )


def side_weights(caps, trim):
    """Solve Y and X charge conservation for a unit charge put on each node.

    A bottom plate of C that moves by dV puts C dV on its own node, so the
    weight of a group is its capacitance times the Y response to unit charge
    on the node it hangs from.
    """
    trim_on = sum(cap for bit, cap in enumerate(caps.trim) if (trim >> bit) & 1)
    y_total = sum(caps.msb) + caps.sample + caps.y_parasitic + caps.bridge
    x_total = sum(caps.lsb) + caps.x_parasitic + caps.bridge + trim_on

    charge_matrix = np.array([[y_total, -caps.bridge],
                              [-caps.bridge, x_total]])
    y_per_charge_on_y = np.linalg.solve(charge_matrix, [1.0, 0.0])[0]
    y_per_charge_on_x = np.linalg.solve(charge_matrix, [0.0, 1.0])[0]

    return np.array([*(cap * y_per_charge_on_y for cap in caps.msb),
                     *(cap * y_per_charge_on_x for cap in caps.lsb),
                     caps.sample * y_per_charge_on_y])


def weights_from_capacitors(p_caps, n_caps=None, vref=1.5, corner="tt"):
    n_caps = p_caps if n_caps is None else n_caps
    p = np.array([side_weights(p_caps, trim) for trim in range(TRIM_CODES)])
    n = np.array([side_weights(n_caps, trim) for trim in range(TRIM_CODES)])
    return Weights(float(vref), corner, p, n)


# MISMATCH

def with_mismatch(weights, rng, unit_sigma):
    """Scale each group of both sides by its own random capacitor error.

    A group of k units has a relative error of unit_sigma over root k, and the
    bridge (about one unit) scales the whole LSB array. The common change of
    the node totals is second order and is left out.
    """
    def scaled(table):
        factor = 1 + unit_sigma / np.sqrt(GROUP_UNITS) * rng.standard_normal(GROUPS)
        factor[LSB] *= 1 + unit_sigma * rng.standard_normal()
        return table * factor

    return Weights(weights.vref, weights.corner, scaled(weights.p), scaled(weights.n))
