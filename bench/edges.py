"""Tracking edges of sar_analog at four input pairs: the plate and top-plate extremes at r0 and r3,
the start of the bootstraps from a cold reset, and the largest voltage across their devices."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
import harness  # noqa: E402
import stimulus  # noqa: E402
import stress  # noqa: E402

PARALLEL = 2                   # ngspice processes at a time
PAIRS = [(0.75, 0.0), (0.75, 1.5), (1.5, 0.75), (0.0, 0.75)]     # (INN, INP)
CLOCK = 6.5e6
TRACK_CYCLES, CYCLES = 3, 13
CONVERSIONS = 1                # then the r0 and first trial of the next, after a whole conversion
HOLD_CYCLES = 1                # drivers hold code 0 and both switches are open before the first r0
NODES = ["yp", "yn", *(f"b{side}{bit}" for side in "pn" for bit in range(9, -1, -1)), "sp", "sn"]
BOOTSTRAPS = {"top": "xtop.xboot", "sample_p": "xbp", "sample_n": "xbn"}
SWITCH_GATES = {"top": "xtop.top_gate", "sample_p": "gate_p", "sample_n": "gate_n"}
# Instance prefixes of the blocks whose largest device voltage is printed on its own
GROUPS = {"comparator_pair_max_v": ["xdut.xcmp.xm1", "xdut.xcmp.xm2"],
          "comparator_max_v": ["xdut.xcmp."],
          "top_reset_max_v": ["xdut.xtop.xrp.", "xdut.xtop.xrn."],
          "bootstrap_max_v": ["xdut.xtop.xboot.", "xdut.xbp.", "xdut.xbn."],
          "sample_switch_max_v": ["xdut.xtbp", "xdut.xtbn", "xdut.xtsp", "xdut.xtsn"],
          "plate_driver_max_v": ["xdut.xdp", "xdut.xdn"]}


def ideal_code(inn, inp, vref):
    return min(max(512 + round((inp - inn) * 1024 / vref - 0.5), 0), 1023)


def register(code):
    """The DAC register of sar_ctrl in each cycle of a conversion of code, with an ideal comparator:
    the trial at r3, one decided bit and the next trial at each of r4 to r12, and the whole code
    held through r0 before the LSB bits clear at r1."""
    values = {3: 1 << 9}
    for cycle in range(4, 13):
        decided = code & ~((1 << (13 - cycle)) - 1) & 0x3FF
        values[cycle] = decided | 1 << (12 - cycle)
    return values


def dac_events(code, conversions, period):
    """(time, level) events of each DAC bit over back-to-back conversions of the same code, and the
    first trial of the one after."""
    events = {bit: [(0.0, 0)] for bit in range(10)}
    values = register(code)
    for index in range(conversions + 1):
        start = (HOLD_CYCLES + index * CYCLES) * period
        for cycle, value in sorted(values.items()):
            if index == conversions and cycle > TRACK_CYCLES:
                break
            for bit in range(10):
                events[bit].append((start + cycle * period, value >> bit & 1))
        if index == conversions:
            break
        held = values[12]
        for bit in range(10):
            events[bit].append((start + (CYCLES + 1) * period, held >> bit & 1 if bit >= 5 else 0))
    return events


def phase_events(conversions, period):
    """track (and top_rst) and drive: tracking in cycles 0 to 2 of each conversion, after a hold."""
    track, drive = [(0.0, 0)], [(0.0, 1)]
    for index in range(conversions + 1):
        start = (HOLD_CYCLES + index * CYCLES) * period
        track.append((start, 1))
        drive.append((start, 0))
        track.append((start + TRACK_CYCLES * period, 0))
        drive.append((start + TRACK_CYCLES * period, 1))
    return track, drive


WAVES = ["yp", "yn", "xp", "inn", "inp_s", "inn_s", "rst", "sample", "msb_en", "gate_p", "xtop.top_gate",
         "bp9", "bp8", "sp", "bp4", "bp0", "bn9", "sn"]
TOP_LEVEL = {"vdd", "inn", "inp", "vref", "0"}


def net(name):
    """A net of sar_analog as ngspice names it from the top of the bench."""
    return name if name in TOP_LEVEL else f"xdut.{name}"


def deck(env, inn, inp, label="edges"):
    vdd, vref = float(env["vdd"]), float(env["vref"])
    period = 1 / CLOCK
    code = ideal_code(inn, inp, vref)
    track, drive = phase_events(CONVERSIONS, period)
    dac = dac_events(code, CONVERSIONS, period)
    end = (HOLD_CYCLES + CONVERSIONS * CYCLES + TRACK_CYCLES + 1) * period
    first = (HOLD_CYCLES + TRACK_CYCLES) * period
    lines = [harness.deck_head(env, f"tracking edges at INN = {inn} V, INP = {inp} V"),
             *stimulus.supplies(vdd, vref),
             *stimulus.analog("inp", [(0, inp)], "1k"), *stimulus.analog("inn", [(0, inn)], "2k"),
             *stimulus.analog_block(vdd, track, drive, dac, {bit: [(0, 0)] for bit in range(4)})]
    # Every bootstrap starts with its capacitor empty and its switch gate at ground.
    lines += [f".ic v(xdut.{instance}.{name})=0" for instance in BOOTSTRAPS.values() for name in ("top", "bottom", "pass")]
    lines += [f".ic v(xdut.{gate})=0" for gate in SWITCH_GATES.values()]
    lines += [f".tran 0.5n {end:.12g}", ".control", "run", "set filetype=binary", f"write {label}.raw",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {label}_waves.txt {' '.join(f'v({net(wave)})' for wave in WAVES)}"]
    for name in NODES:
        lines += [f"meas tran low_{name} min v(xdut.{name})",
                  f"meas tran high_{name} max v(xdut.{name})"]
    lines += [f"meas tran top_gate_boost_v find v(xdut.xtop.top_gate) at={first - 5e-9:.12g}",
              f"meas tran yp_error_v find v(xdut.yp) at={first - 1e-9:.12g}",
              f"meas tran inn_pin_v find v(inn) at={first - 1e-9:.12g}",
              f"meas tran inn_pin_low min v(inn)", f"meas tran inn_pin_high max v(inn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(env, index):
    """Run one pair and add its device stress, read from the run's raw file, which is then removed."""
    label = f"edges_{index}"
    values = harness.run(deck(env, *PAIRS[index], label), label, env["dir"])
    folder = Path(env["dir"])
    raw = folder / f"{label}.raw"
    found = stress.figures(folder / f"{label}.sp", raw, groups=GROUPS)
    raw.unlink()
    (folder / f"{label}_stress.txt").write_text(stress.report_lines(found))
    return values | {name: value for name, value in found.items() if isinstance(value, float)}


def extremes(values, vdd):
    """Lowest voltage, and highest above VDD, over the nodes in NODES."""
    missing = [name for name in NODES for edge in ("low", "high") if f"{edge}_{name}" not in values]
    if missing:
        raise harness.BenchError(f"no extreme for {missing[0]}")
    low = min(values[f"low_{name}"] for name in NODES)
    high = max(values[f"high_{name}"] for name in NODES)
    return low, high - vdd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pairs", default="all", help="'all' or indices into PAIRS, for example 0,2")
    options = parser.parse_args()
    env = harness.environment()
    vdd = float(env["vdd"])
    chosen = range(len(PAIRS)) if options.pairs == "all" else [int(index) for index in options.pairs.split(",")]
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = {index: pool.submit(simulate, env, index) for index in chosen}
        results = {index: run.result() for index, run in runs.items()}
    figures, lows, overs, stresses, thick, tops = {}, [], [], [], [], []
    groups = {name: [] for name in [*GROUPS, "device_held_max_v", "own_device_max_v", "kit_cell_max_v"]}
    for index, values in results.items():
        inn, inp = PAIRS[index]
        low, over = extremes(values, vdd)
        lows.append(low)
        overs.append(over)
        stresses.append(values["device_max_v"])
        thick.append(values["thick_oxide_max_v"])
        tops.append(min(values["low_yp"], values["low_yn"]))
        for name in groups:
            groups[name].append(values[name])
        tag = f"inn{inn:g}_inp{inp:g}".replace(".", "p")
        figures |= {f"{tag}_low_v": low, f"{tag}_over_vdd_v": over,
                    f"{tag}_boost_v": values["top_gate_boost_v"] - inn,
                    f"{tag}_yp_start_error_mv": (values["yp_error_v"] - values["inn_pin_v"]) * 1e3,
                    f"{tag}_inn_pin_low_v": values["inn_pin_low"], f"{tag}_inn_pin_high_v": values["inn_pin_high"],
                    f"{tag}_device_max_v": values["device_max_v"],
                    f"{tag}_top_plate_low_v": min(values["low_yp"], values["low_yn"])}
        for name in NODES:
            figures |= {f"{tag}_low_{name}_v": values[f"low_{name}"], f"{tag}_high_{name}_v": values[f"high_{name}"]}
    figures = {"node_low_v": min(lows), "node_over_vdd_v": max(overs), "device_max_v": max(stresses),
               "thick_oxide_max_v": max(thick), "top_plate_low_v": min(tops),
               "top_plate_margin_v": min(tops) - (vdd - stress.RATING)} | {name: max(group) for name, group in groups.items()} | figures
    harness.report(figures)


if __name__ == "__main__":
    main()
