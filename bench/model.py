"""SNDR, DNL and offset of the model built from this corner's block simulations, after the tester's trim."""

import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import front_offset  # noqa: E402
import harness  # noqa: E402
import model_path  # noqa: E402
from model.converter import N_SIDE_CODE, lsb_volts  # noqa: E402
from model.dynamic import linearity, ramp_input, sine_input, sndr_db  # noqa: E402

INN = model_path.TESTER_INN
POINTS, CYCLES = 8192, 1021
RAMP_STEP_LSB = 1 / 256
RAMP_OVERRANGE_LSB = 32        # beyond any offset, so that the ramp reaches both end codes
# The offset row is taken at the typical corner alone, and the offset moves in one direction with
# INN, so the sampling edge and the thresholds at both ends of the INN range run there only.
OFFSET_CORNERS = ("tt",)
OFFSET_LEVELS = (0.0, 1.5)


# CONVERTER OFFSET

def midscale_offset_lsb(converter, trim, offset_v, inn=INN, droop_v=0.0, iterations=48):
    """Code error at the transition from 511 to 512, positive when the codes read high."""
    lsb = lsb_volts(converter.vref)
    low, high = inn - 64 * lsb, inn + 64 * lsb

    def upper(inp):
        return converter.codes(np.array([inp]), inn, trim, offset_v=offset_v, droop_v=droop_v)[0] >= N_SIDE_CODE

    if upper(low) or not upper(high):
        raise ValueError("the transition from 511 to 512 lies more than 64 LSB from mid-scale")
    for _ in range(iterations):
        middle = (low + high) / 2
        if upper(middle):
            high = middle
        else:
            low = middle
    return -((low + high) / 2 - inn) / lsb


# SNDR AND DNL

def linearity_figures(path, rng):
    """SNDR of a noisy sine and DNL and INL of a noise-free ramp, both about the tester's INN."""
    vref = path.converter.vref
    sine = sine_input(POINTS, CYCLES, -1.0, INN, vref)
    sndr = sndr_db(path.codes(sine, INN, noise=True, rng=rng), CYCLES)

    # Noise only blurs the histogram of a slow ramp, so the DNL is taken without it.
    static = linearity(path.codes(ramp_input(RAMP_STEP_LSB, RAMP_OVERRANGE_LSB, INN, vref), INN))
    return {"sndr_db": sndr, "dnl_worst_lsb": static.dnl_worst_lsb, "inl_worst_lsb": static.inl_worst_lsb,
            "missing_codes": static.missing_codes}


# MAIN

def offsets_lsb(env, path):
    """Converter offset at each end of the INN range, from sar_analog's sampling edge and the
    comparator threshold at that INN, with the searched trim and the droop."""
    converter = path.converter
    front = front_offset.measure(env, OFFSET_LEVELS)
    thresholds = model_path.thresholds_v(env, converter, OFFSET_LEVELS)
    found = {}
    for inn in OFFSET_LEVELS:
        offset_v = model_path.decision_offset_v(converter, thresholds[inn], front[inn], inn)
        found[inn] = midscale_offset_lsb(converter, path.trim, offset_v, inn, path.droop_v)
    printed = {}
    for end, inn in zip(("low", "high"), OFFSET_LEVELS):
        printed |= {f"front_offset_{end}_inn_mv": front[inn] * 1e3, f"comparator_offset_{end}_inn_mv": thresholds[inn] * 1e3,
                    f"offset_{end}_inn_lsb": found[inn]}
    return printed | {"offset_lsb": max(found.values(), key=abs)}


def main():
    env = harness.environment()
    rng = np.random.default_rng(model_path.seed(env))
    # SNDR and DNL do not read the offset, so the model of those rows has none.
    path = model_path.build(env, rng, (), sampling_edge=False)
    figures = linearity_figures(path, rng) | path.figures()
    if env["corner"] in OFFSET_CORNERS:
        figures |= offsets_lsb(env, path)
    harness.report(figures)


if __name__ == "__main__":
    main()
