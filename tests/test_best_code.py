"""Code search checks shared by every bench of the block, on the tabled stand-in."""

import math
import re
import shutil
import subprocess

import pytest

from block_standin import run_bench, siemens
from ngspice_deck import CASES, ROOT, parse_figure, parse_figures, within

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


def run_on_standin(name, folder, corners_p=CORNERS, corners_n=CORNERS, root=ROOT, **settings):
    """Run a bench of the block on the tabled stand-in, with the OTA stand-in for the benches that need it."""
    return run_bench(
        bench_path(name),
        folder,
        [siemens(hz) for hz in corners_p],
        [siemens(hz) for hz in corners_n],
        extra=OTA_STANDIN,
        parameters=OTA_PARAMETERS,
        root=root,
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
    # The tables put code 4 at 500 Hz, where the stand-in's block reads 499.7 Hz, so code 5 is the first in the window
    stdout = run_on_standin(name, tmp_path)
    print(f"{name}: best_code {parse_figure(stdout, 'best_code')}")
    assert REFUSED not in stdout
    assert parse_figure(stdout, "best_code") == 5


@pytest.mark.parametrize("name", ["ac", "noise", "loop", "cmfb", "offset", "op"])
def test_search_sees_the_same_circuit(tmp_path, name):
    # Put the window at code 6 on half p and code 8 on half n, and the block's response, near their mean, at code 7
    corners_p = [200 + 55 * code for code in range(16)]
    corners_n = [180 + 45 * code for code in range(16)]
    (tmp_path / "hp").mkdir()
    (tmp_path / name).mkdir()
    reference = run_on_standin("hp", tmp_path / "hp", corners_p, corners_n)
    other = run_on_standin(name, tmp_path / name, corners_p, corners_n)
    print(f"hp and {name}: best_code {parse_figure(reference, 'best_code')} and {parse_figure(other, 'best_code')}")
    assert search_lines(other) == search_lines(reference)
    every = re.compile(r"^search: .*$", re.M)
    assert every.findall(other) == every.findall(reference)
    assert parse_figure(other, "best_code") == parse_figure(reference, "best_code") == 7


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


def refused_codes(stdout):
    """List the codes that the search refused, from its messages."""
    return sorted({int(code) for code in re.findall(r"^search: code (\d+) (?:is no|moved|has|draws)", stdout, re.M)})


def test_an_open_half_is_refused(tmp_path):
    # Half n conducts a thousandth of half p, as a half whose gate is cut off does
    stdout = run_on_standin("hp", tmp_path, CORNERS, [corner / 1000 for corner in CORNERS])
    print(f"half n open: refused codes {refused_codes(stdout)}")
    assert refused_codes(stdout) == list(range(16))
    assert REFUSED in stdout and not FIGURE.findall(stdout.split(REFUSED, 1)[1])


@pytest.mark.parametrize("ratio", [1.3, 1 / 1.3])
def test_halves_apart_by_1_3_are_kept(tmp_path, ratio):
    stdout = run_on_standin("hp", tmp_path, CORNERS, [ratio * corner for corner in CORNERS])
    print(f"half n at {ratio:.3f} times half p: refused {refused_codes(stdout)}, best_code {parse_figure(stdout, 'best_code')}")
    assert refused_codes(stdout) == []
    assert len(parse_figures(stdout, "corner_hz")) == 2


@pytest.mark.parametrize("ratio, refused", [(1.99, False), (2.01, True), (1 / 1.99, False), (1 / 2.01, True)])
def test_copy_halves_just_past_a_factor_of_2(tmp_path, ratio, refused):
    half_n = list(CORNERS)
    half_n[9] = ratio * CORNERS[9]
    stdout = run_on_standin("hp", tmp_path, CORNERS, half_n)
    print(f"half n at {ratio:.4f} times half p on code 9: refused {refused_codes(stdout)}")
    assert refused_codes(stdout) == ([9] if refused else [])


def test_a_false_vg_is_refused(tmp_path):
    # vg at code 3 lands on code 12's level, whose 920 Hz would make code 3 the lowest in the window
    tables = [320 + 50 * code for code in range(16)]
    stdout = run_on_standin("hp", tmp_path, tables, tables, false_code=3, false_vg=0.9)
    copy = search_lines(stdout)[3]
    print(f"vg of code 3 at 1.2 V: copy reads {copy[1]} Hz, refused {refused_codes(stdout)}, best {parse_figure(stdout, 'best_code')}")
    assert float(copy[1]) > 500
    assert refused_codes(stdout) == [3]
    assert parse_figure(stdout, "best_code") == 4


@pytest.mark.parametrize("shift, refused", [(0.199, False), (0.201, True), (-0.199, False), (-0.201, True)])
def test_vg_just_past_two_steps(tmp_path, shift, refused):
    # The stand-in's vg steps by 0.1 V a code, and a code may lie two steps off the line
    stdout = run_on_standin("hp", tmp_path, false_code=7, false_vg=shift)
    print(f"vg of code 7 {shift:+.3f} V off its step: refused {refused_codes(stdout)}")
    assert refused_codes(stdout) == ([7] if refused else [])


@pytest.mark.parametrize("extra, refused", [(2.2e-6, False), (2.25e-6, True), (-1.80e-6, False), (-1.84e-6, True)])
def test_supply_current_just_past_its_neighbours(tmp_path, extra, refused):
    # A code agrees with another within 10 % of its own current and 1 uA; the others draw 10 uA
    stdout = run_on_standin("hp", tmp_path, supply_current=10e-6, false_code=5, false_current=extra)
    print(f"code 5 draws {1e6 * extra:+.2f} uA more: refused {refused_codes(stdout)}")
    assert refused_codes(stdout) == ([5] if refused else [])


@pytest.mark.parametrize("follow, refused", [(0.9, False), (1.1, True)])
def test_an_operating_point_that_moves_between_analyses_is_refused(tmp_path, follow, refused):
    # The planted bug raises vcm by 1 mV between the two AC analyses of each code, and vg follows vcm by follow
    root = patched_root(tmp_path / "patched", "search_moves_vg.patch")
    stdout = run_on_standin("hp", tmp_path, root=root, tune_follow=follow)
    print(f"vg moves {follow:.1f} mV between the analyses: refused {refused_codes(stdout)}")
    assert refused_codes(stdout) == (list(range(16)) if refused else [])


@pytest.mark.parametrize("name, message, figures", [
    ("op", "op: the operating point has vg", ["itotal_ua", "vocm_error_mv"]),
    ("offset", "offset: the operating point has vg", ["vos_mv", "vocm_mv"]),
    ("ac", "ac: the run starts with vg", ["gain_error_pct"]),
    ("noise", "noise: the block's operating point has vg", ["block_itotal_ua", "en_fb_nv", "total_nv", "bmin_ut"]),
    ("hp", "hp: the sweep into inp solved vg", ["corner_hz"]),
])
def test_a_bench_off_the_searchs_point_prints_no_figure(tmp_path, name, message, figures):
    # The planted bug leaves vcm 2 mV high once the code is chosen, and vg and the stand-in's outputs follow it
    # cmfb is not among these: its vcm is a pwl source, whose transient starts from the waveform, not the patched DC
    def printed(stdout):
        after = stdout.split("best_code =", 1)[1]
        return [figure for figure in figures if re.search(rf"^\s*{figure}\s*=", after, re.M)]

    (tmp_path / "sound").mkdir()
    sound = run_on_standin(name, tmp_path / "sound", tune_follow=1.0)
    root = patched_root(tmp_path / "patched", "search_leaves_vcm_moved.patch")
    stdout = run_on_standin(name, tmp_path, root=root, tune_follow=1.0)
    print(f"{name}: sound run prints {printed(sound)}; moved run {message!r} {message in stdout}, figures {printed(stdout)}")
    assert printed(sound) == figures and message not in sound
    assert message in stdout
    assert printed(stdout) == []


def test_loop_skips_a_refused_code(tmp_path):
    stdout = run_on_standin("loop", tmp_path, false_code=0, false_vg=0.5)
    print(f"code 0 refused: {refused_codes(stdout)}")
    assert refused_codes(stdout) == [0]
    assert "loop: code 0 was refused by the search; it is not measured" in stdout
    assert "loop: code 15" in stdout


@pytest.mark.parametrize("name, figure", [("op", "itotal_ua"), ("hp", "corner_hz")])
@pytest.mark.parametrize("follow, printed", [(0.45, True), (0.55, False)])
def test_a_bench_just_past_1_mv_off_the_searchs_point(tmp_path, name, figure, follow, printed):
    # The planted bug's 2 mV on the supply moves vg alone by 0.9 mV or 1.1 mV
    root = patched_root(tmp_path / "patched", "search_leaves_vdd_moved.patch")
    stdout = run_on_standin(name, tmp_path, root=root, tune_supply=follow)
    after = stdout.split("best_code =", 1)[1]
    found = bool(re.search(rf"^\s*{figure}\s*=", after, re.M))
    print(f"{name}: vg {2 * follow:.1f} mV off the search's point, {figure} printed {found}")
    assert found == printed


@pytest.mark.parametrize("name, figure", [("op", "itotal_ua"), ("hp", "corner_hz")])
def test_a_bench_whose_outputs_moved_prints_no_figure(tmp_path, name, figure):
    # The planted bug's 2 mV on vcm moves the stand-in's outputs and leaves vg where the search read it
    root = patched_root(tmp_path / "patched", "search_leaves_vcm_moved.patch")
    stdout = run_on_standin(name, tmp_path, root=root)
    after = stdout.split("best_code =", 1)[1]
    found = bool(re.search(rf"^\s*{figure}\s*=", after, re.M))
    print(f"{name}: outputs 2 mV off the search's point, {figure} printed {found}")
    assert not found
