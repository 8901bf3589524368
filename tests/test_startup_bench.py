"""Start-up bench check against stand-ins with known outputs."""

import os
from pathlib import Path

import pytest

from ngspice_deck import CASES, ROOT, compose, parse_figures, run_ngspice, with_garbled_figure, without_figure

BENCH = ROOT / "benches" / "chargeamp" / "startup.sp"
SUPPLY = 3.3


def kit_library():
    """Name the kit's model library, which the bench's pseudo-resistors need."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"no model library at {library}")
    return f".lib {library} tt"


def measure(standin, folder, **parameters):
    """Run the bench on a stand-in and read both error figures."""
    extra = kit_library() + "\n" + (CASES / standin).read_text()
    stdout = run_ngspice(compose(BENCH, {"vdd": SUPPLY, **parameters}, extra), folder, timeout=300)
    return parse_figures(stdout, "vout_error_mv"), parse_figures(stdout, "down_error_mv")


def test_settled_amplifier_reads_zero(tmp_path):
    up, down = measure("ota_ideal_standin.sp", tmp_path)
    print(f"after the step up {up}, after the step down {down}")
    assert len(up) == 2 and len(down) == 2
    assert all(abs(value) < 1 for value in up + down)


def test_latched_amplifier_reads_supply(tmp_path):
    up, down = measure("ota_latched_standin.sp", tmp_path)
    print(f"after the step up {up}, after the step down {down}")
    assert up == pytest.approx([2000, 2000], abs=1)
    assert down == pytest.approx([2000, 2000], abs=1)


@pytest.mark.parametrize("shift", [-0.2, 0.2])
def test_shift_keeps_its_sign(tmp_path, shift):
    up, down = measure("ota_shifted_standin.sp", tmp_path, shift=shift)
    print(f"shift {shift} V reads {up} and {down}")
    assert up == pytest.approx([1000 * shift] * 2, abs=1)
    assert down == pytest.approx([1000 * shift] * 2, abs=1)


@pytest.mark.parametrize("shift", [0.149, 0.151, -0.149, -0.151, 0.499, 0.501, -0.499, -0.501])
def test_error_near_limits(tmp_path, shift):
    # The startup row allows 150 mV and the stepdown row 500 mV, each way
    up, down = measure("ota_shifted_standin.sp", tmp_path, shift=shift)
    print(f"shift {1000 * shift:+.0f} mV reads {up} and {down}")
    for value in up + down:
        assert value == pytest.approx(1000 * shift, abs=0.2)
        assert (abs(value) > 150) == (abs(shift) > 0.150)
        assert (abs(value) > 500) == (abs(shift) > 0.500)


@pytest.fixture(scope="module")
def plain_output(tmp_path_factory):
    """Run the bench once with a 20 mV shift for the parser cases."""
    folder = tmp_path_factory.mktemp("plain")
    extra = kit_library() + "\n" + (CASES / "ota_shifted_standin.sp").read_text()
    stdout = run_ngspice(compose(BENCH, {"vdd": SUPPLY, "shift": 0.02}, extra), folder, timeout=300)
    assert len(parse_figures(stdout, "vout_error_mv")) == 2
    return stdout


@pytest.mark.parametrize("name", ["vout_error_mv", "down_error_mv"])
def test_missing_figure_raises(plain_output, name):
    text = without_figure(plain_output, name)
    print(f"{name} lines removed")
    with pytest.raises(ValueError, match=f"no '{name} = ' line"):
        parse_figures(text, name)


@pytest.mark.parametrize("name", ["vout_error_mv", "down_error_mv"])
@pytest.mark.parametrize("garbled", ["nan", "2.0e+01,0.0e+00", "", "20 mV", "inf"])
def test_garbled_figure_raises(plain_output, name, garbled):
    text = with_garbled_figure(plain_output, name, garbled)
    print(f"{name} printed as '{garbled}'")
    with pytest.raises(ValueError):
        parse_figures(text, name)
