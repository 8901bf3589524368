"""The loop bench's phase margin against the closed-loop step response of the same netlist."""

import math
import re

import pytest

from ngspice_deck import FLOAT, ROOT, parse_figure, run_ngspice

RUN = ROOT / "build" / "signoff" / "chargeamp" / "spec" / "loop" / "tt"
LOOP_START = "foreach loop_code $search_best 0 15"
SIDES = "foreach loop_side -1 1"
NEEDED = ("xloop_ota", "xloop_fb", "xloop_tune", "vprobe_p", "vprobe_n", "iprobe_p", "iprobe_n", "ecode0", "ecode3")
BLOCK = re.compile(r"^(xdut|cmp|cmn|clp|cln|iib|xsearch_|esearch_|vsearch_(?!unit)|bsearch_|csearch_|fsearch_)|^\.nodeset .*(xdut|v\(inp\))")

# Raise the feedback factor with 200 fF across each feedback half
# A second-order loop barely overshoots at the block's 80 deg, and no load moves the margin into
# a sensitive range: 0.3 pF to 100 pF gave 81 to 87 deg at code 0 and tt. The added capacitors
# move the crossing from about 180 kHz to about 1 MHz, where the margin is near 50 deg.
FEEDBACK = """cextra_p loop_inp loop_fbn 200f
cextra_n loop_inn loop_fbp 200f
"""

# Step 1.1 fC into each input, of opposite signs, for about 10 mV across the outputs
CHARGE = """istep_p 0 loop_inp pulse(0 100n 1u 1n 1n 10n 1)
istep_n loop_inn 0 pulse(0 100n 1u 1n 1n 10n 1)
"""

STEP = """tran 10n 8u 0 10n
let step_out = v(loop_outp) - v(loop_outn)
wrdata step.txt step_out
"""
STEP_TIME = 1e-6
SETTLED = (5e-6, 8e-6)

# Hold the margin implied by the overshoot within 3 deg of the probe's
# The loop has more poles and zeros than the model's two (the pseudo-resistors' doublet and the
# feedforward through the feedback capacitors among them), so the relation holds only roughly.
# 3 deg is a quarter of what doubling the loop gain does at 50 deg (12 deg in the two-pole loop).
TOLERANCE_DEG = 3.0
WINDOW_DEG = (45.0, 60.0)


def margin_from_zeta(zeta):
    """Give the phase margin of the two-pole loop whose closed loop has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def zeta_from_overshoot(overshoot):
    """Give the damping of a second-order step response with this fractional overshoot."""
    if not 0 < overshoot < 1:
        raise ValueError(f"overshoot {overshoot:.3g} lies outside (0, 1)")
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi**2 + logarithm**2)


def overshoot_from_zeta(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def zeta_from_margin(margin):
    """Invert margin_from_zeta by bisection."""
    low, high = 1e-3, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if margin_from_zeta(middle) < margin:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def agree(margin, implied):
    return abs(margin - implied) <= TOLERANCE_DEG


def read_waveform(text):
    """Read time and value columns, or raise on a line that is not two numbers."""
    times, values = [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(FLOAT, field) for field in fields):
            raise ValueError(f"unread waveform line '{line}'")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    if len(times) < 100:
        raise ValueError(f"the waveform holds {len(times)} points")
    return times, values


def overshoot(times, values):
    """Measure the step's overshoot against a straight line through the settled part."""
    before = [value for time, value in zip(times, values) if time < STEP_TIME]
    settled = [(time, value) for time, value in zip(times, values) if SETTLED[0] <= time <= SETTLED[1]]
    if not before or len(settled) < 10:
        raise ValueError("the waveform does not cover the step and the settled part")
    start = before[-1]

    # Fit the slow decay through the pseudo-resistors and take the final value at the peak's time
    mean_time = sum(time for time, _ in settled) / len(settled)
    mean_value = sum(value for _, value in settled) / len(settled)
    slope = sum((time - mean_time) * (value - mean_value) for time, value in settled)
    slope /= sum((time - mean_time) ** 2 for time, _ in settled)
    sign = 1 if mean_value > start else -1
    after = [(time, value) for time, value in zip(times, values) if STEP_TIME < time < SETTLED[0]]
    peak_time, peak = max(after, key=lambda point: sign * point[1])
    final = mean_value + slope * (peak_time - mean_time)
    return (peak - final) / (final - start), peak_time, final - start


def compose_step_deck(run_folder):
    """Build the probe and the step at code 0 from the sign-off run's own deck."""
    text = (run_folder / "run.sp").read_text()
    cells = run_folder / "cells.spice"
    if not cells.exists():
        raise FileNotFoundError(f"{cells} is missing")
    netlist, control = text.split("\n.control", 1)
    lines = [line for line in netlist.splitlines() if not BLOCK.match(line)]
    names = {line.split()[0] for line in lines if line.strip()}
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise ValueError(f"the sign-off deck lacks {missing}")
    if control.count(LOOP_START) != 1 or control.count(SIDES) != 1:
        raise ValueError("the sign-off deck's control script has no single loop over the codes and sides")

    # Run the bench's own probe on the differential loop at code 0 alone
    probe = control[control.index(LOOP_START) :].rsplit(".endc", 1)[0]
    probe = probe.replace(LOOP_START, "foreach loop_code 0").replace(SIDES, "foreach loop_side -1")
    deck = "\n".join(lines).replace(".include cells.spice", f".include {cells}")
    # The loop skips a code that the search refused, and no search runs here
    refused = "let search_refused = vector(16)*0\n"
    return f"{deck}\n{FEEDBACK}{CHARGE}.control\n{refused}{probe}\n{STEP}.endc\n.end\n"


def test_margin_matches_step_response(tmp_path):
    if not (RUN / "run.sp").exists():
        pytest.fail(f"{RUN / 'run.sp'} is missing; run the sign-off first")
    stdout = run_ngspice(compose_step_deck(RUN), tmp_path, timeout=300)
    margin = parse_figure(stdout, "pm_deg")
    unity_khz = parse_figure(stdout, "ugf_khz")
    ratio, peak_time, height = overshoot(*read_waveform((tmp_path / "step.txt").read_text()))
    implied = margin_from_zeta(zeta_from_overshoot(ratio))
    expected = overshoot_from_zeta(zeta_from_margin(margin))
    print(
        f"probe {margin:.2f} deg at {unity_khz:.0f} kHz; step {1000 * height:.2f} mV, overshoot {100 * ratio:.1f} %"
        f" at {1e6 * (peak_time - STEP_TIME):.2f} us, second order gives {100 * expected:.1f} % for the probe's margin"
        f" and {implied:.2f} deg for the overshoot"
    )
    assert WINDOW_DEG[0] <= margin <= WINDOW_DEG[1], "the test point has left the sensitive range"
    assert agree(margin, implied)


def test_second_order_relations():
    # A damping of 0.5 gives 16.3 % overshoot and 51.8 deg
    print(f"zeta 0.5: margin {margin_from_zeta(0.5):.2f} deg, overshoot {100 * overshoot_from_zeta(0.5):.2f} %")
    assert margin_from_zeta(0.5) == pytest.approx(51.83, abs=0.01)
    assert overshoot_from_zeta(0.5) == pytest.approx(0.1630, abs=1e-4)
    assert zeta_from_overshoot(0.1630) == pytest.approx(0.5, abs=1e-3)
    assert zeta_from_margin(51.83) == pytest.approx(0.5, abs=1e-3)


def test_agreement_refuses_doubled_gain():
    # Doubling the unity gain of a two-pole loop at 50 deg moves its crossing from 0.839 to 1.30 times the pole
    doubled = 90 - math.degrees(math.atan(1.30))
    print(f"two-pole loop at 50 deg with doubled gain: {doubled:.1f} deg")
    assert agree(50.0, 52.5)
    assert not agree(50.0, doubled)
    assert not agree(50.0, 180 - 50.0)


@pytest.mark.parametrize("text", ["", "0 0\n" * 10, "0 0\n1e-6 x\n" * 100, "0 0 0\n" * 200])
def test_bad_waveform_fails(text):
    with pytest.raises(ValueError):
        overshoot(*read_waveform(text))
    print(f"waveform of {len(text)} characters refused")


@pytest.mark.parametrize("overshoot_ratio", [0.0, -0.1, 1.2])
def test_overshoot_outside_second_order_fails(overshoot_ratio):
    with pytest.raises(ValueError):
        zeta_from_overshoot(overshoot_ratio)


def test_made_up_step_reads_its_overshoot():
    # Build a second-order step of 10 mV with damping 0.48, natural frequency 2 pi 1.2 MHz and a slow decay
    zeta, natural = 0.48, 2 * math.pi * 1.2e6
    damped = natural * math.sqrt(1 - zeta**2)
    times = [index * 5e-9 for index in range(1601)]
    values = []
    for time in times:
        elapsed = time - STEP_TIME
        if elapsed <= 0:
            values.append(0.0)
            continue
        ring = math.exp(-zeta * natural * elapsed) * (math.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta**2) * math.sin(damped * elapsed))
        values.append(0.01 * (1 - ring) * math.exp(-elapsed / 1e-3))
    ratio, _, height = overshoot(times, values)
    print(f"made-up step: overshoot {100 * ratio:.2f} %, second order {100 * overshoot_from_zeta(zeta):.2f} %, height {1000 * height:.3f} mV")
    assert ratio == pytest.approx(overshoot_from_zeta(zeta), abs=0.003)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        compose_step_deck(tmp_path)
    print("empty folder refused")


def test_deck_without_probe_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "run.sp").write_text(f"* run\nvdd vdd 0 3.3\n.control\n{LOOP_START}\n{SIDES}\nend\nend\n.endc\n.end\n")
    with pytest.raises(ValueError, match="lacks"):
        compose_step_deck(tmp_path)
    print("deck without the assembled cells refused")
