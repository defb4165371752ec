import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "bench"))
import codes  # noqa: E402
import dacstep  # noqa: E402
import harness  # noqa: E402
import stimulus  # noqa: E402
import weights  # noqa: E402
from model.weights import nominal_capacitors, side_weights  # noqa: E402


# PRINTED FIGURES

def test_figures_reads_name_value_lines():
    text = "Circuit: x\nyp_a_0              =  4.500000e-01 at= 1.0e-07\nratio = 2\n"
    assert harness.figures(text) == {"yp_a_0": 0.45, "ratio": 2.0}


def test_figures_refuses_a_failed_measure():
    with pytest.raises(harness.BenchError, match="y_on_9_0"):
        harness.figures("y_on_9_0 = failed\n")


def test_figures_refuses_nan():
    with pytest.raises(harness.BenchError, match="w"):
        harness.figures("w = nan\n")


def test_environment_needs_the_tool(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(harness.BenchError, match="SIGNOFF_HEADER"):
        harness.environment()


# STIMULUS

def test_pwl_holds_each_level_until_the_next_step():
    assert stimulus.pwl([(0, 0), (10e-9, 1.8)]) == "0 0 1e-08 0 1.1e-08 1.8"


def test_pwl_skips_a_step_to_the_same_level():
    assert stimulus.pwl([(0, 1), (5e-9, 1), (10e-9, 0)]) == "0 1 1e-08 1 1.1e-08 0"


# CDAC WEIGHTS

def measured_values(caps, vref=1.5):
    """What the weights deck would measure on an ideal linear array."""
    values = {}
    for code in weights.MEASURED:
        row = side_weights(caps, code)
        bits = weights.BITS if code == 0 else range(5, -1, -1)
        for bit in bits:
            index = 9 - bit
            values[f"y_off_{bit}_{code}"] = 0.3
            values[f"y_on_{bit}_{code}"] = 0.3 + row[index] * vref
            values[f"b_off_{bit}_{code}"] = 0.0
            values[f"b_on_{bit}_{code}"] = vref
        if code == 0:
            sampled = sum(row[:5]) + row[10]
            values["inp_a_0"], values["inp_b_0"] = weights.INP_A, weights.INP_B
            values["yp_a_0"] = weights.INN - sampled * weights.INP_A
            values["yp_b_0"] = weights.INN - sampled * weights.INP_B
    return values


def test_superposition_gives_every_trim_code():
    caps = nominal_capacitors()
    table = np.array(weights.weights(measured_values(caps)))
    expected = np.array([side_weights(caps, code) for code in range(16)])
    assert table.shape == (16, 11)
    # The LSB groups follow exactly; the MSB groups to second order in the trim capacitance.
    assert np.max(np.abs(table[:, 5:10] / expected[:, 5:10] - 1)) < 1e-9
    assert np.max(np.abs(table / expected - 1)) < 2e-5


def test_weights_refuse_a_plate_that_did_not_move():
    values = measured_values(nominal_capacitors())
    values["b_on_4_0"] = 0.2
    with pytest.raises(harness.BenchError, match="bit 4 at trim 0"):
        weights.weights(values)


def test_weights_need_every_measure():
    values = measured_values(nominal_capacitors())
    del values["y_on_3_8"]
    with pytest.raises(KeyError):
        weights.weights(values)


# DAC STEPS

def dac_values(step_of):
    """YP levels for the dacstep sequence with a chosen step at each MSB transition."""
    lsb = 1.3e-3
    values = {"y_0": 0.06, "y_1": 0.06 + 1023 * lsb}
    for k in range(31):
        below = 0.06 + (32 * (k + 1) - 1) * lsb
        values[f"y_{2 + 2 * k}"] = below
        values[f"y_{2 + 2 * k + 1}"] = below + step_of(k) * lsb
    return values


def test_steps_are_read_in_lsb():
    steps = dacstep.steps_lsb(dac_values(lambda k: 0.5 + k / 60))
    assert steps[0] == pytest.approx(0.5)
    assert steps[30] == pytest.approx(1.0)


def test_an_inverted_dac_fails():
    values = dac_values(lambda k: 1.0)
    values["y_0"], values["y_1"] = values["y_1"], values["y_0"]
    with pytest.raises(harness.BenchError, match="inverted"):
        dacstep.steps_lsb(values)


# CONVERTER CODES

def code_values(codes_list, vdd=1.8, valid=True):
    values = {}
    for index, code in enumerate(codes_list):
        values[f"valid_{index}"] = vdd if valid else 0.0
        for bit in range(10):
            values[f"data_{index}_{bit}"] = vdd if code >> bit & 1 else 0.01
    return values


def test_decode_reads_the_data_pins():
    wanted = [60, 960, 200, 820, 340, 680, 470, 560]
    assert list(codes.decode(code_values(wanted), 1.8)) == wanted


def test_decode_needs_valid():
    with pytest.raises(harness.BenchError, match="VALID"):
        codes.decode(code_values([1] * 8, valid=False), 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_node_extremes_pick_the_worst_node(order):
    values = {}
    for index, node in enumerate(codes.NODES[::order]):
        values[f"low_{node}"] = -0.01 * index
        values[f"high_{node}"] = 1.5 + 0.01 * index
    low, over = codes.node_extremes(values, 1.8)
    last = len(codes.NODES) - 1
    assert low == pytest.approx(-0.01 * last)
    assert over == pytest.approx(1.5 + 0.01 * last - 1.8)


# DECKS

ENV = {"corner": "tt", "vdd": "1.8", "temp": "27", "dir": "/tmp", "header": "header.spice",
       "netlist": "cells.spice", "vref": 1.5, "seed": ""}


def measured_names(deck):
    import re
    return set(re.findall(r"(?m)^\.meas tran (\w+) ", deck))


def test_weights_deck_measures_what_the_table_reads():
    names = measured_names(weights.deck(ENV))
    values = {name: 1.0 for name in names}
    for name in names:
        if name.startswith("b_on_"):
            values[name] = 1.5
        if name.startswith("b_off_"):
            values[name] = 0.0
        if name.startswith("y_on_"):
            values[name] = 1.1
    values["inp_b_0"] = 0.5
    values["yp_a_0"] = 0.5
    assert len(weights.weights(values)) == 16
    assert {"offset_yp", "offset_yn"} <= names


def test_dacstep_deck_measures_what_the_steps_read():
    names = measured_names(dacstep.deck(ENV, 8))
    assert {f"y_{index}" for index in range(len(dacstep.SEQUENCE))} <= names
    assert {"x_0", "x_1023", "bp9_0", "bp0_1023"} <= names
