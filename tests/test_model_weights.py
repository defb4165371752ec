import json
from pathlib import Path

import numpy as np
import pytest

from model import load_weights, nominal_capacitors, parse_weights, weights_from_capacitors, with_mismatch
from model.trim import msb_steps_lsb, trim_steps_lsb, weight_errors_lsb, best_trim_code

CASES = Path(__file__).parent / "cases" / "model"


def sample_dict():
    return json.loads((CASES / "weights_tt.json").read_text())


# CAPACITOR MODEL

def test_ideal_bridge_gives_binary_weights():
    weights = weights_from_capacitors(nominal_capacitors(bridge_excess=0.0))
    steps = msb_steps_lsb(weights, 0)
    assert np.max(np.abs(steps - 1.0)) < 1e-9
    row = weights.p[0]
    assert np.allclose(row[:10] / row[4], [16, 8, 4, 2, 1, 0.5, 0.25, 0.125, 0.0625, 0.03125], rtol=1e-12)


def test_heavy_bridge_excess_and_trim_steps():
    weights = weights_from_capacitors(nominal_capacitors())
    errors = weight_errors_lsb(weights)
    assert errors[0] == pytest.approx(1.80, abs=0.02)
    assert np.allclose(msb_steps_lsb(weights, 0), 1 - errors[0], atol=1e-12)

    steps = trim_steps_lsb(weights)
    assert steps[0] == pytest.approx(0.244, abs=0.003)
    assert steps[-1] == pytest.approx(0.200, abs=0.003)
    assert np.all(np.diff(steps) < 0)

    assert errors[7] == pytest.approx(0.16, abs=0.01)
    assert errors[8] == pytest.approx(-0.06, abs=0.01)
    assert best_trim_code(weights) == 8


def test_weight_error_matches_mean_step_at_every_trim():
    weights = weights_from_capacitors(nominal_capacitors(x_parasitic=80e-15, bridge_excess=0.03))
    errors = weight_errors_lsb(weights)
    for trim in range(16):
        assert errors[trim] == pytest.approx(1 - np.mean(msb_steps_lsb(weights, trim)), abs=1e-12)


def test_input_gain_near_architecture_value():
    weights = weights_from_capacitors(nominal_capacitors())
    row = weights.p[8]
    assert row[:5].sum() + row[10] == pytest.approx(0.907, abs=0.005)


def test_mismatch_is_seeded_and_small():
    weights = weights_from_capacitors(nominal_capacitors())
    first = with_mismatch(weights, np.random.default_rng(3), 0.00094)
    second = with_mismatch(weights, np.random.default_rng(3), 0.00094)
    assert np.array_equal(first.p, second.p)
    ratio = first.p / weights.p
    assert np.all(np.abs(ratio - 1) < 0.01)
    assert not np.allclose(ratio, 1)


# LOADING

def test_sample_file_loads():
    weights = load_weights(CASES / "weights_tt.json")
    assert weights.vref == 1.5 and weights.corner == "tt"
    assert weights.p.shape == (16, 11) and weights.n.shape == (16, 11)
    assert best_trim_code(weights) == 8


@pytest.mark.parametrize("name, message", [
    ("missing_n.json", "missing key 'n'"),
    ("short_row.json", r"p\.w\[5\] has 10 entries"),
    ("truncated.json", "not valid JSON"),
])
def test_broken_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        load_weights(CASES / name)


def test_missing_file_fails():
    with pytest.raises(OSError):
        load_weights(CASES / "absent.json")


def _set(data, path, value):
    target = data
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value


@pytest.mark.parametrize("path, value, message", [
    (("p", "w", 2, 4), float("nan"), r"p\.w\[2\]\[4\] is not finite"),
    (("n", "w", 0, 10), "0.03", r"n\.w\[0\]\[10\] is not a number"),
    (("n", "w", 3, 1), True, r"n\.w\[3\]\[1\] is not a number"),
    (("p", "w", 9, 7), 0.0, r"p\.w\[9\]\[7\] must be positive"),
    (("p", "w", 1, 0), -0.45, r"p\.w\[1\]\[0\] must be positive"),
    (("vref",), float("inf"), "vref is not finite"),
    (("vref",), -1.5, "vref must be positive"),
    (("corner",), 3, "corner must be"),
])
def test_bad_values_fail(path, value, message):
    data = sample_dict()
    _set(data, path, value)
    with pytest.raises(ValueError, match=message):
        parse_weights(data)


def test_wrong_row_count_fails():
    data = sample_dict()
    data["n"]["w"] = data["n"]["w"][:15]
    with pytest.raises(ValueError, match=r"n\.w has 15 rows"):
        parse_weights(data)


def test_missing_inner_key_fails():
    data = sample_dict()
    data["p"] = {"weights": data["p"]["w"]}
    with pytest.raises(ValueError, match=r"missing key 'p\.w'"):
        parse_weights(data)


def test_not_an_object_fails():
    with pytest.raises(ValueError, match="JSON object"):
        parse_weights([1, 2, 3])
