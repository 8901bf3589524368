"""Noise bench check against an ideal OTA stand-in."""

import math
import re

import pytest

from ngspice_deck import CASES, ROOT, check_judged, compose, parse_figure, run_ngspice, within

BENCH = ROOT / "benches" / "chargeamp" / "noise.sp"
STANDIN = CASES / "ota_standin.sp"
NO_FIGURE = CASES / "no_en_nv.sp"

BOLTZMANN = 1.380649e-23
TEMPERATURE_C = 27.0
RESISTANCE = 10e3
TOLERANCE = 0.05


def thermal_noise_nv(resistance, temperature_c=TEMPERATURE_C):
    """Give sqrt(4kTR) in nV/rtHz."""
    kelvin = temperature_c + 273.15
    return 1e9 * math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def noise_deck(resistance, standin=True, bench=BENCH, **parameters):
    """Build the noise bench around the stand-in."""
    extra = STANDIN.read_text() if standin else ""
    return compose(bench, {"vdd": 3.3, "rnoise": resistance, **parameters}, extra, TEMPERATURE_C)


def measure_en(resistance, folder):
    """Run the bench on the stand-in and read en_nv."""
    return parse_figure(run_ngspice(noise_deck(resistance), folder), "en_nv")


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


@pytest.mark.parametrize("shift", [-0.05, 0.05])
def test_shift_moves_inputs_only(tmp_path, shift):
    stdout = run_ngspice(noise_deck(RESISTANCE, cm_shift=shift), tmp_path)
    inputs = parse_figure(stdout, "vicm_mv")
    outputs = parse_figure(stdout, "vocm_mv")
    print(f"cm_shift {shift} V: inputs {inputs:.3f} mV, outputs {outputs:.3f} mV")
    assert inputs - outputs == pytest.approx(1000 * shift, abs=0.01)
    assert outputs == pytest.approx(0, abs=0.01)
    assert within(parse_figure(stdout, "en_nv"), thermal_noise_nv(RESISTANCE), TOLERANCE)


def leaky_servo_bench(folder):
    """Copy the bench with one servo inductor swapped for 1 kOhm that a current source loads."""
    text = BENCH.read_text()
    assert "lfp outn servop 1e6" in text
    text = text.replace("lfp outn servop 1e6", "rfp outn servop 1k\nileak servop 0 {leak}")
    copy = folder / "leaky_noise.sp"
    copy.write_text(text)
    return copy


@pytest.mark.parametrize("leak, judged", [(0.9e-9, True), (1.1e-9, False)])
def test_servo_voltage_limit(tmp_path, leak, judged):
    bench = leaky_servo_bench(tmp_path)
    stdout = run_ngspice(noise_deck(RESISTANCE, bench=bench, leak=leak), tmp_path)
    servo = parse_figure(stdout, "servo_uv")
    print(f"{leak * 1e9:.1f} nA through 1 kOhm reads {servo:.3f} uV")
    assert servo == pytest.approx(leak * 1e9, rel=0.01)
    check_judged(stdout, "en_nv", judged, "no DC solution")


def test_tolerance_edge():
    assert not within(1.055, 1.0, TOLERANCE)
    assert not within(0.945, 1.0, TOLERANCE)
    assert within(1.045, 1.0, TOLERANCE)
    assert within(0.955, 1.0, TOLERANCE)


def test_missing_standin_raises(tmp_path):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        parse_figure(run_ngspice(noise_deck(RESISTANCE, standin=False), tmp_path), "en_nv")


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
