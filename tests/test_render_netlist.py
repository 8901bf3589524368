"""Schematic netlist rendering from sizes.json."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "render_netlist.py"
SIZES = ROOT / "designs" / "chargeamp" / "sizes.json"


def render(sizes_path, out_path):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(sizes_path), str(out_path)],
        capture_output=True,
        text=True,
        timeout=60,
    )


def load_sizes():
    return json.loads(SIZES.read_text())


def render_edited(folder, edit):
    """Render a copy of sizes.json changed by edit, and return the netlist text."""
    sizes = load_sizes()
    edit(sizes["chargeamp_ota"])
    case = folder / "sizes.json"
    case.write_text(json.dumps(sizes))
    out = folder / "ota.spice"
    assert render(case, out).returncode == 0
    return out.read_text()


def test_renders_every_device(tmp_path):
    out = tmp_path / "ota.spice"
    result = render(SIZES, out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    sizes = load_sizes()["chargeamp_ota"]
    devices = [line for line in lines if line.startswith("x")]
    resistor_units = sum(2 * sizes[key]["units"] for key in ("rb", "rs", "rz"))
    print(f"{len(devices)} instances rendered")
    assert len(devices) == 37 + resistor_units + 6
    assert lines[2].split()[:2] == [".subckt", "chargeamp_ota"]
    assert lines[-1] == ".ends chargeamp_ota"


def test_multiplier_and_series_units(tmp_path):
    def edit(sizes):
        sizes["mt"]["m"] = 7
        sizes["rb"]["units"] = 3

    text = render_edited(tmp_path, edit)
    assert "xmt tail pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=7" in text
    assert "xrb1_1 sb1 rb1_1 vss" in text
    assert "xrb1_3 rb1_2 vss vss" in text
    assert "xrb1_4" not in text


def test_series_stack_length(tmp_path):
    text = render_edited(tmp_path, lambda sizes: sizes["mc6"].update(series=2))
    assert "xmc6_1 cmi cmr mc6_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20" in text
    assert "xmc6_2 mc6_1 cmr vss vss" in text
    assert "xmc7_2 mc7_1 cmc vss vss" in text
    assert "xmc6_3" not in text


def test_missing_key_fails(tmp_path):
    sizes = load_sizes()
    del sizes["chargeamp_ota"]["m5"]
    case = tmp_path / "sizes.json"
    case.write_text(json.dumps(sizes))
    result = render(case, tmp_path / "ota.spice")
    assert result.returncode != 0
    assert "m5" in result.stderr
    assert not (tmp_path / "ota.spice").exists()


@pytest.mark.parametrize("text", ["", "{", '{"chargeamp_ota": 3}', '{"other": {}}'])
def test_garbled_sizes_fail(tmp_path, text):
    case = tmp_path / "sizes.json"
    case.write_text(text)
    result = render(case, tmp_path / "ota.spice")
    assert result.returncode != 0
    assert "cannot render" in result.stderr


def test_missing_file_fails(tmp_path):
    result = render(tmp_path / "absent.json", tmp_path / "ota.spice")
    assert result.returncode != 0
    assert "cannot render" in result.stderr
