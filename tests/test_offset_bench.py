"""Offset bench checks against the tabled stand-in."""

import pytest

from block_standin import run_bench, siemens
from ngspice_deck import ROOT, check_judged, parse_figure, with_garbled_figure, within, without_figure

BENCH = ROOT / "benches" / "chargeamp" / "offset.sp"
CORNERS = [siemens(300 + 50 * code) for code in range(16)]
STANDIN_GAIN = 1e6


def run_offset(folder, **settings):
    """Run the bench on a stand-in with a window at code 4."""
    return run_bench(BENCH, folder, CORNERS, CORNERS, **settings)


def hand_offset_mv(offset_p):
    """Give the stand-in's output offset for inp held offset_p off outn.

    With inn on outp and inp on outn + offset_p, the input difference is offset_p / (1 + 2 A),
    so outp - outn = offset_p 2 A / (1 + 2 A).
    """
    return 1000 * offset_p * 2 * STANDIN_GAIN / (1 + 2 * STANDIN_GAIN)


@pytest.mark.parametrize("offset_mv", [12.0, -12.0])
def test_offset_keeps_its_sign(tmp_path, offset_mv):
    stdout = run_offset(tmp_path, offset_p=offset_mv * 1e-3)
    measured = parse_figure(stdout, "vos_mv")
    expected = hand_offset_mv(offset_mv * 1e-3)
    print(f"inp {offset_mv:+} mV off outn reads vos_mv {measured:+.5f} mV, hand {expected:+.5f} mV")
    assert within(measured, expected, 0.01)
    assert not within(measured, 2 * expected, 0.01)
    assert not within(measured, expected / 2, 0.01)
    assert not within(measured, -expected, 0.01)


def test_offset_and_common_mode_kept_apart(tmp_path):
    stdout = run_offset(tmp_path, offset_p=-4e-3, cm_offset=9e-3)
    offset = parse_figure(stdout, "vos_mv")
    common_mode = parse_figure(stdout, "vocm_mv")
    print(f"offset -4 mV and common mode +9 mV read vos_mv {offset:+.4f} and vocm_mv {common_mode:+.4f}")
    assert offset == pytest.approx(hand_offset_mv(-4e-3), abs=0.01)
    assert common_mode == pytest.approx(9.0, abs=0.01)


@pytest.mark.parametrize("cm_mv", [15.0, -15.0])
def test_common_mode_keeps_its_sign(tmp_path, cm_mv):
    stdout = run_offset(tmp_path, cm_offset=cm_mv * 1e-3)
    measured = parse_figure(stdout, "vocm_mv")
    print(f"outputs {cm_mv:+} mV from vcm read vocm_mv {measured:+.4f} mV")
    assert measured == pytest.approx(cm_mv, abs=0.01)


@pytest.mark.parametrize("offset, judged", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_dc_guard(tmp_path, offset, judged):
    stdout = run_offset(tmp_path, offset_p=offset)
    measured = check_judged(stdout, "vos_mv", judged, "search: every code was refused")
    print(f"inp {1000 * offset:+.0f} mV off outn: vos_mv {measured}")
    if judged:
        assert measured == pytest.approx(1000 * offset, abs=0.01)


@pytest.mark.parametrize("cm, judged", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_common_mode_guard(tmp_path, cm, judged):
    stdout = run_offset(tmp_path, cm_offset=cm, offset_p=5e-3)
    measured = check_judged(stdout, "vos_mv", judged, "offset: the outputs' common mode sits")
    print(f"outputs {1000 * cm:+.0f} mV from vcm: vos_mv {measured}")
    if judged:
        assert measured == pytest.approx(5.0, abs=0.01)


@pytest.fixture(scope="module")
def plain_output(tmp_path_factory):
    """Run the bench once with a 3 mV offset for the parser cases."""
    stdout = run_offset(tmp_path_factory.mktemp("plain"), offset_p=3e-3)
    assert parse_figure(stdout, "vos_mv") == pytest.approx(3.0, abs=0.01)
    return stdout


def test_missing_offset_raises(plain_output):
    text = without_figure(plain_output, "vos_mv")
    print("vos_mv line removed from the output")
    with pytest.raises(ValueError, match="no 'vos_mv = ' line"):
        parse_figure(text, "vos_mv")


@pytest.mark.parametrize("garbled", ["nan", "3.0e+00,0.0e+00", "", "3.0 mV", "inf"])
def test_garbled_offset_raises(plain_output, garbled):
    text = with_garbled_figure(plain_output, "vos_mv", garbled)
    print(f"vos_mv printed as '{garbled}'")
    with pytest.raises(ValueError):
        parse_figure(text, "vos_mv")
