"""Converts eight DC inputs back to back on the transistor converter with the trim code that the
tester's search finds on the model of the same corner, and compares the codes with the model."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
import stimulus  # noqa: E402
import trimsearch  # noqa: E402
import weights as cdac_weights  # noqa: E402
from model.converter import Converter, ideal_code, lsb_volts  # noqa: E402
from model.fit import fit_offset_gain  # noqa: E402
from model.weights import parse_weights  # noqa: E402

INN = 0.75
# Each input lies at the middle of a code and far from the one before it.
CODES = [60, 960, 200, 820, 340, 680, 470, 560]
START = 1.45                   # level before the first conversion, far from its input
RESET_CYCLES = 3
CYCLES = 13
NOISE_V = 0.30e-3              # comparator noise budget at 27 C, for the tester's averaging
NODES = ["yp", "yn", *(f"b{side}{bit}" for side in "pn" for bit in range(10)), "sp", "sn"]
KIT_VVP = Path(harness.ROOT, "build/logic/sar_ctrl.vvp")


def trim_code(table, seed):
    """The tester's search on the model of this corner."""
    weights = parse_weights(table)
    found, _, _ = trimsearch.search(Converter(weights), NOISE_V, 0.0, np.random.default_rng(seed))
    return weights, found.code


def deck(env, trim, clock_hz):
    vdd, vref = float(env["vdd"]), env["vref"]
    period = 1 / clock_hz
    lsb = lsb_volts(vref)
    start = (RESET_CYCLES + 0.25) * period                       # r0 of the first conversion
    frames = [start + index * CYCLES * period for index in range(len(CODES) + 1)]
    inp = [(0, START)] + [(frames[index] + 2e-9, INN + (code + 0.5 - 512) * lsb) for index, code in enumerate(CODES)]
    lines = [harness.deck_head(env, "eight DC conversions of the whole converter"),
             f'.include "{harness.ROOT}/circuit/giasplitsar.spice"',
             *stimulus.supplies(vdd, vref),
             *stimulus.analog("inp", inp, "1k"), *stimulus.analog("inn", [(0, INN)], "1k"),
             *stimulus.clock("clk", clock_hz, vdd, 0.25 * period),
             # d_cosim sees no event at time 0, so reset falls after the start
             *stimulus.logic("rst_n", [(0, 1), (5e-9, 0), ((RESET_CYCLES - 0.5) * period, 1)], vdd),
             *stimulus.logic("en", [(0, 1)], vdd)]
    for bit in range(4):
        lines += stimulus.logic(f"trim{bit}", [(0, trim >> bit & 1)], vdd)
    data = " ".join(f"data{bit}" for bit in range(9, -1, -1))
    lines += [f"Xdut inp inn vref vdd 0 clk rst_n en trim3 trim2 trim1 trim0 {data} valid giasplitsar",
              *(f"Cload_data{bit} data{bit} 0 10f" for bit in range(10)), "Cload_valid valid 0 10f", "",
              # The run ends between clock edges: an end that falls on an edge can stop ngspice.
              f".tran 5n {frames[-1] + 1.6 * period:.12g}"]
    for index in range(len(CODES)):
        at = frames[index + 1] + 0.5 * period
        lines += [f".meas tran valid_{index} find v(valid) at={at:.12g}"]
        lines += [f".meas tran data_{index}_{bit} find v(data{bit}) at={at:.12g}" for bit in range(10)]
    for node in NODES:
        lines += [f".meas tran low_{node} min v(xdut.xanalog.{node}) from={frames[0]:.12g} to={frames[-1]:.12g}",
                  f".meas tran high_{node} max v(xdut.xanalog.{node}) from={frames[0]:.12g} to={frames[-1]:.12g}"]
    return "\n".join(lines) + "\n.end\n"


def decode(values, vdd):
    codes = []
    for index in range(len(CODES)):
        if values[f"valid_{index}"] < vdd / 2:
            raise harness.BenchError(f"conversion {index}: VALID was low when its result was due")
        codes.append(sum((values[f"data_{index}_{bit}"] > vdd / 2) << bit for bit in range(10)))
    return np.array(codes)


def node_extremes(values, vdd):
    """Lowest voltage, and highest above VDD, over the plates and top plates in NODES."""
    low = min(values[f"low_{node}"] for node in NODES)
    high = max(values[f"high_{node}"] for node in NODES)
    return low, high - vdd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clock", type=float, default=6.5e6, help="clock frequency in Hz")
    options = parser.parse_args()
    env = harness.environment()
    if not KIT_VVP.exists():
        raise harness.BenchError(f"{KIT_VVP} is missing: build the logic first")
    link = Path(env["dir"], "sar_ctrl.vvp")
    link.unlink(missing_ok=True)
    link.symlink_to(KIT_VVP)

    table, front_offset = cdac_weights.measure(env)
    weights, trim = trim_code(table, int(env["seed"] or 1))
    values = harness.run(deck(env, trim, options.clock), "codes", env["dir"])
    vdd = float(env["vdd"])
    measured = decode(values, vdd)

    lsb = lsb_volts(env["vref"])
    inp = INN + (np.array(CODES) + 0.5 - 512) * lsb
    fit = fit_offset_gain(measured, ideal_code(inp, INN, env["vref"]))
    # The comparator adds no offset of its own in a schematic without mismatch.
    model = Converter(weights).codes(inp, np.full(inp.shape, INN), trim, offset_v=-front_offset)
    low, over = node_extremes(values, vdd)
    figures = {"max_error_lsb": fit.max_error_lsb, "model_error_lsb": float(np.max(np.abs(model - measured))),
               "node_low_v": low, "node_over_vdd_v": over, "trim_code": trim,
               "front_offset_mv": front_offset * 1e3,
               "offset_lsb": fit.offset, "gain": fit.gain}
    figures |= {f"{edge}_{node}_v": values[f"{edge}_{node}"] for node in NODES for edge in ("low", "high")}
    figures |= {f"code_{index}": code for index, code in enumerate(measured)}
    figures |= {f"model_code_{index}": code for index, code in enumerate(model)}
    harness.report(figures)


if __name__ == "__main__":
    main()
