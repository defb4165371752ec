"""The converter model of a corner and sample as every bench builds it: the block deck's weights,
the sampling-edge offset and the comparator threshold at each INN, the noise, the tester's trim
search and the droop at the searched code."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import block_weights  # noqa: E402
import comparator_offset  # noqa: E402
import droop  # noqa: E402
import front_offset  # noqa: E402
import harness  # noqa: E402
from model.converter import N_SIDE_CODE, Converter  # noqa: E402
from model.trim import averaging_count, search_trim, trim_steps_lsb  # noqa: E402
from model.weights import TRIM_CODES, parse_weights  # noqa: E402

TESTER_INN = 0.75              # the tester's search holds INN at mid-range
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


# NOISE

def noise_deck(env, text):
    """The comparator noise deck as written, under its title line and this corner's models and cells.

    The estimate is taken on the nominal devices: under mismatch an offset of several mV swamps the
    deck's 1 mV gain transient and the estimate goes wrong by a factor of five."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise harness.BenchError(f"{NOISE_DECK} has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    if not any(line.strip().lower() == ".control" for line in body):
        raise harness.BenchError(f"{NOISE_DECK} has no control section")
    return "\n".join([harness.deck_head(env | {"nominal": True}, lines[0]), *body, ".end", ""])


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


# OFFSET AT THE COMPARATOR

def array_offset_v(converter, trim=0, inn=TESTER_INN):
    """YP - YN that the weights alone give at code 512 after sampling INP = INN."""
    def top(side):
        return converter.dac_levels(trim, side)[N_SIDE_CODE] - converter.input_gain(trim, side) * inn
    return top("p") - top("n")


def decision_offset_v(converter, threshold_v, front_offset_v=None, inn=TESTER_INN):
    """Offset at the comparator in the model's sense (added to YN - YP).

    The comparator takes YN on its inp, so a bit is kept when YN - YP exceeds its threshold. The
    sampling-edge deck's YP - YN holds the capacitor mismatch, which the weights already carry,
    and the charge that the switches leave, which they do not, so only the latter is added. Without
    a sampling-edge deck (front_offset_v None) the threshold alone is the offset."""
    if front_offset_v is None:
        return -threshold_v
    switches_v = front_offset_v - array_offset_v(converter, 0, inn)
    return -threshold_v - switches_v


def common_mode_v(converter, inn, trim=TRIM_CODES // 2):
    """YN at the decisions: (1 - alpha) INN plus the N side's code 512."""
    return inn - converter.input_gain(trim, "n") * inn + converter.dac_levels(trim, "n")[N_SIDE_CODE]


# TESTER'S SEARCH

def smallest_trim_step_lsb(weights):
    """The smallest change of weight error between neighbouring trim codes, whatever its sign, so that
    a bank whose steps are out of order is still measured rather than refused."""
    step = float(np.min(np.abs(trim_steps_lsb(weights))))
    if step < 0.01:
        raise harness.BenchError(f"two neighbouring trim codes differ by only {step:.4f} LSB")
    return step


def search_with(converter, convert, noise_v, sample_noise_v):
    """The averaging count that the model sets from the noise, then the search at that count, on a
    converter function that already holds its offset, droop and noise."""
    noise_lsb = converter.input_noise_lsb(noise_v, sample_noise_v, TRIM_CODES // 2)
    count = averaging_count(noise_lsb, WIDTH_STEP_LSB, smallest_trim_step_lsb(converter.weights))
    return search_trim(convert, count, step_lsb=WIDTH_STEP_LSB), count, noise_lsb


# MODEL

@dataclass
class ModelPath:
    converter: Converter
    offsets_v: dict            # INN -> decision offset
    front_v: dict              # INN -> YP - YN of the sampling edge, where it was simulated
    threshold_v: dict          # INN -> comparator threshold at that INN's common mode
    noise_v: float
    sample_noise_v: float
    trim: int = 0
    count: int = 0
    noise_lsb: float = 0.0
    droop_by_inn: dict = field(default_factory=dict)
    droop_v: float = 0.0
    droop_inn: float = 0.0

    def offset_v(self, inn):
        """Decision offset at any INN, linear between the simulated levels. A path built with no
        offset level (a bench none of whose rows reads the offset) has none."""
        inn = np.asarray(inn, dtype=float)
        if not self.offsets_v:
            return np.zeros(inn.shape)
        levels = sorted(self.offsets_v)
        if np.any(inn < levels[0] - 1e-9) or np.any(inn > levels[-1] + 1e-9):
            raise ValueError(f"INN outside the simulated levels {levels[0]} to {levels[-1]} V")
        return np.interp(inn, levels, [self.offsets_v[level] for level in levels])

    def convert_function(self, noise=True, rng=None):
        offset = float(self.offset_v(TESTER_INN))
        if not noise:
            return self.converter.convert_function(offset_v=offset, droop_v=self.droop_v)
        return self.converter.convert_function(offset_v=offset, noise_v=self.noise_v, rng=rng,
                                               sample_noise_v=self.sample_noise_v, droop_v=self.droop_v)

    def codes(self, inp, inn, noise=False, rng=None):
        """Noise-free unless asked: the codes of the searched trim with the offset of each INN."""
        inp, inn = np.broadcast_arrays(np.asarray(inp, dtype=float), np.asarray(inn, dtype=float))
        options = {"noise_v": self.noise_v, "rng": rng, "sample_noise_v": self.sample_noise_v} if noise else {}
        return self.converter.codes(inp, inn, self.trim, offset_v=self.offset_v(inn), droop_v=self.droop_v, **options)

    def search(self, rng):
        found, self.count, self.noise_lsb = search_with(self.converter, self.convert_function(rng=rng),
                                                        self.noise_v, self.sample_noise_v)
        self.trim = found.code
        return self.trim

    def figures(self):
        printed = {"trim_code": self.trim, "averaging_count": self.count, "comparator_noise_uv": self.noise_v * 1e6,
                   "sampling_noise_uv": self.sample_noise_v * 1e6, "input_noise_lsb": self.noise_lsb}
        for index, inn in enumerate(sorted(self.offsets_v)):
            printed |= {f"comparator_offset_inn{index}_mv": self.threshold_v[inn] * 1e3,
                        f"decision_offset_inn{index}_mv": self.offsets_v[inn] * 1e3}
            if inn in self.front_v:
                printed[f"front_offset_inn{index}_mv"] = self.front_v[inn] * 1e3
        return printed | droop.figures(self.droop_by_inn)


def assemble(converter, thresholds, front, noise_v, temp_c):
    """A model path from the block figures, before its search."""
    offsets = {inn: decision_offset_v(converter, thresholds[inn], front.get(inn), inn) for inn in thresholds}
    sample_noise_v = sampling_noise_v(temp_c, converter.input_gain(TRIM_CODES // 2))
    return ModelPath(converter, offsets, dict(front), dict(thresholds), noise_v, sample_noise_v)


def thresholds_v(env, converter, levels):
    """The comparator threshold at the decision common mode of each INN level."""
    return dict(zip(levels, comparator_offset.thresholds_v(env, [common_mode_v(converter, inn) for inn in levels])))


def build(env, rng, levels=front_offset.LEVELS, sampling_edge=True, droop_levels=droop.LEVELS):
    """Every block simulation of the model, then the tester's search, the droop at its code and the
    search once more with that droop.

    levels are the INN levels of the comparator threshold, and sampling_edge adds sar_analog's own
    sampling edge to it there. A bench none of whose rows reads the offset gives no level."""
    converter = Converter(parse_weights(block_weights.measure(env)))
    front = front_offset.measure(env, levels) if sampling_edge and levels else {}
    path = assemble(converter, thresholds_v(env, converter, levels), front, comparator_noise_v(env), float(env["temp"]))

    path.search(rng)
    path.droop_by_inn = droop.measure(env, path.trim, droop_levels)
    path.droop_inn, path.droop_v = droop.worst(path.droop_by_inn)
    path.search(rng)
    return path


def tester_path(env):
    """The model as the tester's search needs it. The search centres its windows on its own measured
    offset and the mean code width does not depend on offset, so the path has no offset, and the
    tester holds INN at mid-range, so the droop is taken there alone."""
    return build(env, np.random.default_rng(seed(env)), (), sampling_edge=False, droop_levels=(TESTER_INN,))


def main():
    env = harness.environment()
    path = build(env, np.random.default_rng(seed(env)))
    harness.report(path.figures())


if __name__ == "__main__":
    main()
