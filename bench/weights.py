"""Measures the CDAC weights of sar_analog at the bench's corner for every trim code and writes them as JSON."""

import json
import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
import harness  # noqa: E402
import stimulus  # noqa: E402
from block_weights import MEASURED, superpose  # noqa: E402

INN = 0.75
INP_A, INP_B = 0.25, 0.5      # keeps YP between 0.3 and 1.0 V during the bit steps
TRACK, SETTLE, STEP = 120e-9, 30e-9, 30e-9
BITS = range(9, -1, -1)
FIRST = 2 * (TRACK + 2 * SETTLE) + 20 * STEP
OTHER = TRACK + 2 * SETTLE + 12 * STEP


def segment_times(trim):
    """Trim 0 measures every group; the single-bit codes step bits 5 to 0 only, since the trim
    bank scales the MSB and S weights all by one factor, which bit 5 shows."""
    if trim == 0:
        sample_a = TRACK
        track_b = sample_a + 2 * SETTLE
        sample_b = track_b + TRACK
        return 0.0, sample_a, track_b, sample_b, sample_b + 2 * SETTLE, BITS
    start = FIRST + (MEASURED.index(trim) - 1) * OTHER
    sample_b = start + TRACK
    return start, None, start, sample_b, sample_b + 2 * SETTLE, range(5, -1, -1)


def offset_times():
    """After the trim segments: track with INP = INN, then hold code 512 on both sides."""
    start = FIRST + (len(MEASURED) - 1) * OTHER
    return start, start + TRACK, start + TRACK + 2 * SETTLE


def deck(env):
    vdd = float(env["vdd"])
    track, drive, inp = [(0, 1)], [(0, 0)], [(0, INP_A)]
    dac = {bit: [(0, 0)] for bit in BITS}
    trim = {bit: [(0, 0)] for bit in range(4)}
    measures = []
    for code in MEASURED:
        start, sample_a, track_b, sample_b, steps, bits = segment_times(code)
        for bit in range(4):
            trim[bit].append((start + 5e-9, code >> bit & 1))
        if sample_a is not None:
            track += [(start, 1), (sample_a, 0)]
            drive += [(start, 0), (sample_a, 1)]
            measures += [f".meas tran inp_a_{code} find v(inp) at={sample_a - 5e-9:.12g}",
                         f".meas tran yp_a_{code} find v(xdut.yp) at={sample_a + 2 * SETTLE - 5e-9:.12g}"]
        track += [(track_b, 1), (sample_b, 0)]
        drive += [(track_b, 0), (sample_b, 1)]
        inp += [(track_b + 10e-9, INP_B)]
        measures += [f".meas tran inp_b_{code} find v(inp) at={sample_b - 5e-9:.12g}",
                     f".meas tran yp_b_{code} find v(xdut.yp) at={sample_b + 2 * SETTLE - 5e-9:.12g}"]
        for index, bit in enumerate(bits):
            on = steps + 2 * index * STEP
            dac[bit] += [(on, 1), (on + STEP, 0)]
            node = f"xdut.bp{bit}"
            for state, time in (("on", on + STEP - 3e-9), ("off", on + 2 * STEP - 3e-9)):
                measures += [f".meas tran y_{state}_{bit}_{code} find v(xdut.yp) at={time:.12g}",
                             f".meas tran b_{state}_{bit}_{code} find v({node}) at={time:.12g}"]
    start, sample, end = offset_times()
    track += [(start, 1), (sample, 0)]
    drive += [(start, 0), (sample, 1)]
    inp += [(start + 10e-9, INN)]
    dac[9] += [(sample, 1), (end, 0)]
    measures += [f".meas tran offset_yp find v(xdut.yp) at={end - 5e-9:.12g}",
                 f".meas tran offset_yn find v(xdut.yn) at={end - 5e-9:.12g}"]
    lines = [harness.deck_head(env, "CDAC weights of sar_analog for every trim code"),
             *stimulus.supplies(vdd, env["vref"]),
             *stimulus.analog("inp", inp, "1k"), *stimulus.analog("inn", [(0, INN)], "1k")]
    lines += stimulus.analog_block(vdd, track, drive, dac, trim)
    lines += [f".tran 5n {end + 10e-9:.12g}", *measures]
    return "\n".join(lines) + "\n.end\n"


def step_weight(values, bit, code):
    dy = values[f"y_on_{bit}_{code}"] - values[f"y_off_{bit}_{code}"]
    dv = values[f"b_on_{bit}_{code}"] - values[f"b_off_{bit}_{code}"]
    if dv < 0.5:
        raise harness.BenchError(f"bit {bit} at trim {code}: the plate moved only {dv:.3f} V")
    return dy / dv


def weights(values):
    """w_j = dY/dV of each bit's plate, and ws from the total sampled weight less the MSB bits,
    for the simulated trim codes; the others follow by superposition."""
    first = {bit: step_weight(values, bit, 0) for bit in BITS}
    sampled = -(values["yp_a_0"] - values["yp_b_0"]) / (values["inp_a_0"] - values["inp_b_0"])
    first["s"] = sampled - sum(first[bit] for bit in range(5, 10))
    measured = {0: [first[bit] for bit in BITS] + [first["s"]]}
    for code in MEASURED[1:]:
        scale = step_weight(values, 5, code) / first[5]
        measured[code] = ([first[bit] * scale for bit in range(9, 5, -1)]
                          + [step_weight(values, bit, code) for bit in range(5, -1, -1)] + [first["s"] * scale])
    return superpose(measured)


def measure(env):
    """The weights table of both sides, and YP - YN at code 512 after sampling INP = INN, which is
    the offset that the switches and the array add at the comparator."""
    values = harness.run(deck(env), "weights", env["dir"])
    table = weights(values)
    # The N side is the same circuit as the P side, so it takes the P weights.
    return {"vref": env["vref"], "corner": env["corner"], "p": {"w": table}, "n": {"w": table}}, values["offset_yp"] - values["offset_yn"]


def main():
    env = harness.environment()
    result, offset = measure(env)
    Path(env["dir"], "weights.json").write_text(json.dumps(result, indent=1))
    harness.report({"w9_t0": result["p"]["w"][0][0], "w4_t0": result["p"]["w"][0][5], "ws_t0": result["p"]["w"][0][10],
                    "front_offset_mv": offset * 1e3})


if __name__ == "__main__":
    main()
