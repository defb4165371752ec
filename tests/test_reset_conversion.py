import re
import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "bench"))
import harness  # noqa: E402
import reset_conversion as bench  # noqa: E402
from model.converter import lsb_volts  # noqa: E402

ENV = {"corner": "tt", "vdd": "1.8", "temp": "27", "dir": "/tmp", "header": "header.spice",
       "netlist": "cells.spice", "vref": 1.5, "seed": ""}
PERIOD = 1 / bench.CLOCK


# PRINTED FIGURES

def code_values(found, vdd=1.8, valid=(True,) * 4, valid_cut=0.02):
    values = {"valid_cut": valid_cut}
    for index, code in enumerate(found):
        values[f"valid_{index}"] = vdd if valid[index] else 0.0
        for bit in range(10):
            values[f"data_{index}_{bit}"] = vdd if code >> bit & 1 else 0.01
    return values


def test_decode_reads_both_conversions_in_order():
    assert bench.decode(code_values([164, 677, 1023, 0]), 1.8) == [164, 677, 1023, 0]
    assert bench.decode(code_values([0, 1023, 677, 164]), 1.8) == [0, 1023, 677, 164]


@pytest.mark.parametrize("missing", range(4))
def test_decode_needs_valid_for_each_conversion(missing):
    valid = tuple(index != missing for index in range(4))
    with pytest.raises(harness.BenchError, match="VALID was low"):
        bench.decode(code_values([164] * 4, valid=valid), 1.8)


def test_decode_refuses_a_published_cut_conversion():
    with pytest.raises(harness.BenchError, match="reset cut"):
        bench.decode(code_values([164] * 4, valid_cut=1.8), 1.8)


def test_decode_needs_every_measure():
    values = code_values([164] * 4)
    del values["data_1_3"]
    with pytest.raises(KeyError):
        bench.decode(values, 1.8)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("prefix", ["", "normal_"])
def test_node_extremes_pick_the_worst_node(order, prefix):
    values = {}
    nodes = bench.NODES[::order]
    for index, node in enumerate(nodes):
        values[f"{prefix}low_{node}"] = -0.01 * index
        values[f"{prefix}high_{node}"] = 1.5 + 0.01 * index
    low, low_node, over, high_node = bench.node_extremes(values, 1.8, prefix)
    assert low == pytest.approx(-0.01 * (len(nodes) - 1)) and low_node == nodes[-1]
    assert over == pytest.approx(1.5 + 0.01 * (len(nodes) - 1) - 1.8) and high_node == nodes[-1]


def test_node_extremes_need_every_node():
    values = {f"{edge}_{node}": 0.5 for node in bench.NODES[1:] for edge in ("low", "high")}
    with pytest.raises(KeyError):
        bench.node_extremes(values, 1.8)


# DECK

def measures(text):
    return {name: (start, stop) for name, start, stop in
            re.findall(r"(?m)^\.meas tran (\w+) (?:min|max) \S+ from=(\S+) to=(\S+)", text)}


def test_mid_code_input():
    inn, inp = bench.mid_code((1.5, 164), 1.5)
    assert inn == 1.5 and inp == pytest.approx(1.5 + (164 - 512 + 0.5) * lsb_volts(1.5))
    assert bench.mid_code((0.0, 1023), 1.5)[1] == pytest.approx(0.7493, abs=1e-4)


def test_reset_falls_in_cycle_12_and_spans_its_edges():
    times = bench.timeline(PERIOD)
    cycle_12 = times["first"] + 12 * PERIOD
    assert cycle_12 < times["reset_fall"] < cycle_12 + PERIOD
    edges = [times["cut_end"] + index * PERIOD for index in range(10)]
    inside = [edge for edge in edges if times["reset_fall"] < edge < times["reset_rise"]]
    assert len(inside) == bench.RESET_EDGES
    assert times["after"] == pytest.approx(times["cut_end"] + bench.RESET_EDGES * PERIOD)


def test_deck_watches_every_plate_from_the_reset_on():
    text = bench.deck(ENV)
    found = measures(text)
    times = bench.timeline(PERIOD)
    for node in ["yp", "yn", "bp9", "bn0", "sp", "sn", "tp0", "tn3"]:
        start, stop = found[f"low_{node}"]
        assert float(start) == pytest.approx(times["reset_fall"])
        assert float(stop) > times["after"] + 2 * PERIOD
        assert f"high_{node}" in found
        start, stop = found[f"normal_low_{node}"]
        assert float(start) - times["normal"] == pytest.approx(times["reset_fall"] - times["cut_end"])
        assert float(stop) == pytest.approx(times["normal"] + 3 * PERIOD)
        assert f"normal_high_{node}" in found
    assert "Rinn_source inn_source inn 2k" in text and "Rinp_source inp_source inp 1k" in text


def test_reset_edges_stay_clear_of_clock_edges():
    times = bench.timeline(PERIOD)
    for name in ("reset_fall", "reset_rise"):
        phase = (times[name] / PERIOD - 0.25) % 0.5
        assert 0.15 < phase < 0.35, name
