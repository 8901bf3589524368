"""The sign-off's hp figures at tt against a second simulation and a hand calculation."""

import math
import os
import re
from pathlib import Path

import pytest

from ngspice_deck import CASES, ROOT, run_ngspice

HP_LOG = ROOT / "build" / "signoff" / "chargeamp" / "spec" / "hp" / "tt" / "run.log"
TOLERANCE = 0.2
VCM = 1.3
TEMPERATURE = 27.0
SEARCH = re.compile(r"^search: code (\d+) half p (\S+) Hz half n (\S+) Hz gate (\S+) V\s*$")
FIGURE = re.compile(r"^(best_code|corner_hz)\s*=\s*(\S+)\s*$")


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def agree(measured, expected, tol=TOLERANCE):
    return abs(measured - expected) <= tol * abs(expected)


def read_run(text):
    """Read every code's search line, the chosen code and both corners from an hp run log."""
    codes, best, corners = {}, [], []
    for line in text.splitlines():
        found = SEARCH.match(line)
        if found:
            code = int(found.group(1))
            codes[code] = tuple(float(value) for value in found.group(2, 3, 4))
            continue
        found = FIGURE.match(line)
        if found:
            value = float(found.group(2))
            (best if found.group(1) == "best_code" else corners).append(value)
    if sorted(codes) != list(range(16)):
        raise ValueError(f"search lines for codes {sorted(codes)}, not 0 to 15")
    if len(best) != 1 or len(corners) != 2:
        raise ValueError(f"{len(best)} best_code and {len(corners)} corner_hz lines, not 1 and 2")
    values = [value for row in codes.values() for value in row] + best + corners
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a figure is not finite")
    return codes, int(best[0]), corners


def slope_factor(folder, vsg):
    """Measure n of one pseudo-resistor device from its subthreshold slope around vsg."""
    deck = f"""pseudo-resistor subthreshold slope
.lib {library()} tt
.temp {TEMPERATURE:g}
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
vs s 0 {VCM}
vd d 0 {VCM - 0.1}
vg g 0 {VCM - vsg}
.control
op
echo "low $&i(vd)"
alter vg dc = {VCM - vsg - 0.01}
op
echo "high $&i(vd)"
.endc
.end
"""
    stdout = run_ngspice(deck, folder, timeout=120)
    low = re.search(r"^low (\S+)", stdout, re.M)
    high = re.search(r"^high (\S+)", stdout, re.M)
    if not (low and high):
        raise ValueError("the slope run printed no currents")
    low, high = float(low.group(1)), float(high.group(1))
    return 0.01 / (thermal_voltage(TEMPERATURE) * math.log(high / low))


def library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def sign_off_run():
    if not HP_LOG.exists():
        pytest.fail(f"{HP_LOG} is missing; run the sign-off first")
    return read_run(HP_LOG.read_text())


def test_closed_loop_corner_matches_admittance():
    codes, best, corners = sign_off_run()
    for half, corner in zip(("p", "n"), corners):
        admittance = codes[best][0 if half == "p" else 1]
        print(f"half {half} at code {best}: closed loop {corner:.1f} Hz, Re(Y)/(2 pi Cf) {admittance:.1f} Hz")
        assert agree(corner, admittance)


def step_agrees(ratio, step, n, thermal):
    """Compare the logarithm of a code step's ratio with step / (n UT).

    The logarithm is the exponent itself, so a factor of 2 in n, in the step or in UT moves it twice as far.
    """
    return agree(math.log(ratio), step / (n * thermal))


def test_code_step_matches_slope(tmp_path):
    codes, best, corners = sign_off_run()
    gate, next_gate = codes[best][2], codes[best + 1][2]
    n = slope_factor(tmp_path, VCM - gate)
    thermal = thermal_voltage(TEMPERATURE)
    expected = math.exp((gate - next_gate) / (n * thermal))
    for index, half in enumerate("pn"):
        ratio = codes[best + 1][index] / codes[best][index]
        step_mv = 1000 * (gate - next_gate)
        print(f"half {half}: step {step_mv:.2f} mV, n {n:.3f}, ratio {ratio:.4f}, hand {expected:.4f}")
        assert step_agrees(ratio, gate - next_gate, n, thermal)


def test_agreement_refuses_a_factor_of_two():
    assert agree(600.0, 560.0)
    assert not agree(1200.0, 560.0)
    assert not agree(280.0, 560.0)


def test_agreement_refuses_a_swapped_step():
    assert agree(1.43, 1.44)
    assert not agree(1 / 1.43, 1.44)


# The sign-off run at tt of commit 97b20c4 read a ratio of 1.4135 from code 5 to 6 for a step of 18.04 mV,
# and the slope run of test_code_step_matches_slope gives n = 1.958 at code 5's gate
@pytest.mark.parametrize(
    "scale_n, scale_step, scale_thermal, agrees",
    [
        (1, 1, 1, True),
        (2, 1, 1, False),
        (0.5, 1, 1, False),
        (1, 2, 1, False),
        (1, 0.5, 1, False),
        (1, 1, 2, False),
        (1, 1, 0.5, False),
        (1, -1, 1, False),
    ],
    ids=[
        "as measured",
        "n doubled",
        "n halved",
        "step doubled",
        "step halved",
        "UT doubled",
        "UT halved",
        "step swapped",
    ],
)
def test_step_agreement_refuses_a_factor_of_two(scale_n, scale_step, scale_thermal, agrees):
    thermal = thermal_voltage(TEMPERATURE)
    assert step_agrees(1.4135, 0.01804 * scale_step, 1.958 * scale_n, thermal * scale_thermal) == agrees


@pytest.mark.parametrize("case", ["hp_log_missing_code.txt", "hp_log_garbled.txt", "hp_log_no_best.txt", ""])
def test_bad_logs_fail(case):
    text = (CASES / case).read_text() if case else ""
    with pytest.raises(ValueError):
        read_run(text)
    print(f"{case or 'empty log'} refused")


def test_good_log_reads():
    codes, best, corners = read_run((CASES / "hp_log_good.txt").read_text())
    assert best == 5 and corners == [577.33, 577.34] and codes[5][0] == 566.0
