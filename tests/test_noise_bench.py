"""Noise bench check against an ideal OTA stand-in."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "chargeamp" / "noise.sp"
CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "ota_standin.sp"
NO_FIGURE = CASES / "no_en_nv.sp"

BOLTZMANN = 1.380649e-23
TEMPERATURE_C = 27.0
RESISTANCE = 10e3
TOLERANCE = 0.05

FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def within(measured, expected, tol):
    """Tell whether measured lies within a relative tol of expected."""
    return abs(measured - expected) <= tol * abs(expected)


def thermal_noise_nv(resistance, temperature_c=TEMPERATURE_C):
    """Give sqrt(4kTR) in nV/rtHz."""
    kelvin = temperature_c + 273.15
    return 1e9 * math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def compose(resistance, standin=True):
    """Build a runnable deck from the bench and the stand-in."""
    title, body = BENCH.read_text().split("\n", 1)
    lines = [
        title,
        ".param vdd=3.3",
        f".param rnoise={resistance:g}",
        f".temp {TEMPERATURE_C:g}",
    ]
    if standin:
        lines.append(STANDIN.read_text())
    lines.append(body)
    return "\n".join(lines)


def run_ngspice(deck_text, folder):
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
        timeout=60,
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{log}")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise RuntimeError("ngspice reported errors:\n" + "\n".join(errors))
    return result.stdout


def parse_figure(stdout, name):
    """Read the one 'name = value' line, or raise."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = [match.group(1) for match in map(pattern.match, stdout.splitlines()) if match]
    if len(values) != 1:
        raise ValueError(f"expected one '{name} = ' line, found {len(values)}")
    if not re.fullmatch(FLOAT, values[0]):
        raise ValueError(f"'{name} = {values[0]}' is not a number")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"'{name} = {values[0]}' is not finite")
    return value


def measure_en(resistance, folder):
    """Run the bench on the stand-in and read en_nv."""
    return parse_figure(run_ngspice(compose(resistance), folder), "en_nv")


def test_reads_thermal_noise(tmp_path):
    expected = thermal_noise_nv(RESISTANCE)
    measured = measure_en(RESISTANCE, tmp_path)
    print(f"en_nv = {measured:.4g}, sqrt(4kTR) = {expected:.4g}")
    assert within(measured, expected, TOLERANCE)


def test_reads_doubled_noise(tmp_path):
    folders = {"single": tmp_path / "single", "double": tmp_path / "double"}
    for folder in folders.values():
        folder.mkdir()
    single = measure_en(RESISTANCE, folders["single"])
    double = measure_en(4 * RESISTANCE, folders["double"])
    print(f"en_nv at R = {single:.4g}, at 4R = {double:.4g}")
    assert within(double / single, 2.0, TOLERANCE)
    assert within(double, 2 * thermal_noise_nv(RESISTANCE), TOLERANCE)
    assert not within(double, thermal_noise_nv(RESISTANCE), TOLERANCE)


def test_tolerance_edge():
    assert not within(1.055, 1.0, TOLERANCE)
    assert not within(0.945, 1.0, TOLERANCE)
    assert within(1.045, 1.0, TOLERANCE)
    assert within(0.955, 1.0, TOLERANCE)


def test_missing_standin_raises(tmp_path):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        parse_figure(run_ngspice(compose(RESISTANCE, standin=False), tmp_path), "en_nv")


def test_missing_figure_raises(tmp_path):
    stdout = run_ngspice(NO_FIGURE.read_text(), tmp_path)
    assert re.search(r"^gain_db = ", stdout, re.M)
    with pytest.raises(ValueError):
        parse_figure(stdout, "en_nv")


@pytest.mark.parametrize(
    "stdout",
    [
        "",
        "en_nv = \n",
        "en_nv = abc\n",
        "en_nv = nan\n",
        "en_nv = 12.9\nen_nv = 12.9\n",
        "en_nv_total = 12.9\n",
    ],
)
def test_garbled_output_raises(stdout):
    with pytest.raises(ValueError):
        parse_figure(stdout, "en_nv")
