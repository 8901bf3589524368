"""skilta derive against the master's thesis, a hand calculation and bad inputs"""

import copy
import json
import math
import re
import tomllib

import numpy as np
import pytest
from scipy.optimize import brentq

from skilta import cli, derive, equations, spec

import lut_synthetic as synthetic
from lut_slice import LIMITS, slice_table
from ngspice_deck import CASES, ROOT

THESIS = CASES / "derive_thesis.toml"
TABLES_CASE = CASES / "derive_tables.toml"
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
    i1 = n * ut * 10 * 2 * math.pi * f0 * cc * cm / cf
    rf = 10 / (2 * math.pi * cf * f0)
    cf_min = vbias * full_scale / 1.5
    cf_max = 20 * math.pi * f0 * (vbias * delta_c) ** 2 / (4 * kt * bw)
    resistor = math.sqrt(4 * kt * rf / (1 + 100))
    output = math.sqrt((en * gain) ** 2 + resistor**2)
    bmin = output * math.sqrt(math.pi / 2 * bw) * cf / (vbias * 0.67e-12)

    expected = {
        "noise_gain": gain, "en_nv": en * 1e9, "ibias_ua": ibias * 1e6, "i1_ua": i1 * 1e6, "rf_gohm": rf * 1e-9,
        "g_ps": 1e12 / rf, "hp_hz": 2000.0, "cf_min_ff": cf_min * 1e15, "cf_max_ff": cf_max * 1e15,
        "en_fb_nv": resistor * cf / cm * 1e9, "bmin_ut": bmin * 1e6, "bmin_ota_ut": 0.1, "tail_ua": ibias * 1e6,
    }
    for key, value in expected.items():
        print(f"{key}: {result[key]:.6g} against {value:.6g}")
        assert math.isclose(result[key], value, rel_tol=1e-9), key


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

    # The bandwidth floor with the device's own Cin
    i1 = result["i1_ua"] * 1e-6
    assert math.isclose(gm_id * i1 * cf, 10 * 2 * math.pi * 20e3 * 1e-12 * (cm + cpar + cgg_id * i1), rel_tol=2e-3)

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
    scale = device / (cm + cpar + device * cgg_id)
    design.values["loop_ratio"] = scale * cf * result["gm_id"] / (w0 * cc)
    if solvable:
        chain = derive.run(design, tables=synthetic_tables)
        assert chain.results["binding"] == "the bandwidth floor"
        assert math.isclose(chain.results["tail_ua"], upper * margin * 1e6, rel_tol=1e-6)
    else:
        with pytest.raises(derive.DeriveError, match="makes Cin so large"):
            derive.run(design, tables=synthetic_tables)
