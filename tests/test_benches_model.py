import dataclasses
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from model import Converter, lsb_volts, nominal_capacitors, parse_weights, weights_from_capacitors
from model.trim import best_trim_code, weight_errors_lsb
from model.weights import side_weights

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "bench"))
import block_weights  # noqa: E402
import comparator_offset  # noqa: E402
import droop  # noqa: E402
import front_offset  # noqa: E402
import harness  # noqa: E402
import model_path  # noqa: E402
import trimsearch  # noqa: E402

# bench/model.py would shadow the model package under its own name.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

ENV = {"corner": "tt", "vdd": "1.8", "temp": "27", "dir": "/nonexistent", "header": "header.spice",
       "netlist": "cells.spice", "vref": 1.5, "seed": ""}


def p_and_n_capacitors():
    p = nominal_capacitors()
    n = nominal_capacitors(unit=50.2e-15, x_parasitic=63e-15)
    return p, n


def simulated_values(tables, vref=1.5, base=0.3):
    """Deck measures whose plates step 0 to VREF, for {side: {code: row of 11 weights}}."""
    values = {}
    for side, rows in tables.items():
        for code, row in rows.items():
            for group, weight in zip(block_weights.GROUPS, row):
                key = f"{side}{group}_{code}"
                values |= {f"y_off_{key}": base, f"y_on_{key}": base + weight * vref,
                           f"b_off_{key}": 1e-7, f"b_on_{key}": vref + 1e-7}
    return values


# SUPERPOSITION

def test_superposition_gives_every_trim_code():
    for caps in p_and_n_capacitors():
        measured = {code: list(side_weights(caps, code)) for code in block_weights.MEASURED}
        table = np.array(block_weights.superpose(measured))
        assert table.shape == (16, 11)
        for code in range(16):
            exact = side_weights(caps, code)
            assert np.allclose(table[code, 5:10], exact[5:10], rtol=1e-12, atol=0)
            assert np.allclose(table[code, [0, 1, 2, 3, 4, 10]], exact[[0, 1, 2, 3, 4, 10]], rtol=1e-5, atol=0)


def test_superposed_table_moves_the_weight_error_by_trim_steps():
    caps = nominal_capacitors()
    measured = {code: list(side_weights(caps, code)) for code in block_weights.MEASURED}
    table = block_weights.superpose(measured)
    weights = parse_weights({"vref": 1.5, "corner": "tt", "p": {"w": table}, "n": {"w": table}})
    exact = weights_from_capacitors(caps)
    assert np.allclose(weight_errors_lsb(weights), weight_errors_lsb(exact), atol=5e-4)
    assert weight_errors_lsb(weights)[0] == pytest.approx(1.80, abs=0.02)


def test_superposition_refuses_bad_input():
    good = {code: [0.1] * 11 for code in block_weights.MEASURED}
    missing = dict(good)
    del missing[4]
    with pytest.raises(ValueError, match="needed"):
        block_weights.superpose(missing)
    with pytest.raises(ValueError, match="10 weights"):
        block_weights.superpose(good | {2: [0.1] * 10})
    for bad in (math.nan, -0.1, 0.0, "0.1", True):
        with pytest.raises(ValueError, match="not a positive number"):
            block_weights.superpose(good | {8: [0.1] * 10 + [bad]})


# MEASURED VALUES

def test_measured_values_give_each_side_its_own_weights():
    p_caps, n_caps = p_and_n_capacitors()
    tables = {side: {code: list(side_weights(caps, code)) for code in block_weights.MEASURED}
              for side, caps in (("p", p_caps), ("n", n_caps))}
    values = simulated_values(tables)
    for side in ("p", "n"):
        measured = block_weights.measured_weights(values, side)
        for code in block_weights.MEASURED:
            assert np.allclose(measured[code], tables[side][code], rtol=1e-6)
    assert not np.allclose(block_weights.measured_weights(values, "p")[0],
                           block_weights.measured_weights(values, "n")[0], rtol=1e-4)


def test_measured_values_refuse_bad_input():
    caps = nominal_capacitors()
    tables = {side: {code: list(side_weights(caps, code)) for code in block_weights.MEASURED} for side in "pn"}
    values = simulated_values(tables)

    missing = dict(values)
    del missing["y_on_n4_2"]
    with pytest.raises(harness.BenchError, match="y_on_n4_2 is missing"):
        block_weights.measured_weights(missing, "n")
    with pytest.raises(harness.BenchError, match="not a number"):
        block_weights.measured_weights(values | {"b_on_p9_0": math.nan}, "p")
    with pytest.raises(harness.BenchError, match="moved only"):
        block_weights.measured_weights(values | {"b_on_ps_8": 0.3}, "p")
    with pytest.raises(harness.BenchError, match="not positive"):
        block_weights.measured_weights(values | {"y_on_p0_1": 0.2}, "p")


def test_deck_measures_what_the_parser_reads():
    text = block_weights.deck(ENV)
    measured = set(re.findall(r"(?m)^\.meas tran (\w+) ", text))
    needed = set(simulated_values({side: {code: [0.1] * 11 for code in block_weights.MEASURED} for side in "pn"}))
    assert needed == measured
    assert text.startswith("CDAC weights") and text.rstrip().endswith(".end")
    assert len(re.findall(r"(?m)^Xtrim tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 trim3 trim2 trim1 trim0 0 trim_bank$", text)) == 1
    assert len(re.findall(r"(?m)^Xtop_plates yp xp yn xn inn rst rst_b vdd 0 top_plates$", text)) == 1


def test_deck_steps_follow_each_other_inside_their_segment():
    edges = []
    for code in block_weights.MEASURED:
        start, sample, first, end = block_weights.segment_times(code)
        assert start < sample < first < end
        for group in block_weights.GROUPS:
            on, off = block_weights.step_times(code, group)
            assert first <= on < off and off + block_weights.STEP <= end + 1e-15
            edges.append(on)
    assert block_weights.segment_times(0)[0] >= 0
    assert np.all(np.diff(edges) >= 2 * block_weights.STEP - 1e-15)


def reset_rise(text):
    """Time at which top_rst first leaves ground in a deck, and its level at time 0."""
    line = next(line for line in text.splitlines() if line.startswith("Vtop_rst_source "))
    values = [float(value) for value in re.search(r"PWL\((.*)\)", line)[1].split()]
    points = list(zip(values[::2], values[1::2]))
    return next(time for time, level in points if level > 0), points[0][1]


@pytest.mark.parametrize("make", [lambda: block_weights.deck(ENV), lambda: droop.deck(ENV, 8)])
def test_deck_holds_the_top_plates_open_before_the_first_reset(make):
    rise, start = reset_rise(make())
    assert start == 0
    assert rise >= 50e-9 - 1e-15
    assert reset_rise("Vtop_rst_source a 0 PWL(0 0 2e-08 0 2.1e-08 1.8)") == (2.1e-08, 0)
    with pytest.raises(StopIteration):
        reset_rise("Vtop_rst_source a 0 PWL(0 0 1e-06 0)")


# NOISE AND SEED

def test_seed():
    assert model_path.seed(ENV) == 1
    assert model_path.seed(ENV | {"seed": "7"}) == 7
    for bad in ("x", "-3", "1.5"):
        with pytest.raises(harness.BenchError, match="SIGNOFF_SEED"):
            model_path.seed(ENV | {"seed": bad})


def test_noise_deck_keeps_the_comparator_noise_method():
    source = model_path.NOISE_DECK.read_text()
    text = model_path.noise_deck(ENV, source)
    assert text.splitlines()[0] == source.splitlines()[0]
    assert '.include "header.spice"' in text and '.include "cells.spice"' in text
    assert len(re.findall(r"(?mi)^\.end\s*$", text)) == 1
    assert "print noise_uv_rms" in text
    # nominal devices, after the header that may switch mismatch on
    assert text.index(".param MC_MM_SWITCH=0") > text.index('.include "header.spice"')
    with pytest.raises(harness.BenchError, match="title"):
        model_path.noise_deck(ENV, "* no title\n.control\n.endc\n.end\n")
    with pytest.raises(harness.BenchError, match="control"):
        model_path.noise_deck(ENV, "title\nr1 a 0 1k\n.end\n")


def test_noise_figure():
    assert model_path.noise_figure({"noise_uv_rms": 195.0, "noise_cm068_uv_rms": 187.0}) == pytest.approx(195e-6)
    with pytest.raises(harness.BenchError, match="no noise_uv_rms"):
        model_path.noise_figure({"noise_cm068_uv_rms": 187.0})
    for bad in (0.0, -20.0, 5e4):
        with pytest.raises(harness.BenchError, match="plausible"):
            model_path.noise_figure({"noise_uv_rms": bad})


def test_sampling_noise_known_answer():
    # sqrt(2 kT / 1.75 pF) at 300.15 K is 68.8 uV, and 79.2 uV at 125 C.
    assert model_path.sampling_noise_v(27, 1.0) == pytest.approx(68.82e-6, rel=1e-3)
    assert model_path.sampling_noise_v(125, 0.91) == pytest.approx(79.25e-6 / 0.91, rel=1e-3)
    assert model_path.sampling_noise_v(-40, 1.0) < model_path.sampling_noise_v(27, 1.0)
    with pytest.raises(ValueError):
        model_path.sampling_noise_v(27, 0.0)


# TRIM SEARCH

def test_search_lands_on_the_best_code():
    weights = weights_from_capacitors(nominal_capacitors())
    converter = Converter(weights)
    convert = converter.convert_function(offset_v=2e-3, noise_v=0.3e-3, rng=np.random.default_rng(3), sample_noise_v=80e-6)
    found, count, noise_lsb = model_path.search_with(converter, convert, 0.3e-3, 80e-6)
    assert noise_lsb == pytest.approx(math.hypot(0.3e-3 / converter.input_gain(8), 80e-6) / lsb_volts(1.5))
    assert 2 <= count <= 20
    assert found.code == best_trim_code(weights)


@pytest.mark.parametrize("offset_lsb", [-15.0, -4.5, 0.0, 3.25, 15.0])
def test_search_does_not_depend_on_offset(offset_lsb):
    # The windows are centred on the measured offset, so the tester's path carries none.
    weights = weights_from_capacitors(nominal_capacitors())
    converter = Converter(weights)
    offset_v = offset_lsb * lsb_volts(1.5) * converter.input_gain(8)
    codes = []
    for offset in (0.0, offset_v):
        convert = converter.convert_function(offset_v=offset, noise_v=0.3e-3, rng=np.random.default_rng(5), sample_noise_v=80e-6)
        codes.append(model_path.search_with(converter, convert, 0.3e-3, 80e-6)[0].code)
    assert codes[0] == codes[1] == best_trim_code(weights)


@pytest.mark.parametrize("chosen, steps", [(6, 2), (10, 2), (8, 0)])
def test_code_figures_in_both_directions(chosen, steps):
    weights = weights_from_capacitors(nominal_capacitors())
    errors = weight_errors_lsb(weights)
    assert best_trim_code(weights) == 8
    figures = trimsearch.code_figures(chosen, weights)
    assert figures["code_error_steps"] == steps
    assert figures["weight_error_lsb"] == pytest.approx(errors[chosen])
    assert figures["best_weight_error_lsb"] == pytest.approx(errors[8])


# OFFSET

def test_threshold_figure():
    assert comparator_offset.threshold_figure({"threshold_uv": -2100.0, "bracket_uv": 6.1}) == pytest.approx(-2.1e-3)
    with pytest.raises(harness.BenchError, match="no bracket_uv"):
        comparator_offset.threshold_figure({"threshold_uv": 10.0})
    with pytest.raises(harness.BenchError, match="no threshold_uv"):
        comparator_offset.threshold_figure({"bracket_uv": 6.0})
    with pytest.raises(harness.BenchError, match="bracket"):
        comparator_offset.threshold_figure({"threshold_uv": 10.0, "bracket_uv": 5e3})


@pytest.mark.parametrize("common", [0.68, 0.82])
def test_offset_deck_bisects_with_checks(common):
    text = comparator_offset.offset_deck(ENV, common)
    assert text.startswith("comparator offset") and text.rstrip().endswith(".end")
    assert f"Vcommon common 0 {common:g}" in text and f"abs(start - {common:g})" in text
    assert "repeat 16" in text and "alterparam offset = $try" in text
    assert "Xcomparator top_p top_n comp_clk q q_b vdd vref 0 comparator" in text
    assert text.count("quit 1") == 4


def test_array_offset_from_the_weights():
    p_caps = nominal_capacitors()
    equal = Converter(weights_from_capacitors(p_caps))
    assert model_path.array_offset_v(equal) == 0.0

    weights = weights_from_capacitors(p_caps)
    heavy_n = weights.n.copy()
    heavy_n[:, 0] *= 1.001
    converter = Converter(parse_weights(weights.to_dict() | {"n": {"w": heavy_n.tolist()}}))
    # The N code 512 puts bit 9 at VREF, which bit 9 also samples at INN against.
    expected = -(weights.p[0, 0] * 0.001) * (1.5 - 0.75)
    assert model_path.array_offset_v(converter) == pytest.approx(expected, rel=1e-9)


def test_decision_offset_signs():
    converter = Converter(weights_from_capacitors(nominal_capacitors()))
    assert model_path.decision_offset_v(converter, 1e-3, 0.0) == pytest.approx(-1e-3)
    assert model_path.decision_offset_v(converter, 0.0, 0.2e-3) == pytest.approx(-0.2e-3)
    assert model_path.decision_offset_v(converter, -1e-3, -0.2e-3) == pytest.approx(1.2e-3)


@pytest.mark.parametrize("offset_v", [2e-3, -0.7e-3])
def test_midscale_offset_known_answer(offset_v):
    converter = Converter(weights_from_capacitors(nominal_capacitors()))
    expected = offset_v / converter.input_gain(8) / lsb_volts(1.5)
    assert model_bench.midscale_offset_lsb(converter, 8, offset_v) == pytest.approx(expected, rel=1e-6)
    assert model_bench.midscale_offset_lsb(converter, 8, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_midscale_offset_out_of_range_fails():
    converter = Converter(weights_from_capacitors(nominal_capacitors()))
    with pytest.raises(ValueError, match="64 LSB"):
        model_bench.midscale_offset_lsb(converter, 8, 0.2)


def test_smallest_trim_step_takes_either_sign():
    weights = weights_from_capacitors(nominal_capacitors())
    nominal = model_path.smallest_trim_step_lsb(weights)
    assert 0.19 < nominal < 0.21
    reversed_bank = dataclasses.replace(nominal_capacitors(), trim=tuple(reversed(nominal_capacitors().trim)))
    # TRIM[0] on the 2-unit capacitor: steps of +2, -1, -2.5 and -3.25 units, the smallest 1 unit
    step = model_path.smallest_trim_step_lsb(weights_from_capacitors(reversed_bank))
    assert 0.7 < step < 1.0
    flat = dataclasses.replace(nominal_capacitors(), trim=(0.0, 0.0, 0.0, 0.0))
    with pytest.raises(harness.BenchError, match="neighbouring trim codes"):
        model_path.smallest_trim_step_lsb(weights_from_capacitors(flat))


# OFFSET AT EACH INN

def path_with_offsets(offsets_v, droop_v=0.0):
    converter = Converter(weights_from_capacitors(nominal_capacitors()))
    zeros = {inn: 0.0 for inn in offsets_v}
    return model_path.ModelPath(converter, dict(offsets_v), zeros, zeros, 0.2e-3, 0.08e-3, trim=8, droop_v=droop_v)


def test_offset_between_levels_is_linear():
    path = path_with_offsets({0.0: 2e-3, 0.4: -1e-3, 0.75: 0.0, 1.5: 3e-3})
    assert path.offset_v(0.2) == pytest.approx(0.5e-3)
    assert path.offset_v(1.125) == pytest.approx(1.5e-3)
    assert list(path.offset_v([0.0, 1.5])) == pytest.approx([2e-3, 3e-3])


def test_offset_outside_the_levels_fails():
    path = path_with_offsets({0.0: 0.0, 1.5: 0.0})
    with pytest.raises(ValueError, match="outside"):
        path.offset_v(1.6)


def test_codes_take_the_offset_of_their_own_inn():
    lsb = lsb_volts(1.5)
    path = path_with_offsets({0.0: 0.0, 0.75: 0.0, 1.5: 0.0})
    inn = np.array([0.0, 1.5])
    inp = inn + np.array([100.5, -100.5]) * lsb
    plain = path.codes(inp, inn)
    # A positive decision offset keeps more bits, so the INN = 1.5 V pair reads 4 codes high.
    shifted = path_with_offsets({0.0: 0.0, 0.75: 0.0, 1.5: 4 * lsb * path.converter.input_gain(8)}).codes(inp, inn)
    assert shifted[0] == plain[0]
    assert shifted[1] - plain[1] in (4, 5)


def test_decision_offset_removes_the_array_part_at_its_inn():
    weights = weights_from_capacitors(nominal_capacitors())
    heavy_n = weights.n.copy()
    heavy_n[:, 0] *= 1.001
    converter = Converter(parse_weights(weights.to_dict() | {"n": {"w": heavy_n.tolist()}}))
    for inn in (0.0, 1.5):
        array = model_path.array_offset_v(converter, 0, inn)
        assert model_path.decision_offset_v(converter, 0.0, array, inn) == pytest.approx(0.0, abs=1e-12)
    assert model_path.array_offset_v(converter, 0, 0.0) != pytest.approx(model_path.array_offset_v(converter, 0, 1.5))


def test_common_mode_follows_inn():
    converter = Converter(weights_from_capacitors(nominal_capacitors()))
    low, high = model_path.common_mode_v(converter, 0.0), model_path.common_mode_v(converter, 1.5)
    assert 0.66 < low < 0.70 and 0.80 < high < 0.84


def test_midscale_offset_reads_the_droop():
    converter = Converter(weights_from_capacitors(nominal_capacitors()))
    # Bit 9 decides the mid-scale transition, at 0.5/9.5 of the conversion's droop.
    drooped = model_bench.midscale_offset_lsb(converter, 8, 0.0, droop_v=2e-3)
    assert drooped == pytest.approx(-2e-3 * 0.5 / 9.5 / converter.input_gain(8) / lsb_volts(1.5), rel=1e-3)
    assert drooped < 0


# SAMPLING-EDGE OFFSET

def front_values(offsets, levels=front_offset.LEVELS):
    values = {}
    for index, (level, offset) in enumerate(zip(levels, offsets)):
        values |= {f"start_yp_{index}": level + 1e-3, f"start_yn_{index}": level - 1e-3,
                   f"end_yp_{index}": 0.75 + offset, f"end_yn_{index}": 0.75}
    return values


def test_front_offsets_are_read_by_level():
    found = front_offset.offsets(front_values([-3e-3, -1e-3, 1e-3, 12e-3]))
    assert found == pytest.approx({0.0: -3e-3, 0.4: -1e-3, 0.75: 1e-3, 1.5: 12e-3})


def test_front_offset_missing_level_fails():
    values = front_values([0.0] * 4)
    del values["end_yn_3"]
    with pytest.raises(harness.BenchError, match="end_yn_3"):
        front_offset.offsets(values)


def test_front_offset_needs_the_top_plates_at_inn():
    values = front_values([0.0] * 4) | {"start_yn_1": 0.3}
    with pytest.raises(harness.BenchError, match="YN sat at 0.3000 V"):
        front_offset.offsets(values)


def test_front_offset_deck_measures_every_level_in_one_run():
    text = front_offset.deck(ENV)
    assert text.startswith("offset of the sampling edge") and text.rstrip().endswith(".end")
    assert "Rinn_source inn_source inn 2k" in text and "Rinp_source inp_source inp 1k" in text
    assert "sar_analog" in text and text.count(".tran ") == 1
    assert set(front_values([0.0] * 4)) <= set(re.findall(r"(?m)^\.meas tran (\w+) ", text))
    edges = [front_offset.times(index) for index in range(len(front_offset.LEVELS))]
    assert all(start < hold < sample < end for start, hold, sample, end in edges)
    assert all(edges[index][3] <= edges[index + 1][0] + 1e-15 for index in range(len(edges) - 1))


# DROOP

@pytest.mark.parametrize("order", [1, -1])
def test_droop_worst_takes_the_largest_magnitude(order):
    levels = list(droop.LEVELS)[::order]
    found = dict(zip(levels, [3e-6, -40e-6, 20e-6][::order]))
    assert droop.worst(found) == (0.75, -40e-6)


def test_droop_figures_are_in_microvolts():
    figures = droop.figures({0.0: 18.9e-6, 0.75: -17e-6, 1.5: -20.5e-6})
    assert figures["droop_uv"] == pytest.approx(-20.5)
    assert figures["droop_inn_v"] == 1.5
    assert figures["droop_inn0_uv"] == pytest.approx(18.9)


def test_droop_missing_level_fails():
    with pytest.raises(harness.BenchError, match="droop_2"):
        droop.droops({"droop_0": 0.0, "droop_1": 0.0})
    with pytest.raises(harness.BenchError, match="no droop"):
        droop.worst({})


def test_droop_deck_holds_the_p_side_next_to_a_transition():
    text = droop.deck(ENV, 5)
    assert text.startswith("droop of the top plates") and text.rstrip().endswith(".end")
    assert "foreach level 0 0.75 1.5" in text and "Xtop_plates yp xp yn xn inn rst rst_b vdd 0 top_plates" in text
    assert "Xcomparator yn yp comp_clk q q_b vdd vref 0 comparator" in text
    # Code 511 on P: bit 9 falls to ground and every LSB plate rises; code 512 on N.
    assert re.search(r"(?m)^Vbp9_source .*\{inp_level\} \S+ 0\)$", text)
    assert re.search(r"(?m)^Vbp0_source .* 1\.5\)$", text) and re.search(r"(?m)^Vbn0_source .* 0\)$", text)
    assert re.search(r"(?m)^Vbn9_source .* 1\.5\)$", text)
    # Trim code 5 turns on TRIM[0] and TRIM[2] only.
    assert "Vtrim0_source trim0_source 0 PWL(0 1.8)" in text and "Vtrim1_source trim1_source 0 PWL(0 0)" in text
    sample, first, last = droop.times()
    assert last - sample == pytest.approx(droop.CONVERSION)
