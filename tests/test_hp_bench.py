"""Best-code search and high-pass bench checks against a tabled stand-in and the shorted-gate schematic."""

import math
import re
import shutil
import subprocess
import sys

import pytest

from block_standin import FEEDBACK_CAP, run_bench, siemens
from ngspice_deck import ROOT, parse_figure, parse_figures, with_garbled_figure, within

BENCH = ROOT / "benches" / "chargeamp" / "hp.sp"
TOLERANCE = 0.05


def ramp(start, step):
    """Give sixteen corners in Hz that rise by step from start."""
    return [start + step * code for code in range(16)]


def with_value(corners, code, value):
    """Copy a table with one code's corner replaced."""
    changed = list(corners)
    changed[code] = value
    return changed


def run_hp(folder, corners_p, corners_n, **settings):
    """Run the bench on tables given in Hz."""
    return run_bench(BENCH, folder, [siemens(hz) for hz in corners_p], [siemens(hz) for hz in corners_n], **settings)


def best_code(stdout):
    """Read the code the search applied."""
    return int(parse_figure(stdout, "best_code"))


def steps_wrong(stdout):
    """Read the wrong-step counts of half p and half n."""
    counts = parse_figures(stdout, "code_steps_wrong")
    assert len(counts) == 2
    return counts


def test_window_and_corner(tmp_path):
    # Cross 500 Hz on both halves between codes 6 and 7
    half_p = [40e-12 + 6e-12 * code for code in range(16)]
    half_n = [30e-12 + 7.5e-12 * code for code in range(16)]
    stdout = run_bench(BENCH, tmp_path, half_p, half_n)
    code = best_code(stdout)
    corners = parse_figures(stdout, "corner_hz")
    expected = [half_p[7] / (2 * math.pi * FEEDBACK_CAP), half_n[7] / (2 * math.pi * FEEDBACK_CAP)]
    print(f"window at code {code}, corner_hz {corners}, G/(2 pi C) {expected}")
    assert code == 7
    assert len(corners) == 2
    for measured, hand in zip(corners, expected):
        assert within(measured, hand, TOLERANCE)
        assert not within(measured, 2 * hand, TOLERANCE)
        assert not within(measured, hand / 2, TOLERANCE)


@pytest.mark.parametrize("low_half", ["p", "n"])
def test_window_follows_the_blocks_response(tmp_path, low_half):
    # Hold the low half at 460 Hz on code 6, where the other reads 610 Hz
    # With CM far above Cf a current into either input reads near the mean of both halves, 535 Hz here,
    # and that response is what the hp rows judge, so code 6 is kept.
    low, high = ramp(160, 50), ramp(310, 50)
    tables = (low, high) if low_half == "p" else (high, low)
    stdout = run_hp(tmp_path, *tables)
    code = best_code(stdout)
    corners = parse_figures(stdout, "corner_hz")
    print(f"half {low_half} at 460 Hz and the other at 610 Hz on code 6: code {code}, corners {corners}")
    assert code == 6
    for corner in corners:
        assert within(corner, 535, 0.01) and corner >= 500


@pytest.mark.parametrize(
    "corners_low, expected",
    [
        ([300, 340, 380, 420, 460, 480, 470, 450, 430, 410, 390, 370, 350, 330, 310, 290], 5),
        ([200, 220, 240, 260, 280, 300, 320, 340, 360, 380, 400, 420, 440, 400, 380, 360], 10),
        ([200, 220, 240, 260, 280, 300, 320, 340, 360, 380, 400, 420, 480, 400, 380, 360], 12),
        ([300, 400, 420, 450, 430, 420, 410, 400, 400, 420, 490.5, 440, 430, 420, 410, 400], 3),
        ([300, 400, 420, 450, 430, 420, 410, 400, 400, 420, 499.5, 440, 430, 420, 410, 400], 10),
    ],
    ids=["peak at 5", "peak at 12 within 10 % keeps 10", "peak at 12", "9 % higher keeps 3", "11 % higher takes 10"],
)
@pytest.mark.parametrize("low_half", ["p", "n"])
def test_no_window_keeps_highest_lower_half(tmp_path, corners_low, expected, low_half):
    # The other half stands 2 % higher, so that the block's response stays under 500 Hz at every code
    high = [1.02 * corner for corner in corners_low]
    tables = (corners_low, high) if low_half == "p" else (high, corners_low)
    code = best_code(run_hp(tmp_path, *tables))
    print(f"no window, lower half on {low_half}: kept code {code}, expected {expected}")
    assert code == expected


@pytest.mark.parametrize("corner, expected", [(499, 7), (501, 6)])
def test_threshold_edge(tmp_path, corner, expected):
    # The stand-in's block reads its table's corner 0.06 % low, 499.7 Hz for a 500 Hz table
    table = with_value(ramp(200, 50), 6, corner)
    code = best_code(run_hp(tmp_path, table, table))
    print(f"both halves at {corner} Hz on code 6 take code {code}")
    assert code == expected


def test_falling_step_counted(tmp_path):
    half_p = with_value(ramp(100, 50), 9, 480)
    stdout = run_hp(tmp_path, half_p, ramp(100, 50))
    counts = steps_wrong(stdout)
    print(f"half p falls from 500 to 480 Hz at code 9: counts {counts}")
    assert counts == [1, 0]


@pytest.mark.parametrize("corner", [450, 500, 600, 700, 800, 1000])
def test_equal_step_counted(tmp_path, corner):
    half_n = with_value(ramp(corner - 400, 50), 9, corner)
    stdout = run_hp(tmp_path, ramp(corner - 400, 50), half_n)
    counts = steps_wrong(stdout)
    print(f"half n holds {corner} Hz from code 8 to 9: counts {counts}")
    assert counts == [0, 1]


@pytest.mark.parametrize("counts", [(2, 1), (1, 2)])
def test_counts_kept_apart(tmp_path, counts):
    # Let one table fall at codes 4 and 11 and the other at code 8
    twice = with_value(with_value(ramp(100, 50), 4, 220), 11, 580)
    once = with_value(ramp(100, 50), 8, 400)
    tables = (twice, once) if counts[0] == 2 else (once, twice)
    measured = steps_wrong(run_hp(tmp_path, *tables))
    print(f"falling steps p {counts[0]} and n {counts[1]}: counts {measured}")
    assert measured == list(counts)


@pytest.mark.parametrize("offset, judged", [(0.21, False), (0.19, True)])
def test_dc_guard(tmp_path, offset, judged):
    stdout = run_hp(tmp_path, ramp(300, 50), ramp(300, 50), offset_p=offset)
    refused = "no DC solution" in stdout
    print(f"inp {1000 * offset:.0f} mV off outn: refused {refused}")
    if judged:
        assert not refused
        assert len(steps_wrong(stdout)) == 2
    else:
        assert refused
        with pytest.raises(ValueError):
            parse_figures(stdout, "code_steps_wrong")


def test_missing_corner_raises(tmp_path):
    # Start the sweep at 1 kHz, above every corner, so that no crossing is found
    bench = tmp_path / "hp_from_1k.sp"
    text = BENCH.read_text()
    assert text.count("ac dec 50 0.1 30k") == 2
    bench.write_text(text.replace("ac dec 50 0.1 30k", "ac dec 50 1k 30k"))
    with pytest.raises(RuntimeError, match="corner_p"):
        run_bench(bench, tmp_path, [siemens(hz) for hz in ramp(300, 50)], [siemens(hz) for hz in ramp(300, 50)])
    log = (tmp_path / "run.log").read_text()
    print("sweep above every corner: ngspice reported the failed measure")
    with pytest.raises(ValueError, match="no 'corner_hz = ' line"):
        parse_figures(log, "corner_hz")
    with pytest.raises(ValueError):
        parse_figure(log, "corner_hz")


@pytest.mark.parametrize("garbled", ["nan", "4.997344e+02,0.000000e+00", "", "4.99e+02 Hz"])
def test_garbled_corner_raises(tmp_path, garbled):
    stdout = run_hp(tmp_path, ramp(300, 50), ramp(300, 50))
    assert len(parse_figures(stdout, "corner_hz")) == 2
    text = with_garbled_figure(stdout, "corner_hz", garbled)
    print(f"corner_hz printed as '{garbled}'")
    with pytest.raises(ValueError):
        parse_figures(text, "corner_hz")
    with pytest.raises(ValueError):
        parse_figure(text, "corner_hz")


def test_the_shorted_gate_schematic_at_tt_refuses_every_code(tmp_path):
    # Apply the planted fault pr_gate_shorted to a copy and run the hp bench on its schematic at tt
    for part in ("layout", "scripts", "designs", "benches", "signoff"):
        shutil.copytree(ROOT / part, tmp_path / part)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / "pr_gate_shorted.patch")],
                   check=True)
    subprocess.run([sys.executable, "scripts/render_netlist.py"], cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["signoff", "sim", "signoff/chargeamp.toml", "hp", "--corner", "tt", "--schematic", "--samples", "0"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = tmp_path / "build" / "signoff" / "chargeamp.sim.hp" / "spec" / "hp" / "tt" / "run.log"
    text = log.read_text()
    refused = sorted({int(code) for code in re.findall(r"^search: code (\d+) has copy halves more than a factor of 2 apart", text, re.M)})
    print(run.stdout[-600:])
    print(f"half p's gate on inp: codes refused for parted halves {refused}")
    assert refused == list(range(16))
    assert "search: every code was refused; the bench prints no figures" in text
    assert not re.search(r"^\s*corner_hz\s*=", text, re.M)
