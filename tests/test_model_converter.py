import numpy as np
import pytest

from model import Converter, ideal_code, lsb_volts, nominal_capacitors, weights_from_capacitors

LSB = lsb_volts(1.5)
INN = 0.75


@pytest.fixture(scope="module")
def ideal():
    return Converter(weights_from_capacitors(nominal_capacitors(bridge_excess=0.0)))


@pytest.fixture(scope="module")
def heavy():
    return Converter(weights_from_capacitors(nominal_capacitors()))


def centres(codes):
    return INN + (np.asarray(codes) - 512 + 0.5) * LSB


def test_ideal_code_formula():
    assert ideal_code(INN + 10 * LSB, INN) == pytest.approx(522.0)
    assert ideal_code(0.2, 0.75) == pytest.approx(512 - 0.55 / LSB)
    assert ideal_code(1.5, 0.75) == pytest.approx(1024.0)


def test_ideal_array_gives_ideal_codes(ideal):
    expected = np.array([0, 1, 31, 32, 100, 481, 511, 512, 513, 700, 991, 992, 1022, 1023])
    assert np.array_equal(ideal.codes(centres(expected), INN, 0), expected)

    rng = np.random.default_rng(11)
    inp = rng.uniform(0.01, 1.49, 2000)
    expected = np.clip(np.floor(ideal_code(inp, INN)), 0, 1023).astype(int)
    assert np.array_equal(ideal.codes(inp, INN, 0), expected)


def test_other_inn_levels(ideal):
    for inn in (0.3, 1.2):
        inp = inn + np.array([-200.5, -0.5, 0.5, 300.5]) * LSB
        assert np.array_equal(ideal.codes(inp, inn, 0), [311, 511, 512, 812])


@pytest.mark.parametrize("shift", [3, -5])
def test_comparator_offset_shifts_codes(ideal, shift):
    offset_v = shift * LSB * ideal.input_gain(0)
    expected = np.array([100, 300, 512, 800])
    codes = ideal.codes(centres(expected), INN, 0, offset_v=offset_v)
    assert np.array_equal(codes, expected + shift)


def test_clipping(ideal):
    inp = np.array([-0.2, 0.0, INN - 0.76, INN + 0.76, 1.5, 1.8])
    assert np.array_equal(ideal.codes(inp, INN, 0), [0, 0, 0, 1023, 1023, 1023])
    big_offset = 40 * LSB * ideal.input_gain(0)
    assert ideal.codes(centres([1010]), INN, 0, offset_v=big_offset)[0] == 1023
    assert ideal.codes(centres([20]), INN, 0, offset_v=-big_offset)[0] == 0


def test_heavy_lsb_array_narrows_msb_codes(heavy):
    # The LSB array is 1.8 LSB heavy untrimmed, so code 511 is missing.
    inp = INN + np.arange(-3, 3, 1 / 64) * LSB
    codes = heavy.codes(inp, INN, 0)
    assert 511 not in codes
    assert np.all(np.diff(heavy.codes(inp, INN, 8)) >= 0)


def test_noise_is_seeded_and_has_its_size(ideal):
    # Bit 0 alone decides between 600 and 601, and every earlier trial is
    # at least 5 sigma from the input.
    inp = np.full(20000, INN + (601 - 512 + 0.2) * LSB)
    noise_v = 0.2 * LSB * ideal.input_gain(0)
    first = ideal.codes(inp, INN, 0, noise_v=noise_v, rng=np.random.default_rng(5))
    second = ideal.codes(inp, INN, 0, noise_v=noise_v, rng=np.random.default_rng(5))
    assert np.array_equal(first, second)
    assert set(np.unique(first)) == {600, 601}
    assert np.mean(first == 601) == pytest.approx(0.841, abs=0.01)


def test_sample_noise_has_its_size(ideal):
    inp = np.full(20000, INN + 0.5 * LSB)
    codes = ideal.codes(inp, INN, 0, sample_noise_v=0.5 * LSB, rng=np.random.default_rng(6))
    assert np.mean(codes == 511) == pytest.approx(0.159, abs=0.01)
    assert np.mean(codes == 513) == pytest.approx(0.159, abs=0.01)


def test_input_noise_lsb(ideal):
    gain = ideal.input_gain(8)
    assert ideal.input_noise_lsb(0.3e-3 * gain) == pytest.approx(0.3e-3 / LSB)
    assert ideal.input_noise_lsb(3 * LSB * gain, 4 * LSB) == pytest.approx(5.0)


def test_droop_sign(ideal):
    inp = INN + np.arange(-20, 20, 0.01) * LSB
    plain = ideal.codes(inp, INN, 0).mean()
    rising = ideal.codes(inp, INN, 0, droop_v=LSB * ideal.input_gain(0)).mean()
    falling = ideal.codes(inp, INN, 0, droop_v=-LSB * ideal.input_gain(0)).mean()
    assert rising < plain - 0.5 and falling > plain + 0.5


def test_refuses_bad_calls(ideal):
    with pytest.raises(ValueError, match="seeded"):
        ideal.codes([0.75], INN, 0, noise_v=1e-4)
    with pytest.raises(ValueError, match="trim"):
        ideal.codes([0.75], INN, 16)
    with pytest.raises(ValueError, match="trim"):
        ideal.codes([0.75], INN, 2.5)
    with pytest.raises(ValueError, match="finite"):
        ideal.codes([0.75, np.nan], INN, 0)
