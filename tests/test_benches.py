import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "bench"))
import codes  # noqa: E402
import dacstep  # noqa: E402
import harness  # noqa: E402
import stimulus  # noqa: E402
from model.converter import lsb_volts  # noqa: E402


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


@pytest.mark.parametrize("clock_hz", [6.5e6, 13e6])
def test_power_up_reset_spans_two_rising_edges(clock_hz):
    period = 1 / clock_hz
    (_, high), (fall, low), (rise, released) = stimulus.power_up_reset(clock_hz)
    assert (high, low, released) == (1, 0, 1) and fall == pytest.approx(5e-9)
    edges = (np.arange(20) + 0.25) * period
    inside = edges[(edges > fall) & (edges < rise)]
    assert len(inside) == 2
    # Released in the high phase after the second edge; the third samples, the silent conversion
    # decides at the next nine and the thirteenth is r0.
    assert rise - inside[-1] == pytest.approx(0.25 * period)
    assert edges[12] == pytest.approx((codes.RESET_CYCLES + 0.25) * period)


def test_supply_deck_releases_reset_after_two_edges():
    deck = (Path(__file__).resolve().parents[1] / "bench/supply.sp").read_text()
    assert re.search(r"(?m)^Vrst_source .*PWL\(0 \{vdd\} 5n \{vdd\} 6n 0 \{1\.5\*period\} 0 \{1\.5\*period\+1n\} \{vdd\}\)$", deck)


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
    wanted = [250, 960, 119, 899, 449, 999, 600, 60]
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
    return set(re.findall(r"(?m)^\.meas tran (\w+) ", deck))


def test_dacstep_deck_measures_what_the_steps_read():
    names = measured_names(dacstep.deck(ENV, 8))
    assert {f"y_{index}" for index in range(len(dacstep.SEQUENCE))} <= names
    assert {"x_0", "x_1023", "bp9_0", "bp0_1023"} <= names


def test_codes_deck_drives_inn_through_2k():
    text = codes.deck(ENV, 8, 6.5e6)
    assert "Rinn_source inn_source inn 2k" in text and "Rinp_source inp_source inp 1k" in text
    assert {f"valid_{index}" for index in range(8)} <= measured_names(text)


# CODES PAIRS

def test_pairs_cover_inn_within_the_operating_range():
    inp, inn = codes.inputs(1.5)
    assert {0.0, 0.4, 0.75, 1.5} <= set(inn)
    assert np.all(np.abs(inp - inn) <= 0.75) and np.all((inp >= 0) & (inp <= 1.5))
    ideal = 512 + (inp - inn) / lsb_volts(1.5)
    assert ideal.min() < 128 and ideal.max() > 896


def test_every_conversion_follows_a_large_step():
    inp, inn = codes.inputs(1.5)
    before = np.concatenate([[codes.START[1] - codes.START[0]], (inp - inn)[:-1]])
    assert np.all(np.abs((inp - inn) - before) > 0.3)
    assert np.all(np.abs(np.diff(np.concatenate([[codes.START[1]], inp]))) > 0.3)


@pytest.mark.parametrize("error_lsb", [0.5, -0.5])
def test_half_an_lsb_towards_the_transition_changes_the_code(error_lsb):
    inp, inn = codes.inputs(1.5)
    ideal = 512 + (inp - inn) / lsb_volts(1.5)
    sides = np.array([side for _, _, side in codes.PAIRS])
    towards = -sides * abs(error_lsb)
    assert np.all(np.floor(ideal + towards) != np.floor(ideal))
    # Away from the transition a quarter LSB is not enough, and the sides alternate.
    assert np.all(np.floor(ideal - towards / 2) == np.floor(ideal))
    along_codes = sides[np.argsort(ideal)]
    assert np.all(along_codes[1:] == -along_codes[:-1])


def synthetic_codes(inp, inn, error_lsb, vref=1.5):
    return np.floor(512 + (inp - inn) / lsb_volts(vref) + error_lsb)


def test_error_figure_of_a_perfect_converter():
    inp, inn = codes.inputs(1.5)
    perfect = codes.error_fit(synthetic_codes(inp, inn, 0.0), inp, inn, 1.5)
    assert 0.2 < perfect.max_error_lsb < 0.35
    # A shift of the whole line by half an LSB is offset, which the fit removes.
    shifted = codes.error_fit(synthetic_codes(inp, inn, np.full(8, 0.5)), inp, inn, 1.5)
    assert 0.2 < shifted.max_error_lsb < 0.35


@pytest.mark.parametrize("index", range(8))
def test_a_true_error_of_one_and_a_half_lsb_fails_the_1_lsb_row(index):
    """The error sits at one pair, in the direction its quarter-LSB placement senses."""
    inp, inn = codes.inputs(1.5)
    error = np.zeros(8)
    error[index] = -1.5 * codes.PAIRS[index][2]
    assert codes.error_fit(synthetic_codes(inp, inn, error), inp, inn, 1.5).max_error_lsb > 1


def test_mid_code_inputs_pass_a_true_error_of_one_and_a_half_lsb():
    """The dead band of inputs at the middle of a code, which the placement removes."""
    inp, inn = codes.inputs(1.5)
    middle = inn + (np.round((inp - inn) / lsb_volts(1.5)) + 0.5) * lsb_volts(1.5)
    worst = 0.0
    for index in range(8):
        error = np.zeros(8)
        error[index] = -1.49 * codes.PAIRS[index][2]
        worst = max(worst, codes.error_fit(synthetic_codes(middle, inn, error), middle, inn, 1.5).max_error_lsb)
    assert worst < 1


def test_error_fit_refuses_a_short_record():
    inp, inn = codes.inputs(1.5)
    with pytest.raises(ValueError):
        codes.error_fit(np.array([512.0, 600.0]), inp, inn, 1.5)


# SINE

import sine  # noqa: E402


def test_sine_tone_is_coherent_near_nyquist():
    frequency, amplitude = sine.tone(64, 29, 6.5e6, 1.5)
    assert frequency == pytest.approx(226.5625e3)
    assert amplitude == pytest.approx(0.75 * 10 ** (-1 / 20))
    times = sine.sample_times(64, 6.5e6)
    assert np.diff(times) == pytest.approx(np.full(63, 2e-6))
    # One sample a conversion walks the tone by 29/64 of a period from the first r3 edge.
    start = 2 * np.pi * frequency * times[0]
    expected = 0.75 + amplitude * np.sin(start + 2 * np.pi * 29 * np.arange(64) / 64)
    assert sine.inputs(64, 29, 6.5e6, 1.5) == pytest.approx(expected, abs=1e-9)


def test_sine_compare_known_answer():
    from model.dynamic import sine_input
    ideal = np.floor(512 + (sine_input(64, 29, -1.0, 0.75, 1.5, 0.4) - 0.75) / lsb_volts(1.5))
    bent = ideal + np.round(8 * np.cos(2 * 2 * np.pi * 29 * np.arange(64) / 64))
    figures = sine.compare(bent, ideal, 29)
    assert figures["model_sndr_db"] > 58 and figures["sndr_db"] < figures["model_sndr_db"] - 10
    assert figures["h2_dbc"] > figures["model_h2_dbc"] + 20
    assert figures["sndr_gap_db"] == pytest.approx(figures["model_sndr_db"] - figures["sndr_db"])
    assert figures["model_error_lsb"] == 8


def test_sine_decode_needs_every_conversion():
    with pytest.raises(harness.BenchError, match="conversion 2"):
        sine.decode(code_values([512, 600]), 3, 1.8)


def test_sine_deck_reads_every_recorded_conversion():
    text = sine.deck(ENV, 8, 16, 7, 6.5e6)
    assert "Rinp_source inp_source inp 1k" in text and "Rinn_source inn_source inn 2k" in text
    assert {f"valid_{index}" for index in range(16)} <= measured_names(text)
    assert "valid_16" not in measured_names(text)


@pytest.mark.parametrize("lag", [5e-9, -2e-9])
def test_sine_lag_fit_known_answer(lag):
    slopes = sine.slopes_lsb(16, 7, 6.5e6, 1.5)
    model = np.full(16, 512.0)
    measured = model - slopes * lag + np.array([0.4, -0.4] * 8)
    found, left = sine.lag_fit(measured, model, slopes)
    assert found == pytest.approx(lag, rel=0.05) and left == pytest.approx(0.4, abs=0.1)


def test_sine_lag_fit_refuses_a_short_slope():
    with pytest.raises(ValueError, match="slope"):
        sine.lag_fit(np.zeros(16), np.zeros(16), np.zeros(8))
