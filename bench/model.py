"""SNDR, DNL and offset of the model built from this corner's block simulations, after the tester's trim."""

import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
import model_path  # noqa: E402
import trimsearch  # noqa: E402
from model.converter import N_SIDE_CODE, lsb_volts  # noqa: E402
from model.dynamic import linearity, ramp_input, sine_input, sndr_db  # noqa: E402

INN = model_path.TESTER_INN
POINTS, CYCLES = 8192, 1021
RAMP_STEP_LSB = 1 / 256
RAMP_OVERRANGE_LSB = 32        # beyond any offset, so that the ramp reaches both end codes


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


# MAIN

def main():
    env = harness.environment()
    rng = np.random.default_rng(trimsearch.seed(env))
    path = model_path.build(env, rng)
    converter, trim = path.converter, path.trim
    offset_v = float(path.offset_v(INN))

    # SNDR WITH NOISE
    sine = sine_input(POINTS, CYCLES, -1.0, INN, converter.vref)
    sndr = sndr_db(path.codes(sine, INN, noise=True, rng=rng), CYCLES)

    # Noise only blurs the histogram of a slow ramp, so the DNL is taken without it.
    ramp = ramp_input(RAMP_STEP_LSB, RAMP_OVERRANGE_LSB, INN, converter.vref)
    static = linearity(path.codes(ramp, INN))

    # The offset is taken at the INN where it is largest.
    offsets = [midscale_offset_lsb(converter, trim, float(path.offset_v(inn)), inn, path.droop_v)
               for inn in sorted(path.offsets_v)]
    figures = {"sndr_db": sndr, "dnl_worst_lsb": static.dnl_worst_lsb, "inl_worst_lsb": static.inl_worst_lsb,
               "missing_codes": static.missing_codes, "offset_lsb": max(offsets, key=abs)}
    figures |= {f"offset_inn{index}_lsb": value for index, value in enumerate(offsets)}
    harness.report(figures | path.figures() | {"offset_at_tester_mv": offset_v * 1e3})


if __name__ == "__main__":
    main()
