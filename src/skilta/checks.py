"""Checks of a table against a second simulation"""

import math
from dataclasses import dataclass

import numpy as np

from .equations import thermal_voltage

# Tolerances of the table against a plain operating point, and against a .noise run
OPERATING_POINT = 0.02
NOISE = 0.05


@dataclass(frozen=True)
class Comparison:
    name: str
    table: float
    reference: float
    tolerance: float

    @property
    def error(self):
        return self.table / self.reference - 1

    @property
    def ok(self):
        return math.isfinite(self.error) and abs(self.error) <= self.tolerance

    def __str__(self):
        verdict = "ok" if self.ok else "MISS"
        return (
            f"{self.name}: table {self.table:.5g}, reference {self.reference:.5g}, "
            f"{100 * self.error:+.2f} % against {100 * self.tolerance:g} %, {verdict}"
        )


def compare(table, l, vgs, vds, vsb, reference, names, tolerance):
    """Compare a table at a bias with the same quantities of a reference simulation."""
    comparisons = []
    for name in names:
        if name not in reference:
            raise KeyError(f"the reference has no {name}")
        comparisons.append(Comparison(name, table.at(name, l, vgs, vds, vsb), float(reference[name]), tolerance))
    return comparisons


def slope_factor(table, l, vgs, vds, vsb=0.0):
    """Return n from the subthreshold slope of the table's own ID between the grid points either side of vgs."""
    axis = table.axes[1]
    index = int(np.argmin(abs(axis - vgs)))
    if abs(axis[index] - vgs) > 1e-9 or index == 0 or index == len(axis) - 1:
        raise ValueError(f"VGS = {vgs:g} is not an inner point of the table's gate sweep")
    low, high = table.at("ID", l, axis[index - 1], vds, vsb), table.at("ID", l, axis[index + 1], vds, vsb)
    if not 0 < low < high:
        raise ValueError(f"ID does not rise through VGS = {vgs:g}")
    return (axis[index + 1] - axis[index - 1]) / (thermal_voltage(table.temp) * math.log(high / low))
