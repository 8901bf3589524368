"""Supply current and output common-mode bench checks against a tabled stand-in."""

import pytest

from block_standin import run_bench, siemens
from ngspice_deck import ROOT, check_judged, parse_figure, with_garbled_figure, without_figure

BENCH = ROOT / "benches" / "chargeamp" / "op.sp"
IBIAS_UA = 0.5
CORNERS = [siemens(300 + 50 * code) for code in range(16)]


def run_op(folder, **settings):
    """Run the bench on a stand-in with a window at code 4."""
    return run_bench(BENCH, folder, CORNERS, CORNERS, **settings)


@pytest.mark.parametrize("supply_ua, cm_ua", [(37.0, 4.0), (120.0, 0.0), (0.0, 2.5)])
def test_total_current(tmp_path, supply_ua, cm_ua):
    stdout = run_op(tmp_path, supply_current=supply_ua * 1e-6, cm_current=cm_ua * 1e-6)
    measured = parse_figure(stdout, "itotal_ua")
    expected = supply_ua + cm_ua + IBIAS_UA
    print(f"{supply_ua} uA from vdd and {cm_ua} uA from vcm read {measured:.4f} uA, expected {expected} uA")
    assert measured == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("offset_mv", [10.0, -10.0])
def test_common_mode_sign(tmp_path, offset_mv):
    stdout = run_op(tmp_path, cm_offset=offset_mv * 1e-3, supply_current=10e-6)
    measured = parse_figure(stdout, "vocm_error_mv")
    print(f"outputs {offset_mv:+} mV from vcm read {measured:+.4f} mV")
    assert measured == pytest.approx(offset_mv, abs=0.05)


@pytest.mark.parametrize("supply_ua, over", [(14.49, False), (14.51, True)])
def test_current_near_limit(tmp_path, supply_ua, over):
    # ibias adds 0.5 uA, so the block draws 14.99 uA or 15.01 uA
    measured = parse_figure(run_op(tmp_path, supply_current=supply_ua * 1e-6), "itotal_ua")
    print(f"{supply_ua} uA from vdd reads {measured:.4f} uA, over 15 uA: {measured > 15}")
    assert measured == pytest.approx(supply_ua + IBIAS_UA, abs=0.002)
    assert (measured > 15) == over


@pytest.mark.parametrize("cm, judged", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_common_mode_guard(tmp_path, cm, judged):
    stdout = run_op(tmp_path, cm_offset=cm, supply_current=5e-6)
    measured = check_judged(stdout, "itotal_ua", judged, "op: the outputs' common mode sits")
    print(f"outputs {1000 * cm:+.0f} mV from vcm: itotal_ua {measured}")
    if judged:
        assert parse_figure(stdout, "vocm_error_mv") == pytest.approx(1000 * cm, abs=0.05)


@pytest.fixture(scope="module")
def plain_output(tmp_path_factory):
    """Run the bench once for the parser cases."""
    stdout = run_op(tmp_path_factory.mktemp("plain"), supply_current=10e-6)
    assert parse_figure(stdout, "itotal_ua") == pytest.approx(10.5, abs=0.01)
    return stdout


@pytest.mark.parametrize("name", ["itotal_ua", "vocm_error_mv"])
def test_missing_figure_raises(plain_output, name):
    text = without_figure(plain_output, name)
    print(f"{name} line removed")
    with pytest.raises(ValueError, match=f"no '{name} = ' line"):
        parse_figure(text, name)


@pytest.mark.parametrize("name", ["itotal_ua", "vocm_error_mv"])
@pytest.mark.parametrize("garbled", ["nan", "1.05e+01,0.0e+00", "", "10.5 uA", "inf"])
def test_garbled_figure_raises(plain_output, name, garbled):
    text = with_garbled_figure(plain_output, name, garbled)
    print(f"{name} printed as '{garbled}'")
    with pytest.raises(ValueError):
        parse_figure(text, name)
