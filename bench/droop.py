"""Droop of YP - YN over a conversion on a block deck of the array, with top_plates open, the
comparator on the top plates and the trim switches at the searched code, at each INN level."""

import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import block_weights  # noqa: E402
import harness  # noqa: E402
import stimulus  # noqa: E402
from model.converter import N_SIDE_CODE, lsb_volts  # noqa: E402

LEVELS = (0.0, 0.75, 1.5)
P_CODE = 511
HOLD, TRACK, DELAY, SETTLE = 50e-9, 120e-9, 10e-9, 40e-9
CONVERSION = 1.5e-6            # from the sampling instant to the last decision
START_TOLERANCE = 5e-3
# Leakage of a fraction of a nanoamp moves a top plate by tens of microvolts, below what the
# default tolerance resolves on a 0.75 V node.
TOLERANCE = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"


def times():
    """Sampling edge, the first reading once code 512 has settled, and the last decision."""
    sample = HOLD + TRACK
    first = sample + DELAY + SETTLE
    return sample, first, sample + CONVERSION


# DECK

def control(levels=LEVELS):
    sample, first, last = times()
    lines = [".control", "save v(yp) v(yn)", "let index = 0",
             f"foreach level {' '.join(f'{level:g}' for level in levels)}",
             "  alterparam inn_level = $level",
             "  reset",
             f"  tran 2n {last + 5e-9:.12g}",
             f"  meas tran start_p find v(yp) at={sample - 5e-9:.12g} > /dev/null",
             f"  meas tran start_n find v(yn) at={sample - 5e-9:.12g} > /dev/null",
             f"  meas tran first_p find v(yp) at={first:.12g} > /dev/null",
             f"  meas tran first_n find v(yn) at={first:.12g} > /dev/null",
             f"  meas tran last_p find v(yp) at={last:.12g} > /dev/null",
             f"  meas tran last_n find v(yn) at={last:.12g} > /dev/null",
             f"  if (abs(start_p - $level) gt {START_TOLERANCE}) or (abs(start_n - $level) gt {START_TOLERANCE})",
             '    echo "error: the top plates did not track INN before the sampling edge"',
             "    quit 1",
             "  end",
             "  let droop = (last_p - last_n) - (first_p - first_n)",
             "  let drift = last_p - first_p",
             '  echo "droop_$&index = $&droop"',
             '  echo "drift_$&index = $&drift"',
             "  let index = index + 1",
             "end", ".endc"]
    return "\n".join(lines)


def deck(env, trim, levels=LEVELS):
    """Hold at code 512, track with the sampling plates at INP = INN - LSB/2 (P) and INN (N), then
    open top_plates and drive code 511 on the P side and 512 on the N side.

    YP then sits next to YN at the decision common mode of that INN, as at every late decision,
    while XP is at its highest (every LSB plate at VREF) and XN at ground. At code 512 on both
    sides the two halves are the same circuit, and their droop cancels exactly."""
    vdd, vref = float(env["vdd"]), float(env["vref"])
    hold, sample = HOLD, times()[0]
    code = sample + DELAY
    lines = [harness.deck_head(env, "droop of the top plates over a conversion at each INN"), TOLERANCE,
             *stimulus.supplies(vdd, vref), f".param inn_level={levels[0]:g}",
             "Vinn_source inn_source 0 {inn_level}", "Rinn_source inn_source inn 2k", "Cwinn inn 0 40f", ""]
    lines.append(f".param inp_level={{inn_level - {lsb_volts(vref) / 2:.6g}}}")
    for side in block_weights.SIDES:
        converted = P_CODE if side == "p" else N_SIDE_CODE
        sampled = "{inp_level}" if side == "p" else "{inn_level}"
        for group in block_weights.GROUPS:
            node = block_weights.plate(side, group)
            held = vref if group == "9" else 0.0
            final = vref if group != "s" and converted >> int(group) & 1 else 0.0
            tracked = sampled if group in block_weights.SAMPLING else f"{0.0:g}"
            points = (f"0 {held:g} {hold:.12g} {held:g} {hold + stimulus.EDGE:.12g} {tracked} "
                      f"{code:.12g} {tracked} {code + stimulus.EDGE:.12g} {final:g}")
            lines += [f"V{node}_source {node}_source 0 PWL({points})", f"R{node}_source {node}_source {node} 1k"]
    lines += ["", *stimulus.logic("top_rst", [(0, 0), (hold, 1), (sample, 0)], vdd),
              "Xreset_buffer top_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_8",
              "Xreset_inverter top_rst 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_8",
              "Cwrst rst 0 20f", "Cwrstb rst_b 0 20f"]
    for bit in range(4):
        lines += stimulus.logic(f"trim{bit}", [(0, trim >> bit & 1)], vdd)
    lines += stimulus.logic("comp_clk", [(0, 0)], vdd)

    ports = " ".join(f"y{side} x{side} " + " ".join(f"b{side}{bit}" for bit in block_weights.BITS) + f" s{side} "
                     + " ".join(f"t{side}{bit}" for bit in range(3, -1, -1)) for side in block_weights.SIDES)
    lines += ["", f"Xarray {ports} 0 cdac_array", f"Xwires {ports} 0 cdac_wires",
              "Xtop_plates yp xp yn xn inn rst rst_b vdd 0 top_plates",
              "Xtrim tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 trim3 trim2 trim1 trim0 0 trim_bank"]
    lines += ["Xcomparator yn yp comp_clk q q_b vdd vref 0 comparator", "", control(levels), ".end", ""]
    return "\n".join(lines)


# FIGURES

def droops(values, levels=LEVELS):
    """{INN: change of YP - YN over the conversion} in volts."""
    found = {}
    for index, level in enumerate(levels):
        name = f"droop_{index}"
        if name not in values:
            raise harness.BenchError(f"the droop deck printed no {name} (INN = {level} V)")
        found[level] = values[name]
    return found


def worst(found):
    """The INN level and droop of largest magnitude."""
    if not found:
        raise harness.BenchError("no droop was measured")
    level = max(found, key=lambda inn: abs(found[inn]))
    return level, found[level]


def measure(env, trim, levels=LEVELS):
    return droops(harness.run(deck(env, trim, levels), "droop", env["dir"]), levels)


def figures(found):
    """Printed droop figures: each level, and the worst, which the model takes."""
    level, value = worst(found)
    printed = {f"droop_inn{index}_uv": found[inn] * 1e6 for index, inn in enumerate(found)}
    return printed | {"droop_uv": value * 1e6, "droop_inn_v": level}
