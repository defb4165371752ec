"""Voltage stress on every MOSFET of a block: the largest voltage from gate to source, gate to drain
and drain to source over a transient, read from the run's binary raw file.

The deck is flattened from its own text and the files it includes, so every device of the block,
in the project's circuits and in the kit's cells alike, is found under the name that ngspice gives
its nets. A 1.8 V device is rated at the largest supply; the thick-oxide devices are reported apart.
Each device gives its peak, the largest voltage at any instant, and its held figure, the largest
voltage that it keeps for HOLD. The clock edges kick internal nodes past the rails for well under a
nanosecond (inside the kit's standard cells, and on the comparator's outputs at the clock edge), so
the two are printed side by side.
"""

import re
from pathlib import Path

import numpy as np

RATING = 1.98                     # the largest supply, across any two terminals of a 1.8 V device
CORE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
THICK = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))      # terminals d g s b of the kit's devices
KIT_CELL = "sky130_fd_sc_"
HOLD = 1e-9


class StressError(RuntimeError):
    pass


def _lines(path, seen):
    """The logical lines of a netlist and of every file it includes, continuations joined."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            joined.append(line.strip())
    found = []
    for line in joined:
        match = re.match(r'(?i)\.include\s+"?([^"\s]+)"?', line)
        if match:
            target = Path(match[1])
            target = target if target.is_absolute() else path.parent / target
            if "libs.tech" not in target.parts:      # the kit's device models hold no instance
                found += _lines(target, seen)
        else:
            found.append(line)
    return found


def _instance(fields):
    """(nodes, subcircuit) of an X line, parameters dropped."""
    words = [word for word in fields[1:] if "=" not in word]
    return [word.lower() for word in words[:-1]], words[-1].lower()


def flatten(deck, top):
    """[(path, model, drain, gate, source, cell)] of every kit MOSFET under the instance named top of
    deck (for example 'xdut'), with nets named as ngspice names them; cell is the subcircuit that
    holds the device."""
    lines = _lines(deck, set())
    subckts, current, body = {}, None, []
    top_line = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            body = []
            subckts[current] = ([word.lower() for word in fields[2:] if "=" not in word], body)
        elif keyword == ".ends":
            current = None
        elif current is not None:
            body.append(fields)
        elif keyword == top:
            top_line = fields
    if top_line is None:
        raise StressError(f"{deck}: no instance {top}")
    devices = []

    def walk(name, ports, prefix):
        if name not in subckts:
            raise StressError(f"{deck}: subcircuit {name} not found")
        formal, body = subckts[name]
        if len(formal) != len(ports):
            raise StressError(f"{deck}: {prefix} connects {len(ports)} nets to {name}'s {len(formal)} ports")
        mapping = dict(zip(formal, ports))

        def net(node):
            if node in mapping:
                return mapping[node]
            return "0" if node in ("0", "gnd") else f"{prefix}.{node}"

        for fields in body:
            if not fields[0].lower().startswith("x"):
                continue
            nodes, model = _instance(fields)
            path = f"{prefix}.{fields[0].lower()}"
            if CORE.match(model) or THICK.match(model):
                devices.append((path, model, *(net(node) for node in nodes[:3]), name))
            elif model in subckts:
                walk(model, [net(node) for node in nodes], path)
            elif model.startswith("sky130_fd_pr__"):
                continue                   # a capacitor or resistor of the kit
            else:
                raise StressError(f"{deck}: {path} is an instance of unknown {model}")

    nodes, model = _instance(top_line)
    walk(model, nodes, top)
    if not devices:
        raise StressError(f"{deck}: no MOSFET under {top}")
    return devices


def read_raw(path):
    """{lower-case vector name: array} of a binary ngspice raw file of one real transient plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names, reading = [], False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise StressError(f"{path}: complex plot")
        elif line.startswith("Variables:"):
            reading = True
        elif reading:
            fields = line.split()
            if len(fields) >= 3:
                names.append(fields[1].lower())
    if count is None or points is None or len(names) != count:
        raise StressError(f"{path}: header not understood")
    size = (len(data) - marker - 8) // 8
    if size != count * points:
        raise StressError(f"{path}: {size} values, {count * points} expected")
    values = np.frombuffer(data, dtype="<f8", offset=marker + 8, count=count * points)
    table = values.reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        vectors[key] = table[:, index]
    return vectors


def held(time, across, spans, hold=HOLD):
    """The largest level that across stays at or above for hold seconds inside the spans."""
    best = 0.0
    step = hold / 20
    for start, stop in spans:
        if stop - start < hold:
            continue
        grid = np.arange(start, stop, step)
        if len(grid) < 21:
            continue
        level = np.interp(grid, time, across)
        best = max(best, float(np.lib.stride_tricks.sliding_window_view(level, 21).min(axis=1).max()))
    return best


def stress(devices, vectors, windows=None):
    """{window: [(peak, seconds above the rating, path, model, pair, held, kit)]} of every device's
    largest terminal voltage in each window, largest held figure first. The held figure is computed
    where the peak passes the rating, and is the peak elsewhere, which bounds it. windows maps a
    name to a list of (start, stop) times; without it the whole run is one window, "all". kit marks
    a device of a kit cell."""
    time = vectors.get("time")
    if time is None:
        raise StressError("the raw file has no time vector")
    zero = np.zeros_like(time)
    step = np.diff(time, append=time[-1])
    windows = windows or {"all": [(time[0], time[-1])]}
    masks = {}
    for name, spans in windows.items():
        mask = np.zeros(time.shape, bool)
        for start, stop in spans:
            mask |= (time >= start) & (time <= stop)
        if not mask.any():
            raise StressError(f"window {name} holds no time point")
        masks[name] = mask

    def wave(node):
        if node == "0":
            return zero
        if node not in vectors:
            raise StressError(f"no vector for net {node}")
        return vectors[node]

    rows = {name: [] for name in masks}
    for path, model, drain, gate, source, cell in devices:
        waves = [wave(node) for node in (drain, gate, source)]
        for pair, first, second in PAIRS:
            across = np.abs(waves[first] - waves[second])
            above = across > RATING
            for name, mask in masks.items():
                peak = float(np.max(across[mask]))
                kit = cell.startswith(KIT_CELL)
                figure = held(time, across, windows[name]) if peak > RATING else peak
                rows[name].append((peak, float(np.sum(step[mask & above])), path, model, pair, figure, kit))
    return {name: sorted(found, key=lambda row: row[5], reverse=True) for name, found in rows.items()}


def summary(rows, groups=None):
    """The largest peak of a 1.8 V device and the device and pair where it is taken, the largest
    held figure, the peaks of the project's devices and of the kit cells apart, the longest time
    that a device whose peak passes the rating spends above it, the thick-oxide devices' peak, and
    the largest peak in each named group of instance prefixes."""
    core = [row for row in rows if CORE.match(row[3])]
    thick = [row for row in rows if THICK.match(row[3])]
    peak = max(core, key=lambda row: row[0])
    over = sorted((row for row in core if row[0] > RATING), key=lambda row: row[0], reverse=True)
    result = {"device_max_v": peak[0], "worst": f"{peak[2]} {peak[4]}",
              "device_held_max_v": core[0][5], "held_worst": f"{core[0][2]} {core[0][4]}",
              "own_device_max_v": max((row[0] for row in core if not row[6]), default=0.0),
              "kit_cell_max_v": max((row[0] for row in core if row[6]), default=0.0),
              "above_rating_s": max((row[1] for row in over), default=0.0),
              "over": over,
              "thick_oxide_max_v": max((row[0] for row in thick), default=0.0)}
    for name, prefixes in (groups or {}).items():
        members = [row[0] for row in core if any(row[2].startswith(prefix) for prefix in prefixes)]
        if not members:
            raise StressError(f"group {name}: no device under {prefixes}")
        result[name] = max(members)
    return result


def figures(deck, raw, top="xdut", groups=None):
    """summary() of the whole run of deck, read from its raw file."""
    return summary(stress(flatten(deck, top), read_raw(raw))["all"], groups)


def report_lines(found):
    """Text lines naming the worst devices and every device whose peak passes the rating, with the
    time it spends above it and the level it holds for HOLD."""
    lines = [f"largest peak: {found['worst']}", f"largest held for {HOLD * 1e9:g} ns: {found['held_worst']}"]
    for peak, seconds, path, model, pair, figure, kit in found["over"]:
        lines.append(f"{peak:.4f} V for {seconds * 1e9:.2f} ns, held {figure:.4f} V {path} {pair} ({model})")
    return "\n".join(lines) + "\n"
