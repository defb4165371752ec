"""Converts eight DC pairs back to back on the transistor converter with the trim code that the
tester's search finds on the model of the same corner, and compares the codes with that model."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
import stimulus  # noqa: E402
import model_path  # noqa: E402
from model.converter import ideal_code, lsb_volts  # noqa: E402
from model.fit import fit_offset_gain  # noqa: E402

# (INN, code whose lower transition the input sits next to, side). Side +1 puts INP a quarter LSB
# above that transition and -1 a quarter LSB below it, so that an error of half an LSB towards the
# transition changes the code. The sides alternate along the code range, so that they do not lean
# on the fitted gain. Both INP and INP - INN step by 0.3 V or more from one pair to the next.
PAIRS = ((1.5, 250, +1), (0.0, 960, +1), (0.75, 120, -1), (0.4, 900, -1),
         (0.75, 450, -1), (0.4, 1000, -1), (0.0, 600, +1), (1.5, 60, +1))
QUARTER = 0.25
START = (1.5, 0.8)             # INN and INP before the first conversion, far from its pair
RESET_CYCLES = stimulus.RESET_CYCLES
CYCLES = 13
NODES = ["yp", "yn", *(f"b{side}{bit}" for side in "pn" for bit in range(10)), "sp", "sn",
         *(f"t{side}{bit}" for side in "pn" for bit in range(4))]
KIT_VVP = Path(harness.ROOT, "build/logic/sar_ctrl.vvp")


def inputs(vref, pairs=PAIRS):
    """INP and INN of every pair, in volts."""
    lsb = lsb_volts(vref)
    inn = np.array([level for level, _, _ in pairs])
    inp = inn + np.array([(code - 512 + QUARTER * side) * lsb for _, code, side in pairs])
    return inp, inn


def error_fit(measured, inp, inn, vref):
    """One offset and gain over every pair against INP - INN, and the error left after it."""
    return fit_offset_gain(measured, ideal_code(inp, inn, vref))


def deck(env, trim, clock_hz):
    vdd, vref = float(env["vdd"]), env["vref"]
    period = 1 / clock_hz
    start = (RESET_CYCLES + 0.25) * period                       # r0 of the first conversion
    frames = [start + index * CYCLES * period for index in range(len(PAIRS) + 1)]
    inp_levels, inn_levels = inputs(vref)
    inp = [(0, START[1])] + [(frames[index] + 2e-9, level) for index, level in enumerate(inp_levels)]
    inn = [(0, START[0])] + [(frames[index] + 2e-9, level) for index, level in enumerate(inn_levels)]
    lines = [harness.deck_head(env, "eight DC conversions of the whole converter"),
             f'.include "{harness.ROOT}/circuit/giasplitsar.spice"',
             *stimulus.converter(vdd, vref, clock_hz, inp, inn, stimulus.power_up_reset(clock_hz), trim),
             # The run ends between clock edges: an end that falls on an edge can stop ngspice.
             stimulus.OPTIONS,
             # A 20 ns step ceiling moved the first code at tt by one (250 to 249), so this bench,
             # whose codes are the converter's figures, keeps the 5 ns ceiling.
             stimulus.transient(frames[-1] + 0.6 * period, ceiling=None)]
    for index in range(len(PAIRS)):
        at = frames[index + 1] + 0.5 * period
        lines += [f".meas tran valid_{index} find v(valid) at={at:.12g}"]
        lines += [f".meas tran data_{index}_{bit} find v(data{bit}) at={at:.12g}" for bit in range(10)]
    for node in NODES:
        lines += [f".meas tran low_{node} min v(xdut.xanalog.{node}) from={frames[0]:.12g} to={frames[-1]:.12g}",
                  f".meas tran high_{node} max v(xdut.xanalog.{node}) from={frames[0]:.12g} to={frames[-1]:.12g}"]
    return "\n".join(lines) + "\n.end\n"


def decode(values, vdd, count=len(PAIRS)):
    """The codes of the first count conversions, each read while VALID is high."""
    codes = []
    for index in range(count):
        if values[f"valid_{index}"] < vdd / 2:
            raise harness.BenchError(f"conversion {index}: VALID was low when its result was due")
        codes.append(sum((values[f"data_{index}_{bit}"] > vdd / 2) << bit for bit in range(10)))
    return np.array(codes)


def node_extremes(values, vdd):
    """Lowest voltage, and highest above VDD, over the plates and top plates in NODES."""
    low = min(values[f"low_{node}"] for node in NODES)
    high = max(values[f"high_{node}"] for node in NODES)
    return low, high - vdd


def link_logic(env):
    """d_cosim names the compiled RTL without a path, so the run folder holds a link to it."""
    if not KIT_VVP.exists():
        raise harness.BenchError(f"{KIT_VVP} is missing: build the logic first")
    link = Path(env["dir"], "sar_ctrl.vvp")
    link.unlink(missing_ok=True)
    link.symlink_to(KIT_VVP)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clock", type=float, default=6.5e6, help="clock frequency in Hz")
    parser.add_argument("--tester-trim", action="store_true",
                        help="take the trim code from the tester's search alone and compare with no model")
    options = parser.parse_args()
    env = harness.environment()
    link_logic(env)

    if options.tester_trim:
        path = model_path.tester_path(env)
    else:
        path = model_path.build(env, np.random.default_rng(model_path.seed(env)))
    values = harness.run(deck(env, path.trim, options.clock), "codes", env["dir"])
    vdd = float(env["vdd"])
    measured = decode(values, vdd)

    inp, inn = inputs(env["vref"])
    fit = error_fit(measured, inp, inn, env["vref"])
    low, over = node_extremes(values, vdd)
    figures = {"max_error_lsb": fit.max_error_lsb, "node_low_v": low, "node_over_vdd_v": over,
               "offset_lsb": fit.offset, "gain": fit.gain}
    if not options.tester_trim:
        model = path.codes(inp, inn)
        figures["model_error_lsb"] = float(np.max(np.abs(model - measured)))
        figures |= {f"model_code_{index}": code for index, code in enumerate(model)}
    figures |= path.figures()
    figures |= {f"{edge}_{node}_v": values[f"{edge}_{node}"] for node in NODES for edge in ("low", "high")}
    figures |= {f"code_{index}": code for index, code in enumerate(measured)}
    figures |= {f"error_{index}_lsb": error for index, error in enumerate(fit.residuals)}
    harness.report(figures)


if __name__ == "__main__":
    main()
