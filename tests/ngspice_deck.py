"""Helpers for running the project's testbenches on stand-ins."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def within(measured, expected, tol):
    """Tell whether measured lies within a relative tol of expected."""
    return abs(measured - expected) <= tol * abs(expected)


def compose(bench, parameters, extra="", temperature=27.0):
    """Build a runnable deck from a bench, parameters and extra netlist text."""
    title, body = bench.read_text().split("\n", 1)
    # Place the parameters after the deck's own defaults, because ngspice keeps the last definition
    netlist, control = body.split("\n.control", 1)
    lines = [title, f".temp {temperature:g}"]
    if extra:
        lines.append(extra)
    lines.append(netlist)
    lines += [f".param {name}={value:g}" for name, value in parameters.items()]
    lines.append(".control" + control)
    return "\n".join(lines)


def run_ngspice(deck_text, folder, timeout=120):
    """Run a deck in batch mode and return its stdout."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", deck.name],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        timeout=timeout,
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{log}")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise RuntimeError("ngspice reported errors:\n" + "\n".join(errors))
    return result.stdout


def parse_figures(stdout, name):
    """Read every 'name = value' line, or raise when there is none or one is not a number."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = [match.group(1) for match in map(pattern.match, stdout.splitlines()) if match]
    if not values:
        raise ValueError(f"no '{name} = ' line")
    numbers = []
    for text in values:
        if not re.fullmatch(FLOAT, text):
            raise ValueError(f"'{name} = {text}' is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"'{name} = {text}' is not finite")
        numbers.append(value)
    return numbers


def parse_figure(stdout, name):
    """Read the one 'name = value' line, or raise."""
    numbers = parse_figures(stdout, name)
    if len(numbers) != 1:
        raise ValueError(f"expected one '{name} = ' line, found {len(numbers)}")
    return numbers[0]


def without_figure(stdout, name):
    """Drop every 'name = value' line from a bench's output."""
    return re.sub(rf"^{re.escape(name)} = .*\n", "", stdout, flags=re.M)


def with_garbled_figure(stdout, name, garbled):
    """Replace the value of the first 'name = value' line with garbled text."""
    return re.sub(rf"^{re.escape(name)} = .*$", f"{name} = {garbled}", stdout, count=1, flags=re.M)


def check_judged(stdout, name, judged, refusal):
    """Read a figure the bench judged, or check that it printed its refusal and no figure."""
    if judged:
        return parse_figure(stdout, name)
    assert refusal in stdout
    with pytest.raises(ValueError):
        parse_figure(stdout, name)
    return None
