"""Runs the tester's trim search on the model built from this corner's block simulations, with noise,
the decision offset of the sample and the droop."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
from model.trim import averaging_count, best_trim_code, search_trim, trim_steps_lsb, weight_errors_lsb  # noqa: E402
from model.weights import TRIM_CODES  # noqa: E402

BOLTZMANN = 1.380649e-23
TOP_PLATE = 1.75e-12           # each top plate with its share of the bridge, switches and wiring
WIDTH_STEP_LSB = 0.125
NOISE_DECK = Path(harness.ROOT, "bench/comparator_noise.sp")


# CONDITIONS OF THE RUN

def seed(env):
    """The mismatch sample's seed drives the noise too; a run without samples takes seed 1, as its header does."""
    text = env["seed"].strip()
    if not text:
        return 1
    if not text.isdigit():
        raise harness.BenchError(f"SIGNOFF_SEED is not a whole number: {text!r}")
    return int(text)


def noise_deck(env, text):
    """The comparator noise deck as written, under its title line and this corner's models and cells."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise harness.BenchError(f"{NOISE_DECK} has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    if not any(line.strip().lower() == ".control" for line in body):
        raise harness.BenchError(f"{NOISE_DECK} has no control section")
    # The estimate is taken on the nominal devices: under mismatch an offset of several mV swamps
    # the deck's 1 mV gain transient and the estimate goes wrong by a factor of five.
    return "\n".join([harness.deck_head(env, lines[0]), ".param MC_MM_SWITCH=0", *body, ".end", ""])


def noise_figure(values):
    if "noise_uv_rms" not in values:
        raise harness.BenchError("the comparator noise deck printed no noise_uv_rms")
    noise = values["noise_uv_rms"]
    if not 0 < noise < 1e4:
        raise harness.BenchError(f"comparator noise of {noise} uV rms is not plausible")
    return noise * 1e-6


def comparator_noise_v(env):
    """Input-referred noise of one decision, the worse of the two common modes (a .noise estimate)."""
    values = harness.run(noise_deck(env, NOISE_DECK.read_text()), "comparator_noise", env["dir"])
    return noise_figure(values)


def sampling_noise_v(temp_c, input_gain, capacitance=TOP_PLATE):
    """kT/C of both top plates as their difference, referred to the input through the sampled weight."""
    if input_gain <= 0 or capacitance <= 0:
        raise ValueError("input gain and capacitance must be positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance) / input_gain


# TESTER'S SEARCH

def smallest_trim_step_lsb(weights):
    """The smallest change of weight error between neighbouring trim codes, whatever its sign, so that
    a bank whose steps are out of order is still measured rather than refused."""
    step = float(np.min(np.abs(trim_steps_lsb(weights))))
    if step < 0.01:
        raise harness.BenchError(f"two neighbouring trim codes differ by only {step:.4f} LSB")
    return step


def search(converter, noise_v, sample_noise_v, rng, offset_v=0.0, droop_v=0.0):
    """The averaging count that the model sets from the noise, then the search at that count."""
    convert = converter.convert_function(offset_v=offset_v, noise_v=noise_v, rng=rng, sample_noise_v=sample_noise_v,
                                         droop_v=droop_v)
    return search_with(converter, convert, noise_v, sample_noise_v)


def search_with(converter, convert, noise_v, sample_noise_v):
    """The search on a converter function that already holds its offset, droop and noise."""
    noise_lsb = converter.input_noise_lsb(noise_v, sample_noise_v, TRIM_CODES // 2)
    count = averaging_count(noise_lsb, WIDTH_STEP_LSB, smallest_trim_step_lsb(converter.weights))
    return search_trim(convert, count, step_lsb=WIDTH_STEP_LSB), count, noise_lsb


def code_figures(code, weights):
    """Steps from the code of least weight error, and the weight error of both codes."""
    errors = weight_errors_lsb(weights, "p")
    best = best_trim_code(weights, "p")
    return {"code_error_steps": abs(code - best), "weight_error_lsb": float(errors[code]),
            "best_weight_error_lsb": float(errors[best]), "trim_code": code, "best_trim_code": best}


def main():
    import model_path
    env = harness.environment()
    # The tester holds INN at mid-range, so the sampling edge is simulated there alone.
    path = model_path.build(env, np.random.default_rng(seed(env)), (model_path.TESTER_INN,))
    harness.report(path.figures() | code_figures(path.trim, path.converter.weights))


if __name__ == "__main__":
    main()
