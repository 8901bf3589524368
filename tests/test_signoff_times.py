"""Sign-off time report checks on run folders with set file times."""

import json
import os
import sys

import pytest

from ngspice_deck import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import signoff_times  # noqa: E402

START = 1_800_000_000.0


def write_run(folder, begin, seconds):
    """Make a run folder whose deck was written at begin and whose log ended seconds later."""
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", begin), ("run.log", begin + seconds)):
        (folder / name).write_text("")
        os.utime(folder / name, (stamp, stamp))


def write_build(root, runs, faults=None):
    """Make a sign-off build with spec runs {bench: {run: seconds}} and faults {fault: (seconds, runs)}."""
    build = root / "build"
    for bench, by_run in runs.items():
        for run, seconds in by_run.items():
            write_run(build / "spec" / bench / run, START, seconds)
    for fault, (seconds, fault_runs) in (faults or {}).items():
        folder = build / "faults" / fault
        folder.mkdir(parents=True)
        (folder / "patch.log").write_text("")
        os.utime(folder / "patch.log", (START, START))
        for bench, by_run in fault_runs.items():
            for run, run_seconds in by_run.items():
                write_run(folder / "run" / "spec" / bench / run, START + 1, run_seconds)
        (folder / "run.log").write_text("")
        os.utime(folder / "run.log", (START + seconds, START + seconds))
    report = {"checks": {"drc": {"status": "pass", "seconds": 19.4}, "spec": {"status": "open", "seconds": 307.3}}}
    (build / "report.json").write_text(json.dumps(report))
    return build


@pytest.mark.parametrize("order", [(30, 50), (50, 30)])
def test_sums_and_longest(tmp_path, order):
    build = write_build(tmp_path, {"hp": {"tt": order[0], "ss": order[1]}, "op": {"tt": 5}})
    lines = signoff_times.report(build)
    print("\n".join(lines))
    longest_run = "tt" if order[0] > order[1] else "ss"
    assert "check spec: 307 s" in lines
    assert "check drc: 19 s" in lines
    assert f"bench hp: 80 s in 2 runs, longest 50 s ({longest_run})" in lines
    assert lines.index("bench hp: 80 s in 2 runs, longest 50 s (" + longest_run + ")") < lines.index(
        "bench op: 5 s in 1 runs, longest 5 s (tt)"
    )


def test_fault_times(tmp_path):
    build = write_build(tmp_path, {"op": {"tt": 5}}, {"cf_trimmed": (90, {"ac": {"tt": 40, "ss": 60}})})
    lines = signoff_times.report(build)
    print("\n".join(lines))
    assert "fault cf_trimmed: 90 s" in lines
    assert "fault cf_trimmed bench ac: 100 s in 2 runs, longest 60 s (ss)" in lines


def test_missing_report_fails(tmp_path):
    build = write_build(tmp_path, {"op": {"tt": 5}})
    (build / "report.json").unlink()
    with pytest.raises(ValueError, match="report.json is missing"):
        signoff_times.report(build)


@pytest.mark.parametrize("text", ["", "{", '{"checks": []}', '{"checks": {"drc": {"seconds": 1}}}'])
def test_garbled_report_fails(tmp_path, text):
    build = write_build(tmp_path, {"op": {"tt": 5}})
    (build / "report.json").write_text(text)
    with pytest.raises((ValueError, json.JSONDecodeError)):
        signoff_times.report(build)


@pytest.mark.parametrize("missing", ["run.sp", "run.log"])
def test_run_without_files_fails(tmp_path, missing):
    build = write_build(tmp_path, {"op": {"tt": 5, "ss": 6}})
    (build / "spec" / "op" / "ss" / missing).unlink()
    with pytest.raises(ValueError, match="has no run.sp or no run.log"):
        signoff_times.report(build)


def test_fault_without_patch_log_fails(tmp_path):
    build = write_build(tmp_path, {"op": {"tt": 5}}, {"cf_trimmed": (90, {"ac": {"tt": 40}})})
    (build / "faults" / "cf_trimmed" / "patch.log").unlink()
    with pytest.raises(ValueError, match="has no patch.log"):
        signoff_times.report(build)


def test_command_fails_without_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["signoff_times.py", str(tmp_path / "absent")])
    assert signoff_times.main() == 1
    print(capsys.readouterr().out)
