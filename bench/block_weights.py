"""Measures the CDAC weights of both sides on a block deck of the array, its switches and its loads."""

import json
import math
import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
import harness  # noqa: E402
import stimulus  # noqa: E402

INN = 0.75
SAMPLED = 0.5                  # MSB and S plates while tracking, so that YP stays within 0.3 to 1.0 V
TRACK, DELAY, SETTLE, STEP = 100e-9, 10e-9, 30e-9, 15e-9
# Plates driven and top_plates open before the first reset, as in the converter's idle cycle, so
# that the bootstrap's capacitor is charged when its switches first close.
HOLD = 50e-9
BITS = tuple(range(9, -1, -1))
GROUPS = tuple(str(bit) for bit in BITS) + ("s",)   # model order: bits 9..0, then the sampling unit
SAMPLING = ("9", "8", "7", "6", "5", "s")
SIDES = ("p", "n")
MEASURED = (0, 1, 2, 4, 8)     # no trim and each trim bit alone
TRIM_CODES = 16
SMALLEST_PLATE_STEP = 0.5


def plate(side, group):
    return f"s{side}" if group == "s" else f"b{side}{group}"


# TIMING

def segment_times(code):
    """Track, sample, drive the MSB and S plates to VSS, then step each group."""
    length = TRACK + DELAY + SETTLE + 2 * STEP * len(GROUPS)
    start = HOLD + MEASURED.index(code) * length
    sample = start + TRACK
    return start, sample, sample + DELAY + SETTLE, start + length


def step_times(code, group):
    """Rising and falling edge of one group's plates within its code's segment.

    Both sides step together. The comparator couples 2e-4 of each step into the other top plate,
    which scales every weight of a side alike and so moves no code."""
    on = segment_times(code)[2] + 2 * STEP * GROUPS.index(group)
    return on, on + STEP


# DECK

def deck(env):
    vdd, vref = float(env["vdd"]), float(env["vref"])
    rst = [(0, 0)]
    trim = {bit: [(0, 0)] for bit in range(4)}
    plates = {(side, group): [(0, SAMPLED if group in SAMPLING else 0.0)] for side in SIDES for group in GROUPS}
    saved = {"yp", "yn"}
    measures = []

    # WEIGHT SEGMENTS
    for code in MEASURED:
        start, sample, steps, _ = segment_times(code)
        rst += [(start, 1), (sample, 0)]
        for bit in range(4):
            trim[bit].append((start + 5e-9, code >> bit & 1))
        for side in SIDES:
            for group in SAMPLING:
                plates[side, group] += [(start, SAMPLED), (sample + DELAY, 0.0)]
        for group in GROUPS:
            for side in SIDES:
                on, off = step_times(code, group)
                node = plate(side, group)
                plates[side, group] += [(on, vref), (off, 0.0)]
                saved.add(node)
                for state, time in (("on", off - 3e-9), ("off", off + STEP - 3e-9)):
                    measures += [f".meas tran y_{state}_{side}{group}_{code} find v(y{side}) at={time:.12g}",
                                 f".meas tran b_{state}_{side}{group}_{code} find v({node}) at={time:.12g}"]
    stop = segment_times(MEASURED[-1])[3]

    lines = [harness.deck_head(env, "CDAC weights of both sides, block deck of the array"),
             *stimulus.supplies(vdd, vref), *stimulus.analog("inn", [(0, INN)], "1k"), "Cwinn inn 0 40f", ""]
    for (side, group), events in plates.items():
        lines += stimulus.analog(plate(side, group), events, "1k")
    lines += ["", *stimulus.logic("top_rst", rst, vdd),
              "Xreset_buffer top_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_8",
              "Xreset_inverter top_rst 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_8",
              "Cwrst rst 0 20f", "Cwrstb rst_b 0 20f"]
    for bit in range(4):
        lines += stimulus.logic(f"trim{bit}", trim[bit], vdd)
    lines += stimulus.logic("comp_clk", [(0, 0)], vdd)

    ports = " ".join(f"y{side} x{side} " + " ".join(f"b{side}{bit}" for bit in BITS) + f" s{side} "
                     + " ".join(f"t{side}{bit}" for bit in range(3, -1, -1)) for side in SIDES)
    lines += ["", f"Xarray {ports} 0 cdac_array", f"Xwires {ports} 0 cdac_wires"]
    lines += ["Xtop_plates yp xp yn xn inn rst rst_b vdd 0 top_plates",
              "Xtrim tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 trim3 trim2 trim1 trim0 0 trim_bank"]
    # Held in reset, the comparator loads the top plates as it does between decisions.
    lines += ["Xcomparator yn yp comp_clk q q_b vdd vref 0 comparator", "",
              f".save {' '.join(f'v({node})' for node in sorted(saved))}",
              f".tran 5n {stop:.12g}", *measures]
    return "\n".join(lines) + "\n.end\n"


# WEIGHTS FROM THE MEASURED VALUES

def _value(values, name):
    if name not in values:
        raise harness.BenchError(f"measure {name} is missing")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise harness.BenchError(f"measure {name} is not a number: {value!r}")
    return float(value)


def step_weight(values, side, group, code):
    """dY/dV of one plate, from the top plate and the plate itself at the end of each half of the step."""
    dy = _value(values, f"y_on_{side}{group}_{code}") - _value(values, f"y_off_{side}{group}_{code}")
    dv = _value(values, f"b_on_{side}{group}_{code}") - _value(values, f"b_off_{side}{group}_{code}")
    if dv < SMALLEST_PLATE_STEP:
        raise harness.BenchError(f"{plate(side, group)} at trim {code}: the plate moved only {dv:.3f} V")
    weight = dy / dv
    if weight <= 0:
        raise harness.BenchError(f"{plate(side, group)} at trim {code}: weight {weight:.4g} is not positive")
    return weight


def measured_weights(values, side):
    """{trim code: [w9 .. w0, ws]} of one side for the simulated codes."""
    return {code: [step_weight(values, side, group, code) for group in GROUPS] for code in MEASURED}


def superpose(measured):
    """Weights of all 16 trim codes from code 0 and the four single-bit codes.

    Each trim bit adds a fixed capacitance to X, on or off, and 1/w of every group is linear in the
    capacitance of X (exactly for the LSB groups, to 1e-5 for the MSB and S groups)."""
    if sorted(measured) != sorted(MEASURED):
        raise ValueError(f"weights of trim codes {sorted(measured)} given, {list(MEASURED)} needed")
    for code, row in measured.items():
        if len(row) != len(GROUPS):
            raise ValueError(f"trim {code}: {len(row)} weights, expected {len(GROUPS)}")
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"trim {code}: weight {value!r} is not a positive number")

    table = []
    for code in range(TRIM_CODES):
        inverse = [1 / weight for weight in measured[0]]
        for bit in range(4):
            if code >> bit & 1:
                inverse = [total + 1 / one - 1 / none
                           for total, one, none in zip(inverse, measured[1 << bit], measured[0])]
        table.append([1 / value for value in inverse])
    return table


def measure(env):
    """The weights of both sides as model.weights reads them."""
    values = harness.run(deck(env), "block_weights", env["dir"])
    weights = {"vref": float(env["vref"]), "corner": env["corner"]}
    for side in SIDES:
        weights[side] = {"w": superpose(measured_weights(values, side))}
    return weights


def main():
    env = harness.environment()
    weights = measure(env)
    Path(env["dir"], "block_weights.json").write_text(json.dumps(weights, indent=1))
    harness.report({"w9_t0": weights["p"]["w"][0][0], "w4_t0": weights["p"]["w"][0][5],
                    "ws_t0": weights["p"]["w"][0][10], "w4_n_t0": weights["n"]["w"][0][5]})


if __name__ == "__main__":
    main()
