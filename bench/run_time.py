"""CPU time of each bench of a sign-off run, summed over its run folders.

A Python bench prints its own CPU seconds (cpu_s, the script and every simulation it started) as
the last line of command.log. A deck bench and a shell command print none, so their wall time,
from the start of the command to the end of its log, is taken instead and marked so."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"(?m)^cpu_s = ([0-9.]+)$")


def run_seconds(folder):
    """(seconds, 'cpu' or 'wall') of one run folder."""
    for name in ("command.log", "run.log"):
        log, started = folder / name, folder / f"{name}.cmd"
        if not log.exists():
            continue
        text = log.read_text(errors="replace")
        if re.search(r"(?m)^cpu_s\b", text):
            found = CPU.findall(text)
            if not found:
                raise ValueError(f"{log} has a cpu_s line that is not a number")
            return float(found[-1]), "cpu"
        if not started.exists():
            raise ValueError(f"{log} has no cpu_s line and no {started.name} to time it by")
        return log.stat().st_mtime - started.stat().st_mtime, "wall"
    raise ValueError(f"{folder} holds neither command.log nor run.log")


def by_bench(spec):
    """{bench: [seconds, runs, kinds]} over every run folder below spec/."""
    found = defaultdict(lambda: [0.0, 0, set()])
    folders = sorted(path for path in Path(spec).glob("*/*") if path.is_dir())
    if not folders:
        raise ValueError(f"no run folders below {spec}")
    for folder in folders:
        seconds, kind = run_seconds(folder)
        total = found[folder.parent.name]
        total[0] += seconds
        total[1] += 1
        total[2].add(kind)
    return dict(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", help="spec folders of sign-off runs, e.g. build/signoff/giasplitsar/spec")
    options = parser.parse_args()
    rows = {}
    for spec in options.spec:
        for bench, (seconds, runs, kinds) in by_bench(spec).items():
            # A fault's rerun sits in faults/NAME/run/spec.
            owner = Path(spec).parent
            label = owner.parent.name if owner.name == "run" else owner.name
            rows[f"{label}/{bench}"] = (seconds, runs, "/".join(sorted(kinds)))
    print(f"{'bench':40} {'runs':>5} {'minutes':>8}  time")
    for name, (seconds, runs, kinds) in sorted(rows.items(), key=lambda row: -row[1][0]):
        print(f"{name:40} {runs:5d} {seconds / 60:8.1f}  {kinds}")
    print(f"{'total':40} {sum(row[1] for row in rows.values()):5d} {sum(row[0] for row in rows.values()) / 60:8.1f}")


if __name__ == "__main__":
    sys.exit(main())
