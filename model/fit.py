from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LineFit:
    offset: float  # a, codes
    gain: float  # b
    residuals: np.ndarray  # measured less fitted, LSB
    max_error_lsb: float


def fit_offset_gain(measured, ideal):
    """Least-squares fit of measured = a + b ideal, and what is left after it."""
    measured = np.asarray(measured, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if measured.ndim != 1 or ideal.ndim != 1:
        raise ValueError("measured and ideal codes must be one-dimensional")
    if measured.size != ideal.size:
        raise ValueError(f"{measured.size} measured codes against {ideal.size} ideal codes")
    if measured.size < 3:
        raise ValueError(f"an offset and gain fit needs at least 3 points, got {measured.size}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(ideal))):
        raise ValueError("codes must be finite (no NaN or infinity)")
    if np.ptp(ideal) == 0:
        raise ValueError("ideal codes are all equal, so the gain is undefined")

    design = np.column_stack([np.ones_like(ideal), ideal])
    (offset, gain), *_ = np.linalg.lstsq(design, measured, rcond=None)
    residuals = measured - (offset + gain * ideal)
    return LineFit(float(offset), float(gain), residuals, float(np.max(np.abs(residuals))))
