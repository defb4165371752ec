"""Reset in the last cycle of a conversion on the whole converter: the extremes of the top plates and
every bottom plate while reset runs, VALID held low for the cut conversion, and the first conversion
after reset against the ideal code."""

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
RESET_CYCLES = stimulus.RESET_CYCLES  # power-up reset, as in the codes bench
TRIM = 8                       # the nominal trim code
# Code 1023 at INN = 0 took YP to -0.6 V when reset cleared the code while the top plates floated.
BEFORE = (0.0, 1023)           # (INN, code) of the conversion that reset cuts
AFTER = (1.5, 164)             # (INN, code) of the conversion after it
RESET_AT = 0.25                # fraction of cycle 12 at which RST_N falls
RESET_EDGES = 2                # rising edges of CLK while RST_N is low
NODES = ["yp", "yn", *(f"b{side}{bit}" for side in "pn" for bit in range(9, -1, -1)), "sp", "sn",
         *(f"t{side}{bit}" for side in "pn" for bit in range(3, -1, -1))]


def timeline(period):
    """Start of each conversion (r0), RST_N edges and the end of the run, in seconds."""
    first = (RESET_CYCLES + 0.25) * period
    reset_fall = first + (CYCLES - 1 + RESET_AT) * period
    cut_end = first + CYCLES * period                        # r0 at which the cut conversion would end
    reset_rise = cut_end + (RESET_EDGES - 0.75) * period      # in the high phase, clear of both edges
    # The edge after the last one in reset samples and the silent conversion follows, so the
    # conversion starts that many edges later.
    after = cut_end + (RESET_EDGES + 1 + stimulus.SILENT_CYCLES) * period
    return {"first": first, "reset_fall": reset_fall, "cut_end": cut_end, "reset_rise": reset_rise,
            "after": after, "end": after + CYCLES * period + 0.6 * period}


def mid_code(pair, vref):
    """(INN, INP) with INP in the middle of the code's step."""
    inn, code = pair
    return inn, inn + (code - 512 + 0.5) * lsb_volts(vref)


def deck(env, clock_hz=CLOCK):
    vdd = float(env["vdd"])
    period = 1 / clock_hz
    times = timeline(period)
    (inn_before, inp_before), (inn_after, inp_after) = mid_code(BEFORE, env["vref"]), mid_code(AFTER, env["vref"])
    inp = [(0, inp_before), (times["after"] + 2e-9, inp_after)]
    inn = [(0, inn_before), (times["after"] + 2e-9, inn_after)]
    rst_n = [*stimulus.power_up_reset(clock_hz), (times["reset_fall"], 0), (times["reset_rise"], 1)]
    lines = [harness.deck_head(env, "reset in the last cycle of a conversion of the whole converter"),
             f'.include "{harness.ROOT}/circuit/giasplitsar.spice"',
             *stimulus.converter(vdd, env["vref"], clock_hz, inp, inn, rst_n, TRIM),
             stimulus.OPTIONS, stimulus.transient(times["end"])]

    # VALID must stay low from the cut conversion's r0 to the first conversion after reset.
    at = times["after"] + CYCLES * period + 0.5 * period
    lines += [f".meas tran valid_cut max v(valid) from={times['cut_end'] + 0.5 * period:.12g} to={at - period:.12g}",
              f".meas tran valid_after find v(valid) at={at:.12g}"]
    lines += [f".meas tran data_{bit} find v(data{bit}) at={at:.12g}" for bit in range(10)]

    # From the fall of RST_N to the end of the first tracking after it
    start, stop = times["reset_fall"], times["after"] + 3 * period
    for node in NODES:
        lines += [f".meas tran low_{node} min v(xdut.xanalog.{node}) from={start:.12g} to={stop:.12g}",
                  f".meas tran high_{node} max v(xdut.xanalog.{node}) from={start:.12g} to={stop:.12g}"]
    return "\n".join(lines) + "\n.end\n"


def decode(values, vdd):
    """The code of the conversion after reset, which must be published while the cut one is not."""
    if values["valid_cut"] > vdd / 2:
        raise harness.BenchError("VALID rose for the conversion that reset cut")
    if values["valid_after"] < vdd / 2:
        raise harness.BenchError("conversion after reset: VALID was low when its result was due")
    return sum((values[f"data_{bit}"] > vdd / 2) << bit for bit in range(10))


def node_extremes(values, vdd):
    """Lowest voltage, and highest above VDD, with the node of each, over NODES."""
    low = min(NODES, key=lambda node: values[f"low_{node}"])
    high = max(NODES, key=lambda node: values[f"high_{node}"])
    return values[f"low_{low}"], low, values[f"high_{high}"] - vdd, high


def main():
    env = harness.environment()
    codes.link_logic(env)
    values = harness.run(deck(env), "reset_conversion", env["dir"])
    vdd = float(env["vdd"])
    after = decode(values, vdd)
    low, _, over, _ = node_extremes(values, vdd)
    ideal = ideal_code(*mid_code(AFTER, env["vref"]), env["vref"])
    figures = {"node_low_v": low, "node_over_vdd_v": over, "code_after_reset": after, "code_ideal": ideal,
               "ideal_error_lsb": abs(after - ideal)}
    figures |= {f"{edge}_{node}_v": values[f"{edge}_{node}"] for node in NODES for edge in ("low", "high")}
    harness.report(figures)


if __name__ == "__main__":
    main()
