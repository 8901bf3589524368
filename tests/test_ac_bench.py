"""Charge gain bench checks against an ideal stand-in."""

import math
import re

import numpy
import pytest

from ngspice_deck import CASES, ROOT, check_judged, compose, parse_figure, run_ngspice, with_garbled_figure, without_figure

BENCH = ROOT / "benches" / "chargeamp" / "ac.sp"
STANDIN = CASES / "chargeamp_ideal_standin.sp"
NOMINAL_CAP = 25e-15
FREQUENCY = 20e3
LIMIT_PCT = 5.0
VBIAS = 1.5
PEAK_CAP = 0.1e-15
INJECTION = "csig sig sig_return {dcap/2}"
INTO_INP = "fsigp 0 inp vsig_return 0"
FROM_INN = "fsign inn 0 vsig_return 0"


def patched_bench(folder, replacements):
    """Write a copy of the bench with lines replaced, each found exactly once."""
    text = BENCH.read_text()
    for old, new in replacements.items():
        assert text.count(old) == 1, f"'{old}' is not in the bench exactly once"
        text = text.replace(old, new)
    copy = folder / "ac_patched.sp"
    copy.write_text(text)
    return copy


def run_ac(folder, feedback_cap=NOMINAL_CAP, bench=BENCH):
    """Run the bench on the stand-in with a given loop capacitor and return its output."""
    deck = compose(bench, {"vdd": 3.3, "cfb": feedback_cap}, f".include {STANDIN}")
    return run_ngspice(deck.replace("$ROOT", str(ROOT)), folder)


def run_patched(folder, replacements, feedback_cap=NOMINAL_CAP):
    """Run a patched copy of the bench on the stand-in."""
    return run_ac(folder, feedback_cap, bench=patched_bench(folder, replacements))


def hand_error_pct(stdout, feedback_cap, scale=1.0):
    """Work out the figure of an ideal amplifier whose halves are Cf in parallel with the code's conductance."""
    code = parse_figure(stdout, "best_code")
    conductance = 2 * math.pi * NOMINAL_CAP * (300 + 50 * code)
    omega = 2 * math.pi * FREQUENCY
    ratio = scale * omega * NOMINAL_CAP / math.hypot(conductance, omega * feedback_cap)
    return 100 * (ratio - 1)


def inside_limits(figure):
    return -LIMIT_PCT <= figure <= LIMIT_PCT


# At 100 steps a cycle the stand-in's transient reads the gain 0.04 % under the hand figure (0.003 % at
# 500 steps), so the bench's gain is held within 0.05 % of the hand gain
HAND_REL = 5e-4


def near_hand(measured, expected):
    """Tell whether two gain errors in percent give gains within HAND_REL of each other."""
    return abs(measured - expected) <= HAND_REL * abs(100 + expected)


def test_nominal_cap_reads_hand_figure(tmp_path):
    stdout = run_ac(tmp_path)
    measured = parse_figure(stdout, "gain_error_pct")
    expected = hand_error_pct(stdout, NOMINAL_CAP)
    print(f"Cf 25 fF: bench {measured:+.4f} %, hand {expected:+.4f} %")
    assert near_hand(measured, expected)
    assert abs(measured) < 0.1


@pytest.mark.parametrize(
    "cap_ff, inside",
    [(20.0, False), (23.7, False), (23.9, True), (26.2, True), (26.4, False)],
)
def test_cap_moves_figure_across_limits(tmp_path, cap_ff, inside):
    stdout = run_ac(tmp_path, cap_ff * 1e-15)
    measured = parse_figure(stdout, "gain_error_pct")
    expected = hand_error_pct(stdout, cap_ff * 1e-15)
    print(f"Cf {cap_ff} fF: bench {measured:+.4f} %, hand {expected:+.4f} %, inside +-5 %: {inside_limits(measured)}")
    assert near_hand(measured, expected)
    assert inside_limits(expected) == inside
    assert inside_limits(measured) == inside


def test_twenty_ff_reads_plus_25(tmp_path):
    measured = parse_figure(run_ac(tmp_path, 20e-15), "gain_error_pct")
    print(f"Cf 20 fF: bench {measured:+.3f} %")
    assert measured == pytest.approx(25, abs=0.2)


def test_doubled_injection_reads_plus_100(tmp_path):
    # Inject Vbias d(dC)/dt into each side, as the first review's sensor did
    stdout = run_patched(tmp_path, {INJECTION: "csig sig sig_return {dcap}"})
    measured = parse_figure(stdout, "gain_error_pct")
    expected = hand_error_pct(stdout, NOMINAL_CAP, scale=2)
    print(f"doubled injection: bench {measured:+.3f} %, hand {expected:+.3f} %")
    assert near_hand(measured, expected)
    assert measured == pytest.approx(100, abs=0.2)
    assert not inside_limits(measured)


def test_swapped_sign_reads_minus_200(tmp_path):
    stdout = run_patched(tmp_path, {INTO_INP: "fsigp inp 0 vsig_return 0", FROM_INN: "fsign 0 inn vsig_return 0"})
    measured = parse_figure(stdout, "gain_error_pct")
    expected = hand_error_pct(stdout, NOMINAL_CAP, scale=-1)
    print(f"swapped sign: bench {measured:+.3f} %, hand {expected:+.3f} %")
    assert near_hand(measured, expected)
    assert measured == pytest.approx(-200, abs=0.2)
    assert not inside_limits(measured)


def test_same_sign_on_both_inputs_reads_minus_100(tmp_path):
    # A common-mode injection leaves no differential output
    measured = parse_figure(run_patched(tmp_path, {FROM_INN: "fsign 0 inn vsig_return 0"}), "gain_error_pct")
    print(f"same sign on both inputs: bench {measured:+.3f} %")
    assert measured == pytest.approx(-100, abs=0.2)
    assert not inside_limits(measured)


def fitted_amplitude(folder):
    """Fit an offset, a drift and the 20 kHz fundamental to the window that the bench wrote."""
    columns = numpy.loadtxt(folder / "window.txt")
    assert columns.shape == (200, 4)
    time, differential = columns[:, 0], columns[:, 1] - columns[:, 3]
    phase = 2 * math.pi * FREQUENCY * time
    basis = numpy.column_stack([numpy.ones_like(time), time - time.mean(), numpy.sin(phase), numpy.cos(phase)])
    fit, *_ = numpy.linalg.lstsq(basis, differential, rcond=None)
    plain = 2 * numpy.mean(differential * numpy.sin(phase))
    return math.copysign(math.hypot(fit[2], fit[3]), fit[2]), plain


@pytest.mark.parametrize("ramp_pa", [0.0, 0.1])
def test_fit_matches_least_squares(tmp_path, ramp_pa):
    # A current step into inp just before the window ramps outn across it, which the fit must take out
    stdout = run_patched(tmp_path, {
        INTO_INP: f"{INTO_INP}\niramp 0 inp pwl(0 0 1.45m 0 1.4501m {ramp_pa}p)",
        "print gain_error_pct": "print gain_error_pct\nsetscale window_time\nwrdata window.txt window_outp window_outn",
    })
    measured = parse_figure(stdout, "gain_error_pct")
    amplitude, plain = fitted_amplitude(tmp_path)
    ideal = VBIAS * PEAK_CAP / NOMINAL_CAP
    fitted = 100 * (amplitude / ideal - 1)
    without_drift = 100 * (plain / ideal - 1)
    print(f"{ramp_pa} pA ramp: bench {measured:+.5f} %, least squares {fitted:+.5f} %, without the drift {without_drift:+.4f} %")
    assert measured == pytest.approx(fitted, abs=1e-4)
    assert near_hand(measured, hand_error_pct(stdout, NOMINAL_CAP))
    if ramp_pa:
        assert abs(without_drift - fitted) > 0.5


@pytest.mark.parametrize("step_mv, judged", [(0.45, True), (0.55, False)])
def test_window_off_the_searchs_point(tmp_path, step_mv, judged):
    # vcm steps after the search's analyses, which see its value at t = 0, and both outputs follow it
    stdout = run_patched(tmp_path, {"vcm vcm 0 1.3": f"vcm vcm 0 pwl(0 1.3 0.5m 1.3 0.51m {1.3 + step_mv / 1000})"})
    print(f"vcm up {step_mv} mV at 0.5 ms: judged {judged}")
    check_judged(stdout, "gain_error_pct", judged, "ac: the output window sits")


@pytest.fixture(scope="module")
def plain_output(tmp_path_factory):
    """Run the bench once on the nominal stand-in for the parser cases."""
    stdout = run_ac(tmp_path_factory.mktemp("plain"))
    parse_figure(stdout, "gain_error_pct")
    return stdout


def test_missing_figure_raises(plain_output):
    text = without_figure(plain_output, "gain_error_pct")
    print("gain_error_pct line removed")
    with pytest.raises(ValueError, match="no 'gain_error_pct = ' line"):
        parse_figure(text, "gain_error_pct")


@pytest.mark.parametrize("garbled", ["nan", "-5.5e-01,1.2e-02", "", "-0.55 %", "inf"])
def test_garbled_figure_raises(plain_output, garbled):
    text = with_garbled_figure(plain_output, "gain_error_pct", garbled)
    print(f"gain_error_pct printed as '{garbled}'")
    with pytest.raises(ValueError):
        parse_figure(text, "gain_error_pct")


def test_figure_printed_twice_raises(plain_output):
    text = re.sub(r"^(gain_error_pct = .*)$", r"\1\n\1", plain_output, flags=re.M)
    print("gain_error_pct printed twice")
    with pytest.raises(ValueError, match="found 2"):
        parse_figure(text, "gain_error_pct")
