"""YP - YN that sar_analog's own sampling edge leaves at code 512 with INP = INN, at each INN level."""

import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
import harness  # noqa: E402
import stimulus  # noqa: E402

LEVELS = (0.0, 0.4, 0.75, 1.5)
HOLD, TRACK, SETTLE = 30e-9, 120e-9, 60e-9
BITS = range(9, -1, -1)
START_TOLERANCE = 5e-3         # top plates at INN before the sampling edge


def times():
    """End of the hold, the sampling edge (r3), and the measurement."""
    sample = HOLD + TRACK
    return HOLD, sample, sample + SETTLE


# DECK

def control(levels=LEVELS):
    """One reset run a level, so that every level sees the same devices of a mismatch sample."""
    _, sample, measure = times()
    lines = [".control", "save v(xdut.yp) v(xdut.yn)", "let index = 0"]
    lines.append(f"foreach level {' '.join(f'{level:g}' for level in levels)}")
    lines += ["  alterparam inn_level = $level",
              "  reset",
              f"  tran 1n {measure + 5e-9:.12g}",
              f"  meas tran start_p find v(xdut.yp) at={sample - 5e-9:.12g} > /dev/null",
              f"  meas tran start_n find v(xdut.yn) at={sample - 5e-9:.12g} > /dev/null",
              f"  meas tran end_p find v(xdut.yp) at={measure:.12g} > /dev/null",
              f"  meas tran end_n find v(xdut.yn) at={measure:.12g} > /dev/null",
              f"  if (abs(start_p - $level) gt {START_TOLERANCE}) or (abs(start_n - $level) gt {START_TOLERANCE})",
              '    echo "error: the top plates did not track INN before the sampling edge"',
              "    quit 1",
              "  end",
              "  let front = end_p - end_n",
              '  echo "front_offset_$&index = $&front"',
              "  let index = index + 1",
              "end", ".endc"]
    return "\n".join(lines)


def deck(env, levels=LEVELS):
    """Hold at code 512, track INP = INN for TRACK, then the r3 edge and code 512 on both sides.

    INP and INN sit on their own sources (1 kOhm and 2 kOhm), so the charge that each side's
    switches return at the edge meets the impedance it meets in the converter."""
    vdd = float(env["vdd"])
    hold, sample, _ = times()
    track = [(0, 0), (hold, 1), (sample, 0)]
    drive = [(0, 1), (hold, 0), (sample, 1)]
    dac = {bit: [(0, 0)] for bit in BITS}
    dac[9] = [(0, 1), (hold, 0), (sample, 1)]
    trim = {bit: [(0, 0)] for bit in range(4)}
    lines = [harness.deck_head(env, "offset of the sampling edge of sar_analog at each INN"),
             *stimulus.supplies(vdd, env["vref"]), f".param inn_level={levels[0]:g}",
             "Vinp_source inp_source 0 {inn_level}", "Rinp_source inp_source inp 1k",
             "Vinn_source inn_source 0 {inn_level}", "Rinn_source inn_source inn 2k", ""]
    lines += stimulus.analog_block(vdd, track, drive, dac, trim)
    lines += [control(levels), ".end", ""]
    return "\n".join(lines)


# FIGURES

def offsets(values, levels=LEVELS):
    """{INN: YP - YN} in volts, from the deck's printed lines."""
    found = {}
    for index, level in enumerate(levels):
        name = f"front_offset_{index}"
        if name not in values:
            raise harness.BenchError(f"the sampling-edge deck printed no {name} (INN = {level} V)")
        found[level] = values[name]
    return found


def measure(env, levels=LEVELS):
    Path(env["dir"], ".spiceinit").write_text("set num_threads=1\n")
    return offsets(harness.run(deck(env, levels), "front_offset", env["dir"]), levels)


def main():
    env = harness.environment()
    harness.report({f"front_offset_{index}_mv": value * 1e3 for index, value in enumerate(measure(env).values())})


if __name__ == "__main__":
    main()
