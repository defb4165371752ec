import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "bench"))
import overrange  # noqa: E402
import stimulus  # noqa: E402

PERIOD = 1 / overrange.CLOCK


def edge(k):
    return (k - 0.75) * PERIOD


def test_conversions_start_after_each_hold():
    times = overrange.timeline(PERIOD)
    # The power-up reset's silent conversion ends at edge 12, and the reset hold lasts two edges.
    assert times["reset_hold"] == pytest.approx((edge(stimulus.RESET_CYCLES + 1), edge(stimulus.RESET_CYCLES + 3)))
    starts = times["starts"]
    assert starts[1] - starts[0] == pytest.approx(overrange.CYCLES * PERIOD)
    assert times["idle"][0] == pytest.approx(starts[1] + overrange.CYCLES * PERIOD)
    assert starts[2] - times["idle"][0] == pytest.approx(overrange.HOLD_CYCLES * PERIOD)
    assert times["end"] > times["results"][-1]


def test_windows_take_one_cycle_from_each_first_trial():
    times = overrange.timeline(PERIOD)
    windows = overrange.windows(times, PERIOD)
    assert len(windows["first_trial"]) == 3
    for start, stop in windows["first_trial"]:
        assert stop - start == pytest.approx(PERIOD)
    assert windows["first_trial"][0][0] == pytest.approx(edge(3))
    assert windows["in_range"][0][0] == pytest.approx(times["starts"][2])


def test_in_range_pair_sits_mid_code():
    inn, inp = overrange.in_range_pair(1.5)
    assert inn == 1.5
    assert (inp - inn) / (1.5 / 1024) + 512 == pytest.approx(300.5)


def test_decode_refuses_a_missing_result():
    values = {f"valid_{index}": 1.8 for index in range(4)} | {f"data_{index}_{bit}": 0.0 for index in range(4) for bit in range(10)}
    assert list(overrange.decode(values, 1.8, 4)) == [0, 0, 0, 0]
    values["valid_2"] = 0.0
    with pytest.raises(Exception, match="conversion 2"):
        overrange.decode(values, 1.8, 4)
