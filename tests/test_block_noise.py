"""The sign-off's block noise at tt against a run with an ideal gate source."""

import math
import shutil
import sys

import pytest

from ngspice_deck import CASES, ROOT, parse_figure, run_ngspice

NOISE_RUN = ROOT / "build" / "signoff" / "chargeamp" / "spec" / "noise" / "tt"
TOLERANCE = 0.01
CODES = 16


def agree(measured, expected, tol=TOLERANCE):
    return abs(measured - expected) <= tol * abs(expected)


def read_run(text):
    """Read the best code, the gate level and total_nv from a noise run log."""
    code = parse_figure(text, "best_code")
    gate = parse_figure(text, "vg_v")
    total = parse_figure(text, "total_nv")
    if code != int(code) or not 0 <= code < CODES:
        raise ValueError(f"best_code = {code} is not a tune code")
    if total <= 0:
        raise ValueError(f"total_nv = {total} is not a noise density")
    return int(code), gate, total


def ideal_gate_deck(text, gate, code):
    """Hold the pseudo-resistor gates on an ideal source and apply the run's own code."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not starts or len(starts) != len(ends):
        raise ValueError("the deck's control sections are not paired")
    sections = list(zip(starts, ends))
    searches = [(start, end) for start, end in sections if any("best_code = " in line for line in lines[start:end])]
    if len(searches) != 1:
        raise ValueError(f"{len(searches)} control sections print best_code, not 1")
    block = sections[-1]
    if block == searches[0] or not any("total_nv" in line for line in lines[block[0]:block[1]]):
        raise ValueError("the deck's last control section does not print total_nv")

    # Apply the run's own code at the start of the block's section
    # The block's section judges its points against the search's vg and outputs, which are the ideal gate's
    # and the block's own operating point here
    alters = [f"alter ecode{bit} gain = {(code >> bit) & 1}" for bit in range(4)] + [f"set search_best_vg = {gate!r}"]
    own = ["op", "let level = v(outp)", 'set search_best_outp = "$&level"', "let level = v(outn)", 'set search_best_outn = "$&level"']
    lines[block[0] + 1:block[0] + 1] = alters + own

    # Drop the code search, which would see the same gate at every code and take most of the run
    start, end = searches[0]
    del lines[start:end + 1]

    # Drive the gates from an ideal source at the tune path's level
    lines[starts[0]:starts[0]] = [f"vgate_ideal xdut.vg 0 {gate!r}"]
    return "\n".join(lines)


def sign_off_run():
    """Read the sign-off's tt noise run, or fail when it is missing."""
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (NOISE_RUN / name).is_file():
            pytest.fail(f"{NOISE_RUN / name} is missing; run the sign-off first")
    try:
        figures = read_run((NOISE_RUN / "run.log").read_text())
    except ValueError as error:
        pytest.fail(f"{NOISE_RUN / 'run.log'}: {error}")
    return (NOISE_RUN / "run.sp").read_text(), figures


def run_ideal_gate(folder, deck, gate, code):
    """Run the sign-off's deck with vg held at gate and return vg_v and total_nv."""
    folder.mkdir()
    shutil.copy(NOISE_RUN / "cells.spice", folder / "cells.spice")
    stdout = run_ngspice(ideal_gate_deck(deck, gate, code), folder, timeout=600)
    return parse_figure(stdout, "vg_v"), parse_figure(stdout, "total_nv")


def test_ideal_gate_keeps_total_noise(tmp_path):
    deck, (code, gate, total) = sign_off_run()
    print(f"sign-off run at tt: best code {code}, vg {gate:.6f} V, total_nv {total:.4f}")
    held, ideal = run_ideal_gate(tmp_path / "same", deck, gate, code)
    print(f"ideal gate source: vg {held:.6f} V, total_nv {ideal:.4f}, {100 * (ideal / total - 1):+.3f} %")
    assert held == pytest.approx(gate, abs=1e-6)
    assert agree(ideal, total)


def test_ideal_gate_takes_hold(tmp_path):
    # A source 20 mV higher must move vg and the noise, or the source did not take hold
    deck, (code, gate, total) = sign_off_run()
    held, raised = run_ideal_gate(tmp_path / "raised", deck, gate + 0.02, code)
    print(f"ideal gate source 20 mV higher: vg {held:.6f} V, total_nv {raised:.4f} against {total:.4f}")
    assert held == pytest.approx(gate + 0.02, abs=1e-6)
    assert abs(raised / total - 1) > 0.05


@pytest.mark.parametrize("missing", ["folder", "run.log", "cells.spice"])
def test_missing_run_fails(tmp_path, monkeypatch, missing):
    folder = tmp_path / "tt"
    if missing != "folder":
        folder.mkdir()
        for name in ("run.sp", "cells.spice", "run.log"):
            if name != missing:
                shutil.copy(CASES / "noise_log_good.txt", folder / name)
    monkeypatch.setattr(sys.modules[__name__], "NOISE_RUN", folder)
    with pytest.raises(pytest.fail.Exception, match="run the sign-off first"):
        sign_off_run()
    print(f"{missing} missing: the test fails")


def test_run_without_figure_fails(tmp_path, monkeypatch):
    folder = tmp_path / "tt"
    folder.mkdir()
    for name in ("run.sp", "cells.spice"):
        (folder / name).write_text("")
    shutil.copy(CASES / "noise_log_no_total.txt", folder / "run.log")
    monkeypatch.setattr(sys.modules[__name__], "NOISE_RUN", folder)
    with pytest.raises(pytest.fail.Exception, match="total_nv"):
        sign_off_run()
    print("run log without total_nv: the test fails")


def test_agreement_edge():
    assert agree(50.45, 50.0)
    assert agree(49.55, 50.0)
    assert not agree(50.55, 50.0)
    assert not agree(49.45, 50.0)
    assert not agree(100.0, 50.0)
    assert not agree(math.nan, 50.0)


def test_deck_edit():
    deck = (
        "title\nr1 a 0 1\n.control\nop\n.endc\n"
        ".control\nop\necho \"best_code = 0\"\n.endc\n"
        ".control\nop\nprint total_nv\n.endc\n.end"
    )
    edited = ideal_gate_deck(deck, 0.5646807, 5).split("\n")
    print("\n".join(edited))
    assert edited[2] == "vgate_ideal xdut.vg 0 0.5646807"
    assert not any("best_code" in line for line in edited)
    assert edited.count(".control") == 2
    block = edited.index("print total_nv")
    assert edited[block - 11:block - 7] == [f"alter ecode{bit} gain = {value}" for bit, value in enumerate([1, 0, 1, 0])]
    assert edited[block - 7] == "set search_best_vg = 0.5646807"
    assert edited[block - 5:block - 1] == ["let level = v(outp)", 'set search_best_outp = "$&level"', "let level = v(outn)", 'set search_best_outn = "$&level"']


@pytest.mark.parametrize(
    "deck",
    [
        "title\nr1 a 0 1\n.end",
        "title\n.control\nop\nprint total_nv\n.endc\n.end",
        "title\n.control\necho \"best_code = 0\"\n.endc\n.control\nop\n.endc\n.end",
        "title\n.control\necho \"best_code = 0\"\nprint total_nv\n.endc\n.end",
        "title\n.control\necho \"best_code = 0\"\n.control\nprint total_nv\n.endc\n.end",
    ],
    ids=["no control", "no search", "no block part", "search last", "unpaired"],
)
def test_deck_without_block_part_raises(deck):
    with pytest.raises(ValueError):
        ideal_gate_deck(deck, 0.56, 5)


def test_good_log_reads():
    code, gate, total = read_run((CASES / "noise_log_good.txt").read_text())
    print(f"good log: code {code}, vg {gate}, total_nv {total}")
    assert (code, gate, total) == (5, 0.56468070912, 55.927885406)


@pytest.mark.parametrize(
    "case",
    ["noise_log_no_total.txt", "noise_log_no_gate.txt", "noise_log_garbled.txt", "noise_log_bad_code.txt", ""],
)
def test_bad_logs_fail(case):
    text = (CASES / case).read_text() if case else ""
    with pytest.raises(ValueError):
        read_run(text)
    print(f"{case or 'empty log'} refused")
