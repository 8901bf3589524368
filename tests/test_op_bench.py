"""Supply current and output common-mode bench checks against a tabled stand-in."""

import pytest

from block_standin import run_bench, siemens
from ngspice_deck import ROOT, parse_figure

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
