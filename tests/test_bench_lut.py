"""The table benchmark's arithmetic."""

import sys

import pytest

from ngspice_deck import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import bench_lut  # noqa: E402


def test_ratio_of_serial_to_batch():
    per_point, extrapolated, factor = bench_lut.ratio(100.0, 1000, 12.0, 6)
    assert (per_point, extrapolated, factor) == (2.0, 2000.0, 20.0)


@pytest.mark.parametrize("arguments", [(0.0, 1000, 12.0, 6), (100.0, 1000, 12.0, 0), (100.0, -1, 12.0, 6)])
def test_ratio_refuses_empty_runs(arguments):
    with pytest.raises(ValueError):
        bench_lut.ratio(*arguments)
