"""Over-range pairs on the whole converter: the clipped codes, the in-range code after them against
the same pair converted again, and the voltage across every device in the reset and idle holds and
in the first trials of the over-range conversions."""

import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
import stimulus  # noqa: E402
import stress  # noqa: E402
from codes import decode, link_logic  # noqa: E402
from edges import GROUPS  # noqa: E402
from model.converter import lsb_volts  # noqa: E402

CLOCK = 6.5e6
CYCLES = 13
TRIM = 8                       # the nominal trim code
HIGH = (0.0, 1.5)              # (INN, INP), clips to 1023
LOW = (1.5, 0.0)               # clips to 0
IN_RANGE = (1.5, 300)          # (INN, code): INP in the middle of the code's step, after INN = 0
HOLD_CYCLES = 2                # EN low after the reset and after the second over-range conversion
# Conversions in order: (INN, INP or code, expected code or None for the in-range pair)
SEQUENCE = (("low", LOW, 0), ("high", HIGH, 1023), ("after", None, None), ("again", None, None))


def in_range_pair(vref):
    inn, code = IN_RANGE
    return inn, inn + (code - 512 + 0.5) * lsb_volts(vref)


def timeline(period):
    """Times of the run: edge k of CLK rises at (k - 0.75) periods. The power-up reset holds HIGH
    through its silent conversion and then holds it for HOLD_CYCLES; LOW and HIGH convert back to
    back, EN is low for HOLD_CYCLES, and the in-range pair converts twice."""
    edge = lambda k: (k - 0.75) * period                                   # noqa: E731
    reset_hold = edge(stimulus.RESET_CYCLES + 1)
    starts = [reset_hold + HOLD_CYCLES * period]
    starts.append(starts[-1] + CYCLES * period)
    idle = starts[-1] + CYCLES * period
    starts.append(idle + HOLD_CYCLES * period)
    starts.append(starts[-1] + CYCLES * period)
    end = starts[-1] + CYCLES * period
    return {"reset": (edge(1), edge(3)), "silent": (edge(3), reset_hold), "reset_hold": (reset_hold, starts[0]),
            "starts": starts, "idle": (idle, starts[2]), "end": end + 0.6 * period,
            "results": [start + (CYCLES + 0.5) * period for start in starts]}


def deck(env, label):
    vdd, vref = float(env["vdd"]), env["vref"]
    period = 1 / CLOCK
    times = timeline(period)
    pairs = [LOW, HIGH, in_range_pair(vref), in_range_pair(vref)]
    inn = [(0, HIGH[0])] + [(start + 2e-9, pair[0]) for start, pair in zip(times["starts"], pairs)]
    inp = [(0, HIGH[1])] + [(start + 2e-9, pair[1]) for start, pair in zip(times["starts"], pairs)]
    # EN is sampled at r0: low over the edges of both holds, high half a cycle before each start
    en = [(0, 0), (times["starts"][0] - 0.5 * period, 1), (times["idle"][0] - 0.5 * period, 0),
          (times["starts"][2] - 0.5 * period, 1)]
    lines = [harness.deck_head(env, "over-range pairs and the holds of the whole converter"),
             f'.include "{harness.ROOT}/circuit/giasplitsar.spice"',
             *stimulus.converter(vdd, vref, CLOCK, inp, inn, stimulus.power_up_reset(CLOCK), TRIM, en),
             stimulus.OPTIONS, stimulus.transient(times["end"]),
             ".control", "run", "set filetype=binary", f"write {label}.raw"]
    for index, at in enumerate(times["results"]):
        lines += [f"meas tran valid_{index} find v(valid) at={at:.12g}"]
        lines += [f"meas tran data_{index}_{bit} find v(data{bit}) at={at:.12g}" for bit in range(10)]
    lines += [".endc"]
    return "\n".join(lines) + "\n.end\n"


def windows(times, period):
    """Stress windows: the holds (the reset steps, the reset hold after the silent conversion and the
    idle hold), the first trial of each over-range conversion (r3 to r4), the rest of those
    conversions, and the in-range conversions."""
    silent = times["silent"][0] - 3 * period            # the silent conversion's r0, had it tracked
    over = [silent, *times["starts"][:2]]
    return {"hold": [times["reset"], times["reset_hold"], times["idle"]],
            "first_trial": [(start + 3 * period, start + 4 * period) for start in over],
            "over_range_rest": [(start, start + 3 * period) for start in over[1:]]
                               + [(start + 4 * period, start + CYCLES * period) for start in over],
            "in_range": [(times["starts"][2], times["end"])]}


def main():
    env = harness.environment()
    link_logic(env)
    label = "overrange"
    folder = Path(env["dir"])
    values = harness.run(deck(env, label), label, folder)
    vdd = float(env["vdd"])
    codes = [int(code) for code in decode(values, vdd, len(SEQUENCE))]
    period = 1 / CLOCK
    rows = stress.stress(stress.flatten(folder / f"{label}.sp", "xdut"), stress.read_raw(folder / f"{label}.raw"),
                         windows(timeline(period), period))
    (folder / f"{label}.raw").unlink()
    groups = {name: [prefix.replace("xdut.", "xdut.xanalog.", 1) for prefix in prefixes] for name, prefixes in GROUPS.items()}
    found = {name: stress.summary(found, groups) for name, found in rows.items()}
    for name, summary in found.items():
        (folder / f"{label}_{name}_stress.txt").write_text(stress.report_lines(summary))

    clip_errors = sum(code != expected for (_, _, expected), code in zip(SEQUENCE, codes) if expected is not None)
    figures = {"clip_errors": clip_errors, "recovery_error_codes": abs(codes[2] - codes[3]),
               "hold_device_max_v": found["hold"]["device_max_v"],
               "in_range_device_max_v": found["in_range"]["device_max_v"],
               "first_trial_device_max_v": found["first_trial"]["device_max_v"],
               "first_trial_above_rating_ns": found["first_trial"]["above_rating_s"] * 1e9,
               "over_range_rest_device_max_v": found["over_range_rest"]["device_max_v"],
               "hold_thick_oxide_max_v": found["hold"]["thick_oxide_max_v"]}
    for name, summary in found.items():
        figures |= {f"{name}_device_held_max_v": summary["device_held_max_v"],
                    f"{name}_own_device_max_v": summary["own_device_max_v"],
                    f"{name}_kit_cell_max_v": summary["kit_cell_max_v"]}
        figures |= {f"{name}_{group}": summary[group] for group in GROUPS}
    figures |= {f"code_{name}": code for (name, _, _), code in zip(SEQUENCE, codes)}
    harness.report(figures)


if __name__ == "__main__":
    main()
