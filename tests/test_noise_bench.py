"""Noise bench check against ideal OTA and block stand-ins."""

import math
import re

import pytest

from ngspice_deck import CASES, ROOT, check_judged, compose, parse_figure, run_ngspice, within

BENCH = ROOT / "benches" / "chargeamp" / "noise.sp"
STANDIN = CASES / "ota_standin.sp"
BLOCK_STANDIN = CASES / "noise_block_standin.sp"
NO_FIGURE = CASES / "no_en_nv.sp"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURE_C = 27.0
RESISTANCE = 10e3
TOLERANCE = 0.05

# Put the block stand-in's window at code 6 with a 220 Hz resistor and 50 Hz a code
FEEDBACK_CAP = 25e-15
SENSOR_CAP = 600e-15
FREQUENCY = 20e3
AMP_RESISTANCE = 20e3
FEEDBACK_RESISTANCE = 1 / (2 * math.pi * FEEDBACK_CAP * 220)
TUNE_STEP = 2 * math.pi * FEEDBACK_CAP * 50
BEST_CODE = 6
IBIAS = 0.5e-6
BLOCK = {
    "feedback_resistance": FEEDBACK_RESISTANCE,
    "tune_step": TUNE_STEP,
    "amp_resistance": AMP_RESISTANCE,
    "offset_p": 0.0,
    "supply_current": 10e-6,
    "cm_current": 1e-6,
}
BLOCK_FIGURES = ["total_nv", "en_fb_nv", "en_fb_model_nv", "model_nv", "bmin_ut", "nef", "block_itotal_ua", "vg_v"]


def four_kt(temperature_c=TEMPERATURE_C):
    return 4 * BOLTZMANN * (temperature_c + 273.15)


def thermal_noise_nv(resistance, temperature_c=TEMPERATURE_C):
    """Give sqrt(4kTR) in nV/rtHz."""
    return 1e9 * math.sqrt(four_kt(temperature_c) * resistance)


def hand_block(temperature_c=TEMPERATURE_C, resistance=FEEDBACK_RESISTANCE, tune_step=TUNE_STEP):
    """Give the stand-in's output noise, its feedback share and the share of the resistors alone, at 20 kHz.

    The feedback share is 4kT Re(Y11) of each half, so it counts the noiseless tune conductance too, while
    the kit-style .noise of the same halves sees only the resistors.
    """
    omega = 2 * math.pi * FREQUENCY
    conductance = 1 / resistance + BEST_CODE * tune_step
    feedback = 1 / complex(conductance, omega * FEEDBACK_CAP)
    amplifier = four_kt(temperature_c) * AMP_RESISTANCE * abs(1 + 1j * omega * SENSOR_CAP * feedback) ** 2
    halves = 2 * four_kt(temperature_c) * conductance * abs(feedback) ** 2
    resistors = 2 * four_kt(temperature_c) / resistance * abs(feedback) ** 2
    return math.sqrt(amplifier + halves), math.sqrt(halves), math.sqrt(resistors)


def hand_nef(resistance, current, temperature_c=TEMPERATURE_C):
    """Give sqrt(4kTR) x sqrt(I / (UT 4kT)), which is sqrt(R I / UT)."""
    thermal_voltage = BOLTZMANN * (temperature_c + 273.15) / CHARGE
    return math.sqrt(resistance * current / thermal_voltage)


def noise_deck(resistance, standin=True, block=True, bench=BENCH, temperature_c=TEMPERATURE_C, **parameters):
    """Build the noise bench around the stand-ins."""
    extra = []
    if standin:
        extra.append(STANDIN.read_text())
    if block:
        extra.append(BLOCK_STANDIN.read_text())
    values = {"vdd": 3.3, "rnoise": resistance, "MC_MM_SWITCH": 0, **BLOCK, **parameters}
    deck = compose(bench, values, "\n".join(extra), temperature_c)

    # Point the shared fragment's include at this checkout, as the sign-off tool does
    return deck.replace("$ROOT", str(ROOT))


def run_noise(folder, resistance=RESISTANCE, **settings):
    """Run the bench on the stand-ins and return its output."""
    return run_ngspice(noise_deck(resistance, **settings), folder)


def measure_en(resistance, folder):
    """Run the bench on the stand-ins and read en_nv."""
    return parse_figure(run_noise(folder, resistance), "en_nv")


def assert_block_skipped(stdout):
    assert "the block is measured only at cm_shift = 0 without mismatch" in stdout
    for name in BLOCK_FIGURES:
        with pytest.raises(ValueError):
            parse_figure(stdout, name)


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
    stdout = run_noise(tmp_path, cm_shift=shift)
    inputs = parse_figure(stdout, "vicm_mv")
    outputs = parse_figure(stdout, "vocm_mv")
    print(f"cm_shift {shift} V: inputs {inputs:.3f} mV, outputs {outputs:.3f} mV")
    assert inputs - outputs == pytest.approx(1000 * shift, abs=0.01)
    assert outputs == pytest.approx(0, abs=0.01)
    assert within(parse_figure(stdout, "en_nv"), thermal_noise_nv(RESISTANCE), TOLERANCE)
    assert_block_skipped(stdout)


def leaky_servo_bench(folder):
    """Copy the bench with one servo inductor swapped for 1 kOhm that a current source loads."""
    text = BENCH.read_text()
    assert "lfp ota_outn ota_servop 1e6" in text
    text = text.replace("lfp ota_outn ota_servop 1e6", "rfp ota_outn ota_servop 1k\nileak ota_servop 0 {leak}")
    copy = folder / "leaky_noise.sp"
    copy.write_text(text)
    return copy


@pytest.mark.parametrize("leak, judged", [(0.9e-9, True), (1.1e-9, False)])
def test_servo_voltage_limit(tmp_path, leak, judged):
    bench = leaky_servo_bench(tmp_path)
    stdout = run_noise(tmp_path, bench=bench, leak=leak)
    servo = parse_figure(stdout, "servo_uv")
    print(f"{leak * 1e9:.1f} nA through 1 kOhm reads {servo:.3f} uV")
    assert servo == pytest.approx(leak * 1e9, rel=0.01)
    check_judged(stdout, "en_nv", judged, "no DC solution")

    # Without en the block still prints its noise, but no nef
    check_judged(stdout, "nef", judged, "no en_nv, so no nef")
    parse_figure(stdout, "total_nv")


def test_tolerance_edge():
    assert not within(1.055, 1.0, TOLERANCE)
    assert not within(0.945, 1.0, TOLERANCE)
    assert within(1.045, 1.0, TOLERANCE)
    assert within(0.955, 1.0, TOLERANCE)


def test_block_noise_matches_hand(tmp_path):
    stdout = run_noise(tmp_path)
    output, halves, resistors = hand_block()
    scale = 1e9 * FEEDBACK_CAP / SENSOR_CAP
    bmin = output * math.sqrt(math.pi / 2 * 50) * FEEDBACK_CAP / (1.5 * 0.67e-18)
    expected = {
        "total_nv": output * scale,
        "en_fb_nv": halves * scale,
        "en_fb_model_nv": resistors * scale,
        "bmin_ut": bmin,
    }
    for name, hand in expected.items():
        measured = parse_figure(stdout, name)
        print(f"{name} = {measured:.4g}, hand {hand:.4g}")
        assert within(measured, hand, TOLERANCE)
        assert not within(measured, 2 * hand, TOLERANCE)
        assert not within(measured, hand / 2, TOLERANCE)

    # Tell the feedback share from the total
    assert not within(parse_figure(stdout, "en_fb_nv"), parse_figure(stdout, "total_nv"), TOLERANCE)


def ladder_block():
    """Give the block stand-in with each half a 16-section RC ladder of 12.73 GOhm and 8 fF to its output."""
    text = BLOCK_STANDIN.read_text()
    start = text.index(".subckt chargeamp_fb")
    end = text.index(".ends chargeamp_fb") + len(".ends chargeamp_fb")
    return text[:start] + (CASES / "ladder_fb.sp").read_text() + text[end:]


@pytest.mark.parametrize("halves", ["resistors", "ladders"])
def test_feedback_share_of_passive_halves(tmp_path, halves):
    # 12.73 GOhm halves with no tune conductance put the corner at 500 Hz with 25 fF
    settings = {"feedback_resistance": 12.73e9, "tune_step": 0.0}
    if halves == "ladders":
        deck = compose(
            BENCH,
            {"vdd": 3.3, "rnoise": RESISTANCE, "MC_MM_SWITCH": 0, **BLOCK, **settings},
            STANDIN.read_text() + "\n" + ladder_block(),
        ).replace("$ROOT", str(ROOT))
        stdout = run_ngspice(deck, tmp_path)
    else:
        stdout = run_noise(tmp_path, **settings)
    share = parse_figure(stdout, "en_fb_nv")
    model = parse_figure(stdout, "en_fb_model_nv")
    print(f"{halves}: 4kT Re(Y11) gives {share:.4f} nV/rtHz, .noise {model:.4f} nV/rtHz")

    # Resistors' noise in ngspice is exact, so both ways agree for any passive half
    assert within(share, model, 0.01)
    if halves == "resistors":
        hand = 1e9 * hand_block(resistance=12.73e9, tune_step=0.0)[1] * FEEDBACK_CAP / SENSOR_CAP
        print(f"hand {hand:.4f} nV/rtHz")
        assert within(share, hand, 0.01)
        assert share == pytest.approx(21.4, abs=0.1)
    else:
        # Walk the ladder from its output end, which the copy holds at AC ground, to its input
        omega = 2 * math.pi * FREQUENCY
        impedance = 12.73e9 / 16
        for _ in range(15):
            impedance = 12.73e9 / 16 + 1 / (1j * omega * 0.5e-15 + 1 / impedance)
        hand = (1 / impedance).real
        found = re.search(r"^noise: Re\(Y11\) at 20 kHz half p (\S+) S half n (\S+) S", stdout, re.M)
        measured = [float(value) for value in found.groups()]
        print(f"Re(Y11) {measured} S, hand {hand:.5g} S, DC {1 / 12.73e9:.5g} S")
        for value in measured:
            assert within(value, hand, 0.01)
        assert not within(hand, 1 / 12.73e9, 0.5)


def test_gate_at_best_code(tmp_path):
    stdout = run_noise(tmp_path)
    code = int(parse_figure(stdout, "best_code"))
    gate = parse_figure(stdout, "vg_v")
    print(f"best code {code}, vg_v {gate:.4f} V")
    assert code == BEST_CODE
    assert gate == pytest.approx(0.6 - 0.02 * BEST_CODE, abs=1e-6)


@pytest.mark.parametrize(
    "temperature_c, supply_ua, cm_ua",
    [(27.0, 10.0, 1.0), (85.0, 5.0, 0.0), (-40.0, 3.0, 2.0)],
)
def test_nef_matches_hand(tmp_path, temperature_c, supply_ua, cm_ua):
    stdout = run_noise(
        tmp_path,
        temperature_c=temperature_c,
        supply_current=supply_ua * 1e-6,
        cm_current=cm_ua * 1e-6,
    )
    current = parse_figure(stdout, "block_itotal_ua")
    expected_current = supply_ua + cm_ua + 1e6 * IBIAS
    nef = parse_figure(stdout, "nef")
    hand = hand_nef(RESISTANCE, expected_current * 1e-6, temperature_c)
    print(f"{temperature_c} C, {current:.4f} uA (expected {expected_current} uA): nef {nef:.4f}, hand {hand:.4f}")
    assert current == pytest.approx(expected_current, rel=0.001)
    assert within(nef, hand, 0.01)


def test_nef_follows_temperature():
    # A fixed 27 C in place of the run's own temperature misses by more than the tolerance at 85 C
    assert not within(hand_nef(RESISTANCE, 5.5e-6, 27.0), hand_nef(RESISTANCE, 5.5e-6, 85.0), 0.01)


@pytest.mark.parametrize(
    "settings, measured",
    [
        ({"cm_shift": 0.0}, True),
        ({"cm_shift": 0.9e-6}, True),
        ({"cm_shift": 1.1e-6}, False),
        ({"cm_shift": -1.1e-6}, False),
        ({"MC_MM_SWITCH": 0}, True),
        ({"MC_MM_SWITCH": 1}, False),
    ],
)
def test_block_only_at_zero_shift_without_mismatch(tmp_path, settings, measured):
    stdout = run_noise(tmp_path, **settings)
    print(f"{settings}: block measured {measured}")
    parse_figure(stdout, "en_nv")
    if measured:
        for name in BLOCK_FIGURES:
            parse_figure(stdout, name)
    else:
        assert_block_skipped(stdout)


@pytest.mark.parametrize("offset, judged", [(0.19, True), (0.21, False)])
def test_block_dc_guard(tmp_path, offset, judged):
    stdout = run_noise(tmp_path, offset_p=offset)
    print(f"inp {1000 * offset:.0f} mV off outn: block judged {judged}")
    parse_figure(stdout, "en_nv")
    for name in ["total_nv", "en_fb_nv", "nef"]:
        check_judged(stdout, name, judged, "search: every code was refused")


def test_missing_standin_raises(tmp_path):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        parse_figure(run_ngspice(noise_deck(RESISTANCE, standin=False, block=False), tmp_path), "en_nv")


def test_missing_block_raises(tmp_path):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        parse_figure(run_ngspice(noise_deck(RESISTANCE, block=False), tmp_path), "total_nv")


def test_missing_figure_raises(tmp_path):
    stdout = run_ngspice(NO_FIGURE.read_text(), tmp_path)
    assert re.search(r"^gain_db = ", stdout, re.M)
    with pytest.raises(ValueError):
        parse_figure(stdout, "en_nv")


@pytest.mark.parametrize("name", ["en_nv", "total_nv", "en_fb_nv", "bmin_ut", "nef"])
@pytest.mark.parametrize(
    "text",
    [
        "",
        "{name} = \n",
        "{name} = abc\n",
        "{name} = nan\n",
        "{name} = 12.9\n{name} = 12.9\n",
        "{name}_total = 12.9\n",
    ],
)
def test_garbled_output_raises(name, text):
    with pytest.raises(ValueError):
        parse_figure(text.format(name=name), name)


@pytest.mark.parametrize("margin, judged", [(0.98, True), (1.02, False)])
def test_model_share_above_total(tmp_path, margin, judged):
    # Weight the copy's .noise until its share just passes the block's whole output noise by .noise
    output, halves, resistors = hand_block()
    model_total = math.sqrt(output**2 - halves**2 + resistors**2)
    scale = margin * model_total / resistors
    text = BENCH.read_text()
    assert text.count("alter hfbp gain = transfer") == 1 and text.count("alter hfbn gain = transfer") == 1
    text = text.replace("alter hfbp gain = transfer", f"alter hfbp gain = {scale:.6f}*transfer")
    text = text.replace("alter hfbn gain = transfer", f"alter hfbn gain = {scale:.6f}*transfer")
    bench = tmp_path / "weighted_noise.sp"
    bench.write_text(text)
    stdout = run_noise(tmp_path, bench=bench)
    print(f"model share weighted {scale:.4f} times, {margin} of the total: total judged {judged}")
    parse_figure(stdout, "en_fb_nv")
    for name in ["total_nv", "bmin_ut"]:
        check_judged(stdout, name, judged, "the model's share of the pseudo-resistors exceeds")
