"""Open-loop and loop-gain bench check against a single-pole stand-in."""

import math

import pytest

from ngspice_deck import CASES, ROOT, compose, parse_figure, run_ngspice, within

BENCH = ROOT / "benches" / "chargeamp" / "ota_ac.sp"
STANDIN = CASES / "ota_gm_standin.sp"

SUPPLY = 3.3
LOAD = 2e-12
FEEDBACK = 25e-15
SENSOR = 600e-15
RESISTANCE = 100e6
SUPPLY_RESISTANCE = 330e3
TOLERANCE = 0.05


def expected(gm):
    """Work out the bench's figures for the stand-in from its equations."""
    beta = FEEDBACK / (FEEDBACK + SENSOR)
    return {
        "ota_a0_db": 20 * math.log10(2 * gm * RESISTANCE),
        "ota_ugf_khz": 2 * gm / (2 * math.pi * LOAD) / 1e3,
        "ota_loop_ugf_khz": 2 * gm * beta / (2 * math.pi * LOAD) / 1e3,
        "ota_idd_ua": 1e6 * SUPPLY / SUPPLY_RESISTANCE,
    }


def measure(gm, folder):
    """Run the bench on the stand-in and read its figures."""
    parameters = {"vdd": SUPPLY, "gm": gm, "ro": RESISTANCE, "rsupply": SUPPLY_RESISTANCE}
    stdout = run_ngspice(compose(BENCH, parameters, STANDIN.read_text()), folder)
    names = ["ota_a0_db", "ota_ugf_khz", "ota_loop_ugf_khz", "ota_loop_pm_deg", "ota_idd_ua", "ota_vocm_mv"]
    return {name: parse_figure(stdout, name) for name in names}


def test_matches_hand_calculation(tmp_path):
    measured = measure(50e-6, tmp_path)
    for name, value in expected(50e-6).items():
        print(f"{name}: bench {measured[name]:.4g}, equations {value:.4g}")
        assert within(measured[name], value, TOLERANCE), name
    assert measured["ota_loop_pm_deg"] == pytest.approx(90, abs=2)
    assert abs(measured["ota_vocm_mv"]) < 0.01


def test_doubled_gm_doubles_bandwidth(tmp_path):
    single_folder, double_folder = tmp_path / "single", tmp_path / "double"
    single_folder.mkdir()
    double_folder.mkdir()
    single = measure(50e-6, single_folder)
    double = measure(100e-6, double_folder)
    for name in ("ota_ugf_khz", "ota_loop_ugf_khz"):
        print(f"{name}: {single[name]:.4g} against {double[name]:.4g}")
        assert within(double[name] / single[name], 2.0, TOLERANCE)
        assert not within(double[name], single[name], TOLERANCE)
