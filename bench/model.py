"""SNDR, DNL and offset of the model built from this corner's block simulations, after the tester's trim."""

import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import block_weights  # noqa: E402
import harness  # noqa: E402
import stimulus  # noqa: E402
import trimsearch  # noqa: E402
from model.converter import N_SIDE_CODE, Converter, lsb_volts  # noqa: E402
from model.dynamic import linearity, ramp_input, sine_input, sndr_db  # noqa: E402
from model.weights import TRIM_CODES, parse_weights  # noqa: E402

INN = block_weights.INN
POINTS, CYCLES = 8192, 1021
RAMP_STEP_LSB = 1 / 256
RAMP_OVERRANGE_LSB = 32        # beyond any offset, so that the ramp reaches both end codes


# COMPARATOR OFFSET

# Bisection on the first decision of fresh runs over a bracket of +-50 mV, 16 trials down to 6 uV.
# The state lives in shell variables because each run makes a new plot.
OFFSET_CONTROL = """.control
save v(top_p) v(top_n) v(q) v(q_b) v(vdd)
set low = -50e-3
set high = 50e-3
set trial = 0
repeat 16
  if $trial eq 0
    set try = $low
  end
  if $trial eq 1
    set try = $high
  end
  if $trial gt 1
    let middle = ($low + $high) / 2
    set try = "$&middle"
  end
  alterparam offset = $try
  reset
  tran 0.2n 92n
  meas tran start find v(top_p) at=1n > /dev/null
  if abs(start - 0.75) gt 1e-3
    echo "error: the top plates did not start at their common mode"
    quit 1
  end
  meas tran supply find v(vdd) at=1n > /dev/null
  let vin = v(top_p) - v(top_n)
  meas tran top find vin at=19n > /dev/null
  meas tran q_level find v(q) at=90n > /dev/null
  meas tran qb_level find v(q_b) at=90n > /dev/null
  let decided_high = (q_level gt supply / 2) and (qb_level lt supply / 2)
  let decided_low = (q_level lt supply / 2) and (qb_level gt supply / 2)
  if (decided_high eq 0) and (decided_low eq 0)
    echo "error: the comparator did not decide"
    quit 1
  end
  if $trial eq 0
    if decided_high
      echo "error: the offset lies below -50 mV"
      quit 1
    end
    set low_top = "$&top"
  end
  if $trial eq 1
    if decided_low
      echo "error: the offset lies above +50 mV"
      quit 1
    end
    set high_top = "$&top"
  end
  if $trial gt 1
    if decided_high
      set high = $try
      set high_top = "$&top"
    else
      set low = $try
      set low_top = "$&top"
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end
let threshold_uv = ($low_top + $high_top) / 2 * 1e6
let bracket_uv = ($high_top - $low_top) * 1e6
print threshold_uv bracket_uv
.endc
"""


def offset_deck(env):
    """The comparator between two 1.75 pF top plates held at 0.75 V by 100 GOhm, which is the
    decision common mode at INN = 0.75 V, and stepped apart through their bottom plates at 5 ns.
    The clock rises at 20 ns and the decision is read 70 ns later."""
    vdd = float(env["vdd"])
    lines = [harness.deck_head(env, "comparator offset at the converter's common mode"),
             *stimulus.supplies(vdd, env["vref"]), *stimulus.clock("comp_clk", 6.5e6, vdd, delay=20e-9), "",
             ".param offset=0",
             "Vplate_p plate_p 0 pwl(0 0 5n 0 6n {offset/2})", "Rplate_p plate_p drive_p 1k",
             "Ctop_p drive_p top_p 1.75p", "Rhold_p top_p common 100g",
             "Vplate_n plate_n 0 pwl(0 0 5n 0 6n {-offset/2})", "Rplate_n plate_n drive_n 1k",
             "Ctop_n drive_n top_n 1.75p", "Rhold_n top_n common 100g",
             f"Vcommon common 0 {INN}", "",
             "Xcomparator top_p top_n comp_clk q q_b vdd 0 comparator",
             "Xload_q q 0 0 vdd vdd load_q sky130_fd_sc_hd__buf_2",
             "Xload_qb q_b 0 0 vdd vdd load_qb sky130_fd_sc_hd__buf_2",
             "Cwire_q q 0 5f", "Cwire_qb q_b 0 5f", "", OFFSET_CONTROL, ".end", ""]
    return "\n".join(lines)


def threshold_figure(values):
    """V(inp) - V(inn) of the comparator at which it turns from low to high, in volts."""
    for name in ("threshold_uv", "bracket_uv"):
        if name not in values:
            raise harness.BenchError(f"the comparator offset deck printed no {name}")
    if not 0 < values["bracket_uv"] < 100:
        raise harness.BenchError(f"the offset bisection ended on a bracket of {values['bracket_uv']} uV")
    return values["threshold_uv"] * 1e-6


def comparator_threshold_v(env):
    Path(env["dir"], ".spiceinit").write_text("set num_threads=1\n")
    return threshold_figure(harness.run(offset_deck(env), "comparator_offset", env["dir"]))


# CONVERTER OFFSET

def array_offset_v(converter, trim=0, inn=INN):
    """YP - YN that the weights alone give at code 512 after sampling INP = INN."""
    def top(side):
        return converter.dac_levels(trim, side)[N_SIDE_CODE] - converter.input_gain(trim, side) * inn
    return top("p") - top("n")


def decision_offset_v(converter, threshold_v, front_offset_v):
    """Offset at the comparator in the model's sense (added to YN - YP).

    The comparator takes YN on its inp, so a bit is kept when YN - YP exceeds its threshold. The
    block deck's YP - YN holds the capacitor mismatch, which the weights already carry, and the
    charge that the switches leave, which they do not; only the latter is added."""
    switches_v = front_offset_v - array_offset_v(converter)
    return -threshold_v - switches_v


def midscale_offset_lsb(converter, trim, offset_v, inn=INN, iterations=48):
    """Code error at the transition from 511 to 512, positive when the codes read high."""
    lsb = lsb_volts(converter.vref)
    low, high = inn - 64 * lsb, inn + 64 * lsb

    def upper(inp):
        return converter.codes(np.array([inp]), inn, trim, offset_v=offset_v)[0] >= N_SIDE_CODE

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
    table, front_offset_v = block_weights.measure(env)
    weights = parse_weights(table)
    noise_v = trimsearch.comparator_noise_v(env)
    threshold_v = comparator_threshold_v(env)

    converter = Converter(weights)
    offset_v = decision_offset_v(converter, threshold_v, front_offset_v)
    sample_noise_v = trimsearch.sampling_noise_v(float(env["temp"]), converter.input_gain(TRIM_CODES // 2))
    found, count, noise_lsb = trimsearch.search(converter, noise_v, sample_noise_v, rng, offset_v)
    trim = found.code

    # SNDR WITH NOISE
    sine = sine_input(POINTS, CYCLES, -1.0, INN, weights.vref)
    codes = converter.codes(sine, INN, trim, offset_v=offset_v, noise_v=noise_v, rng=rng, sample_noise_v=sample_noise_v)
    sndr = sndr_db(codes, CYCLES)

    # Noise only blurs the histogram of a slow ramp, so the DNL is taken without it.
    ramp = ramp_input(RAMP_STEP_LSB, RAMP_OVERRANGE_LSB, INN, weights.vref)
    static = linearity(converter.codes(ramp, INN, trim, offset_v=offset_v))

    harness.report({"sndr_db": sndr, "dnl_worst_lsb": static.dnl_worst_lsb, "inl_worst_lsb": static.inl_worst_lsb,
                    "missing_codes": static.missing_codes, "offset_lsb": midscale_offset_lsb(converter, trim, offset_v),
                    "trim_code": trim, "averaging_count": count, "comparator_noise_uv": noise_v * 1e6,
                    "sampling_noise_uv": sample_noise_v * 1e6, "input_noise_lsb": noise_lsb,
                    "comparator_offset_mv": threshold_v * 1e3, "front_offset_mv": front_offset_v * 1e3})


if __name__ == "__main__":
    main()
