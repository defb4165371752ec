"""Compares the parasitic capacitance of every P net of the extracted CDAC array with its N twin."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/cdac_array.spice"
TWINS = ("y", "x", "b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "s", "t3", "t2", "t1", "t0")
SIDE_NET = re.compile(r"^([a-z])([pn])(\d?)$")
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fapnum]?)", text.lower())
    if not match:
        raise ExtractionError(f"unreadable value {text!r}")
    try:
        value = float(match[1])
    except ValueError as error:
        raise ExtractionError(f"unreadable value {text!r}") from error
    return value * UNITS.get(match[2], 1.0)


def parasitics(text):
    """Ports and wiring capacitors {(net, net): farads} of the cdac_array subcircuit; MIM devices are left out."""
    ports = None
    couplings = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 3 or words[1] != "cdac_array":
                raise ExtractionError(f"line {number}: not the cdac_array subcircuit")
            ports = [word.lower() for word in words[2:]]
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"line {number}: unparsed capacitor {line!r}")
            first, second = sorted((words[1].lower(), words[2].lower()))
            couplings[first, second] += farads(words[3])
        elif head.startswith(("x", "r", ".ends")):
            continue
        else:
            raise ExtractionError(f"line {number}: unparsed line {line!r}")
    if ports is None:
        raise ExtractionError("no .subckt cdac_array line")
    missing = [f"{name}{side}" for name in ("y", "x") for side in "pn" if f"{name}{side}" not in ports]
    missing += [twin_net(twin, side) for twin in TWINS for side in "pn"
                if twin_net(twin, "p" if side == "n" else "n") in ports and twin_net(twin, side) not in ports]
    if missing:
        raise ExtractionError(f"ports missing: {' '.join(missing)}")
    if not couplings:
        raise ExtractionError("no wiring capacitors")
    return ports, dict(couplings)


def twin_net(twin, side):
    return twin[0] + side + twin[1:]


def net_class(net, side):
    """Names a net as seen from one side: own or other side, or a shared net."""
    match = SIDE_NET.match(net)
    if not match:
        return "substrate" if net == "untied_substrate" else net
    name = match[1] + match[3]
    return ("own " if match[2] == side else "other ") + name


def side_table(couplings, twin, side):
    """Capacitance from one side's net to each net class, in farads."""
    net = twin_net(twin, side)
    table = defaultdict(float)
    for (first, second), value in couplings.items():
        if net in (first, second):
            table[net_class(second if first == net else first, side)] += value
    return dict(table)


def compare(ports, couplings):
    """Rows of (twin, class, P fF, N fF) with a total row first for every twin among the ports."""
    rows = []
    for twin in (twin for twin in TWINS if twin_net(twin, "p") in ports):
        p_table, n_table = side_table(couplings, twin, "p"), side_table(couplings, twin, "n")
        if not p_table and not n_table:
            raise ExtractionError(f"no capacitance on {twin_net(twin, 'p')} or {twin_net(twin, 'n')}")
        rows.append((twin, "total", sum(p_table.values()) * 1e15, sum(n_table.values()) * 1e15))
        for name in sorted(set(p_table) | set(n_table)):
            rows.append((twin, name, p_table.get(name, 0.0) * 1e15, n_table.get(name, 0.0) * 1e15))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path, default=EXTRACTED)
    parser.add_argument("--all", action="store_true", help="print every class, not only those above 0.1 fF")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        rows = compare(*parasitics(text))
    except (OSError, ExtractionError) as error:
        print(f"compare_sides: {args.netlist}: {error}", file=sys.stderr)
        return 1

    print(f"{'net':<6} {'class':<12} {'P fF':>8} {'N fF':>8} {'P-N fF':>8}")
    for twin, name, p_value, n_value in rows:
        if name != "total" and not args.all and max(p_value, n_value) < 0.1:
            continue
        print(f"{twin if name == 'total' else '':<6} {name:<12} {p_value:8.2f} {n_value:8.2f} {p_value - n_value:8.2f}")
    worst = max(rows, key=lambda row: abs(row[2] - row[3]))
    print(f"largest difference: {worst[2] - worst[3]:.2f} fF ({worst[0]}, {worst[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
