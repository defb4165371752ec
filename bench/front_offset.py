"""YP - YN that sar_analog's own sampling edge leaves at code 512 with INP = INN, at each INN level."""

import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
import harness  # noqa: E402
import stimulus  # noqa: E402

LEVELS = (0.0, 0.4, 0.75, 1.5)
# The hold must recharge the bootstraps and the tracking must last the converter's three cycles.
# A 30 ns hold and 150 ns of tracking left the boost capacitors part-charged and read up to 68 mV
# at INN = 1.5 V at ss_cold; holds of 150 and 400 ns read alike.
HOLD, TRACK, SETTLE = 150e-9, 460e-9, 60e-9
BITS = range(9, -1, -1)
START_TOLERANCE = 5e-3         # top plates at INN before the sampling edge


def times(index):
    """Start of a level's segment, end of its hold, its sampling edge (r3) and its measurement."""
    start = index * (HOLD + TRACK + SETTLE)
    return start, start + HOLD, start + HOLD + TRACK, start + HOLD + TRACK + SETTLE


# DECK

def deck(env, levels=LEVELS):
    """For each level in turn: hold at code 512 while INP and INN move to the level, track INP = INN,
    then the r3 edge and code 512 on both sides.

    One run holds every level, so that every level sees the same devices of a mismatch sample. INP
    and INN sit on their own sources (1 kOhm and 2 kOhm), so the charge that each side's switches
    return at the edge meets the impedance it meets in the converter."""
    vdd = float(env["vdd"])
    track, drive, dac9, inn = [(0, 0)], [(0, 1)], [(0, 1)], [(0, levels[0])]
    trim = {bit: [(0, 0)] for bit in range(4)}
    dac = {bit: [(0, 0)] for bit in BITS}
    measures = []
    for index, level in enumerate(levels):
        start, hold, sample, end = times(index)
        track += [(start, 0), (hold, 1), (sample, 0)]
        drive += [(start, 1), (hold, 0), (sample, 1)]
        dac9 += [(start, 1), (hold, 0), (sample, 1)]
        inn.append((start + 2e-9, level))
        for node in ("yp", "yn"):
            measures += [f".meas tran start_{node}_{index} find v(xdut.{node}) at={sample - 5e-9:.12g}",
                         f".meas tran end_{node}_{index} find v(xdut.{node}) at={end:.12g}"]
    dac[9] = dac9
    lines = [harness.deck_head(env, "offset of the sampling edge of sar_analog at each INN"),
             *stimulus.supplies(vdd, env["vref"]),
             *stimulus.analog("inp", inn, "1k"), *stimulus.analog("inn", inn, "2k"), ""]
    lines += stimulus.analog_block(vdd, track, drive, dac, trim)
    lines += [".save v(xdut.yp) v(xdut.yn)", f".tran 5n {times(len(levels) - 1)[3] + 5e-9:.12g}", *measures]
    return "\n".join(lines) + "\n.end\n"


# FIGURES

def offsets(values, levels=LEVELS):
    """{INN: YP - YN} in volts, after a check that both top plates tracked INN before the edge."""
    found = {}
    for index, level in enumerate(levels):
        names = [f"{edge}_{node}_{index}" for edge in ("start", "end") for node in ("yp", "yn")]
        missing = [name for name in names if name not in values]
        if missing:
            raise harness.BenchError(f"the sampling-edge deck measured no {missing[0]} (INN = {level} V)")
        for node in ("yp", "yn"):
            if abs(values[f"start_{node}_{index}"] - level) > START_TOLERANCE:
                raise harness.BenchError(f"{node.upper()} sat at {values[f'start_{node}_{index}']:.4f} V before the "
                                         f"sampling edge, not at INN = {level} V")
        found[level] = values[f"end_yp_{index}"] - values[f"end_yn_{index}"]
    return found


def measure(env, levels=LEVELS):
    return offsets(harness.run(deck(env, levels), "front_offset", env["dir"]), levels)


def main():
    env = harness.environment()
    harness.report({f"front_offset_{index}_mv": value * 1e3 for index, value in enumerate(measure(env).values())})


if __name__ == "__main__":
    main()
