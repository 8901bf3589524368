"""The table benchmark's arithmetic."""

import sys

import numpy as np
import pytest

from ngspice_deck import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import bench_lut  # noqa: E402


def test_ratio_of_serial_to_parallel():
    assert bench_lut.ratio(600.0, 100.0) == 6.0
    assert bench_lut.ratio(100.0, 600.0) == pytest.approx(1 / 6)


@pytest.mark.parametrize("arguments", [(0.0, 100.0), (100.0, 0.0), (-1.0, 100.0)])
def test_ratio_refuses_empty_runs(arguments):
    with pytest.raises(ValueError):
        bench_lut.ratio(*arguments)


def tables(**changes):
    first = {name: np.array([[1.0, 2.0, np.nan], [4.0, 0.0, 8.0]]) for name in bench_lut.COMPARED}
    first.update({name: np.array([0.0, 1.0]) for name in bench_lut.AXES})
    first["ID_W"] = np.full((2, 3), 1e-9)
    second = {name: values.copy() for name, values in first.items()}
    for name, (index, value) in changes.items():
        second[name][index] = value
    return first, second


def test_largest_difference_in_either_order():
    first, second = tables(GM=((0, 1), 2.2), CGG=((1, 2), 8.08))
    assert bench_lut.largest_difference(first, second) == pytest.approx(0.1)
    assert bench_lut.largest_difference(second, first) == pytest.approx(0.2 / 2.2)
    assert bench_lut.largest_difference(*tables()) == 0.0


def test_largest_difference_leaves_out_the_off_device():
    first, second = tables(ID=((1, 0), 8.0))
    assert bench_lut.largest_difference(first, second) == pytest.approx(1.0)
    first["ID_W"][1, 0] = 0.99 * bench_lut.CONDUCTING
    assert bench_lut.largest_difference(first, second) == 0.0
    first["ID_W"][1, 0] = 1.01 * bench_lut.CONDUCTING
    assert bench_lut.largest_difference(first, second) == pytest.approx(1.0)


def test_largest_difference_leaves_out_points_not_finite_in_either():
    first, second = tables(ID=((0, 2), 3.0), GM=((0, 0), np.nan))
    assert bench_lut.largest_difference(first, second) == 0.0
    assert bench_lut.largest_difference(second, first) == 0.0


def test_largest_difference_refuses_tables_of_other_shapes():
    first, second = tables()
    second["CGG"] = second["CGG"][:, :2]
    with pytest.raises(ValueError, match="shape"):
        bench_lut.largest_difference(first, second)
    del second["CGG"]
    with pytest.raises(KeyError):
        bench_lut.largest_difference(first, second)
    first, second = tables()
    second["VDS"] = np.array([0.0, 1.1])
    with pytest.raises(ValueError, match="other VDS axes"):
        bench_lut.largest_difference(first, second)


def test_builds_agree_up_to_the_bound():
    assert bench_lut.builds_agree(0.99 * bench_lut.APART)
    assert not bench_lut.builds_agree(1.01 * bench_lut.APART)
