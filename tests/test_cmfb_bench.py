"""Block common-mode step bench checks against an ideal stand-in."""

import math

import pytest

from ngspice_deck import CASES, ROOT, check_judged, compose, parse_figure, run_ngspice, with_garbled_figure, within

BENCH = ROOT / "benches" / "chargeamp" / "cmfb.sp"
STANDIN = CASES / "chargeamp_ideal_standin.sp"
LIMIT_PCT = 20.0


def second_order_overshoot_pct(zeta):
    """Give the step overshoot of a second-order low-pass."""
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def run_cmfb(folder, zeta, kcm=1.0):
    """Run the bench on the stand-in and return its output."""
    deck = compose(BENCH, {"vdd": 3.3, "rcm": 2000 * zeta, "kcm": kcm}, f".include {STANDIN}")
    return run_ngspice(deck.replace("$ROOT", str(ROOT)), folder)


@pytest.mark.parametrize("zeta", [0.25, 0.5])
def test_matches_second_order_overshoot(tmp_path, zeta):
    stdout = run_cmfb(tmp_path, zeta)
    measured = parse_figure(stdout, "overshoot_pct")
    expected = second_order_overshoot_pct(zeta)
    print(f"zeta {zeta}: code {parse_figure(stdout, 'best_code'):.0f}, bench {measured:.3f} %, equation {expected:.3f} %")
    assert within(measured, expected, 0.01)


@pytest.mark.parametrize("zeta, inside", [(0.45, False), (0.46, True)])
def test_limit_edge(tmp_path, zeta, inside):
    measured = parse_figure(run_cmfb(tmp_path, zeta), "overshoot_pct")
    expected = second_order_overshoot_pct(zeta)
    print(f"zeta {zeta}: bench {measured:.3f} %, equation {expected:.3f} %, under 20 %: {measured <= LIMIT_PCT}")
    assert measured == pytest.approx(expected, abs=0.05)
    assert (expected <= LIMIT_PCT) == inside
    assert (measured <= LIMIT_PCT) == inside


def test_overdamped_reads_zero(tmp_path):
    measured = parse_figure(run_cmfb(tmp_path, 1.5), "overshoot_pct")
    print(f"zeta 1.5: bench {measured:.4f} %")
    assert measured == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("kcm, judged", [(0.49, False), (0.51, True)])
def test_follow_limit(tmp_path, kcm, judged):
    stdout = run_cmfb(tmp_path, 0.5, kcm)
    settled = parse_figure(stdout, "cm_settled_mv")
    print(f"kcm {kcm}: outputs moved {settled:.2f} mV")
    assert settled == pytest.approx(50 * kcm, abs=0.1)
    measured = check_judged(stdout, "overshoot_pct", judged, "moved only")
    if judged:
        assert within(measured, second_order_overshoot_pct(0.5), 0.01)


@pytest.fixture(scope="module")
def plain_output(tmp_path_factory):
    """Run the bench once at zeta 0.5 for the parser cases."""
    stdout = run_cmfb(tmp_path_factory.mktemp("plain"), 0.5)
    parse_figure(stdout, "overshoot_pct")
    return stdout


@pytest.mark.parametrize("garbled", ["nan", "1.6e+01,0.0e+00", "", "16.7 %"])
def test_garbled_figure_raises(plain_output, garbled):
    text = with_garbled_figure(plain_output, "overshoot_pct", garbled)
    print(f"overshoot_pct printed as '{garbled}'")
    with pytest.raises(ValueError):
        parse_figure(text, "overshoot_pct")
