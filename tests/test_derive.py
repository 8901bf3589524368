"""skilta derive against the master's thesis, a hand calculation and bad inputs"""

import copy
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from skilta import cli, derive, equations, spec

import lut_synthetic as synthetic
from lut_slice import LIMITS, slice_table
from ngspice_deck import CASES, ROOT

THESIS = CASES / "derive_thesis.toml"
TABLES_CASE = CASES / "derive_tables.toml"
UNEQUAL = CASES / "derive_unequal.toml"
BLOCK = ROOT / "specs" / "chargeamp.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def run_cli(capsys, *arguments):
    # Drop the report of an earlier run, which would otherwise be read as this run's output
    capsys.readouterr()
    status = cli.main(["derive", *arguments])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out, captured.err


def figures(capsys, *arguments):
    status, out, _ = run_cli(capsys, *arguments, "--json")
    assert status == 0
    return json.loads(out)


def reference(result, name):
    (row,) = [row for row in result["references"] if row["name"] == name]
    return row


@pytest.fixture
def synthetic_tables(tmp_path):
    data = synthetic.table()
    np.savez_compressed(tmp_path / "nfet_synthetic_tt.npz", **data)
    return tmp_path


def printed(out):
    """Read every figure that the steps print after 'gives', by step title and name, in SI units."""
    figures = {}
    title = None
    for line in out.splitlines():
        heading = re.match(r"^(\d+)\. (.+)$", line)
        if heading:
            title = heading.group(2)
        elif line.startswith("   gives "):
            for entry in line.removeprefix("   gives ").split(", "):
                name, text = entry.split(" = ")
                number, _, unit = text.partition(" ")
                figures[title, name] = float(number) * spec.unit_scale(unit)[1]
    return figures


def check_printed(out, expected):
    """Hold every printed figure to its hand value at the printed precision, and miss none."""
    figures = printed(out)
    assert set(figures) == set(expected), set(figures) ^ set(expected)
    for key, value in expected.items():
        print(f"{key}: printed {figures[key]:.6g} against {value:.6g}")
        assert math.isclose(figures[key], value, rel_tol=6e-4), key


def test_thesis_case_lands_within_ten_percent(capsys):
    status, out, _ = run_cli(capsys, str(THESIS), "--n", "1.45")
    assert status == 0
    assert "n = 1.45" in out and "Cpar = 0 fF" in out
    assert "n is taken from the command line" in out
    for name in ("en_nv", "ibias_ua"):
        (line,) = [line for line in out.splitlines() if line.strip().startswith(name)]
        assert line.endswith("within"), line

    result = figures(capsys, str(THESIS), "--n", "1.45")
    assert abs(result["en_nv"] / 18 - 1) <= 0.10
    assert abs(result["ibias_ua"] / 5.5 - 1) <= 0.10
    assert reference(result, "en_nv")["within"] and reference(result, "ibias_ua")["within"]
    for key in ("en_nv", "ibias_ua", "i1_ua", "rf_gohm", "noise_gain", "bmin_ut", "n"):
        assert math.isfinite(result[key]), key


def test_thesis_case_at_a_steeper_slope_misses_the_current(capsys):
    result = figures(capsys, str(THESIS), "--n", "1.8")
    assert result["ibias_ua"] > 5.5 * 1.10
    assert not reference(result, "ibias_ua")["within"]
    assert reference(result, "en_nv")["within"]
    _, out, _ = run_cli(capsys, str(THESIS), "--n", "1.8")
    (line,) = [line for line in out.splitlines() if line.strip().startswith("ibias_ua")]
    assert "misses by more than 10 %" in line


def test_each_step_against_a_hand_calculation(capsys):
    result = figures(capsys, str(THESIS), "--n", "1.45")

    # Thesis inputs at 27 C, written out in SI units
    n, kelvin = 1.45, 300.15
    kt = BOLTZMANN * kelvin
    ut = kt / CHARGE
    cm, cf, cc, vbias, f0, bw = 600e-15, 25e-15, 1e-12, 1.5, 20e3, 50.0
    delta_c = 0.67e-18 * 0.1  # aF/uT times 0.1 uT
    full_scale = 0.67e-18 * 2400

    gain = 1 + cm / cf
    en = vbias * delta_c / cf / (math.sqrt(math.pi / 2 * bw) * gain)
    ibias = n**2 * ut * 8 * kt / en**2
    i1 = n * ut * 10 * 2 * math.pi * f0 * cc * (cf + cm) / cf
    rf = 10 / (2 * math.pi * cf * f0)
    cf_min = vbias * full_scale / 1.5
    # One resistor of a = 10 in the noise bandwidth pi/2 BW
    cf_max = 10.1 * 2 * math.pi * f0 * (vbias * delta_c) ** 2 / (4 * kt * math.pi / 2 * bw)
    resistor = math.sqrt(4 * kt * rf / (1 + 100))
    output = math.sqrt((en * gain) ** 2 + resistor**2)
    bmin = output * math.sqrt(math.pi / 2 * bw) * cf / (vbias * 0.67e-12)
    bmin_fb = resistor * math.sqrt(math.pi / 2 * bw) * cf / (vbias * 0.67e-12)

    expected = {
        "noise_gain": gain, "en_nv": en * 1e9, "ibias_ua": ibias * 1e6, "i1_ua": i1 * 1e6, "rf_gohm": rf * 1e-9,
        "g_ps": 1e12 / rf, "hp_hz": 2000.0, "cf_min_ff": cf_min * 1e15, "cf_max_ff": cf_max * 1e15,
        "en_fb_nv": resistor * cf / cm * 1e9, "vrf_nv": resistor * 1e9, "bmin_ut": bmin * 1e6, "bmin_ota_ut": 0.1,
        "bmin_fb_ut": bmin_fb * 1e6, "tail_ua": ibias * 1e6, "en_pair_nv": en * 1e9, "gm_id": 1 / (n * ut),
        "gamma": n / 2, "cgg_id_ff_ua": 0.0, "n": n,
    }
    for key, value in expected.items():
        print(f"{key}: {result[key]:.6g} against {value:.6g}")
        assert math.isclose(result[key], value, rel_tol=1e-9, abs_tol=1e-30), key
    assert result["cf_inside"] is False and result["binding"] == "the noise"
    assert "w_um" not in result and "tail_shot_ua" not in result

    # Every printed figure at its printed precision
    _, out, _ = run_cli(capsys, str(THESIS), "--n", "1.45")
    check_printed(out, {
        ("Slope factor", "gm/ID"): 1 / (n * ut), ("Slope factor", "gamma"): n / 2,
        ("Least Cf for the full scale", "Cf min"): cf_min,
        ("Greatest Cf for the feedback resistors' noise", "Cf max"): cf_max,
        ("Input capacitance of the pair", "Cin"): 0.0, ("Noise gain", "NG"): gain, ("White-noise limit", "En"): en,
        ("Tail current for the noise", "Ibias"): ibias, ("Bandwidth floor", "Cin1"): 0.0, ("Bandwidth floor", "I1"): i1,
        ("Tail current", "tail"): ibias, ("Tail current", "en"): en, ("Tail current", "Cin"): 0.0,
        ("Tail current", "NG"): gain, ("Feedback resistor", "Rf"): rf, ("Feedback resistor", "G"): 1 / rf,
        ("Feedback resistor", "corner"): 2000.0, ("Feedback resistors' noise", "Vrf"): resistor,
        ("Feedback resistors' noise", "en_fb"): resistor * cf / cm, ("Smallest field", "Bmin pair"): 1e-7,
        ("Smallest field", "Bmin resistors"): bmin_fb, ("Smallest field", "Bmin"): bmin,
    })


def unequal_hand_calculation(gm_id, gamma, cgg_id, n, b):
    """Work the unequal case out afresh, solving each condition numerically rather than by the chain's closed forms."""
    kt = BOLTZMANN * 300.15
    cm, cf, cc, cpar, vbias, swing, f0, bw = 600e-15, 25e-15, 1e-12, 67.8e-15, 1.5, 2.0, 20e3, 50.0
    a, k, id_w = 40, 2, 30e-3
    w0 = 2 * math.pi * f0
    delta_c = 0.67e-12 * 1.5e-7
    band = math.sqrt(math.pi / 2 * bw)
    budget = vbias * delta_c / cf / band

    def resistor(c):
        rf = a / (w0 * c)
        return math.sqrt(4 * kt * rf / (1 + (w0 * rf * c) ** 2))

    # Greatest Cf: k resistors in the band equal the signal of Bmin
    cf_max = brentq(lambda c: math.sqrt(k) * resistor(c) * band - vbias * delta_c / c, 1e-16, 1e-12, xtol=1e-30, rtol=1e-13)

    # Tail for the noise, below the tail of least noise, and the bandwidth floor
    def gain(tail):
        return 1 + (cm + cpar + cgg_id * tail / 2) / cf

    def noise(tail, g):
        return math.sqrt(16 * kt * g / (gm_id * tail))

    def ibias_for(g):
        least = 2 * (cf + cm + cpar) / cgg_id
        return brentq(lambda t: noise(t, g) * gain(t) - budget, 1e-12, least, xtol=1e-25, rtol=1e-13)

    ibias = ibias_for(gamma)
    i1 = brentq(lambda i: gm_id * i * cf - b * w0 * cc * (cf + cm + cpar + cgg_id * i), 1e-12, 1e-3, xtol=1e-25, rtol=1e-13)
    tail = max(ibias, 2 * i1)
    en = noise(tail, gamma)
    shot_ibias = ibias_for(n / 2)
    shot_tail = max(shot_ibias, 2 * i1)
    rf = a / (w0 * cf)
    vrf = resistor(cf)
    pair_field = en * gain(tail) * band * cf / (vbias * 0.67e-12)
    fb_field = math.sqrt(k) * vrf * band * cf / (vbias * 0.67e-12)
    return {
        "cf_min": vbias * 0.67e-12 * 2.4e-3 / swing, "cf_max": cf_max, "ibias": ibias, "cin": cgg_id * ibias / 2,
        "gain": gain(ibias), "en_budget": budget / gain(ibias), "i1": i1, "cin1": cgg_id * i1, "tail": tail, "en": en,
        "cin_tail": cgg_id * tail / 2, "gain_tail": gain(tail), "w": tail / 2 / id_w, "shot_ibias": shot_ibias,
        "shot_tail": shot_tail, "shot_en": noise(shot_tail, n / 2), "shot_en_model_tail": noise(tail, n / 2),
        "rf": rf, "vrf": vrf, "en_fb": math.sqrt(k) * vrf * cf / cm, "pair_field": pair_field, "fb_field": fb_field,
        "field": math.hypot(pair_field, fb_field), "kt": kt,
    }


@pytest.mark.parametrize("loop_ratio, binding, shot_binding", [(7, "the noise", "the noise"),
                                                               (20, "the bandwidth floor", "the noise")])
def test_an_unequal_case_against_a_hand_calculation(synthetic_tables, loop_ratio, binding, shot_binding):
    # k = 2, a = 40, Bmin = 0.15 uT and a swing of 2 V against Vbias of 1.5 V, so that no swapped ratio goes unseen
    design = spec.load(UNEQUAL)
    design.values["loop_ratio"] = loop_ratio
    chain = derive.run(design, tables=synthetic_tables)
    result = chain.results
    gm_id, cgg_id = synthetic_point(30e-9)
    assert math.isclose(result["gm_id"], gm_id, rel_tol=2e-3)
    assert math.isclose(result["cgg_id_ff_ua"] * 1e-9, cgg_id, rel_tol=2e-3)
    assert math.isclose(result["gamma"], 0.7, rel_tol=1e-6)
    ut = BOLTZMANN * 300.15 / CHARGE
    gm_id, gamma, cgg_id = result["gm_id"], result["gamma"], result["cgg_id_ff_ua"] * 1e-9
    n = 1 / (ut * gm_id)
    hand = unequal_hand_calculation(gm_id, gamma, cgg_id, n, loop_ratio)

    expected = {
        "n": n, "cf_min_ff": hand["cf_min"] * 1e15, "cf_max_ff": hand["cf_max"] * 1e15, "cin_ff": hand["cin"] * 1e15,
        "noise_gain": hand["gain"], "en_nv": hand["en_budget"] * 1e9, "ibias_ua": hand["ibias"] * 1e6,
        "i1_ua": hand["i1"] * 1e6, "tail_ua": hand["tail"] * 1e6, "en_pair_nv": hand["en"] * 1e9, "w_um": hand["w"] * 1e6,
        "gamma_shot": n / 2, "tail_shot_ua": hand["shot_tail"] * 1e6, "en_shot_nv": hand["shot_en"] * 1e9,
        "en_shot_model_tail_nv": hand["shot_en_model_tail"] * 1e9, "rf_gohm": hand["rf"] * 1e-9,
        "g_ps": 1e12 / hand["rf"], "hp_hz": 500.0, "vrf_nv": hand["vrf"] * 1e9, "en_fb_nv": hand["en_fb"] * 1e9,
        "bmin_ota_ut": hand["pair_field"] * 1e6, "bmin_fb_ut": hand["fb_field"] * 1e6, "bmin_ut": hand["field"] * 1e6,
    }
    for key, value in expected.items():
        print(f"{key}: {result[key]:.8g} against {value:.8g}")
        assert math.isclose(result[key], value, rel_tol=1e-9), key
    assert result["binding"] == binding and result["cf_inside"] is True
    (note,) = [step.notes[0] for step in chain.steps if step.title == "Tail current at shot noise"]
    assert note == f"{shot_binding} sets the tail with gamma = n/2"

    # Every printed figure, the width and the shot-noise tail included
    shot = "Tail current at shot noise"
    check_printed("\n".join(derive.report(chain, design)), {
        ("Slope factor", "VGS"): result["vgs"], ("Slope factor", "gm/ID"): gm_id, ("Slope factor", "gamma"): gamma,
        ("Slope factor", "Cgg/ID"): cgg_id, ("Slope factor", "n"): n,
        ("Least Cf for the full scale", "Cf min"): hand["cf_min"],
        ("Greatest Cf for the feedback resistors' noise", "Cf max"): hand["cf_max"],
        ("Input capacitance of the pair", "Cin"): hand["cin"], ("Noise gain", "NG"): hand["gain"],
        ("White-noise limit", "En"): hand["en_budget"], ("Tail current for the noise", "Ibias"): hand["ibias"],
        ("Bandwidth floor", "Cin1"): hand["cin1"], ("Bandwidth floor", "I1"): hand["i1"],
        ("Tail current", "tail"): hand["tail"], ("Tail current", "en"): hand["en"],
        ("Tail current", "Cin"): hand["cin_tail"], ("Tail current", "NG"): hand["gain_tail"],
        ("Tail current", "W"): hand["w"], (shot, "gamma"): n / 2, (shot, "Ibias"): hand["shot_ibias"],
        (shot, "tail"): hand["shot_tail"], (shot, "en"): hand["shot_en"],
        (shot, "en at the model's tail"): hand["shot_en_model_tail"],
        ("Feedback resistor", "Rf"): hand["rf"], ("Feedback resistor", "G"): 1 / hand["rf"],
        ("Feedback resistor", "corner"): 500.0, ("Feedback resistors' noise", "Vrf"): hand["vrf"],
        ("Feedback resistors' noise", "en_fb"): hand["en_fb"], ("Smallest field", "Bmin pair"): hand["pair_field"],
        ("Smallest field", "Bmin resistors"): hand["fb_field"], ("Smallest field", "Bmin"): hand["field"],
    })


def synthetic_point(id_w):
    """gm/ID and Cgg/ID of the synthetic device at a current density, from its closed form."""
    width = 10.0
    vgs = brentq(lambda v: synthetic.current(v, 1.0, 1.0) / width - id_w, 0.0, 2.0, xtol=1e-14)
    drain = synthetic.current(vgs, 1.0, 1.0)
    return synthetic.transconductance(vgs, 1.0, 1.0) / drain, 1e-14 / drain


def test_the_pair_counts_its_own_cin(capsys, synthetic_tables):
    result = figures(capsys, str(TABLES_CASE), "--tables", str(synthetic_tables))
    assert result["n_source"].startswith("tables ")
    gm_id, cgg_id = synthetic_point(30e-9)
    assert math.isclose(result["gm_id"], gm_id, rel_tol=2e-3)
    assert math.isclose(result["gamma"], 0.7, rel_tol=1e-6)
    assert math.isclose(result["n"], 1 / (gm_id * BOLTZMANN * 300.15 / CHARGE), rel_tol=2e-3)
    gm_id, gamma = result["gm_id"], result["gamma"]

    # The pair's noise at the tail, times the noise gain with its Cin, meets the budget exactly
    kt = BOLTZMANN * 300.15
    cm, cpar, cf = 600e-15, 67.8e-15, 25e-15
    budget = 1.5 * 0.67e-18 * 0.1 / cf / math.sqrt(math.pi / 2 * 50)

    def output(tail):
        cin = cgg_id * tail / 2
        return math.sqrt(16 * kt * gamma / (gm_id * tail)) * (1 + (cm + cpar + cin) / cf)

    tail = result["ibias_ua"] * 1e-6
    assert math.isclose(result["cin_ff"], cgg_id * tail / 2 * 1e15, rel_tol=2e-3)
    assert math.isclose(output(tail), budget, rel_tol=2e-3)
    assert output(0.99 * tail) > budget

    # The bandwidth floor with the device's own Cin, through the feedback factor
    i1 = result["i1_ua"] * 1e-6
    assert math.isclose(gm_id * i1 * cf, 10 * 2 * math.pi * 20e3 * 1e-12 * (cf + cm + cpar + cgg_id * i1), rel_tol=2e-3)

    # Without Cin the same inputs need less current
    without = figures(capsys, str(TABLES_CASE), "--n", f"{result['n']:.6f}")
    assert without["cin_ff"] == 0 and without["ibias_ua"] < result["ibias_ua"]


def test_the_block_with_the_ci_slice(capsys):
    tables = slice_table("ss").parent
    status, out, _ = run_cli(capsys, str(BLOCK), "--tables", str(tables))
    assert status == 0
    result = figures(capsys, str(BLOCK), "--tables", str(tables))
    assert result["n_source"] == f"tables {tables / 'pfet_g5v0d10v5_ss.npz'}"
    assert result["temp_c"] == 85 and result["cin_ff"] > 0
    assert {row["row"] for row in result["limits"]} >= {"input_noise", "supply_current", "feedback_noise", "bmin"}


def test_missing_tables_name_the_lut_command(capsys, tmp_path):
    status, _, err = run_cli(capsys, str(BLOCK), "--tables", str(tmp_path))
    assert status == 2
    assert "skilta lut --dev pfet_g5v0d10v5 --L 1 --corners ss" in err


def test_no_slope_factor_and_no_pair_is_refused(capsys):
    status, _, err = run_cli(capsys, str(THESIS))
    assert status == 2 and "give --n" in err


def test_a_table_at_another_temperature_is_refused(synthetic_tables):
    design = spec.load(TABLES_CASE)
    design.values["temperature"] = 85.0
    with pytest.raises(spec.SpecError, match="at 27 C, the design inputs at 85 C"):
        derive.run(design, tables=synthetic_tables)


@pytest.mark.parametrize(
    "case, message",
    [
        ("derive_missing_key.toml", r"\[sensor\] lacks cm"),
        ("derive_wrong_unit.toml", r"\[stage\] cf: '25 fV' is in V, expected F"),
        ("derive_negative_cap.toml", r"\[stage\] cpar = '-10 fF' must be non-negative"),
        ("derive_garbled.toml", r"can't be read"),
    ],
)
def test_bad_design_inputs_are_refused(capsys, case, message):
    status, out, err = run_cli(capsys, str(CASES / case), "--n", "1.45")
    assert status == 2 and not out
    assert re.search(message, err), err


@pytest.mark.parametrize("count, accepted", [(1, True), (2, True), (0.999, False), (1.5, False), (0, False)])
def test_the_resistor_count_is_a_whole_number(count, accepted):
    stage = tomllib.loads(THESIS.read_text())["stage"] | {"feedback_resistors": count}
    if accepted:
        assert spec.section(THESIS, "stage", stage, spec.SECTIONS["stage"])["feedback_resistors"] == count
    else:
        with pytest.raises(spec.SpecError, match="must be a whole number from 1"):
            spec.section(THESIS, "stage", stage, spec.SECTIONS["stage"])


def test_a_missing_file_is_refused(capsys, tmp_path):
    status, _, err = run_cli(capsys, str(tmp_path / "none.toml"), "--n", "1.45")
    assert status == 2 and "is missing" in err


@pytest.mark.parametrize(
    "text, unit, value",
    [("600 fF", "F", 600e-15), ("0.67 aF/uT", "F/T", 0.67e-12), ("33.3 nA/um", "A/m", 33.3e-3), ("2.4 mT", "T", 2.4e-3),
     ("-40 C", "C", -40.0), ("18 nV/rtHz", "V/rtHz", 18e-9), ("1e3 Hz", "Hz", 1e3), (40, "", 40.0)],
)
def test_quantities_are_read_in_si_units(text, unit, value):
    assert math.isclose(spec.quantity(text, unit), value, rel_tol=1e-12)


@pytest.mark.parametrize("text, unit", [("600 fV", "F"), ("600", "F"), (600, "F"), ("six fF", "F"), ("600 xF", "F"),
                                        ("24 G", "T"), ("40 Hz", ""), (True, ""), (math.inf, ""), ("1e999 fF", "F")])
def test_quantities_with_a_wrong_or_missing_unit_are_refused(text, unit):
    with pytest.raises(ValueError):
        spec.quantity(text, unit)


def test_slope_factors_below_one_are_refused(capsys):
    with pytest.raises(SystemExit):
        cli.main(["derive", str(THESIS), "--n", "0.9"])


@pytest.mark.parametrize("sign", [1, -1])
def test_reference_just_past_its_tolerance(sign):
    for margin, within in ((0.999, True), (1.001, False)):
        result = {"en_nv": 18 * (1 + sign * 0.1 * margin), "ibias_ua": 5.5, "i1_ua": 1.1, "cf_max_ff": 35.0}
        rows = derive.compare_references(
            {"tolerance": 10.0, "en": 18e-9, "ibias": 5.5e-6, "i1": 1.1e-6, "cf_max": 35e-15}, result
        )
        assert rows[0]["within"] == within and all(row["within"] for row in rows[1:])


def test_limits_just_past_each_side():
    result = {"en_pair_nv": 25.001, "en_fb_nv": 29.999, "bmin_ut": 0.1, "hp_hz": 499.99, "tail_ua": 15.0}
    verdicts = {row["row"]: row["inside"] for row in derive.compare_limits(LIMITS, result)}
    assert verdicts == {"input_noise": False, "input_noise_goal": False, "feedback_noise": True, "bmin": True,
                        "hp_corner": True, "hp_window": False, "supply_current": True}
    result.update(en_pair_nv=24.999, en_fb_nv=30.001, bmin_ut=0.10001, hp_hz=500.0, tail_ua=15.001)
    verdicts = {row["row"]: row["inside"] for row in derive.compare_limits(LIMITS, result)}
    assert verdicts == {"input_noise": True, "input_noise_goal": False, "feedback_noise": False, "bmin": False,
                        "hp_corner": True, "hp_window": True, "supply_current": False}


def test_garbled_or_foreign_limits_are_refused():
    result = {"en_pair_nv": 1.0}
    for path, message in ((CASES / "derive_garbled.toml", "can't be read"), (THESIS, "can't be read"),
                          (CASES / "derive_limits_wrong_unit.toml", "expected nV/rtHz")):
        with pytest.raises(spec.SpecError, match=message):
            derive.compare_limits(path, result)


def test_the_tail_takes_the_greater_of_noise_and_bandwidth():
    design = spec.load(THESIS)
    chain = derive.run(design, n=1.45)
    assert chain.results["binding"] == "the noise"
    assert chain.results["tail_ua"] == chain.results["ibias_ua"] > 2 * chain.results["i1_ua"]

    fast = copy.deepcopy(design)
    fast.values["loop_ratio"] = 60
    chain = derive.run(fast, n=1.45)
    assert chain.results["binding"] == "the bandwidth floor"
    assert chain.results["tail_ua"] == 2 * chain.results["i1_ua"] > chain.results["ibias_ua"]
    assert chain.results["en_pair_nv"] < chain.results["en_nv"]


def noise_inputs(cgg_id):
    return dict(vbias=1.5, sensitivity=0.67e-12, bmin=1e-7, cf=25e-15, bandwidth=50.0, cm=600e-15, cpar=0.0, temp=27.0,
                gm_id=20.0, gamma=0.5, cgg_id=cgg_id)


def test_the_noise_budget_just_past_its_reach():
    # The quadratic has a root only while the budget reaches 4 (Cf + CM + Cpar) Cgg/ID / 2
    inputs = noise_inputs(0.0)
    output = 1.5 * 0.67e-12 * 1e-7 / math.sqrt(math.pi / 2 * 50)
    reach = output**2 * 20.0 / (16 * BOLTZMANN * 300.15 * 0.5)
    edge = reach / (2 * 625e-15)
    for margin, solvable in ((0.999, True), (1.001, False)):
        inputs["cgg_id"] = edge * margin
        if solvable:
            assert equations.pair_current_with_cin(**inputs) > 0
        else:
            with pytest.raises(ValueError, match="no tail current meets the noise budget"):
                equations.pair_current_with_cin(**inputs)


def test_the_bandwidth_floor_just_past_its_reach():
    scale = 10 * 2 * math.pi * 20e3 * 1e-12 / (25e-15 * 20.0)
    for margin, solvable in ((0.999, True), (1.001, False)):
        arguments = (20e3, 1e-12, 600e-15, 0.0, 25e-15, 20.0, 10, margin / scale)
        if solvable:
            assert equations.bandwidth_current(*arguments) > 0
        else:
            with pytest.raises(ValueError, match="no current meets the bandwidth floor"):
                equations.bandwidth_current(*arguments)


def test_a_budget_without_a_solution_keeps_the_steps_before_it(synthetic_tables):
    design = spec.load(TABLES_CASE)
    design.values["bmin"] = 0.02e-6
    with pytest.raises(derive.DeriveError, match="no tail current") as error:
        derive.run(design, tables=synthetic_tables)
    assert [step.title for step in error.value.chain.steps][-1] == "Greatest Cf for the feedback resistors' noise"


@pytest.mark.parametrize("margin, solvable", [(0.999, True), (1.001, False)])
def test_a_bandwidth_tail_just_past_the_noise_budget(synthetic_tables, margin, solvable):
    # Past the quadratic's upper root the pair's Cin costs more noise gain than its gm wins back
    design = spec.load(TABLES_CASE)
    result = derive.run(design, tables=synthetic_tables).results
    cm, cpar, cf, cc, w0 = 600e-15, 67.8e-15, 25e-15, 1e-12, 2 * math.pi * 20e3
    lower = result["ibias_ua"] * 1e-6
    cgg_id = result["cin_ff"] * 1e-15 / (lower / 2)
    upper = ((cf + cm + cpar) / (cgg_id / 2)) ** 2 / lower
    device = upper * margin / 2
    scale = device / (cf + cm + cpar + device * cgg_id)
    design.values["loop_ratio"] = scale * cf * result["gm_id"] / (w0 * cc)
    if solvable:
        chain = derive.run(design, tables=synthetic_tables)
        assert chain.results["binding"] == "the bandwidth floor"
        assert math.isclose(chain.results["tail_ua"], upper * margin * 1e6, rel_tol=1e-6)
    else:
        with pytest.raises(derive.DeriveError, match="makes Cin so large"):
            derive.run(design, tables=synthetic_tables)


def test_the_resistors_alone_at_the_greatest_cf_give_bmin(synthetic_tables):
    # Every step takes the noise bandwidth pi/2 BW, so the bound is where the resistors' noise equals Bmin's signal
    for path, n in ((THESIS, 1.45), (UNEQUAL, None)):
        design = spec.load(path)
        design.values["cf"] = derive.run(design, n=n, tables=synthetic_tables).results["cf_max_ff"] * 1e-15
        result = derive.run(design, n=n, tables=synthetic_tables).results
        print(f"{path.name}: Bmin from the resistors alone {result['bmin_fb_ut']:.10g} uT at Cf = {design.values['cf']:.6g} F")
        assert math.isclose(result["bmin_fb_ut"], design.values["bmin"] * 1e6, rel_tol=1e-9)


@pytest.mark.parametrize("edge", ["cf_min_ff", "cf_max_ff"])
@pytest.mark.parametrize("margin", [0.999, 1.001])
def test_the_cf_verdict_just_past_each_edge(edge, margin):
    design = spec.load(THESIS)
    design.values["bmin"] = 0.3e-6
    bounds = derive.run(design, n=1.45).results
    design.values["cf"] = bounds[edge] * 1e-15 * margin
    chain = derive.run(design, n=1.45)
    inside = (margin > 1) == (edge == "cf_min_ff")
    assert chain.results["cf_inside"] is inside
    (note,) = [note for note in chain.steps[2].notes if note.startswith("Cf = ")]
    assert note.endswith("inside this range" if inside else "outside this range"), note


def test_the_pair_is_looked_up_at_its_vsb(tmp_path):
    # The synthetic threshold rises 0.2 V for each volt of VSB, so the pair's VGS rises 0.1 V at 0.5 V
    np.savez_compressed(tmp_path / "nfet_synthetic_tt.npz", **synthetic.table(body=0.2))
    design = spec.load(TABLES_CASE)
    grounded = derive.run(design, tables=tmp_path).results
    design.pair["vsb"] = 0.5
    lifted = derive.run(design, tables=tmp_path).results
    print(f"VGS {grounded['vgs']:.6f} V at VSB = 0, {lifted['vgs']:.6f} V at VSB = 0.5 V")
    assert math.isclose(lifted["vgs"] - grounded["vgs"], 0.1, rel_tol=1e-6)
    assert math.isclose(lifted["ibias_ua"], grounded["ibias_ua"], rel_tol=1e-6)


@pytest.mark.parametrize(
    "case, message",
    [("derive_negative_vsb.toml", r"\[input_pair\] vsb = '-0.1 V' must be non-negative"),
     ("derive_misspelt_limits.toml", r"has unknown entries limit$")],
)
def test_a_bad_pair_or_top_level_key_is_refused(capsys, case, message):
    status, out, err = run_cli(capsys, str(CASES / case), "--n", "1.45")
    assert status == 2 and not out
    assert re.search(message, err.strip()), err


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_a_slope_factor_that_is_not_finite_is_refused(capsys, value):
    with pytest.raises(SystemExit) as error:
        cli.main(["derive", str(THESIS), f"--n={value}"])
    assert error.value.code == 2
    assert "must list positive finite numbers" in capsys.readouterr().err


def test_a_table_without_a_finite_gamma_at_the_bias_is_refused(capsys, tmp_path):
    data = synthetic.table()
    data["GAMMA"] = np.where(data["VGS"][None, :, None, None] < 1.0, np.nan, data["GAMMA"])
    np.savez_compressed(tmp_path / "nfet_synthetic_tt.npz", **data)
    status, out, err = run_cli(capsys, str(TABLES_CASE), "--tables", str(tmp_path))
    assert status == 2 and not out
    assert "gives GAMMA = nan at the input pair's bias" in err


@pytest.mark.parametrize("name, stored", [("DEVICE", "pfet_synthetic"), ("CORNER", "sf")])
def test_a_table_of_another_device_or_corner_is_refused(capsys, tmp_path, name, stored):
    data = synthetic.table()
    data[name] = np.array(stored)
    np.savez_compressed(tmp_path / "nfet_synthetic_tt.npz", **data)
    status, _, err = run_cli(capsys, str(TABLES_CASE), "--tables", str(tmp_path))
    assert status == 2
    assert f"holds the {name.lower()} {stored}, the design inputs ask for" in err


def test_a_figure_that_is_not_finite_fails_the_chain(synthetic_tables):
    # A value that the design input file would refuse, set past it
    design = spec.load(THESIS)
    design.values["full_scale"] = math.nan
    with pytest.raises(derive.DeriveError, match="the chain gives cf_min_ff = nan"):
        derive.run(design, n=1.45)


@pytest.mark.parametrize(
    "case, message",
    [("derive_limits_spec_table.toml", "spec is not a list of rows"),
     ("derive_limits_text_max.toml", "has max = '25', not a finite number"),
     ("derive_limits_no_name.toml", "row 1 lacks a name or a figure")],
)
def test_a_garbled_specification_is_refused_with_status_2(capsys, tmp_path, case, message):
    with pytest.raises(spec.SpecError, match=message):
        derive.compare_limits(CASES / case, {"en_pair_nv": 12.0})
    design = tmp_path / "design.toml"
    design.write_text(THESIS.read_text().replace("[sensor]", f'limits = "{CASES / case}"\n\n[sensor]', 1))
    status, _, err = run_cli(capsys, str(design), "--n", "1.45")
    assert status == 2 and message in err


# Inputs that each step's formulas use, beyond the steps' own results
STEP_INPUTS = {
    "Least Cf for the full scale": {"Vbias", "S", "Bfs", "swing"},
    "Greatest Cf for the feedback resistors' noise": {"Vbias", "S", "Bmin", "a", "k", "f0", "BW", "kT"},
    "Input capacitance of the pair": {"Cgg/ID"},
    "Noise gain": {"CM", "Cpar", "Cin", "Cf"},
    "White-noise limit": {"Vbias", "S", "Bmin", "Cf", "BW", "NG"},
    "Tail current for the noise": {"kT", "gamma", "gm/ID", "En"},
    "Bandwidth floor": {"b", "f0", "CC", "CM", "Cpar", "Cf", "gm/ID", "Cgg/ID"},
    "Tail current": {"Ibias", "2 I1", "kT", "gamma", "gm/ID", "Cgg/ID", "CM", "Cpar", "Cf", "ID/W"},
    "Tail current at shot noise": {"n", "gm/ID", "Cgg/ID", "2 I1", "model's tail"},
    "Feedback resistor": {"a", "Cf", "f0"},
    "Feedback resistors' noise": {"kT", "Rf", "Cf", "f0", "k", "CM"},
    "Smallest field": {"en", "NG", "k", "Vrf", "BW", "Cf", "Vbias", "S"},
}


def test_every_step_prints_the_inputs_it_uses(synthetic_tables):
    chain = derive.run(spec.load(UNEQUAL), tables=synthetic_tables)
    steps = {step.title: {name for name, _, _ in step.inputs} for step in chain.steps}
    assert set(steps) == {"Slope factor", *STEP_INPUTS}
    for title, names in STEP_INPUTS.items():
        assert names <= steps[title], f"{title} lacks {names - steps[title]}"


def test_the_shot_noise_step_says_when_no_tail_meets_the_budget(synthetic_tables):
    # Bmin at the edge of the noise budget's reach for a gamma between the table's 0.7 and n/2
    design = spec.load(UNEQUAL)
    result = derive.run(design, tables=synthetic_tables).results
    gm_id, cgg_id, gamma = result["gm_id"], result["cgg_id_ff_ua"] * 1e-9, math.sqrt(0.7 * result["gamma_shot"])
    fixed = 25e-15 + 600e-15 + 67.8e-15
    least = math.sqrt(4 * fixed * cgg_id / 2 * 16 * BOLTZMANN * 300.15 * gamma / gm_id)
    design.values["bmin"] = least * math.sqrt(math.pi / 2 * 50) / (1.5 * 0.67e-12)
    chain = derive.run(design, tables=synthetic_tables)
    (step,) = [step for step in chain.steps if step.title == "Tail current at shot noise"]
    assert step.notes[0].startswith("with gamma = n/2 no tail current meets the noise budget")
    assert chain.results["tail_shot_ua"] is None and chain.results["tail_ua"] > 0
    at_model = math.sqrt(16 * BOLTZMANN * 300.15 * result["gamma_shot"] / (gm_id * chain.results["tail_ua"] * 1e-6))
    assert math.isclose(chain.results["en_shot_model_tail_nv"], at_model * 1e9, rel_tol=1e-9)


def test_the_command_line_slope_has_no_shot_noise_step():
    chain = derive.run(spec.load(THESIS), n=1.45)
    assert "Tail current at shot noise" not in [step.title for step in chain.steps]


def test_a_missing_table_is_built_when_asked(tmp_path):
    calls = []

    def build(pair, tables):
        calls.append((pair["device"], pair["corner"], pair["l"], tables))
        np.savez_compressed(Path(tables) / "nfet_synthetic_tt.npz", **synthetic.table())

    design = spec.load(UNEQUAL)
    chain = derive.run(design, tables=tmp_path, build=build)
    assert calls == [("nfet_synthetic", "tt", 1e-6, tmp_path)]
    assert chain.results["n_source"] == f"tables {tmp_path / 'nfet_synthetic_tt.npz'}"

    # A table that is there is read as it is
    derive.run(design, tables=tmp_path, build=build)
    assert len(calls) == 1


def test_a_build_that_writes_no_table_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="no table"):
        derive.run(spec.load(UNEQUAL), tables=tmp_path, build=lambda pair, tables: None)


def test_build_needs_the_specification_of_the_corners(capsys, tmp_path):
    status, _, err = run_cli(capsys, str(TABLES_CASE), "--tables", str(tmp_path), "--build")
    assert status == 2 and "names none in limits" in err


def test_make_derive_builds_the_table_it_reads():
    plan = subprocess.run(["make", "-n", "derive", "TABLES=build/lut-x"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout
    assert "skilta derive specs/chargeamp.toml --tables build/lut-x --build" in plan


@pytest.mark.parametrize("status, exit_status, message", [(0, 2, "no table"), (1, 1, "the input pair's table was not built")])
def test_build_runs_skilta_lut_for_the_pair_alone(capsys, monkeypatch, tmp_path, status, exit_status, message):
    calls = []

    def build_tables(devices, corners, lengths, out, jobs, library, sweep, console):
        calls.append(([device.name for device in devices], [corner.name for corner in corners], lengths, out, jobs))
        return status

    monkeypatch.setattr(cli, "build_tables", build_tables)
    code, _, err = run_cli(capsys, str(BLOCK), "--tables", str(tmp_path), "--build")
    assert calls == [(["pfet_g5v0d10v5"], ["ss"], [1.0], str(tmp_path), 1)]
    assert code == exit_status and message in err
