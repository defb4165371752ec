import numpy as np

from .weights import LSB, MSB, SAMPLE, TRIM_CODES

BITS = 10
CODES = 1 << BITS
N_SIDE_CODE = 512
_CODE_BITS = (np.arange(CODES)[:, None] >> np.arange(BITS - 1, -1, -1)) & 1  # (1024, 10), bit 9 first


def lsb_volts(vref):
    return vref / CODES


def ideal_code(inp, inn, vref=1.5):
    return 512 + (np.asarray(inp, dtype=float) - np.asarray(inn, dtype=float)) / lsb_volts(vref)


def _check_trim(trim):
    if isinstance(trim, bool) or int(trim) != trim or not 0 <= trim < TRIM_CODES:
        raise ValueError(f"trim code must be an integer 0..15, got {trim!r}")
    return int(trim)


class Converter:
    """Pseudo-differential SAR built from the weights of both arrays."""

    def __init__(self, weights):
        self.weights = weights
        self.vref = weights.vref

    def input_gain(self, trim, side="p"):
        """dY/dV(input) of one side: every group that samples the input."""
        row = getattr(self.weights, side)[_check_trim(trim)]
        return row[MSB].sum() + row[SAMPLE]

    def dac_levels(self, trim, side="p"):
        """Top-plate rise from the bottom-plate code alone, for every code."""
        row = getattr(self.weights, side)[_check_trim(trim)]
        return self.vref * (_CODE_BITS @ row[:BITS])

    def input_noise_lsb(self, noise_v, sample_noise_v=0.0, trim=8):
        comparator_at_input = noise_v / self.input_gain(trim)
        return np.hypot(comparator_at_input, sample_noise_v) / lsb_volts(self.vref)

    def codes(self, inp, inn, trim, offset_v=0.0, noise_v=0.0, rng=None,
              sample_noise_v=0.0, droop_v=0.0):
        """Convert arrays of input voltages exactly as the SAR logic does.

        offset_v and noise_v act at the comparator input (YN - YP), one noise
        draw a decision. sample_noise_v is referred to the input, one draw a
        conversion. droop_v is the change of YP - YN from the sampling instant
        to the bit-0 decision, taken as linear in time.
        """
        trim = _check_trim(trim)
        if (noise_v > 0 or sample_noise_v > 0) and rng is None:
            raise ValueError("noise needs a seeded numpy Generator (rng)")
        if noise_v < 0 or sample_noise_v < 0:
            raise ValueError("noise must not be negative")
        inp, inn = np.broadcast_arrays(np.asarray(inp, dtype=float), np.asarray(inn, dtype=float))
        if not (np.all(np.isfinite(inp)) and np.all(np.isfinite(inn))):
            raise ValueError("inputs must be finite")

        # SAMPLED TOP PLATES
        sampled_inp = inp
        if sample_noise_v > 0:
            sampled_inp = inp + sample_noise_v * rng.standard_normal(inp.shape)
        y_base_p = inn - self.input_gain(trim, "p") * sampled_inp
        y_n = inn - self.input_gain(trim, "n") * inn + self.dac_levels(trim, "n")[N_SIDE_CODE]
        dac_p = self.dac_levels(trim, "p")

        # SUCCESSIVE APPROXIMATION
        code = np.zeros(inp.shape, dtype=np.int64)
        for trial_index, bit in enumerate(range(BITS - 1, -1, -1)):
            trial = code | (1 << bit)
            y_p = y_base_p + dac_p[trial]
            difference = y_n - y_p + offset_v - droop_v * (trial_index + 0.5) / (BITS - 0.5)
            if noise_v > 0:
                difference = difference + noise_v * rng.standard_normal(inp.shape)
            code = np.where(difference > 0, trial, code)
        return code

    def convert_function(self, offset_v=0.0, noise_v=0.0, rng=None, sample_noise_v=0.0, droop_v=0.0):
        """Bind the analog conditions, leaving convert(inp, inn, trim) for the tester."""
        def convert(inp, inn, trim):
            return self.codes(inp, inn, trim, offset_v=offset_v, noise_v=noise_v, rng=rng,
                              sample_noise_v=sample_noise_v, droop_v=droop_v)
        return convert
