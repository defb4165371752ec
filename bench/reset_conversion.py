"""Reset in the last cycle of a conversion on the whole converter: the extremes of the top plates and
every bottom plate while reset runs, the same extremes where a conversion of the same input ends
without reset, and the first conversion after reset against the next one."""

import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
import stimulus  # noqa: E402
import codes  # noqa: E402
from edges import ideal_code  # noqa: E402
from model.converter import lsb_volts  # noqa: E402

CLOCK = 6.5e6
CYCLES = 13
RESET_CYCLES = 3               # power-up reset, as in the codes bench
TRIM = 8                       # the nominal trim code
# Code 1023 at INN = 0 took YP to -0.6 V when reset cleared the code while the top plates floated.
BEFORE = (0.0, 1023)           # (INN, code) of the conversion that reset cuts
AFTER = (1.5, 164)             # (INN, code) of the two conversions after it
RESET_AT = 0.25                # fraction of cycle 12 at which RST_N falls
RESET_EDGES = 4                # rising edges of CLK while RST_N is low
# After reset: the second input twice, then the first input twice, whose second conversion ends
# as the cut one would have without reset.
CONVERSIONS = ("after", "repeat", "again", "normal")
NODES = ["yp", "yn", *(f"b{side}{bit}" for side in "pn" for bit in range(9, -1, -1)), "sp", "sn",
         *(f"t{side}{bit}" for side in "pn" for bit in range(3, -1, -1))]


def timeline(period):
    """Start of each conversion (r0), RST_N edges and the end of the run, in seconds."""
    first = (RESET_CYCLES + 0.25) * period
    reset_fall = first + (CYCLES - 1 + RESET_AT) * period
    cut_end = first + CYCLES * period                        # r0 at which the cut conversion would end
    reset_rise = cut_end + (RESET_EDGES - 0.75) * period      # in the high phase, clear of both edges
    after = cut_end + RESET_EDGES * period
    return {"first": first, "reset_fall": reset_fall, "cut_end": cut_end, "reset_rise": reset_rise,
            "after": after, "repeat": after + CYCLES * period, "again": after + 2 * CYCLES * period,
            "normal": after + 3 * CYCLES * period, "end": after + 4 * CYCLES * period + 0.6 * period}


def mid_code(pair, vref):
    """(INN, INP) with INP in the middle of the code's step."""
    inn, code = pair
    return inn, inn + (code - 512 + 0.5) * lsb_volts(vref)


def deck(env, clock_hz=CLOCK):
    vdd = float(env["vdd"])
    period = 1 / clock_hz
    times = timeline(period)
    (inn_before, inp_before), (inn_after, inp_after) = mid_code(BEFORE, env["vref"]), mid_code(AFTER, env["vref"])
    inp = [(0, inp_before), (times["after"] + 2e-9, inp_after), (times["again"] + 2e-9, inp_before)]
    inn = [(0, inn_before), (times["after"] + 2e-9, inn_after), (times["again"] + 2e-9, inn_before)]
    rst_n = [(0, 1), (5e-9, 0), ((RESET_CYCLES - 0.5) * period, 1), (times["reset_fall"], 0), (times["reset_rise"], 1)]
    lines = [harness.deck_head(env, "reset in the last cycle of a conversion of the whole converter"),
             f'.include "{harness.ROOT}/circuit/giasplitsar.spice"',
             *stimulus.converter(vdd, env["vref"], clock_hz, inp, inn, rst_n, TRIM),
             f".tran 5n {times['end']:.12g}"]

    # VALID must stay low from the cut conversion's r0 to the first conversion after reset.
    lines += [f".meas tran valid_cut max v(valid) from={times['cut_end'] + 0.5 * period:.12g} "
              f"to={times['after'] + CYCLES * period - 0.5 * period:.12g}"]
    for index, name in enumerate(CONVERSIONS):
        at = times[name] + CYCLES * period + 0.5 * period
        lines += [f".meas tran valid_{index} find v(valid) at={at:.12g}"]
        lines += [f".meas tran data_{index}_{bit} find v(data{bit}) at={at:.12g}" for bit in range(10)]

    # From the fall of RST_N to the end of the first tracking after it, and over the same stretch
    # where the second conversion of the first input ends without reset.
    windows = {"": (times["reset_fall"], times["after"] + 3 * period),
               "normal_": (times["normal"] - (1 - RESET_AT) * period, times["normal"] + 3 * period)}
    for prefix, (start, stop) in windows.items():
        for node in NODES:
            lines += [f".meas tran {prefix}low_{node} min v(xdut.xanalog.{node}) from={start:.12g} to={stop:.12g}",
                      f".meas tran {prefix}high_{node} max v(xdut.xanalog.{node}) from={start:.12g} to={stop:.12g}"]
    return "\n".join(lines) + "\n.end\n"


def decode(values, vdd):
    """The codes of the conversions after reset; each must be published, and the cut conversion must not be."""
    if values["valid_cut"] > vdd / 2:
        raise harness.BenchError("VALID rose for the conversion that reset cut")
    found = []
    for index in range(len(CONVERSIONS)):
        if values[f"valid_{index}"] < vdd / 2:
            raise harness.BenchError(f"conversion {index} after reset: VALID was low when its result was due")
        found.append(sum((values[f"data_{index}_{bit}"] > vdd / 2) << bit for bit in range(10)))
    return found


def node_extremes(values, vdd, prefix=""):
    """Lowest voltage, and highest above VDD, with the node of each, over NODES."""
    low = min(NODES, key=lambda node: values[f"{prefix}low_{node}"])
    high = max(NODES, key=lambda node: values[f"{prefix}high_{node}"])
    return values[f"{prefix}low_{low}"], low, values[f"{prefix}high_{high}"] - vdd, high


def main():
    env = harness.environment()
    codes.link_logic(env)
    values = harness.run(deck(env), "reset_conversion", env["dir"])
    vdd = float(env["vdd"])
    after, repeat, again, normal = decode(values, vdd)
    low, _, over, _ = node_extremes(values, vdd)
    normal_low, _, normal_over, _ = node_extremes(values, vdd, "normal_")
    ideal = ideal_code(*mid_code(AFTER, env["vref"]), env["vref"])
    figures = {"node_low_v": low, "node_over_vdd_v": over, "normal_node_low_v": normal_low,
               "normal_node_over_vdd_v": normal_over, "code_after_reset": after, "code_repeat": repeat,
               "code_ideal": ideal, "after_reset_error_lsb": abs(after - repeat), "ideal_error_lsb": abs(after - ideal),
               "code_again": again, "code_normal": normal}
    figures |= {f"{prefix}{edge}_{node}_v": values[f"{prefix}{edge}_{node}"]
                for prefix in ("", "normal_") for node in NODES for edge in ("low", "high")}
    harness.report(figures)


if __name__ == "__main__":
    main()
