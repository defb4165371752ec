import numpy as np
import pytest

from model import (Converter, averaging_count, best_trim_code, lsb_volts, mean_msb_width, msb_code_widths,
                   nominal_capacitors, search_trim, trim_steps_lsb, weight_errors_lsb, weights_from_capacitors,
                   width_sigma_lsb)

LSB = lsb_volts(1.5)
INN = 0.75


def linear_errors(at_seven, step):
    """Weight error of each trim code falling by a fixed step, heavy positive."""
    return at_seven + step * (7 - np.arange(16))


def segmented_converter(errors, offset_lsb=0.0, noise_lsb=0.0, rng=None):
    """A converter of 32 equal MSB segments whose 31 LSB codes each carry
    1/31 of the trim code's weight error, so code 32k-1 is 1 - error wide.
    Noise is one Gaussian draw a conversion."""
    def convert(inp, inn, trim):
        level = (np.asarray(inp) - inn) / LSB + 512 + offset_lsb
        if noise_lsb > 0:
            level = level + noise_lsb * rng.standard_normal(level.shape)
        segment = np.clip(np.floor(level / 32), 0, 31)
        lsb_width = 1 + errors[trim] / 31
        within = np.clip(np.floor((level - 32 * segment) / lsb_width), 0, 31)
        return (32 * segment + within).astype(np.int64)
    return convert


# WIDTH MEASUREMENT

@pytest.mark.parametrize("error", [0.16, -0.06, 0.45])
def test_width_known_answer(error):
    convert = segmented_converter(np.full(16, error))
    widths = msb_code_widths(convert, 3, 1)
    assert widths.shape == (31,)
    assert np.mean(widths) == pytest.approx(1 - error, abs=0.01)


def test_missing_code_has_zero_width():
    convert = segmented_converter(np.full(16, 1.3))
    assert np.all(msb_code_widths(convert, 0, 1) == 0)


@pytest.mark.parametrize("offset_lsb", [6.3, -4.7])
def test_offset_does_not_change_width(offset_lsb):
    errors = np.full(16, 0.16)
    plain = mean_msb_width(segmented_converter(errors), 0, 1)
    shifted = mean_msb_width(segmented_converter(errors, offset_lsb=offset_lsb), 0, 1)
    assert shifted == pytest.approx(plain, abs=0.01)
    assert shifted == pytest.approx(0.84, abs=0.01)


def test_width_on_the_model():
    weights = weights_from_capacitors(nominal_capacitors())
    errors = weight_errors_lsb(weights)
    convert = Converter(weights).convert_function(offset_v=2e-3)
    for trim in (6, 8, 11):
        assert mean_msb_width(convert, trim, 1) == pytest.approx(1 - errors[trim], abs=0.01)


def test_bad_converter_output_fails():
    good = segmented_converter(np.zeros(16))
    with pytest.raises(ValueError, match="shape"):
        mean_msb_width(lambda inp, inn, trim: good(inp, inn, trim)[:-1], 0, 1)
    with pytest.raises(ValueError, match="not integers"):
        mean_msb_width(lambda inp, inn, trim: good(inp, inn, trim) + np.nan, 0, 1)
    with pytest.raises(ValueError, match="outside"):
        mean_msb_width(lambda inp, inn, trim: good(inp, inn, trim) + 1024, 0, 1)
    with pytest.raises(ValueError, match="count"):
        mean_msb_width(good, 0, 0)
    with pytest.raises(ValueError, match="count"):
        search_trim(good, 0)
    with pytest.raises(ValueError, match="input step"):
        mean_msb_width(good, 0, 1, step_lsb=0.0)
    with pytest.raises(ValueError, match="half window"):
        mean_msb_width(good, 0, 1, half_window_lsb=1.0)


# SEARCH WITHOUT NOISE

def test_best_code_one_above_sign_search():
    errors = linear_errors(0.16, 0.22)
    assert errors[8] == pytest.approx(-0.06)
    result = search_trim(segmented_converter(errors, offset_lsb=2.4), 1)
    assert result.sign_code == 7
    assert result.code == 8
    assert result.widths[7] == pytest.approx(0.84, abs=0.01)
    assert result.widths[8] == pytest.approx(1.06, abs=0.01)


def test_best_code_is_sign_search_result():
    errors = linear_errors(0.05, 0.22)
    result = search_trim(segmented_converter(errors), 1)
    assert (result.sign_code, result.code) == (7, 7)


@pytest.mark.parametrize("at_seven, expected", [(0.16 + 0.22 * 9, 15), (0.16 - 0.22 * 8, 0),
                                                (0.16 - 0.22 * 4, 4), (0.16 + 0.22 * 5, 13)])
def test_search_reaches_every_region(at_seven, expected):
    errors = linear_errors(at_seven, 0.22)
    assert int(np.argmin(np.abs(errors))) == expected
    assert search_trim(segmented_converter(errors), 1).code == expected


def test_search_on_the_capacitor_model():
    weights = weights_from_capacitors(nominal_capacitors())
    result = search_trim(Converter(weights).convert_function(), 1)
    assert result.code == best_trim_code(weights) == 8
    assert result.sign_code == 7


# AVERAGING COUNT

def test_averaging_count_known_values():
    # 0.21 LSB, 1/8 LSB steps: edge sum 1.198, so sigma is 0.0347 LSB at one
    # conversion a step against 0.025 LSB needed for a 0.2 LSB trim step.
    assert width_sigma_lsb(0.21, 0.125, 1) == pytest.approx(0.03475, abs=2e-4)
    assert averaging_count(0.21, 0.125, 0.20) == 2
    assert averaging_count(0.84, 0.125, 0.20) == 7
    assert averaging_count(0.0, 0.125, 0.20) == 1
    assert averaging_count(0.21, 0.125, 0.10) == 8


def test_averaging_count_refuses_bad_input():
    for arguments in [(-0.1, 0.125, 0.2), (0.2, 0.0, 0.2), (0.2, 0.125, 0.0)]:
        with pytest.raises(ValueError):
            averaging_count(*arguments)


def test_width_sigma_against_simulation():
    weights = weights_from_capacitors(nominal_capacitors())
    converter = Converter(weights)
    noise_v = 0.21 * LSB * converter.input_gain(8)
    convert = converter.convert_function(noise_v=noise_v, rng=np.random.default_rng(21))
    means = [mean_msb_width(convert, 8, 2, shift_lsb=0.0) for _ in range(150)]
    ratio = np.std(means) / width_sigma_lsb(0.21, 0.125, 2)
    assert 0.7 < ratio < 1.1


# SEARCH WITH NOISE

def test_noisy_segmented_search_lands_on_best():
    errors = linear_errors(0.16, 0.22)
    count = averaging_count(0.21, 0.125, 0.22)
    codes = [search_trim(segmented_converter(errors, offset_lsb=-3.1, noise_lsb=0.21,
                                             rng=np.random.default_rng(seed)), count).code
             for seed in range(20)]
    assert all(abs(code - 8) <= 1 for code in codes)
    assert codes.count(8) >= 18


def test_noisy_model_search_lands_on_best():
    weights = weights_from_capacitors(nominal_capacitors())
    converter = Converter(weights)
    noise_lsb = 0.21
    count = averaging_count(noise_lsb, 0.125, trim_steps_lsb(weights).min())
    noise_v = noise_lsb * LSB * converter.input_gain(8)
    codes = []
    for seed in range(20):
        rng = np.random.default_rng(seed)
        convert = converter.convert_function(offset_v=1.5e-3, noise_v=noise_v, rng=rng)
        codes.append(search_trim(convert, count).code)
    assert all(abs(code - 8) <= 1 for code in codes)
    assert codes.count(8) >= 18
