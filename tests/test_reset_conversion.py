import re
import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "bench"))
import harness  # noqa: E402
import reset_conversion as bench  # noqa: E402
import stimulus  # noqa: E402
from model.converter import lsb_volts  # noqa: E402

ENV = {"corner": "tt", "vdd": "1.8", "temp": "27", "dir": "/tmp", "header": "header.spice",
       "netlist": "cells.spice", "vref": 1.5, "seed": ""}
PERIOD = 1 / bench.CLOCK


# PRINTED FIGURES

def code_values(code, vdd=1.8, valid_after=True, valid_cut=0.02):
    values = {"valid_cut": valid_cut, "valid_after": vdd if valid_after else 0.0}
    for bit in range(10):
        values[f"data_{bit}"] = vdd if code >> bit & 1 else 0.01
    return values


@pytest.mark.parametrize("code", [0, 164, 677, 1023])
def test_decode_reads_the_conversion_after_reset(code):
    assert bench.decode(code_values(code), 1.8) == code


def test_decode_needs_valid_after_reset():
    with pytest.raises(harness.BenchError, match="VALID was low"):
        bench.decode(code_values(164, valid_after=False), 1.8)


def test_decode_refuses_a_published_cut_conversion():
    with pytest.raises(harness.BenchError, match="reset cut"):
        bench.decode(code_values(164, valid_cut=1.8), 1.8)


def test_decode_needs_every_measure():
    values = code_values(164)
    del values["data_3"]
    with pytest.raises(KeyError):
        bench.decode(values, 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_node_extremes_pick_the_worst_node(order):
    values = {}
    nodes = bench.NODES[::order]
    for index, node in enumerate(nodes):
        values[f"low_{node}"] = -0.01 * index
        values[f"high_{node}"] = 1.5 + 0.01 * index
    low, low_node, over, high_node = bench.node_extremes(values, 1.8)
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


def test_reset_falls_in_cycle_12_and_spans_two_edges():
    times = bench.timeline(PERIOD)
    cycle_12 = times["first"] + 12 * PERIOD
    assert cycle_12 < times["reset_fall"] < cycle_12 + PERIOD
    edges = [times["cut_end"] + index * PERIOD for index in range(10)]
    inside = [edge for edge in edges if times["reset_fall"] < edge < times["reset_rise"]]
    assert len(inside) == bench.RESET_EDGES == 2
    # One edge samples and nine run the silent conversion, then r0 of the conversion after reset
    assert times["after"] == pytest.approx(inside[-1] + (2 + stimulus.SILENT_CYCLES) * PERIOD)


def test_deck_watches_every_plate_from_the_reset_on():
    text = bench.deck(ENV)
    found = measures(text)
    times = bench.timeline(PERIOD)
    for node in ["yp", "yn", "bp9", "bn0", "sp", "sn", "tp0", "tn3"]:
        start, stop = found[f"low_{node}"]
        assert float(start) == pytest.approx(times["reset_fall"])
        assert float(stop) == pytest.approx(times["after"] + 3 * PERIOD)
        assert found[f"high_{node}"] == (start, stop)
    assert "Rinn_source inn_source inn 2k" in text and "Rinp_source inp_source inp 1k" in text


def test_deck_reads_the_one_conversion_after_reset():
    text = bench.deck(ENV)
    times = bench.timeline(PERIOD)
    due = times["after"] + 13.5 * PERIOD
    read = re.findall(r"(?m)^\.meas tran (valid_after|data_\d) find \S+ at=(\S+)", text)
    assert len(read) == 11 and all(float(at) == pytest.approx(due) for _, at in read)
    start, stop = measures(text)["valid_cut"]
    assert float(start) == pytest.approx(times["cut_end"] + 0.5 * PERIOD)
    assert float(stop) == pytest.approx(due - PERIOD)
    end = float(re.search(r"(?m)^\.tran \S+ (\S+)", text)[1])
    assert due < end < times["after"] + 14 * PERIOD


def test_reset_edges_stay_clear_of_clock_edges():
    times = bench.timeline(PERIOD)
    for name in ("reset_fall", "reset_rise"):
        phase = (times[name] / PERIOD - 0.25) % 0.5
        assert 0.15 < phase < 0.35, name
