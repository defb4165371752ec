"""MSB-transition steps of cdac_array alone at its best trim code, from the weights of both sides
measured with every plate driven through 1 kOhm and the top plates loaded as in the converter."""

import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
import stimulus  # noqa: E402
from block_weights import (BITS, DELAY, GROUPS, HOLD, INN, MEASURED, SAMPLED, SAMPLING, SETTLE, SIDES, STEP,  # noqa: E402
                           TRACK, measured_weights, plate, superpose)
from model.trim import best_trim_code, msb_steps_lsb, weight_errors_lsb  # noqa: E402
from model.weights import parse_weights  # noqa: E402

TRIM_BITS = range(3, -1, -1)
FLOATING = "1T"                # DC path of a floating trim plate, for the operating point only
OTHER = {"p": "n", "n": "p"}


# DECK

def deck(env, code):
    """One trim code: reset the top plates, release them, then step every group of both sides."""
    vdd, vref = float(env["vdd"]), float(env["vref"])
    sample = HOLD + TRACK
    steps = sample + DELAY + SETTLE
    plates = {(side, group): [(0, SAMPLED if group in SAMPLING else 0.0)] for side in SIDES for group in GROUPS}
    for side in SIDES:
        for group in SAMPLING:
            plates[side, group].append((sample + DELAY, 0.0))
    # The sides step one after the other, and each weight is taken between the two top plates as the
    # comparator sees it, since the drawn array couples each X to the other side's Y.
    measures, saved = [], {"yp", "yn"}
    for index, (side, group) in enumerate((side, group) for side in SIDES for group in GROUPS):
        on = steps + 2 * STEP * index
        off = on + STEP
        node = plate(side, group)
        plates[side, group] += [(on, vref), (off, 0.0)]
        saved.add(node)
        for state, time in (("on", off - 3e-9), ("off", off + STEP - 3e-9)):
            name = f"{state}_{side}{group}_{code}"
            measures += [f".meas tran own_{name} find v(y{side}) at={time:.12g}",
                         f".meas tran other_{name} find v(y{OTHER[side]}) at={time:.12g}",
                         f".meas tran b_{name} find v({node}) at={time:.12g}"]
    stop = steps + 2 * STEP * len(SIDES) * len(GROUPS)

    lines = [harness.deck_head(env, f"cdac_array alone, group weights at trim code {code}"),
             f'.include "{harness.ROOT}/circuit/top_reset.spice"',
             f'.include "{harness.ROOT}/circuit/bootstrap.spice"',
             f'.include "{harness.ROOT}/circuit/comparator.spice"',
             *stimulus.supplies(vdd, vref), *stimulus.analog("inn", [(0, INN)], "1k"), "Cwinn inn 0 40f", ""]
    for (side, group), events in plates.items():
        lines += stimulus.analog(plate(side, group), events, "1k")

    # An on trim bit ties its bottom plates to VSS; an off bit leaves them floating.
    trims = []
    for side in SIDES:
        for bit in TRIM_BITS:
            node = f"t{side}{bit}"
            if code >> bit & 1:
                trims.append("0")
            else:
                trims.append(node)
                lines.append(f"Rfloat_{node} {node} 0 {FLOATING}")

    lines += ["", *stimulus.logic("top_rst", [(0, 0), (HOLD, 1), (sample, 0)], vdd),
              "Xreset_buffer top_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_8",
              "Xreset_inverter top_rst 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_8",
              "Cwrst rst 0 20f", "Cwrstb rst_b 0 20f", *stimulus.logic("comp_clk", [(0, 0)], vdd)]
    ports = []
    for index, side in enumerate(SIDES):
        ports += [f"y{side}", f"x{side}", *(f"b{side}{bit}" for bit in BITS), f"s{side}", *trims[4 * index:4 * index + 4]]
    lines += ["", f"Xarray {' '.join(ports)} 0 cdac_array", f"Xwires {' '.join(ports)} 0 cdac_wires",
              "Xtop_plates yp xp yn xn inn rst rst_b vdd 0 top_plates",
              # Held in reset, the comparator loads the top plates as it does between decisions.
              "Xcomparator yn yp comp_clk q q_b vdd vref 0 comparator", "",
              f".save {' '.join(f'v({node})' for node in sorted(saved))}",
              f".tran 5n {stop:.12g}", *measures]
    return "\n".join(lines) + "\n.end\n"


# FIGURES

def differential(values):
    """Top plate of the stepped side less the other one, under the names that block_weights reads."""
    found = dict(values)
    for name in values:
        if name.startswith("own_"):
            rest = name[4:]
            if f"other_{rest}" not in values:
                raise harness.BenchError(f"measure other_{rest} is missing")
            found[f"y_{rest}"] = values[name] - values[f"other_{rest}"]
    return found


def weights_table(values, vref, corner):
    """model.weights' table of both sides from the measures of the five trim codes."""
    values = differential(values)
    return parse_weights({"vref": vref, "corner": corner,
                          **{side: {"w": superpose(measured_weights(values, side))} for side in SIDES}})


def step_figures(weights):
    """Steps at the best trim code of each side; the worst distance from 1 LSB decides."""
    figures, errors = {}, []
    for side in SIDES:
        code = best_trim_code(weights, side)
        steps = msb_steps_lsb(weights, code, side)
        if not np.all(np.isfinite(steps)):
            raise harness.BenchError(f"side {side}: steps are not numbers")
        figures |= {f"trim_code_{side}": code, f"weight_error_{side}_lsb": float(weight_errors_lsb(weights, side)[code]),
                    f"min_step_{side}_lsb": float(steps.min()), f"max_step_{side}_lsb": float(steps.max())}
        errors.append(float(np.max(np.abs(steps - 1.0))))
    return {"step_error_lsb": max(errors), **figures}


def main():
    env = harness.environment()
    Path(env["dir"], ".spiceinit").write_text("set num_threads=1\n")
    values = {}
    for code in MEASURED:
        values |= harness.run(deck(env, code), f"array_steps_{code}", env["dir"])
    harness.report(step_figures(weights_table(values, float(env["vref"]), env["corner"])))


if __name__ == "__main__":
    main()
