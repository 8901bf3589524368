"""Lookup in a gm/ID table built from a closed-form device."""

import math
import pickle

import numpy as np
import pytest

import lut_synthetic as synthetic
from skilta import lookup, lut


@pytest.fixture(scope="module")
def table():
    return lookup.Table(synthetic.table())


def gm_id_curve(table, l=1.0, vds=1.0):
    return table.at("GM_ID", l, table.axes[1], vds)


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


@pytest.mark.parametrize("gm_id", [5.0, 10.0, 18.0, 24.0])
def test_vgs_for_gm_id_lands_on_the_device(table, gm_id):
    # The closed form at the returned VGS must give the target; a straight line between gate points misses by 3e-4 to 5e-4
    vgs = table.vgs_for_gm_id(gm_id, 1.0, 1.0)
    exact = synthetic.transconductance(vgs, 1.0, 1.0) / synthetic.current(vgs, 1.0, 1.0)
    print(f"gm/ID {gm_id:g}: VGS {vgs:.5f} V, closed form {exact:.5f}, off by {exact / gm_id - 1:+.2e}")
    assert math.isclose(exact, gm_id, rel_tol=1e-4)


def test_vgs_for_gm_id_is_on_the_strong_side(table):
    vgs = table.vgs_for_gm_id(10.0, 1.0, 1.0)
    assert vgs > synthetic.THRESHOLD


def test_vgs_for_gm_id_stays_above_a_dip():
    # A dip in weak inversion crosses the target twice below the one on the strong side
    table = lookup.Table(synthetic.table(bump=True))
    curve = gm_id_curve(table)
    target = float(curve[synthetic.flat_index(table.axes[1], 0.3)] + 0.1)
    vgs = table.vgs_for_gm_id(target, 1.0, 1.0)
    assert vgs > 0.35
    assert math.isclose(table.at("GM_ID", 1.0, vgs, 1.0), target, rel_tol=0.01)


def test_gm_id_that_only_the_off_device_reaches_is_refused():
    table = lookup.Table(synthetic.table(bump=True, off_state=True))
    vgs, branch, _ = table.conducting(1.0, 1.0)
    curve = gm_id_curve(table)
    assert curve[0] > 2 * branch[0] and vgs[0] > 0.3
    with pytest.raises(ValueError, match=f"above the conducting branch .* whose peak is {branch[0]:.4g} at VGS = {vgs[0]:g} V"):
        table.vgs_for_gm_id(branch[0] * 1.001, 1.0, 1.0)
    assert table.vgs_for_gm_id(branch[0] * 0.999, 1.0, 1.0) > vgs[0]
    with pytest.raises(ValueError, match="above the conducting branch"):
        table.size(1.5 * branch[0], 1e-6, 1.0, 1.0)


def test_branch_starts_at_the_peak_nearest_strong_inversion():
    assert lookup.branch_start(np.array([9.0, 5.0, 7.0, 6.0, 3.0])) == 2
    assert lookup.branch_start(np.array([3.0, 5.0, 7.0, 6.0, 3.0])) == 2
    assert lookup.branch_start(np.array([9.0, 8.0, 7.0])) == 0
    assert lookup.branch_start(np.array([1.0, 2.0, 3.0])) == 2


@pytest.mark.parametrize("a, b, c", [(2.0, -1.0, 0.4), (0.5, 1.2, -0.3)])
def test_hermite_slope_root_of_a_known_cubic(a, b, c):
    # A cubic is its own Hermite, with slopes that fall across the step in one case and rise in the other
    step = 0.5

    def y(x):
        return a * x + b * x * x + c * x**3

    def slope(x):
        return a + 2 * b * x + 3 * c * x * x

    target = 0.3 * slope(0) + 0.7 * slope(step)
    fraction = lookup.hermite_slope_root(step, y(0), y(step), slope(0), slope(step), target)
    assert math.isclose(slope(fraction * step), target, rel_tol=1e-9)
    assert 0 < fraction < 1


def test_gm_id_at_the_peak_and_past_the_ends(table):
    vgs, branch, _ = table.conducting(1.0, 1.0)
    assert math.isclose(table.vgs_for_gm_id(branch[0], 1.0, 1.0), vgs[0], abs_tol=1e-9)
    with pytest.raises(ValueError, match="above the conducting branch"):
        table.vgs_for_gm_id(branch[0] * 1.001, 1.0, 1.0)
    assert math.isclose(table.vgs_for_gm_id(branch[-1], 1.0, 1.0), vgs[-1], abs_tol=1e-9)
    with pytest.raises(ValueError, match="below every value"):
        table.vgs_for_gm_id(branch[-1] * 0.999, 1.0, 1.0)
    with pytest.raises(ValueError, match="above the conducting branch"):
        table.vgs_for_gm_id(float("nan"), 1.0, 1.0)


def test_vgs_for_current_density(table):
    vgs = table.vgs_for_id_w(1e-8, 1.0, 1.0)
    assert math.isclose(synthetic.current(vgs, 1.0, 1.0) / lut.WIDTH, 1e-8, rel_tol=0.005)


def test_current_density_at_and_past_both_ends(table):
    low, high = (table.at("ID_W", 1.0, value, 1.0) for value in (table.axes[1][0], table.axes[1][-1]))
    assert math.isclose(table.vgs_for_id_w(low, 1.0, 1.0), table.axes[1][0], abs_tol=1e-9)
    assert math.isclose(table.vgs_for_id_w(high, 1.0, 1.0), table.axes[1][-1], abs_tol=1e-9)
    for id_w in (low * 0.999, high * 1.001, 1e-20, 0.0, -1e-8, float("nan")):
        with pytest.raises(ValueError, match="outside"):
            table.vgs_for_id_w(id_w, 1.0, 1.0)


def test_size_scales_width_with_current(table):
    small = table.size(12.0, 1e-6, 2.0, 1.0)
    large = table.size(12.0, 4e-6, 2.0, 1.0)
    assert math.isclose(large["w"], 4 * small["w"], rel_tol=1e-9)
    assert math.isclose(small["vgs"], large["vgs"], rel_tol=1e-12)
    assert math.isclose(large["gm"], 12.0 * 4e-6, rel_tol=1e-12)
    density = synthetic.current(small["vgs"], 1.0, 2.0) / lut.WIDTH
    assert math.isclose(small["w"], 1e-6 / density, rel_tol=0.002)


def test_size_refuses_a_figure_that_is_not_finite():
    data = synthetic.table()
    data["FCO"] = np.where(data["VGS"][None, :, None, None] < 0.6, np.nan, data["FCO"])
    table = lookup.Table(data)
    assert math.isfinite(table.size(10.0, 1e-6, 1.0, 1.0)["fco"])
    with pytest.raises(ValueError, match="fco .* is not finite"):
        table.size(24.0, 1e-6, 1.0, 1.0)


@pytest.mark.parametrize(
    "bias, axis",
    [
        ((0.999, 1.0, 1.0, 0.0), "L"), ((4.001, 1.0, 1.0, 0.0), "L"),
        ((1.0, -0.001, 1.0, 0.0), "VGS"), ((1.0, 2.001, 1.0, 0.0), "VGS"),
        ((1.0, 1.0, 0.499, 0.0), "VDS"), ((1.0, 1.0, 2.001, 0.0), "VDS"),
        ((1.0, 1.0, 1.0, -0.001), "VSB"), ((1.0, 1.0, 1.0, 0.501), "VSB"),
        ((1.0, float("nan"), 1.0, 0.0), "VGS"),
    ],
)
def test_bias_just_past_each_end_is_refused(table, bias, axis):
    with pytest.raises(ValueError, match=axis):
        table.at("GM_ID", *bias)


@pytest.mark.parametrize("bias", [(1.0, 0.0, 0.5, 0.0), (4.0, 2.0, 2.0, 0.5)])
def test_bias_at_each_end_is_read(table, bias):
    assert math.isfinite(table.at("GM_ID", *bias))


@pytest.mark.parametrize("length", [1.5, 3.0])
def test_length_between_the_tables_is_refused(table, length):
    for lookup_call in (
        lambda: table.at("GM_ID", length, 0.8, 1.0),
        lambda: table.vgs_for_gm_id(10.0, length, 1.0),
        lambda: table.vgs_for_id_w(1e-8, length, 1.0),
        lambda: table.size(10.0, 1e-6, length, 1.0),
    ):
        with pytest.raises(ValueError, match=rf"L = {length} um is not one of the lengths of .* \(1, 2, 4 um\)"):
            lookup_call()


def test_length_just_off_a_table_length_is_refused(table):
    assert math.isfinite(table.at("GM_ID", 2.0 * (1 + 5e-10), 0.8, 1.0))
    with pytest.raises(ValueError, match="not one of the lengths"):
        table.at("GM_ID", 2.0 * (1 + 2e-9), 0.8, 1.0)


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


@pytest.mark.parametrize("axis, values", [("L", [4.0, 2.0, 1.0]), ("L", [1.0, 1.0, 4.0]), ("VDS", [0.5, 1.0, np.nan, 2.0])])
def test_table_whose_axis_does_not_rise_is_refused(axis, values):
    data = synthetic.table()
    data[axis] = np.array(values)
    with pytest.raises(ValueError, match=f"the {axis} axis is not a rising list"):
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


def test_pygmid_file_leaves_out_the_off_device(tmp_path):
    from pygmid import Lookup

    data = synthetic.table(bump=True, off_state=True)
    data["SFL"] = data["SFL"] + 0 * data["ID"]
    table = lookup.Table(data)
    converted = lut.pygmid(data)
    mask = np.isnan(converted["GM"])
    vgs, branch, _ = table.conducting(1.0, 1.0)
    below = data["VGS"] < vgs[0]
    assert np.all(mask[0, ~below, 1, 0] == False)  # noqa: E712
    assert np.all(mask[0, below, 1, 0] == (data["GM_ID"][0, below, 1, 0] > branch[0]))
    assert mask[0, 0, 1, 0]

    path = tmp_path / "synthetic.pkl"
    path.write_bytes(pickle.dumps(converted))
    other = Lookup(str(path))
    for gm_id in (10.0, 0.99 * branch[0]):
        ours = table.at("ID_W", 1.0, table.vgs_for_gm_id(gm_id, 1.0, 1.0), 1.0)
        theirs = float(other.look_up("ID_W", GM_ID=gm_id, L=1.0, VDS=1.0, VSB=0.0))
        print(f"gm/ID {gm_id:.4g}: ID/W {ours:.4e} here, {theirs:.4e} in pygmid")
        assert math.isclose(theirs, ours, rel_tol=0.02)
