"""The converter model of a corner and sample as every bench builds it: the block deck's weights,
the sampling-edge offset and the comparator threshold at each INN, the noise, the tester's trim
search and the droop at the searched code."""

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
import trimsearch  # noqa: E402
from model.converter import N_SIDE_CODE, Converter  # noqa: E402
from model.weights import TRIM_CODES, parse_weights  # noqa: E402

TESTER_INN = 0.75              # the tester's search holds INN at mid-range


# OFFSET AT THE COMPARATOR

def array_offset_v(converter, trim=0, inn=TESTER_INN):
    """YP - YN that the weights alone give at code 512 after sampling INP = INN."""
    def top(side):
        return converter.dac_levels(trim, side)[N_SIDE_CODE] - converter.input_gain(trim, side) * inn
    return top("p") - top("n")


def decision_offset_v(converter, threshold_v, front_offset_v, inn=TESTER_INN):
    """Offset at the comparator in the model's sense (added to YN - YP).

    The comparator takes YN on its inp, so a bit is kept when YN - YP exceeds its threshold. The
    sampling-edge deck's YP - YN holds the capacitor mismatch, which the weights already carry,
    and the charge that the switches leave, which they do not, so only the latter is added."""
    switches_v = front_offset_v - array_offset_v(converter, 0, inn)
    return -threshold_v - switches_v


def common_mode_v(converter, inn, trim=TRIM_CODES // 2):
    """YN at the decisions: (1 - alpha) INN plus the N side's code 512."""
    return inn - converter.input_gain(trim, "n") * inn + converter.dac_levels(trim, "n")[N_SIDE_CODE]


@dataclass
class ModelPath:
    converter: Converter
    offsets_v: dict            # INN -> decision offset
    front_v: dict              # INN -> YP - YN of the sampling edge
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
        """Decision offset at any INN, linear between the simulated levels."""
        levels = sorted(self.offsets_v)
        inn = np.asarray(inn, dtype=float)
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

    def figures(self):
        printed = {"trim_code": self.trim, "averaging_count": self.count, "comparator_noise_uv": self.noise_v * 1e6,
                   "sampling_noise_uv": self.sample_noise_v * 1e6, "input_noise_lsb": self.noise_lsb}
        for index, inn in enumerate(sorted(self.offsets_v)):
            printed |= {f"front_offset_inn{index}_mv": self.front_v[inn] * 1e3,
                        f"comparator_offset_inn{index}_mv": self.threshold_v[inn] * 1e3,
                        f"decision_offset_inn{index}_mv": self.offsets_v[inn] * 1e3}
        return printed | droop.figures(self.droop_by_inn)


def build(env, rng, levels=front_offset.LEVELS):
    """Every block simulation of the model, then the tester's search, the droop at its code and the
    search once more with that droop. levels are the INN levels of the sampling-edge offset."""
    weights = parse_weights(block_weights.measure(env))
    converter = Converter(weights)
    front = front_offset.measure(env, levels)
    commons = {inn: common_mode_v(converter, inn) for inn in front}
    thresholds = dict(zip(front, comparator_offset.thresholds_v(env, [commons[inn] for inn in front])))
    offsets = {inn: decision_offset_v(converter, thresholds[inn], front[inn], inn) for inn in front}
    noise_v = trimsearch.comparator_noise_v(env)
    sample_noise_v = trimsearch.sampling_noise_v(float(env["temp"]), converter.input_gain(TRIM_CODES // 2))
    path = ModelPath(converter, offsets, front, thresholds, noise_v, sample_noise_v)

    path.trim = search(path, rng)
    path.droop_by_inn = droop.measure(env, path.trim)
    path.droop_inn, path.droop_v = droop.worst(path.droop_by_inn)
    path.trim = search(path, rng)
    return path


def search(path, rng):
    found, path.count, path.noise_lsb = trimsearch.search_with(path.converter, path.convert_function(rng=rng),
                                                               path.noise_v, path.sample_noise_v)
    return found.code


def main():
    env = harness.environment()
    path = build(env, np.random.default_rng(trimsearch.seed(env)))
    harness.report(path.figures())


if __name__ == "__main__":
    main()
