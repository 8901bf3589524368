"""Lookup in a gm/ID table built from a closed-form device."""

import math

import numpy as np
import pytest

import lut_synthetic as synthetic
from skilta import lookup, lut


@pytest.fixture(scope="module")
def table():
    return lookup.Table(synthetic.table())


def test_grid_points_come_back_exactly(table):
    data = synthetic.table()
    for name in ("ID", "GM_ID", "GM_GDS", "N", "GAMMA"):
        expected = data[name][1, 32, 1, 0]
        assert math.isclose(table.at(name, 2.0, 0.8, 1.0, 0.0), expected, rel_tol=1e-9), name


def test_current_between_grid_points_follows_the_exponential(table):
    # Halfway between two gate points in weak inversion, a linear interpolation of ID would be 5 % high
    vgs = 0.4125
    exact = synthetic.current(vgs, 1.0, 1.0)
    assert math.isclose(table.at("ID", 1.0, vgs, 1.0), exact, rel_tol=0.002)


def test_arrays_of_gate_voltages(table):
    values = table.at("GM_ID", 1.0, np.array([0.5, 0.8, 1.1]), 1.0)
    assert values.shape == (3,)
    assert values[0] > values[1] > values[2]


def test_slope_factor_in_weak_inversion(table):
    assert math.isclose(table.at("N", 1.0, 0.2, 1.0), synthetic.SLOPE, rel_tol=0.01)


def test_vgs_for_gm_id_is_on_the_strong_side(table):
    vgs = table.vgs_for_gm_id(10.0, 1.0, 1.0)
    exact = synthetic.transconductance(vgs, 1.0, 1.0) / synthetic.current(vgs, 1.0, 1.0)
    assert math.isclose(exact, 10.0, rel_tol=0.01)
    assert vgs > synthetic.THRESHOLD


def test_vgs_for_gm_id_takes_the_last_crossing():
    # A dip in weak inversion crosses the target twice below the one on the strong side
    table = lookup.Table(synthetic.table(bump=True))
    curve = table.at("GM_ID", 1.0, table.axes[1], 1.0)
    target = float(curve[lut_index(table, 0.3)] + 0.1)
    vgs = table.vgs_for_gm_id(target, 1.0, 1.0)
    assert vgs > 0.35
    assert math.isclose(table.at("GM_ID", 1.0, vgs, 1.0), target, rel_tol=0.01)


def lut_index(table, vgs):
    return synthetic.flat_index(table.axes[1], vgs)


def test_gm_id_above_the_peak_is_refused(table):
    peak = float(np.max(table.at("GM_ID", 1.0, table.axes[1], 1.0)))
    with pytest.raises(ValueError, match="above every value"):
        table.vgs_for_gm_id(peak * 1.01, 1.0, 1.0)


def test_gm_id_below_the_sweep_is_refused(table):
    lowest = float(table.at("GM_ID", 1.0, table.axes[1][-1], 1.0))
    with pytest.raises(ValueError, match="below every value"):
        table.vgs_for_gm_id(lowest * 0.99, 1.0, 1.0)


def test_vgs_for_current_density(table):
    vgs = table.vgs_for_id_w(1e-8, 1.0, 1.0)
    assert math.isclose(synthetic.current(vgs, 1.0, 1.0) / lut.WIDTH, 1e-8, rel_tol=0.005)
    with pytest.raises(ValueError, match="outside"):
        table.vgs_for_id_w(1.0, 1.0, 1.0)


def test_size_scales_width_with_current(table):
    small = table.size(12.0, 1e-6, 2.0, 1.0)
    large = table.size(12.0, 4e-6, 2.0, 1.0)
    assert math.isclose(large["w"], 4 * small["w"], rel_tol=1e-9)
    assert math.isclose(small["vgs"], large["vgs"], rel_tol=1e-12)
    assert math.isclose(large["gm"], 12.0 * 4e-6, rel_tol=1e-12)
    density = synthetic.current(small["vgs"], 1.0, 2.0) / lut.WIDTH
    assert math.isclose(small["w"], 1e-6 / density, rel_tol=0.01)


@pytest.mark.parametrize(
    "bias, axis",
    [((0.5, 1.0, 1.0, 0.0), "L"), ((1.0, 2.1, 1.0, 0.0), "VGS"), ((1.0, 1.0, 2.1, 0.0), "VDS"), ((1.0, 1.0, 1.0, -0.1), "VSB")],
)
def test_bias_outside_the_table_is_refused(table, bias, axis):
    with pytest.raises(ValueError, match=axis):
        table.at("GM_ID", *bias)


def test_unknown_quantity_is_refused(table):
    with pytest.raises(KeyError):
        table.at("GMX", 1.0, 1.0, 1.0)


def test_one_length_needs_that_length():
    table = lookup.Table(synthetic.table(lengths=(2.0,)))
    assert math.isclose(table.at("GM_ID", 2.0, 0.8, 1.0), synthetic.table(lengths=(2.0,))["GM_ID"][0, 32, 1, 0])
    with pytest.raises(ValueError, match="L"):
        table.at("GM_ID", 1.0, 0.8, 1.0)


def test_table_without_a_quantity_is_refused():
    data = synthetic.table()
    del data["GAMMA"]
    with pytest.raises(ValueError, match="GAMMA"):
        lookup.Table(data)


def test_table_with_a_misshapen_array_is_refused():
    data = synthetic.table()
    data["GM"] = data["GM"][:, :-1]
    with pytest.raises(ValueError, match="GM has shape"):
        lookup.Table(data)


def test_archive_round_trip_and_garbled_archive(tmp_path):
    path = tmp_path / "table.npz"
    np.savez(path, **synthetic.table())
    table = lookup.Table.load(path)
    assert table.device == "nfet_synthetic" and table.corner == "tt"
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(path.read_bytes()[:200])
    with pytest.raises(ValueError, match="can't be read"):
        lookup.Table.load(garbled)
    with pytest.raises(ValueError, match="can't be read"):
        lookup.Table.load(tmp_path / "missing.npz")


def test_summary_rows(table):
    rows = table.summary()
    assert [row["l_um"] for row in rows] == [1.0, 2.0, 4.0]
    assert rows[0]["vds_v"] == 1.0
    assert math.isclose(rows[0]["moderate_id_w_a_per_um"], table.at("ID_W", 1.0, rows[0]["moderate_vgs_v"], 1.0))
    weak = rows[0]["weak_vgs_v"]
    assert math.isclose(synthetic.current(weak, 1.0, 1.0) / lut.WIDTH, lookup.WEAK_ID_W, rel_tol=0.005)
    exact = synthetic.current(weak, 1.0, 1.0) / (synthetic.transconductance(weak, 1.0, 1.0) * lut.thermal_voltage(synthetic.TEMP))
    assert math.isclose(rows[0]["weak_n"], exact, rel_tol=0.005)


def test_current_density_that_does_not_rise_is_refused():
    data = synthetic.table()
    data["ID_W"] = data["ID_W"].copy()
    data["ID_W"][:, 40] = data["ID_W"][:, 38]
    table = lookup.Table(data)
    with pytest.raises(ValueError, match="does not rise"):
        table.vgs_for_id_w(1e-8, 1.0, 1.0)
