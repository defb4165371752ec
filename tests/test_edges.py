import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "bench"))
import edges  # noqa: E402
import harness  # noqa: E402

PERIOD = 1 / edges.CLOCK


# CODES AND THE DAC REGISTER

def test_ideal_code_clips_at_both_ends():
    assert edges.ideal_code(0.75, 0.0, 1.5) == 0
    assert edges.ideal_code(0.75, 1.5, 1.5) == 1023
    assert edges.ideal_code(1.5, 0.75, 1.5) == 0
    assert edges.ideal_code(0.0, 0.75, 1.5) == 1023


def test_ideal_code_follows_the_sign_of_the_difference():
    assert edges.ideal_code(0.75, 0.75 + 100 * 1.5 / 1024, 1.5) == 612
    assert edges.ideal_code(0.75 + 100 * 1.5 / 1024, 0.75, 1.5) == 412


def test_register_tries_each_bit_and_keeps_the_code():
    values = edges.register(0b1010011001)
    assert values[3] == 0b1000000000
    assert values[4] == 0b1100000000
    assert values[5] == 0b1010000000
    assert values[6] == 0b1011000000
    assert values[12] == 0b1010011001
    assert edges.register(0)[12] == 1


def test_dac_events_hold_the_code_through_r0_and_clear_the_lsb_at_r1():
    events = edges.dac_events(1023, 1, PERIOD)
    r0 = (edges.HOLD_CYCLES + edges.CYCLES) * PERIOD
    assert [level for time, level in events[0] if time < r0][-1] == 1
    assert [level for time, level in events[0] if time <= r0 + PERIOD][-1] == 0
    assert [level for time, level in events[9] if time <= r0 + PERIOD][-1] == 1
    assert events[9][-1] == (r0 + edges.TRACK_CYCLES * PERIOD, 1)


def test_phases_hold_first_then_track_three_cycles():
    track, drive = edges.phase_events(1, PERIOD)
    assert track[:3] == [(0.0, 0), (edges.HOLD_CYCLES * PERIOD, 1), ((edges.HOLD_CYCLES + 3) * PERIOD, 0)]
    assert [level for _, level in drive] == [1 - level for _, level in track]


# NODE EXTREMES

def extreme_values(low, high):
    values = {f"low_{name}": 0.1 for name in edges.NODES} | {f"high_{name}": 1.0 for name in edges.NODES}
    values["low_bp7"], values["high_sn"] = low, high
    return values


def test_extremes_pick_the_lowest_and_the_highest_over_vdd():
    assert edges.extremes(extreme_values(-0.3, 2.1), 1.8) == pytest.approx((-0.3, 0.3))
    assert edges.extremes(extreme_values(0.05, 0.9), 1.8) == pytest.approx((0.05, -0.8))


def test_extremes_refuse_a_missing_node():
    values = extreme_values(0.0, 1.0)
    del values["high_yn"]
    with pytest.raises(harness.BenchError, match="yn"):
        edges.extremes(values, 1.8)
