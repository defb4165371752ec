import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "bench"))
import array_steps  # noqa: E402
import block_weights  # noqa: E402
import harness  # noqa: E402
from model.weights import Weights, nominal_capacitors, side_weights  # noqa: E402

ENV = {"vdd": "1.8", "vref": 1.5, "header": "header.spice", "netlist": "netlist.spice", "corner": "tt", "seed": ""}


def table(caps):
    return np.array([side_weights(caps, code) for code in range(16)])


def weights(p_caps, n_caps=None):
    return Weights(1.5, "tt", table(p_caps), table(n_caps or p_caps))


# DIFFERENTIAL WEIGHTS

def test_differential_takes_the_other_top_plate_off():
    values = array_steps.differential({"own_on_p9_0": 1.0, "other_on_p9_0": 0.25, "b_on_p9_0": 1.5})
    assert values["y_on_p9_0"] == pytest.approx(0.75)


def test_differential_needs_the_other_top_plate():
    with pytest.raises(harness.BenchError, match="other_on_p9_0"):
        array_steps.differential({"own_on_p9_0": 1.0})


def test_measured_differential_weights_give_the_table():
    caps = nominal_capacitors()
    values = {}
    for side in block_weights.SIDES:
        for code in block_weights.MEASURED:
            for group, weight in zip(block_weights.GROUPS, side_weights(caps, code)):
                name = f"{side}{group}_{code}"
                values |= {f"own_on_{name}": 0.4 + weight * 1.5, f"other_on_{name}": 0.1,
                           f"own_off_{name}": 0.4, f"other_off_{name}": 0.1,
                           f"b_on_{name}": 1.5, f"b_off_{name}": 0.0}
    found = array_steps.weights_table(values, 1.5, "tt")
    assert np.allclose(found.p, table(caps), rtol=1e-5)
    assert np.allclose(found.n, table(caps), rtol=1e-5)


# STEP FIGURES

def test_an_ideal_array_steps_by_one_lsb():
    ideal = nominal_capacitors(x_parasitic=0.0, y_parasitic=0.0, bridge_excess=0.0)
    figures = array_steps.step_figures(weights(ideal))
    assert figures["trim_code_p"] == 0
    assert figures["step_error_lsb"] < 0.01


def test_the_nominal_array_lands_mid_range():
    figures = array_steps.step_figures(weights(nominal_capacitors()))
    assert 5 <= figures["trim_code_p"] <= 10
    assert figures["step_error_lsb"] < 0.2


def test_a_heavy_bit_5_raises_every_other_step():
    heavy = nominal_capacitors()
    heavy = type(heavy)(**{**heavy.__dict__, "msb": heavy.msb[:4] + (2 * heavy.msb[4],)})
    figures = array_steps.step_figures(weights(heavy))
    # A second unit on bit 5 adds one MSB unit, about 31 LSB of the larger input span, to the
    # transitions where bit 5 rises alone and takes it off those where it falls.
    assert figures["max_step_p_lsb"] == pytest.approx(31, abs=1)
    assert figures["min_step_p_lsb"] == pytest.approx(-31, abs=1)


@pytest.mark.parametrize("bad_side", ["p", "n"])
def test_the_worse_side_decides(bad_side):
    good = nominal_capacitors()
    bad = nominal_capacitors(bridge_excess=0.5)
    p_caps, n_caps = (bad, good) if bad_side == "p" else (good, bad)
    figures = array_steps.step_figures(weights(p_caps, n_caps))
    worst = max(abs(figures[f"{edge}_step_{bad_side}_lsb"] - 1) for edge in ("min", "max"))
    assert figures["step_error_lsb"] == pytest.approx(worst)
    assert figures["step_error_lsb"] > 5


def test_a_missing_measure_fails():
    with pytest.raises(harness.BenchError, match="missing"):
        array_steps.weights_table({"own_on_p9_0": 0.5, "other_on_p9_0": 0.1}, 1.5, "tt")


def test_a_plate_that_did_not_move_fails():
    values = {}
    for side in block_weights.SIDES:
        for code in block_weights.MEASURED:
            for group in block_weights.GROUPS:
                name = f"{side}{group}_{code}"
                values |= {f"own_on_{name}": 0.5, f"other_on_{name}": 0.1, f"own_off_{name}": 0.4,
                           f"other_off_{name}": 0.1, f"b_on_{name}": 0.2, f"b_off_{name}": 0.0}
    with pytest.raises(harness.BenchError, match="moved only"):
        array_steps.weights_table(values, 1.5, "tt")


# DECK

def test_deck_ties_on_trim_bits_and_floats_the_others():
    text = array_steps.deck(ENV, 5)
    array = next(line for line in text.splitlines() if line.startswith("Xarray "))
    ports = array.split()[1:-2]
    assert ports[13:17] == ["tp3", "0", "tp1", "0"]
    assert ports[30:34] == ["tn3", "0", "tn1", "0"]
    assert "Rfloat_tp3 tp3 0 1T" in text and "Rfloat_tp0" not in text


def test_deck_measures_what_the_weights_read():
    names = set()
    for code in block_weights.MEASURED:
        for line in array_steps.deck(ENV, code).splitlines():
            if line.startswith(".meas"):
                names.add(line.split()[2].lower())
    for side in block_weights.SIDES:
        for code in block_weights.MEASURED:
            for group in block_weights.GROUPS:
                for state in ("on", "off"):
                    name = f"{state}_{side}{group}_{code}"
                    assert {f"own_{name}", f"other_{name}", f"b_{name}"} <= names


def test_deck_holds_the_top_plates_open_before_the_first_reset():
    line = next(line for line in array_steps.deck(ENV, 8).splitlines() if line.startswith("Vtop_rst_source "))
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0, 0)
    assert next(time for time, level in points if level > 0) >= block_weights.HOLD
