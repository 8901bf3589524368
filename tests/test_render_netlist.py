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


def render_edited(folder, edit, cell="chargeamp_ota", section="chargeamp_ota"):
    """Render a copy of sizes.json changed by edit, and return one cell's netlist text."""
    sizes = load_sizes()
    edit(sizes[section])
    case = folder / "sizes.json"
    case.write_text(json.dumps(sizes))
    out = folder / "rendered"
    assert render(case, out).returncode == 0
    return (out / f"{cell}.spice").read_text()


def test_renders_every_device(tmp_path):
    result = render(SIZES, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "chargeamp_ota.spice").read_text().splitlines()
    sizes = load_sizes()["chargeamp_ota"]
    devices = [line for line in lines if line.startswith("x")]
    resistor_units = sum(2 * sizes[key]["units"] for key in ("rb", "rs", "rz"))
    print(f"{len(devices)} OTA instances rendered")
    assert len(devices) == 37 + resistor_units + 6
    assert lines[2].split()[:2] == [".subckt", "chargeamp_ota"]
    assert lines[-1] == ".ends chargeamp_ota"


def test_renders_the_other_cells(tmp_path):
    assert render(SIZES, tmp_path).returncode == 0
    counts = {}
    for cell in ("chargeamp_fb", "chargeamp_tune", "chargeamp"):
        lines = (tmp_path / f"{cell}.spice").read_text().splitlines()
        assert lines[2].split()[:2] == [".subckt", cell]
        counts[cell] = len([line for line in lines if line.startswith("x")])
    print(f"instances rendered: {counts}")
    stack = load_sizes()["chargeamp_fb"]["pr"]["series"]
    segments = load_sizes()["chargeamp_tune"]["rl"]["units"]
    assert counts["chargeamp_fb"] == 2 * stack + 2
    # Replica, 30 switches, 8 inverter devices, 2 mirror devices, the copy stack, ladder, filter resistor and capacitor
    assert counts["chargeamp_tune"] == 1 + 30 + 8 + 2 + 2 + segments + 1 + 1
    assert counts["chargeamp"] == 3


def test_switch_tree_decodes_every_code(tmp_path):
    """Follow the switches that each code turns on from the sink, and check that they reach its own tap."""
    assert render(SIZES, tmp_path).returncode == 0
    switches = []
    for line in (tmp_path / "chargeamp_tune.spice").read_text().splitlines():
        if line.startswith("xsw"):
            name, drain, gate, source = line.split()[:4]
            switches.append((drain, gate, source))
    for code in range(16):
        on = set()
        for bit in range(4):
            on.add(f"code[{bit}]" if code >> bit & 1 else f"codeb{bit}")
        node, path = "sink", []
        while not node.startswith("tap"):
            above = [drain for drain, gate, source in switches if source == node and gate in on]
            assert len(above) == 1, f"code {code}: {len(above)} switches lead up from {node}"
            node = above[0]
            path.append(node)
        assert node == f"tap{code}", f"code {code} reaches {node}"
    print("each of the 16 codes reaches its own tap through four switches")


def test_ladder_taps_in_order(tmp_path):
    text = render_edited(tmp_path, lambda sizes: sizes["rl"].update(l=100), "chargeamp_tune", "chargeamp_tune")
    assert "xrl_1 tap0 tap1 vss sky130_fd_pr__res_xhigh_po_0p35 l=100" in text
    assert "xrl_15 tap14 tap15 vss" in text
    assert "xrf tap15 vg vss" in text


@pytest.mark.parametrize("units", [14, 16])
def test_ladder_of_other_length_fails(tmp_path, units):
    sizes = load_sizes()
    sizes["chargeamp_tune"]["rl"]["units"] = units
    case = tmp_path / "sizes.json"
    case.write_text(json.dumps(sizes))
    result = render(case, tmp_path / "rendered")
    print(f"{units} segments: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "15 segments" in result.stderr
    assert not (tmp_path / "rendered").exists()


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
    result = render(case, tmp_path / "rendered")
    assert result.returncode != 0
    assert "m5" in result.stderr
    assert not (tmp_path / "rendered").exists()


@pytest.mark.parametrize("text", ["", "{", '{"chargeamp_ota": 3}', '{"other": {}}'])
def test_garbled_sizes_fail(tmp_path, text):
    case = tmp_path / "sizes.json"
    case.write_text(text)
    result = render(case, tmp_path / "rendered")
    assert result.returncode != 0
    assert "cannot render" in result.stderr


def test_missing_file_fails(tmp_path):
    result = render(tmp_path / "absent.json", tmp_path / "rendered")
    assert result.returncode != 0
    assert "cannot render" in result.stderr
