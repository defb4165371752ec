import math
from dataclasses import dataclass, field

import numpy as np

from .converter import CODES, Converter, lsb_volts
from .weights import LSB, MSB, SAMPLE, TRIM_CODES

TRANSITIONS = 31
MSB_TRANSITION_CODES = np.array([32 * k - 1 for k in range(1, TRANSITIONS + 1)])
TRIM_BITS = 4


# WEIGHT ERROR FROM THE MODEL

def msb_steps_lsb(weights, trim, side="p"):
    """DAC step from code 32k-1 to 32k, k = 1..31, in LSB at the input."""
    converter = Converter(weights)
    levels = converter.dac_levels(trim, side) / converter.input_gain(trim, side)
    steps = levels[MSB_TRANSITION_CODES + 1] - levels[MSB_TRANSITION_CODES]
    return steps / lsb_volts(weights.vref)


def weight_errors_lsb(weights, side="p"):
    """Excess of the LSB-array weight over its ideal, averaged over the MSB
    transitions, for every trim code. Positive means heavy, which is a mean
    MSB-transition step below 1 LSB."""
    rows = getattr(weights, side)
    gain = rows[:, MSB].sum(axis=1) + rows[:, SAMPLE]
    mean_step = (rows[:, MSB].sum(axis=1) / TRANSITIONS - rows[:, LSB].sum(axis=1)) * CODES / gain
    return 1.0 - mean_step


def best_trim_code(weights, side="p"):
    return int(np.argmin(np.abs(weight_errors_lsb(weights, side))))


def trim_steps_lsb(weights, side="p"):
    """Drop of the weight error from each trim code to the next (15 values)."""
    return -np.diff(weight_errors_lsb(weights, side))


# AVERAGING COUNT

def width_sigma_lsb(noise_lsb, step_lsb, count, transitions=TRANSITIONS):
    """Standard deviation of the mean width of the MSB-transition codes.

    At each input step the code either hits or misses, so the hit count is
    binomial and its variance is count p (1 - p). Only the two edges of the
    code have p away from 0 and 1. Over a Gaussian edge of rms noise s the sum
    of p (1 - p) across a grid of pitch h is at most s / (h sqrt(pi)) + 1/4,
    the quarter being one grid point that lands right on the edge. The width
    is hits times h over count, and the mean over the transitions divides the
    variance by their number:

        var = 2 (s / (h sqrt(pi)) + 1/4) h^2 / (count transitions)
    """
    if noise_lsb < 0 or step_lsb <= 0 or count < 1 or transitions < 1:
        raise ValueError("noise must be >= 0, step > 0, count and transitions >= 1")
    edge_sum = noise_lsb / (step_lsb * math.sqrt(math.pi)) + 0.25
    return math.sqrt(2 * edge_sum * step_lsb**2 / (count * transitions))


def averaging_count(noise_lsb, step_lsb, trim_step_lsb=0.20, margin=4.0, transitions=TRANSITIONS):
    """Conversions at each input step for the search to land on the best code.

    A decision of the search can only go wrong at a code whose weight error is
    smaller than the noise of its measured width. The width's standard
    deviation is held below half the smallest trim step over a margin, so that
    every code half a step or more from the ideal weight is judged right (a
    margin of 4 leaves a chance of 3e-5 at that distance), and only the two
    codes around the ideal weight can swap. With sigma_1 the width's standard
    deviation at one conversion a step (width_sigma_lsb), the count is

        count = ceil((2 margin sigma_1 / trim_step)^2)

    Pass the smallest trim step of the corner (trim_steps_lsb).
    """
    if trim_step_lsb <= 0 or margin <= 0:
        raise ValueError("trim step and margin must be positive")
    target = trim_step_lsb / (2 * margin)
    single = width_sigma_lsb(noise_lsb, step_lsb, 1, transitions)
    return max(1, math.ceil((single / target) ** 2))


# WIDTH MEASUREMENT

def _check_codes(codes, size):
    codes = np.asarray(codes)
    if codes.shape != (size,):
        raise ValueError(f"converter returned shape {codes.shape}, expected ({size},)")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("converter returned codes that are not integers")
        codes = codes.astype(np.int64)
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError("converter returned codes outside 0..1023")
    return codes


def _check_count(count):
    if isinstance(count, bool) or count < 1 or int(count) != count:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    return int(count)


def converter_offset_lsb(convert, trim, count, inn=0.75, vref=1.5):
    """Mean code error at the centres of codes 496 and 528.

    Both codes sit 16 codes away from any MSB transition, so a heavy LSB
    array moves them by about 1 LSB at most.
    """
    count = _check_count(count)
    lsb = lsb_volts(vref)
    centres = np.array([496.5, 528.5])
    inp = np.repeat(inn + (centres - 512) * lsb, count)
    codes = _check_codes(convert(inp, inn, trim), inp.size)
    return float(np.mean(codes - np.repeat(centres - 0.5, count)))


def msb_code_widths(convert, trim, count, step_lsb=0.125, half_window_lsb=4.0,
                    inn=0.75, vref=1.5, shift_lsb=None):
    """Width in LSB of each code 32k-1 from the histogram of a stepped DC input.

    The window is centred on the nominal transition from 32k-1 to 32k, moved
    by the measured converter offset unless shift_lsb is given.
    """
    count = _check_count(count)
    if step_lsb <= 0 or step_lsb > 0.5:
        raise ValueError(f"input step must lie in (0, 0.5] LSB, got {step_lsb}")
    if half_window_lsb < 2:
        raise ValueError(f"half window must be at least 2 LSB, got {half_window_lsb}")
    lsb = lsb_volts(vref)
    if shift_lsb is None:
        shift_lsb = converter_offset_lsb(convert, trim, count, inn, vref)

    # Each window starts k/31 of a step later, so that the grid quantization
    # averages out over the transitions when the noise is small.
    points = int(round(2 * half_window_lsb / step_lsb))
    k = np.arange(1, TRANSITIONS + 1)
    centres = 32 * k - 512 - shift_lsb
    grid = -half_window_lsb + step_lsb * (np.arange(points)[None, :] + (k[:, None] - 1) / TRANSITIONS)
    levels_lsb = centres[:, None] + grid  # (31, points)

    inp = inn + np.repeat(levels_lsb.ravel(), count) * lsb
    codes = _check_codes(convert(inp, inn, trim), inp.size).reshape(TRANSITIONS, points * count)
    hits = np.sum(codes == MSB_TRANSITION_CODES[:, None], axis=1)
    return hits * step_lsb / count


def mean_msb_width(convert, trim, count, **options):
    return float(np.mean(msb_code_widths(convert, trim, count, **options)))


# TRIM SEARCH

@dataclass
class TrimSearch:
    code: int  # chosen trim code
    sign_code: int  # where the sign-only binary search stopped
    widths: dict = field(default_factory=dict)  # trim code -> mean width in LSB
    conversions: int = 0


def search_trim(convert, count, step_lsb=0.125, half_window_lsb=4.0, inn=0.75, vref=1.5):
    """Binary search of TRIM[3:0] on the sign of (mean width - 1 LSB), MSB first,
    then the nearer of codes t and t + 1."""
    conversions = 0

    def convert_counted(inp, inn_level, trim):
        nonlocal conversions
        conversions += np.size(inp)
        return convert(inp, inn_level, trim)

    shift_lsb = converter_offset_lsb(convert_counted, TRIM_CODES // 2, count, inn, vref)
    widths = {}

    def width(trim):
        if trim not in widths:
            widths[trim] = mean_msb_width(convert_counted, trim, count, step_lsb=step_lsb,
                                          half_window_lsb=half_window_lsb, inn=inn, vref=vref,
                                          shift_lsb=shift_lsb)
        return widths[trim]

    # A narrow code 32k-1 means a heavy LSB array, which needs more trim
    # capacitance, so the bit is kept.
    code = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if width(trial) < 1.0:
            code = trial
    sign_code = code

    # The sign search stops on the heavy side of the ideal weight.
    if code + 1 < TRIM_CODES and abs(width(code + 1) - 1.0) < abs(width(code) - 1.0):
        code += 1

    return TrimSearch(code, sign_code, widths, conversions)
