"""Runs ngspice decks for the command benches and reads their printed figures."""

import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open input file|undefined parameter|"
                    r"too (few|many) parameters for subcircuit|could not find a valid modelname", re.I | re.M)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed\b|^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def signoff_inputs():
    """The model header and the cells' netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def run(deck_text, folder, name, timeout=3600):
    """Write the deck into folder, run ngspice in batch mode, and return its output.

    Any error line, a non-zero exit or a time-out raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice on {deck} ran past {timeout} s") from None
    log.write_text(done.stdout)
    bad = [line.strip() for line in done.stdout.splitlines() if ERRORS.search(line)]
    if done.returncode or bad:
        raise SimulationError(f"ngspice on {deck} failed (exit {done.returncode}): {bad[:2]}; see {log}")
    return done.stdout


def run_nudged(build, edges, folder, name):
    """Output of the deck build(edge) for the first edge of edges whose run does not stop with
    'timestep too small'; the runs after the first are labelled name_nudged1, name_nudged2.

    Such a stop depends on one exact step of a fast edge, and the same deck runs with the edge a
    tenth of a nanosecond away. Every other failure, and a stop at the last edge, is raised."""
    for attempt, edge in enumerate(edges):
        label = name if attempt == 0 else f"{name}_nudged{attempt}"
        try:
            return run(build(edge), folder, label)
        except SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or attempt == len(edges) - 1:
                raise
    raise ValueError(f"no edge to run {name} with")


def values(text):
    """{name: last value} of the 'name = number' lines; a measure that failed raises."""
    failed = [a or b for a, b in FAILED.findall(text)]
    if failed:
        raise SimulationError(f"measure {failed[0]} failed")
    found = {}
    for name, word in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", text):
        found[name.lower()] = float(word)
    return found


def need(found, *names):
    """The named values, each finite, or SimulationError."""
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return [found[name] for name in names]
