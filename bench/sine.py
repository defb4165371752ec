"""A coherent sine near Nyquist on the whole transistor converter, against the model's codes for the
same samples: SNDR and the second to fifth harmonics of both."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import codes as converter_bench  # noqa: E402
import harness  # noqa: E402
import model_path  # noqa: E402
import stimulus  # noqa: E402
from model.converter import lsb_volts  # noqa: E402
from model.dynamic import harmonics_dbc, sndr_db  # noqa: E402

INN = 0.75
AMPLITUDE_DBFS = -1.0
WARM_UP = 1                    # conversions after reset that are not recorded
SAMPLE_CYCLE = 3               # r3, where top_reset opens


def sample_times(points, clock_hz):
    """The r3 edge of every recorded conversion."""
    period = 1 / clock_hz
    start = (converter_bench.RESET_CYCLES + 0.25) * period
    return start + (WARM_UP + np.arange(points)) * converter_bench.CYCLES * period + SAMPLE_CYCLE * period


def tone(points, cycles, clock_hz, vref):
    """Frequency and amplitude of the tone, which passes cycles periods in points conversions."""
    return cycles / points * clock_hz / converter_bench.CYCLES, vref / 2 * 10 ** (AMPLITUDE_DBFS / 20)


def inputs(points, cycles, clock_hz, vref):
    """INP at each sampling instant, as the source drives it."""
    frequency, amplitude = tone(points, cycles, clock_hz, vref)
    return INN + amplitude * np.sin(2 * np.pi * frequency * sample_times(points, clock_hz))


def deck(env, trim, points, cycles, clock_hz):
    vdd, vref = float(env["vdd"]), env["vref"]
    period = 1 / clock_hz
    frequency, amplitude = tone(points, cycles, clock_hz, vref)
    start = (converter_bench.RESET_CYCLES + 0.25) * period
    frames = [start + index * converter_bench.CYCLES * period for index in range(WARM_UP + points + 1)]
    rst_n = stimulus.power_up_reset(clock_hz)
    inp = [f"Vinp_source inp_source 0 SIN({INN} {amplitude:.9g} {frequency:.12g} 0 0 0)", "Rinp_source inp_source inp 1k"]
    lines = [harness.deck_head(env, "coherent sine on the whole converter"),
             f'.include "{harness.ROOT}/circuit/giasplitsar.spice"',
             *stimulus.converter(vdd, vref, clock_hz, inp, [(0, INN)], rst_n, trim),
             f".save v(valid) {' '.join(f'v(data{bit})' for bit in range(10))}",
             f".tran 5n {frames[-1] + 1.6 * period:.12g}"]
    for index in range(points):
        at = frames[WARM_UP + index + 1] + 0.5 * period
        lines += [f".meas tran valid_{index} find v(valid) at={at:.12g}"]
        lines += [f".meas tran data_{index}_{bit} find v(data{bit}) at={at:.12g}" for bit in range(10)]
    return "\n".join(lines) + "\n.end\n"


def slopes_lsb(points, cycles, clock_hz, vref):
    """dINP/dt at each sampling instant, in LSB a second."""
    frequency, amplitude = tone(points, cycles, clock_hz, vref)
    phase = 2 * np.pi * frequency * sample_times(points, clock_hz)
    return amplitude * 2 * np.pi * frequency * np.cos(phase) / lsb_volts(vref)


def lag_fit(measured, model, slopes):
    """The delay by which the transistor codes trail the model's, and the largest difference left.

    A constant delay of the sampled value (the tracking loop and the r3 edge) shifts the tone's
    phase and costs no SNDR, so it is taken out before the codes are compared one by one."""
    difference = np.asarray(measured, dtype=float) - np.asarray(model, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if difference.shape != slopes.shape or not np.any(slopes):
        raise ValueError("one slope a code is needed, not all zero")
    lag = -float(np.sum(difference * slopes) / np.sum(slopes ** 2))
    return lag, float(np.max(np.abs(difference + slopes * lag)))


def decode(values, points, vdd):
    found = []
    for index in range(points):
        if values.get(f"valid_{index}", 0.0) < vdd / 2:
            raise harness.BenchError(f"conversion {index}: VALID was low when its result was due")
        found.append(sum((values[f"data_{index}_{bit}"] > vdd / 2) << bit for bit in range(10)))
    return np.array(found)


def compare(measured, model, cycles):
    """SNDR and harmonics of the transistor codes and of the model's, and the gap between them."""
    figures = {"sndr_db": sndr_db(measured, cycles), "model_sndr_db": sndr_db(model, cycles)}
    figures["sndr_gap_db"] = figures["model_sndr_db"] - figures["sndr_db"]
    for name, record in (("", measured), ("model_", model)):
        figures |= {f"{name}h{order}_dbc": level for order, level in harmonics_dbc(record, cycles).items()}
    figures["model_error_lsb"] = float(np.max(np.abs(np.asarray(model) - np.asarray(measured))))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", type=int, default=64, help="recorded conversions")
    parser.add_argument("--cycles", type=int, default=29, help="tone periods in the record")
    parser.add_argument("--clock", type=float, default=6.5e6, help="clock frequency in Hz")
    options = parser.parse_args()
    env = harness.environment()
    converter_bench.link_logic(env)

    path = model_path.build(env, np.random.default_rng(model_path.seed(env)))
    values = harness.run(deck(env, path.trim, options.points, options.cycles, options.clock), "sine", env["dir"])
    measured = decode(values, options.points, float(env["vdd"]))
    samples = inputs(options.points, options.cycles, options.clock, env["vref"])
    model = path.codes(samples, INN)
    frequency, _ = tone(options.points, options.cycles, options.clock, env["vref"])
    lag, left = lag_fit(measured, model, slopes_lsb(options.points, options.cycles, options.clock, env["vref"]))
    figures = compare(measured, model, options.cycles) | {"tone_khz": frequency / 1e3, "trim_code": path.trim,
                                                           "lag_ns": lag * 1e9, "model_error_after_lag_lsb": left}
    figures |= {f"code_{index}": code for index, code in enumerate(measured)}
    figures |= {f"model_code_{index}": code for index, code in enumerate(model)}
    harness.report(figures)


if __name__ == "__main__":
    main()
