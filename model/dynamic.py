import math
from dataclasses import dataclass

import numpy as np

from .converter import CODES, lsb_volts


# SNDR

def sine_input(points, cycles, amplitude_dbfs=-1.0, inn=0.75, vref=1.5, phase=0.0):
    """INP of a coherent sine about INN. Full scale is a peak of VREF/2."""
    _check_coherent(points, cycles)
    amplitude = vref / 2 * 10 ** (amplitude_dbfs / 20)
    samples = np.arange(points)
    return inn + amplitude * np.sin(2 * np.pi * cycles * samples / points + phase)


def _check_coherent(points, cycles):
    if points < 16 or cycles < 1 or 2 * cycles >= points:
        raise ValueError(f"need at least 16 points and 0 < cycles < points/2, got {points}, {cycles}")
    if math.gcd(points, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {points} points repeat codes; use coprime numbers")


def sndr_db(codes, cycles):
    """Signal against everything else but DC, for a coherent record without a window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise ValueError("codes must be one-dimensional")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes must be finite")
    _check_coherent(codes.size, cycles)

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("no noise or distortion in the record, so SNDR is undefined")
    return float(10 * np.log10(signal / rest))


# DNL AND INL

def ramp_input(step_lsb=1 / 16, overrange_lsb=4.0, inn=0.75, vref=1.5):
    """A slow ramp of INP over the whole code range and a few LSB beyond it."""
    if step_lsb <= 0 or overrange_lsb <= 0:
        raise ValueError("step and overrange must be positive")
    lsb = lsb_volts(vref)
    levels = np.arange(-512 - overrange_lsb, 512 + overrange_lsb, step_lsb)
    return inn + levels * lsb


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray  # codes 1..1022, LSB
    inl: np.ndarray  # transitions into codes 1..1023, endpoint line, LSB
    dnl_worst_lsb: float  # largest magnitude
    inl_worst_lsb: float
    missing_codes: int


def linearity(codes):
    """DNL and INL from the code histogram of a uniform ramp (ramp_input).

    The end codes collect the overrange and are left out. Widths are scaled
    to their own mean, which removes gain error.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty one-dimensional array")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be integers")
        codes = codes.astype(np.int64)
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError("codes must lie in 0..1023")

    hits = np.bincount(codes, minlength=CODES)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = hits[1:-1].astype(float)
    dnl = inner / inner.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return Linearity(dnl, inl, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))),
                     int(np.sum(inner == 0)))


# HARMONICS

def harmonic_bin(order, cycles, points):
    """FFT bin of a harmonic of a coherent tone, folded into 0..points/2."""
    folded = order * cycles % points
    return min(folded, points - folded)


def harmonics_dbc(codes, cycles, orders=(2, 3, 4, 5)):
    """Power of each harmonic against the tone, in dBc, for a coherent record without a window.

    A harmonic that folds onto DC or onto the tone cannot be told apart and is refused."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not np.all(np.isfinite(codes)):
        raise ValueError("codes must be a finite one-dimensional record")
    _check_coherent(codes.size, cycles)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if power[cycles] <= 0:
        raise ValueError("the record holds no tone")
    found = {}
    for order in orders:
        where = harmonic_bin(order, cycles, codes.size)
        if where in (0, cycles):
            raise ValueError(f"harmonic {order} folds onto bin {where} of a {codes.size}-point record")
        found[order] = float(10 * np.log10(max(power[where], 1e-30) / power[cycles]))
    return found
