import numpy as np
import pytest

from model import (Converter, harmonic_bin, harmonics_dbc, linearity, lsb_volts, nominal_capacitors, ramp_input, sine_input, sndr_db,
                   weights_from_capacitors)

LSB = lsb_volts(1.5)
INN = 0.75
POINTS = 4096
CYCLES = 127


def transition_converter(widths):
    """Codes from a table of code widths in LSB, code 512 starting at INN."""
    edges = np.cumsum(widths[:-1])
    edges -= edges[511]
    return lambda inp: np.searchsorted(edges, (np.asarray(inp) - INN) / LSB, side="right")


# SNDR

def test_sine_input_level():
    inp = sine_input(POINTS, CYCLES, -1.0)
    assert np.max(inp) - INN == pytest.approx(0.75 * 10 ** (-1 / 20), rel=1e-4)
    assert np.mean(inp) == pytest.approx(INN, abs=1e-12)


def test_ideal_converter_gives_quantization_limit():
    converter = Converter(weights_from_capacitors(nominal_capacitors(bridge_excess=0.0)))
    codes = converter.codes(sine_input(POINTS, CYCLES, -1.0, phase=0.1), INN, 0)
    assert sndr_db(codes, CYCLES) == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.5)


@pytest.mark.parametrize("noise_lsb", [1.0, 2.0])
def test_known_noise(noise_lsb):
    # Signal power A^2/2 with A = 512 10^(-1/20) LSB, noise 1/12 + sigma^2.
    amplitude = 512 * 10 ** (-1 / 20)
    rng = np.random.default_rng(7)
    samples = np.arange(POINTS)
    codes = 512 + amplitude * np.sin(2 * np.pi * CYCLES * samples / POINTS)
    codes = np.round(codes + noise_lsb * rng.standard_normal(POINTS))
    expected = 10 * np.log10(amplitude**2 / 2 / (1 / 12 + noise_lsb**2))
    assert sndr_db(codes, CYCLES) == pytest.approx(expected, abs=0.3)


def test_sndr_refuses_bad_records():
    codes = np.zeros(POINTS)
    with pytest.raises(ValueError, match="coprime"):
        sndr_db(codes, 128)
    with pytest.raises(ValueError, match="cycles"):
        sndr_db(codes, 2048)
    with pytest.raises(ValueError, match="finite"):
        sndr_db(np.full(POINTS, np.nan), CYCLES)
    with pytest.raises(ValueError, match="16 points"):
        sndr_db(np.zeros(8), 3)


# DNL AND INL

@pytest.mark.parametrize("wide, narrow", [(0.5, -0.3), (0.3, -0.5)])
def test_dnl_known_widths_both_orders(wide, narrow):
    widths = np.ones(1024)
    widths[100] += wide
    widths[700] += narrow
    widths[101] -= wide  # keeps the mean width at 1 LSB
    widths[701] -= narrow
    convert = transition_converter(widths)
    result = linearity(convert(ramp_input(1 / 32)))
    assert result.dnl[100 - 1] == pytest.approx(wide, abs=0.04)
    assert result.dnl[700 - 1] == pytest.approx(narrow, abs=0.04)
    assert result.dnl_worst_lsb == pytest.approx(max(wide, -narrow), abs=0.04)
    assert result.inl_worst_lsb == pytest.approx(max(wide, -narrow), abs=0.04)
    assert result.missing_codes == 0


def test_missing_code_and_model_dnl():
    converter = Converter(weights_from_capacitors(nominal_capacitors()))
    codes = converter.codes(ramp_input(1 / 16), INN, 0)
    untrimmed = linearity(codes)
    assert untrimmed.missing_codes == 31
    assert untrimmed.dnl_worst_lsb == pytest.approx(1.0, abs=0.01)

    trimmed = linearity(converter.codes(ramp_input(1 / 16), INN, 8))
    assert trimmed.missing_codes == 0
    assert trimmed.dnl_worst_lsb == pytest.approx(0.06, abs=0.02)


def test_linearity_refuses_bad_records():
    with pytest.raises(ValueError, match="both end codes"):
        linearity(np.arange(1, 1023))
    with pytest.raises(ValueError, match="integers"):
        linearity(np.array([0, 1.5, 1023]))
    with pytest.raises(ValueError, match="0..1023"):
        linearity(np.array([0, 1024]))
    with pytest.raises(ValueError, match="non-empty"):
        linearity(np.array([], dtype=int))


# HARMONICS

def tone_with_harmonics(points, cycles, levels_dbc):
    phase = 2 * np.pi * cycles * np.arange(points) / points
    record = 500 + 400 * np.sin(phase)
    for order, level in levels_dbc.items():
        record = record + 400 * 10 ** (level / 20) * np.sin(order * phase + 0.3)
    return record


def test_harmonics_known_answer():
    found = harmonics_dbc(tone_with_harmonics(64, 29, {2: -54.0, 3: -60.0}), 29)
    assert found[2] == pytest.approx(-54.0, abs=0.01)
    assert found[3] == pytest.approx(-60.0, abs=0.01)
    assert found[4] < -200 and found[5] < -200


@pytest.mark.parametrize("levels", [{2: -50.0, 5: -70.0}, {2: -70.0, 5: -50.0}])
def test_harmonics_keep_their_order(levels):
    found = harmonics_dbc(tone_with_harmonics(64, 29, levels), 29)
    assert found[2] == pytest.approx(levels[2], abs=0.01) and found[5] == pytest.approx(levels[5], abs=0.01)


def test_harmonic_bins_fold_about_nyquist():
    # 29 cycles in 64 points: 58 folds to 6, 87 to 23, 116 to 12, 145 to 17.
    assert [harmonic_bin(order, 29, 64) for order in (2, 3, 4, 5)] == [6, 23, 12, 17]


def test_harmonics_refuse_bad_records():
    with pytest.raises(ValueError, match="coprime"):
        harmonics_dbc(tone_with_harmonics(64, 16, {}), 16)
    with pytest.raises(ValueError, match="finite"):
        harmonics_dbc(np.array([1.0, np.nan] * 32), 29)
    with pytest.raises(ValueError, match="no tone"):
        harmonics_dbc(np.full(64, 512.0), 29)
