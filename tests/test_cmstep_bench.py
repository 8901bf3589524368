"""Common-mode step bench check against a second-order stand-in."""

import math

import pytest

from ngspice_deck import (
    CASES,
    ROOT,
    check_judged,
    compose,
    parse_figure,
    run_ngspice,
    with_garbled_figure,
    within,
    without_figure,
)

BENCH = ROOT / "benches" / "chargeamp" / "cmstep.sp"
STANDIN = CASES / "ota_cm_standin.sp"
TOLERANCE = 0.05


def second_order_overshoot_pct(zeta):
    """Give the step overshoot of a second-order low-pass."""
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def run_bench(folder, zeta, kcm=1.0):
    """Run the bench on the stand-in and return its output."""
    parameters = {"vdd": 3.3, "rcm": 2000 * zeta, "kcm": kcm}
    return run_ngspice(compose(BENCH, parameters, STANDIN.read_text()), folder)


@pytest.mark.parametrize("zeta", [0.25, 0.5])
def test_matches_second_order_overshoot(tmp_path, zeta):
    measured = parse_figure(run_bench(tmp_path, zeta), "ota_cm_overshoot_pct")
    expected = second_order_overshoot_pct(zeta)
    print(f"zeta {zeta}: bench {measured:.3f} %, equation {expected:.3f} %")
    assert within(measured, expected, TOLERANCE)


def test_lighter_damping_reads_higher(tmp_path):
    light, heavy = tmp_path / "light", tmp_path / "heavy"
    light.mkdir()
    heavy.mkdir()
    light_pct = parse_figure(run_bench(light, 0.25), "ota_cm_overshoot_pct")
    heavy_pct = parse_figure(run_bench(heavy, 0.5), "ota_cm_overshoot_pct")
    print(f"zeta 0.25 reads {light_pct:.3f} %, zeta 0.5 reads {heavy_pct:.3f} %")
    assert light_pct > 2 * heavy_pct


def test_overdamped_reads_zero(tmp_path):
    measured = parse_figure(run_bench(tmp_path, 1.5), "ota_cm_overshoot_pct")
    print(f"zeta 1.5: bench {measured:.4f} %")
    assert measured == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("kcm, judged", [(0.49, False), (0.51, True)])
def test_follow_limit(tmp_path, kcm, judged):
    stdout = run_bench(tmp_path, 0.5, kcm)
    settled = parse_figure(stdout, "cm_settled_mv")
    print(f"kcm {kcm}: outputs moved {settled:.2f} mV")
    assert settled == pytest.approx(50 * kcm, abs=0.1)
    check_judged(stdout, "ota_cm_overshoot_pct", judged, "moved only")


@pytest.mark.parametrize("zeta, over", [(0.4616, False), (0.4504, True)])
def test_overshoot_near_limit(tmp_path, zeta, over):
    # The equation gives 19.5 % and 20.5 % for these dampings
    measured = parse_figure(run_bench(tmp_path, zeta), "ota_cm_overshoot_pct")
    expected = second_order_overshoot_pct(zeta)
    print(f"zeta {zeta}: bench {measured:.3f} %, equation {expected:.3f} %, over 20 %: {measured > 20}")
    assert measured == pytest.approx(expected, abs=0.2)
    assert (measured > 20) == over


@pytest.fixture(scope="module")
def plain_output(tmp_path_factory):
    """Run the bench once for the parser cases."""
    stdout = run_bench(tmp_path_factory.mktemp("plain"), 0.5)
    parse_figure(stdout, "ota_cm_overshoot_pct")
    return stdout


@pytest.mark.parametrize("name", ["ota_cm_overshoot_pct", "cm_settled_mv"])
def test_missing_figure_raises(plain_output, name):
    text = without_figure(plain_output, name)
    print(f"{name} line removed")
    with pytest.raises(ValueError, match=f"no '{name} = ' line"):
        parse_figure(text, name)


@pytest.mark.parametrize("name", ["ota_cm_overshoot_pct", "cm_settled_mv"])
@pytest.mark.parametrize("garbled", ["nan", "1.6e+01,0.0e+00", "", "16.3 %", "inf"])
def test_garbled_figure_raises(plain_output, name, garbled):
    text = with_garbled_figure(plain_output, name, garbled)
    print(f"{name} printed as '{garbled}'")
    with pytest.raises(ValueError):
        parse_figure(text, name)
