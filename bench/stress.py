"""Voltage stress on every MOSFET of a block: the largest voltage from gate to source, gate to drain
and drain to source over a transient, read from the run's binary raw file.

The deck is flattened from its own text and the files it includes, so every device of the block,
in the project's circuits and in the kit's cells alike, is found under the name that ngspice gives
its nets. A 1.8 V device is rated at the largest supply; the thick-oxide devices are reported apart.
"""

import re
from pathlib import Path

import numpy as np

RATING = 1.98                     # the largest supply, across any two terminals of a 1.8 V device
CORE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
THICK = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))      # terminals d g s b of the kit's devices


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
    """[(path, model, drain, gate, source)] of every kit MOSFET under the instance named top of deck
    (for example 'xdut'), with nets named as ngspice names them."""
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
                devices.append((path, model, *(net(node) for node in nodes[:3])))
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


def stress(devices, vectors):
    """[(volts, path, model, pair)] of every device's largest terminal voltage, largest first."""
    zero = np.zeros_like(next(iter(vectors.values())))

    def wave(node):
        if node == "0":
            return zero
        if node not in vectors:
            raise StressError(f"no vector for net {node}")
        return vectors[node]

    rows = []
    for path, model, *terminals in devices:
        waves = [wave(node) for node in terminals]
        for pair, first, second in PAIRS:
            rows.append((float(np.max(np.abs(waves[first] - waves[second]))), path, model, pair))
    return sorted(rows, reverse=True)


def figures(deck, raw, top="xdut", groups=None):
    """Figures of a run: the largest voltage on a 1.8 V device and on a thick-oxide one, the
    device and pair where each is taken, and the largest in each named group of instance prefixes."""
    rows = stress(flatten(deck, top), read_raw(raw))
    core = [row for row in rows if CORE.match(row[2])]
    thick = [row for row in rows if THICK.match(row[2])]
    result = {"device_max_v": core[0][0], "worst": f"{core[0][1]} {core[0][3]}",
              "over": [row for row in core if row[0] > RATING]}
    result["thick_oxide_max_v"] = thick[0][0] if thick else 0.0
    for name, prefixes in (groups or {}).items():
        members = [row for row in core if any(row[1].startswith(prefix) for prefix in prefixes)]
        if not members:
            raise StressError(f"group {name}: no device under {prefixes}")
        result[name] = members[0][0]
    return result
