"""DAC step at the 31 MSB transitions of the P-side CDAC inside sar_analog, with the trim code that
the tester's search finds on the model of the same corner, and the plate levels at codes 0 and 1023."""

import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
import harness  # noqa: E402
import model_path  # noqa: E402
import stimulus  # noqa: E402

INN = INP = 0.75
TRACK, STEP = 150e-9, 75e-9      # STEP: the half cycle that a trial has to settle
SEQUENCE = [0, 1023] + [code for k in range(1, 32) for code in (32 * k - 1, 32 * k)]
BITS = range(9, -1, -1)
PLATES = [f"bp{bit}" for bit in BITS]


def deck(env, trim):
    vdd = float(env["vdd"])
    track, drive = [(0, 1), (TRACK, 0)], [(0, 0), (TRACK, 1)]
    dac = {bit: [(0, 0)] for bit in BITS}
    measures = []
    for index, code in enumerate(SEQUENCE):
        start = TRACK + 20e-9 + index * STEP
        for bit in BITS:
            dac[bit].append((start, code >> bit & 1))
        at = start + STEP - 3e-9
        measures.append(f".meas tran y_{index} find v(xdut.yp) at={at:.12g}")
        if code in (0, 1023):
            measures += [f".meas tran x_{code} find v(xdut.xp) at={at:.12g}"]
            measures += [f".meas tran {plate}_{code} find v(xdut.{plate}) at={at:.12g}" for plate in PLATES]
    lines = [harness.deck_head(env, "DAC steps at the MSB transitions"),
             *stimulus.supplies(vdd, env["vref"]),
             *stimulus.analog("inp", [(0, INP)], "1k"), *stimulus.analog("inn", [(0, INN)], "1k")]
    lines += stimulus.analog_block(vdd, track, drive, dac, {bit: [(0, trim >> bit & 1)] for bit in range(4)})
    lines += [f".tran 5n {TRACK + 40e-9 + len(SEQUENCE) * STEP:.12g}", *measures]
    return "\n".join(lines) + "\n.end\n"


def steps_lsb(values):
    """Steps from code 32k-1 to 32k in LSB, the LSB being the end-point span over 1023."""
    lsb = (values["y_1"] - values["y_0"]) / 1023
    if lsb <= 0:
        raise harness.BenchError(f"code 1023 sits {values['y_1'] - values['y_0']:.4f} V from code 0 on YP: the DAC is inverted or dead")
    return [(values[f"y_{2 + 2 * k + 1}"] - values[f"y_{2 + 2 * k}"]) / lsb for k in range(31)]


def main():
    env = harness.environment()
    trim = model_path.tester_path(env).trim
    values = harness.run(deck(env, trim), "dacstep", env["dir"])
    steps = steps_lsb(values)
    figures = {"min_step_lsb": min(steps), "max_step_lsb": max(steps), "trim_code": trim,
               "yp_code0_v": values["y_0"], "yp_code1023_v": values["y_1"],
               "xp_code0_v": values["x_0"], "xp_code1023_v": values["x_1023"],
               "plates_code0_max_v": max(values[f"{plate}_0"] for plate in PLATES),
               "plates_code1023_min_v": min(values[f"{plate}_1023"] for plate in PLATES)}
    harness.report(figures)


if __name__ == "__main__":
    main()
