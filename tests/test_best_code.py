"""Code search checks shared by every bench of the block, on the tabled stand-in."""

import math
import re
import shutil
import subprocess

import pytest

from block_standin import run_bench, siemens
from ngspice_deck import CASES, ROOT, parse_figure, within

BENCHES = ["op", "ac", "hp", "loop", "cmfb", "offset", "noise"]
CORNERS = [300 + 50 * code for code in range(16)]
OTA_STANDIN = (CASES / "ota_pole_standin.sp").read_text()
OTA_PARAMETERS = {"rnoise": 10e3, "MC_MM_SWITCH": 0}
SEARCH = re.compile(r"^search: code (\d+) half p (\S+) Hz half n (\S+) Hz gate (\S+) V\s*$", re.M)
FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+", re.M)
REFUSED = "search: every code was refused"
LEVEL_GAIN = 10.0


def bench_path(name):
    return ROOT / "benches" / "chargeamp" / f"{name}.sp"


def run_on_standin(name, folder, corners_p=CORNERS, corners_n=CORNERS, **settings):
    """Run a bench of the block on the tabled stand-in, with the OTA stand-in for the benches that need it."""
    return run_bench(
        bench_path(name),
        folder,
        [siemens(hz) for hz in corners_p],
        [siemens(hz) for hz in corners_n],
        extra=OTA_STANDIN,
        parameters=OTA_PARAMETERS,
        **settings,
    )


def search_lines(stdout):
    """Read every code's search line as printed."""
    lines = SEARCH.findall(stdout)
    if [int(line[0]) for line in lines] != list(range(16)):
        raise ValueError("the search did not print codes 0 to 15 in order")
    return lines


@pytest.mark.parametrize("offset", [0.5, 1.5])
@pytest.mark.parametrize("name", BENCHES)
def test_refused_search_prints_no_figures(tmp_path, name, offset):
    stdout = run_on_standin(name, tmp_path, offset_p=offset)
    assert REFUSED in stdout
    after = stdout.split(REFUSED, 1)[1]
    printed = FIGURE.findall(after)
    print(f"{name}: inp {offset} V off outn, figures after the refusal: {printed}")
    assert printed == []
    with pytest.raises(ValueError):
        parse_figure(stdout, "best_code")


@pytest.mark.parametrize("name", BENCHES)
def test_working_block_prints_code(tmp_path, name):
    stdout = run_on_standin(name, tmp_path)
    print(f"{name}: best_code {parse_figure(stdout, 'best_code')}")
    assert REFUSED not in stdout
    assert parse_figure(stdout, "best_code") == 4


@pytest.mark.parametrize("name", ["ac", "noise", "loop", "cmfb", "offset", "op"])
def test_search_sees_the_same_circuit(tmp_path, name):
    # Put the window at code 6 on half p and code 8 on half n
    corners_p = [200 + 55 * code for code in range(16)]
    corners_n = [180 + 45 * code for code in range(16)]
    (tmp_path / "hp").mkdir()
    (tmp_path / name).mkdir()
    reference = run_on_standin("hp", tmp_path / "hp", corners_p, corners_n)
    other = run_on_standin(name, tmp_path / name, corners_p, corners_n)
    print(f"hp and {name}: best_code {parse_figure(reference, 'best_code')} and {parse_figure(other, 'best_code')}")
    assert search_lines(other) == search_lines(reference)
    assert parse_figure(other, "best_code") == parse_figure(reference, "best_code") == 8


def patched_root(folder, patch):
    """Copy the benches into folder and apply a deliberate test bug to the copy."""
    shutil.copytree(ROOT / "benches", folder / "benches")
    subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(CASES / patch)], check=True, capture_output=True)
    return folder


def level_corners(stdout, code):
    line = search_lines(stdout)[code]
    return float(line[1]), float(line[2])


def run_level_case(folder, cm_offset, root=ROOT):
    """Run the hp bench on a stand-in whose conductance grows by exp(10/V x (v(inp) - 1.3 V))."""
    tables = [siemens(hz) for hz in CORNERS]
    return run_bench(bench_path("hp"), folder, tables, tables, root=root, cm_offset=cm_offset, level_gain=LEVEL_GAIN)


@pytest.mark.parametrize("cm_offset", [0.03, -0.03])
def test_copy_follows_block_levels(tmp_path, cm_offset):
    # The stand-in's inputs sit cm_offset above 1.3 V, so its halves conduct exp(10/V x cm_offset) times the table
    factor = math.exp(LEVEL_GAIN * cm_offset)
    stdout = run_level_case(tmp_path, cm_offset)
    for code in (0, 4, 15):
        measured = level_corners(stdout, code)
        expected = CORNERS[code] * factor
        print(f"inputs {1000 * cm_offset:+.0f} mV: code {code} reads {measured}, hand {expected:.2f} Hz")
        for value in measured:
            assert within(value, expected, 0.005)
            assert not within(value, CORNERS[code], 0.05)


def test_copy_at_vcm_is_caught(tmp_path):
    stdout = run_level_case(tmp_path, 0.03, root=patched_root(tmp_path / "patched", "search_at_vcm.patch"))
    measured = level_corners(stdout, 4)
    own = CORNERS[4] * math.exp(LEVEL_GAIN * 0.03)
    print(f"copy held at 1.3 V: code 4 reads {measured}, the block's own halves {own:.2f} Hz")
    for value in measured:
        assert within(value, CORNERS[4], 0.005)
        assert not within(value, own, 0.05)
