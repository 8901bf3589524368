"""Parts of the table builder that need no simulator: the noise split, raw files, the kit and the comparisons."""

import math
import os
import pickle
import time
from pathlib import Path

import numpy as np
import pytest

import lut_synthetic as synthetic
from skilta import checks, cli, kit, lookup, lut, rawfile

from ngspice_deck import ROOT

LIMITS = ROOT / "signoff" / "chargeamp.limits.toml"


def test_noise_split_recovers_white_and_flicker():
    noise = lut.Noise()
    frequencies = noise.start * noise.ratio ** np.arange(3)
    white, flicker, exponent = 3e-24, 2e-19, 0.88
    s1, s2, s3 = white + flicker / (frequencies / noise.start) ** exponent
    found = lut.split_noise(s1, s2, s3, noise.ratio)
    assert np.allclose(found, (white, flicker, exponent), rtol=1e-6)


def test_noise_split_of_a_rising_spectrum_is_nan():
    # A device that is off shows capacitive noise that rises with frequency
    found = lut.split_noise(np.array([1e-40, 3e-40]), np.array([2e-40, 2e-38]), np.array([4e-40, 2e-36]), 316.2)
    assert np.all(np.isnan(found))


def test_noise_frequencies_are_points_of_the_dec_sweep():
    noise = lut.Noise()
    assert (noise.middle, noise.last) == (5, 10)
    assert math.isclose(noise.start * noise.ratio**2, noise.stop)


def test_default_grid():
    grid = lut.grid(3.6)
    assert (grid.vgs.count, grid.vds.count, grid.vsb.count) == (145, 72, 3)
    assert math.isclose(grid.vgs.stop, 3.6) and math.isclose(grid.vds.stop, 3.6)
    assert grid.vds.start > 0


def raw_plot(names, values, points):
    header = [
        "Title: test",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + np.asarray(values, dtype="<f8").tobytes()


def test_raw_file_with_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    first = np.array([[0.0, 1.0], [0.5, 2.0], [1.0, 3.0]])
    path.write_bytes(raw_plot(["v(v-sweep)", "x"], first, 3) + raw_plot(["v(v-sweep)", "x"], 2 * first, 3))
    plots = rawfile.read(path)
    assert len(plots) == 2
    assert list(plots[1]["x"]) == [2.0, 4.0, 6.0]


@pytest.mark.parametrize(
    "content, message",
    [
        (b"", "empty"),
        (b"Title: test\nPlotname: x\n", "ends inside a header"),
        (b"Title: t\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tx\tv\nValues:\n 0 1.0\n", "ASCII"),
    ],
)
def test_raw_file_garbled(tmp_path, content, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(content)
    with pytest.raises(rawfile.RawError, match=message):
        rawfile.read(path)


def test_raw_file_cut_short_or_miscounted(tmp_path):
    good = raw_plot(["v(v-sweep)", "x"], np.zeros((3, 2)), 3)
    path = tmp_path / "short.raw"
    path.write_bytes(good[:-8])
    with pytest.raises(rawfile.RawError, match="ends inside the data"):
        rawfile.read(path)
    path.write_bytes(good.replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(rawfile.RawError, match="2 variables listed, 3 declared"):
        rawfile.read(path)
    path.write_bytes(good.replace(b"No. Points: 3", b"No. Points: x"))
    with pytest.raises(rawfile.RawError, match="no variable or point count"):
        rawfile.read(path)


def test_corners_of_the_specification():
    corners = kit.corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss", "ff", "sf", "fs"]
    assert [corner.temp for corner in corners] == [27, 85, -40, 27, 27]
    assert [corner.name for corner in kit.corners(LIMITS, ["ff", "tt"])] == ["ff", "tt"]


def test_unknown_corner_and_bad_specifications(tmp_path):
    with pytest.raises(kit.KitError, match="corner xx is not in"):
        kit.corners(LIMITS, ["tt", "xx"])
    with pytest.raises(kit.KitError, match="is missing"):
        kit.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(kit.KitError, match="can't be read"):
        kit.corners(garbled)
    incomplete = tmp_path / "incomplete.toml"
    incomplete.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n')
    with pytest.raises(kit.KitError, match="without name, process, vdd or temp"):
        kit.corners(incomplete)


def test_wrong_kit_and_device(tmp_path):
    with pytest.raises(kit.KitError, match="kit nokit is not under"):
        kit.library(pdk="nokit")
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(kit.KitError, match="no combined model library"):
        kit.library(pdk_root=tmp_path, pdk="sky130A")
    library = kit.library()
    with pytest.raises(kit.KitError, match="not an nfet or a pfet"):
        kit.device("res_xhigh_po_0p35", library)
    with pytest.raises(kit.KitError, match="not defined"):
        kit.device("pfet_g9v9d10v5", library)
    assert kit.device("sky130_fd_pr__pfet_g5v0d10v5", library) == kit.Device("pfet_g5v0d10v5", -1)
    assert kit.device("nfet_g5v0d10v5", library).polarity == 1


@pytest.mark.parametrize("tolerance", [checks.OPERATING_POINT, checks.NOISE])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_just_inside_and_just_past_its_tolerance(tolerance, sign):
    inside = checks.Comparison("x", 2.0 * (1 + sign * 0.99 * tolerance), 2.0, tolerance)
    past = checks.Comparison("x", 2.0 * (1 + sign * 1.01 * tolerance), 2.0, tolerance)
    assert inside.ok and not past.ok
    assert "MISS" in str(past)


def test_comparison_of_nan_fails():
    assert not checks.Comparison("x", float("nan"), 1.0, 0.05).ok


def test_compare_needs_the_reference_quantity():
    table = lookup.Table(synthetic.table())
    reference = {"GM_ID": table.at("GM_ID", 1.0, 0.8, 1.0)}
    (comparison,) = checks.compare(table, 1.0, 0.8, 1.0, 0.0, reference, ["GM_ID"], 0.02)
    assert comparison.ok and comparison.error == 0
    with pytest.raises(KeyError, match="GAMMA"):
        checks.compare(table, 1.0, 0.8, 1.0, 0.0, reference, ["GAMMA"], 0.05)


def test_slope_factor_of_the_synthetic_device():
    table = lookup.Table(synthetic.table())
    assert math.isclose(checks.slope_factor(table, 1.0, 0.2, 1.0), synthetic.SLOPE, rel_tol=0.01)
    with pytest.raises(ValueError, match="not an inner point"):
        checks.slope_factor(table, 1.0, 0.2125, 1.0)
    with pytest.raises(ValueError, match="not an inner point"):
        checks.slope_factor(table, 1.0, 0.0, 1.0)


def test_summary_of_a_table_short_of_its_biases_fails(tmp_path):
    # A gate sweep that stops at 0.3 V never reaches gm/ID = 10
    data = synthetic.table()
    keep = data["VGS"] <= 0.3
    for name in lookup.ARRAYS:
        data[name] = data[name][:, keep]
    data["VGS"] = data["VGS"][keep]
    np.savez(tmp_path / "short.npz", **data)
    with pytest.raises(lut.LutError, match="no summary of .*short.npz"):
        lut.write_summary(tmp_path)
    assert not (tmp_path / "summary.csv").exists()


def test_summary_file(tmp_path):
    np.savez(tmp_path / "synthetic.npz", **synthetic.table())
    lut.write_summary(tmp_path)
    lines = (tmp_path / "summary.csv").read_text().splitlines()
    assert lines[0].split(",")[:5] == ["device", "corner", "temp_c", "l_um", "vds_v"]
    assert [line.split(",")[3] for line in lines[1:]] == ["1", "2", "4"]


def test_derived_quantities_follow_the_closed_forms():
    # Each reference comes from the device's own formulas, not from the arrays that derive() reads
    data = synthetic.table()
    l, vgs, vds, _ = np.meshgrid(data["L"], data["VGS"], data["VDS"], data["VSB"], indexing="ij")
    current = synthetic.current(vgs, vds, l)
    gm = synthetic.transconductance(vgs, vds, l)
    kelvin = synthetic.TEMP + 273.15
    thermal = 4 * lut.BOLTZMANN * kelvin * 0.7 * gm
    expected = {
        "GM_ID": gm / current,
        "GM_GDS": gm * (1 + synthetic.LAMBDA * vds) / (synthetic.LAMBDA * current),
        "ID_W": current / lut.WIDTH,
        "N": current / (gm * lut.thermal_voltage(synthetic.TEMP)),
        "FT": gm / (2 * math.pi * 1e-14 * l),
        "GAMMA": 0.7 + 0 * gm,
        "FCO": (1e-18 * current / l / thermal) ** (1 / 0.9),
    }
    for name, values in expected.items():
        assert np.allclose(data[name], values, rtol=1e-9), name


@pytest.mark.parametrize(
    "arguments",
    [
        ["--L", "1"],
        ["--dev", "pfet_g5v0d10v5", "--L", "1,x"],
        ["--dev", "pfet_g5v0d10v5", "--L", "0"],
        ["--dev", "pfet_g5v0d10v5", "--L", "nan"],
        ["--dev", "pfet_g5v0d10v5", "--L", "inf"],
        ["--dev", "pfet_g5v0d10v5", "--L", "1,1"],
        ["--dev", "pfet_g5v0d10v5,pfet_g5v0d10v5", "--L", "1"],
        ["--dev", "pfet_g5v0d10v5", "--L", "1", "--corners", "tt,tt"],
        ["--dev", "pfet_g5v0d10v5", "--L", "1", "--vgs-step", "0"],
        ["--dev", "pfet_g5v0d10v5", "--L", "1", "--vgs-step", "nan"],
        ["--dev", ",", "--L", "1"],
    ],
)
def test_bad_command_lines_are_refused(arguments, capsys):
    with pytest.raises(SystemExit) as exit:
        cli.main(["lut", *arguments])
    assert exit.value.code == 2
    assert "error:" in capsys.readouterr().err


def test_step_just_inside_and_just_past_two_steps():
    # 3.6 V in steps of 2.39 V rounds to two steps, in steps of 2.41 V to one
    cli.check_step("--vds-step", 2.39, 3.6)
    with pytest.raises(cli.UsageError, match="fewer than two steps"):
        cli.check_step("--vds-step", 2.41, 3.6)


def test_lengths_are_sorted():
    arguments = cli.parser().parse_args(["lut", "--dev", "pfet_g5v0d10v5", "--L", "4,1,2"])
    assert arguments.lengths == [1.0, 2.0, 4.0]


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--jobs", "0"], "--jobs must be at least 1"),
        (["--dev", "pfet_g5v0d10v5,sky130_fd_pr__pfet_g5v0d10v5"], "names a device twice"),
        (["--vds-step", "2.5"], "--vds-step 2.5 leaves fewer than two steps up to 3.6 V"),
        (["--vgs-step", "2.5"], "--vgs-step 2.5 leaves fewer than two steps up to 3.6 V"),
    ],
)
def test_refusals_before_any_run(tmp_path, capsys, arguments, message):
    out = tmp_path / "out"
    command = ["lut", "--dev", "pfet_g5v0d10v5", "--L", "1", "--out", str(out), "--limits", str(LIMITS)]
    assert cli.main(command + arguments) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_output_that_is_a_file_is_refused(tmp_path, capsys):
    out = tmp_path / "table"
    out.write_text("not a folder\n")
    assert cli.main(["lut", "--dev", "pfet_g5v0d10v5", "--L", "1", "--out", str(out), "--limits", str(LIMITS)]) == 2
    assert f"--out {out} is not a folder" in capsys.readouterr().err
    assert out.read_text() == "not a folder\n"


def test_hung_ngspice_is_stopped(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nsleep 30\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setattr(lut, "SECONDS_AT_LEAST", 1.0)
    begin = time.monotonic()
    with pytest.raises(lut.LutError, match="did not finish within 1 s and was stopped"):
        lut.run_deck(tmp_path / "run", "* hung\n.end\n", "hung deck")
    assert time.monotonic() - begin < 10


def test_time_out_follows_the_points(tmp_path, monkeypatch):
    seen = {}

    def fake_run(*arguments, timeout, **keywords):
        seen["timeout"] = timeout
        raise lut.subprocess.TimeoutExpired("ngspice", timeout)

    monkeypatch.setattr(lut.subprocess, "run", fake_run)
    with pytest.raises(lut.LutError):
        lut.run_deck(tmp_path / "run", "* deck\n.end\n", "deck", points=100000)
    assert seen["timeout"] == 100000 * lut.SECONDS_PER_POINT
    with pytest.raises(lut.LutError):
        lut.run_deck(tmp_path / "run", "* deck\n.end\n", "deck", points=10)
    assert seen["timeout"] == lut.SECONDS_AT_LEAST


def test_stopped_write_keeps_the_old_pair(tmp_path, monkeypatch):
    stem = tmp_path / "nfet_synthetic_tt"
    first = synthetic.table()
    lut.write(first, stem)
    old = {suffix: Path(f"{stem}{suffix}").read_bytes() for suffix in lut.OUTPUTS}

    # Stop the next write after its archive, before its pygmid file
    def stop(data):
        raise KeyboardInterrupt

    monkeypatch.setattr(lut, "pygmid", stop)
    with pytest.raises(KeyboardInterrupt):
        lut.write(synthetic.table(lengths=(1.0, 2.0)), stem)
    for suffix, content in old.items():
        assert Path(f"{stem}{suffix}").read_bytes() == content, suffix
    assert [path.name for path in tmp_path.glob("*.npz")] == [f"{stem.name}.npz"]
    monkeypatch.undo()

    lut.write(synthetic.table(lengths=(1.0, 2.0)), stem)
    assert lookup.Table.load(f"{stem}.npz").axes[0].tolist() == [1.0, 2.0]
    with open(f"{stem}.pkl", "rb") as handle:
        assert pickle.load(handle)["L"].tolist() == [1.0, 2.0]
    assert not list(tmp_path.glob("*.partial"))
