"""Runs the project's own ngspice decks inside a command bench and reads their printed figures."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find a valid modelname|undefined parameter|too (few|many) parameters", re.I | re.M)


class BenchError(RuntimeError):
    pass


def environment():
    """The corner, header and netlist that the sign-off tool hands a command bench."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off tool: {', '.join(missing)} unset")
    return {name[8:].lower(): os.environ[name] for name in names} | {"vref": float(os.environ.get("SIGNOFF_VREF", "1.5")),
                                                                     "seed": os.environ.get("SIGNOFF_SEED", "")}


def deck_head(env, title):
    """Title, models, corner, leaf cells and the levels above them. With env["nominal"] set, the
    mismatch switch is turned off after the header, so the deck simulates the nominal devices."""
    nominal = [".param MC_MM_SWITCH=0"] if env.get("nominal") else []
    return "\n".join([title, f'.include "{env["header"]}"', *nominal, f'.include "{env["netlist"]}"',
                      f'.include "{ROOT}/circuit/sar_analog.spice"', f".param vref={env['vref']}", ""])


def run(text, name, folder):
    """Write the deck, run ngspice in batch mode and return {figure: value} of its 'name = number' lines."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    fatal = FATAL.search(done.stdout + done.stderr)
    if done.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {deck}: {fatal[0] if fatal else f'exit code {done.returncode}'}; see {log}")
    return figures(done.stdout, log)


def figures(text, source="log"):
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        if re.fullmatch(NUMBER, value) or re.fullmatch(r"[-+]?(nan|inf)", value, re.I):
            found[name.lower()] = float(value)
    failed = re.findall(r"(?mi)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", text) + re.findall(r"(?mi)^\s*(\w+)\s*=\s*failed", text)
    if failed:
        raise BenchError(f"{source}: measure {failed[0]} failed")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{source}: {bad[0]} is not a number")
    return found


def report(values):
    """Print figures for the sign-off tool, one 'name = number' a line, and last the CPU seconds of
    the bench and every simulation it ran."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {used:.1f}")
