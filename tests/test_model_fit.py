import numpy as np
import pytest

from model import fit_offset_gain

IDEAL = np.array([40.3, 170.8, 301.1, 455.6, 590.2, 720.9, 850.4, 990.7])


def orthogonal_residual(pattern):
    """Remove the part of a pattern that an offset and gain would absorb."""
    design = np.column_stack([np.ones_like(IDEAL), IDEAL])
    coefficients, *_ = np.linalg.lstsq(design, pattern, rcond=None)
    return pattern - design @ coefficients


def test_known_offset_gain_and_residual():
    residual = orthogonal_residual(np.array([0.2, -0.3, 0.1, 0.6, -0.2, 0.0, -0.4, 0.1]))
    measured = 3 + 1.02 * IDEAL + residual
    fit = fit_offset_gain(measured, IDEAL)
    assert fit.offset == pytest.approx(3.0, abs=1e-9)
    assert fit.gain == pytest.approx(1.02, abs=1e-12)
    assert np.allclose(fit.residuals, residual, atol=1e-9)
    assert fit.max_error_lsb == pytest.approx(np.max(np.abs(residual)), abs=1e-12)


def test_gain_of_two_and_negative_offset():
    fit = fit_offset_gain(-5 + 2 * IDEAL, IDEAL)
    assert fit.offset == pytest.approx(-5.0, abs=1e-9)
    assert fit.gain == pytest.approx(2.0, abs=1e-12)
    assert fit.max_error_lsb < 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_residual_in_both_orders(sign):
    pattern = orthogonal_residual(sign * np.array([0.0, 0.0, 0.9, 0.0, 0.0, -0.5, 0.0, 0.0]))
    fit = fit_offset_gain(10 + IDEAL + pattern, IDEAL)
    worst = int(np.argmax(np.abs(fit.residuals)))
    assert worst == 2
    assert fit.max_error_lsb == pytest.approx(abs(pattern[2]), abs=1e-9)
    assert np.sign(fit.residuals[2]) == sign


def test_refuses_bad_input():
    with pytest.raises(ValueError, match="at least 3"):
        fit_offset_gain([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError, match="finite"):
        fit_offset_gain([1.0, np.nan, 3.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="finite"):
        fit_offset_gain([1.0, 2.0, 3.0], [1.0, np.inf, 3.0])
    with pytest.raises(ValueError, match="against"):
        fit_offset_gain([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="all equal"):
        fit_offset_gain([1.0, 2.0, 3.0], [5.0, 5.0, 5.0])
