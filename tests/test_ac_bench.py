"""Charge gain bench checks against an ideal stand-in."""

import math
import re

import pytest

from ngspice_deck import CASES, ROOT, compose, parse_figure, run_ngspice, with_garbled_figure, without_figure

BENCH = ROOT / "benches" / "chargeamp" / "ac.sp"
STANDIN = CASES / "chargeamp_ideal_standin.sp"
NOMINAL_CAP = 25e-15
FREQUENCY = 20e3
LIMIT_PCT = 5.0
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


def hand_error_pct(stdout, feedback_cap, scale=1.0):
    """Work out the figure of an ideal amplifier whose halves are Cf in parallel with the code's conductance."""
    code = parse_figure(stdout, "best_code")
    conductance = 2 * math.pi * NOMINAL_CAP * (300 + 50 * code)
    omega = 2 * math.pi * FREQUENCY
    ratio = scale * omega * NOMINAL_CAP / math.hypot(conductance, omega * feedback_cap)
    return 100 * (ratio - 1)


def inside_limits(figure):
    return -LIMIT_PCT <= figure <= LIMIT_PCT


def test_nominal_cap_reads_hand_figure(tmp_path):
    stdout = run_ac(tmp_path)
    measured = parse_figure(stdout, "gain_error_pct")
    expected = hand_error_pct(stdout, NOMINAL_CAP)
    print(f"Cf 25 fF: bench {measured:+.4f} %, hand {expected:+.4f} %")
    assert measured == pytest.approx(expected, abs=0.01)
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
    assert measured == pytest.approx(expected, abs=0.01)
    assert inside_limits(expected) == inside
    assert inside_limits(measured) == inside


def test_twenty_ff_reads_plus_25(tmp_path):
    measured = parse_figure(run_ac(tmp_path, 20e-15), "gain_error_pct")
    print(f"Cf 20 fF: bench {measured:+.3f} %")
    assert measured == pytest.approx(25, abs=0.1)


def test_doubled_injection_reads_plus_100(tmp_path):
    # Inject Vbias d(dC)/dt into each side, as the first review's sensor did
    bench = patched_bench(tmp_path, {INJECTION: "csig sig sig_return {dcap}"})
    stdout = run_ac(tmp_path, bench=bench)
    measured = parse_figure(stdout, "gain_error_pct")
    expected = hand_error_pct(stdout, NOMINAL_CAP, scale=2)
    print(f"doubled injection: bench {measured:+.3f} %, hand {expected:+.3f} %")
    assert measured == pytest.approx(expected, abs=0.02)
    assert measured == pytest.approx(100, abs=0.2)
    assert not inside_limits(measured)


def test_swapped_sign_reads_minus_200(tmp_path):
    bench = patched_bench(
        tmp_path, {INTO_INP: "fsigp inp 0 vsig_return 0", FROM_INN: "fsign 0 inn vsig_return 0"}
    )
    stdout = run_ac(tmp_path, bench=bench)
    measured = parse_figure(stdout, "gain_error_pct")
    expected = hand_error_pct(stdout, NOMINAL_CAP, scale=-1)
    print(f"swapped sign: bench {measured:+.3f} %, hand {expected:+.3f} %")
    assert measured == pytest.approx(expected, abs=0.02)
    assert measured == pytest.approx(-200, abs=0.2)
    assert not inside_limits(measured)


def test_same_sign_on_both_inputs_reads_minus_100(tmp_path):
    # A common-mode injection leaves no differential output
    bench = patched_bench(tmp_path, {FROM_INN: "fsign 0 inn vsig_return 0"})
    measured = parse_figure(run_ac(tmp_path, bench=bench), "gain_error_pct")
    print(f"same sign on both inputs: bench {measured:+.3f} %")
    assert measured == pytest.approx(-100, abs=0.2)
    assert not inside_limits(measured)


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
