"""The table slice against second simulations of the same device, and the builder's refusals."""

import dataclasses
import math

import numpy as np
import pytest

from skilta import checks, cli, kit, lookup, lut

from lut_slice import DEVICE, LIMITS, SLICE, slice_table
from ngspice_deck import CASES

# One bias of the pair's kind, off the grid in VGS and VDS, in weak inversion
BIAS = (1.0, 0.9125, 1.225, 0.0)

# A weak-inversion grid point for the slope
SLOPE_BIAS = (1.0, 0.6, 1.8, 0.0)

COARSE = ["--vgs-step", "0.3", "--vds-step", "0.9"]


@pytest.fixture(scope="module")
def table():
    return lookup.Table.load(slice_table("tt"))


@pytest.fixture(scope="module")
def reference(table, tmp_path_factory):
    library = kit.library()
    corner = kit.corners(LIMITS, ["tt"])[0]
    length, vgs, vds, vsb = BIAS
    return lut.point(kit.device(DEVICE, library), corner, length, vgs, vds, vsb, library, tmp_path_factory.mktemp("point"))


def shifted(table, name, factor):
    """Return a copy of a table with one quantity scaled, derived quantities following."""
    data = dict(table.data)
    data[name] = data[name] * factor
    if name in lookup.MEASURED:
        lut.derive(data, table.temp)
    return lookup.Table(data, f"{table.source} with {name} x {factor:g}")


def report(comparisons):
    for comparison in comparisons:
        print(comparison)
    return all(comparison.ok for comparison in comparisons)


def test_slice_outputs(table):
    assert (table.device, table.corner, table.temp) == (DEVICE, "tt", 27.0)
    for suffix in (".npz", ".pkl", "_gmid.png", "_gain.png"):
        assert (SLICE / f"{DEVICE}_tt{suffix}").stat().st_size > 0, suffix
    rows = (SLICE / "summary.csv").read_text().splitlines()
    assert rows[0].startswith("device,corner,temp_c,l_um")
    assert any(row.startswith(f"{DEVICE},tt,27,1,") for row in rows[1:])


# The point's gm/ID and gm/gds are plain ratios of its own operating point, so they don't pass through lut.derive
OPERATING_POINT = ["ID", "GM", "GDS", "CGG", "GM_ID", "GM_GDS"]
NOISE = ["STH", "SFL", "EF"]


def test_operating_point_agrees(table, reference):
    comparisons = checks.compare(table, *BIAS, reference, OPERATING_POINT, checks.OPERATING_POINT)
    assert report(comparisons)


def test_slope_factor_agrees_with_the_subthreshold_slope(table):
    comparison = checks.Comparison("N", table.at("N", *SLOPE_BIAS), checks.slope_factor(table, *SLOPE_BIAS), checks.OPERATING_POINT)
    print(comparison)
    assert comparison.ok


def test_noise_agrees(table, reference):
    comparisons = checks.compare(table, *BIAS, reference, NOISE, checks.NOISE)
    assert report(comparisons)


def test_doubled_thermal_noise_fails(table, reference):
    doubled = shifted(table, "STH", 2.0)
    (comparison,) = checks.compare(doubled, *BIAS, reference, ["STH"], checks.NOISE)
    print(comparison)
    assert not comparison.ok


@pytest.mark.parametrize(
    "name, tolerance",
    [(name, checks.OPERATING_POINT) for name in OPERATING_POINT] + [(name, checks.NOISE) for name in NOISE],
)
@pytest.mark.parametrize("sign", [1, -1])
def test_each_comparison_just_past_its_tolerance(table, reference, name, tolerance, sign):
    # Scale the table so that it sits just inside, then just past, the tolerance from the reference
    ratio = float(reference[name]) / table.at(name, *BIAS)
    for margin, expected in ((0.99, True), (1.01, False)):
        moved = shifted(table, name, ratio * (1 + sign * margin * tolerance))
        (comparison,) = checks.compare(moved, *BIAS, reference, [name], tolerance)
        assert comparison.ok == expected, str(comparison)


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_comparison_just_past_its_tolerance(table, sign):
    slope = checks.slope_factor(table, *SLOPE_BIAS)
    ratio = slope / table.at("N", *SLOPE_BIAS)
    for margin, expected in ((0.99, True), (1.01, False)):
        moved = shifted(table, "N", ratio * (1 + sign * margin * checks.OPERATING_POINT))
        comparison = checks.Comparison("N", moved.at("N", *SLOPE_BIAS), slope, checks.OPERATING_POINT)
        assert comparison.ok == expected, str(comparison)


def test_pygmid_reads_the_table(table):
    from pygmid import Lookup

    length, vgs, vds, vsb = 1.0, 0.9, 1.8, 0.0
    other = Lookup(str(SLICE / f"{DEVICE}_tt.pkl"))
    gm_id = float(other.look_up("GM_ID", L=length, VGS=vgs, VDS=vds, VSB=vsb))
    assert math.isclose(gm_id, table.at("GM_ID", length, vgs, vds, vsb), rel_tol=1e-9)
    gamma = float(other.gamma(L=length, VGS=vgs, VDS=vds, VSB=vsb))
    assert math.isclose(gamma, table.at("GAMMA", length, vgs, vds, vsb), rel_tol=1e-6)


def test_garbled_sweeps_are_refused(table, tmp_path):
    raw = SLICE / "runs" / f"{DEVICE}_tt_L1" / "sweep.raw"
    library = kit.library()
    corner = kit.corners(LIMITS, ["tt"])[0]
    sweep = lut.grid(3.6)
    device = kit.device(DEVICE, library)
    job = lut.Job(device, corner, (1.0,), tmp_path)
    assert lut.collect(raw, job, sweep)[1.0]["gm"].shape == (145, 72, 3)
    with pytest.raises(lut.LutError, match="not at L = 2 um"):
        lut.collect(raw, lut.Job(device, corner, (2.0,), tmp_path), sweep)
    with pytest.raises(lut.LutError, match="rows, expected"):
        lut.collect(raw, lut.Job(device, corner, (1.0, 2.0), tmp_path), sweep)

    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2 + 100])
    with pytest.raises(lut.LutError, match="ends inside"):
        lut.collect(cut, job, sweep)
    with pytest.raises(lut.LutError, match="rows, expected"):
        lut.collect(raw, job, dataclasses.replace(sweep, vsb=lut.Axis(0.0, 0.5, 4)))
    with pytest.raises(lut.LutError, match="not at vds"):
        lut.collect(raw, job, dataclasses.replace(sweep, vds=lut.Axis(0.1, 0.05, 72)))
    with pytest.raises(lut.LutError, match="gate sweep off the grid"):
        lut.collect(raw, job, dataclasses.replace(sweep, vgs=lut.Axis(0.0, 0.025, 144)))
    with pytest.raises(lut.LutError, match="No such file|can't|missing|Errno"):
        lut.collect(tmp_path / "none.raw", job, sweep)


def run_cli(arguments, capsys):
    status = cli.main(["lut", *arguments, "--limits", str(LIMITS)])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def test_wrong_kit_is_refused(tmp_path, capsys):
    status, output = run_cli(["--dev", DEVICE, "--L", "1", "--pdk", "nokit", "--out", str(tmp_path)], capsys)
    assert status == 2 and "kit nokit is not under" in output
    assert not list(tmp_path.iterdir())


def test_unknown_device_is_refused(tmp_path, capsys):
    status, output = run_cli(["--dev", "pfet_g9v9d10v5", "--L", "1", "--out", str(tmp_path)], capsys)
    assert status == 2 and "not defined" in output


def test_missing_model_library_is_refused(tmp_path, capsys):
    (tmp_path / "kit" / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    status, output = run_cli(["--dev", DEVICE, "--L", "1", "--pdk-root", str(tmp_path / "kit"), "--out", str(tmp_path / "out")], capsys)
    assert status == 2 and "no combined model library" in output


def test_failed_run_keeps_the_tables_that_succeeded(tmp_path, capsys):
    # A kit whose ss section is garbled and whose tt section reads the real library
    combined = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    text = (CASES / "lut_garbled_ss.lib.spice").read_text()
    (combined / "sky130.lib.spice").write_text(text.replace("{library}", str(kit.library())))
    out = tmp_path / "out"
    status, output = run_cli(
        ["--dev", DEVICE, "--L", "1", "--corners", "tt,ss", "--jobs", "2", "--pdk-root", str(tmp_path / "kit"), "--out", str(out), *COARSE],
        capsys,
    )
    print(output)
    assert status == 1
    assert "pfet_g5v0d10v5 ss L=1: ngspice run failed" in output
    assert "1 of 2 runs done" in output
    assert (out / f"{DEVICE}_tt.npz").exists() and not (out / f"{DEVICE}_ss.npz").exists()
    coarse = lookup.Table.load(out / f"{DEVICE}_tt.npz")
    assert coarse.axes[1].size == 13 and coarse.axes[2].size == 4
    assert np.all(np.isfinite(coarse.data["GM"]))


def test_table_short_of_a_length_is_not_written(tmp_path, capsys):
    # L = 0.1 um is under the device's least length, so its run fails while L = 1 runs
    out = tmp_path / "out"
    out.mkdir()
    stale = out / f"{DEVICE}_tt.npz"
    stale.write_bytes(b"an older table")
    status, output = run_cli(["--dev", DEVICE, "--L", "1,0.1", "--corners", "tt", "--jobs", "2", "--out", str(out), *COARSE], capsys)
    print(output)
    assert status == 1
    assert "pfet_g5v0d10v5 tt L=0.1: ngspice run failed" in output
    assert "pfet_g5v0d10v5 tt: no table written, L = 0.1 did not run" in output
    assert "1 of 2 runs done" in output
    assert not list(out.glob(f"{DEVICE}_tt*"))

