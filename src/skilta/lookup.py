"""Lookup in the gm/ID tables"""

import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

# Arrays of a table over the axes: those simulated, then those that lut.derive() adds
AXES = ("L", "VGS", "VDS", "VSB")
MEASURED = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "VT", "STH", "SFL", "EF")
ARRAYS = (*MEASURED, "GM_ID", "GM_GDS", "ID_W", "N", "FT", "GAMMA", "FCO")
REQUIRED = (*ARRAYS, *AXES, "W", "TEMP", "DEVICE", "CORNER")

# Quantities that span decades are interpolated as logarithms
LOGARITHMIC = {"ID", "GM", "GDS", "GMB", "ID_W", "FT", "STH", "SFL", "FCO", "GM_GDS"}

# Biases of the summary: weak inversion by current density, moderate by gm/ID
WEAK_ID_W = 10e-9
MODERATE_GM_ID = 10.0


def branch_start(curve):
    """Find where the conducting branch of a gm/ID curve over VGS begins: the peak nearest the top of the sweep.

    gm/ID rises as VGS falls from strong into weak inversion, up to the first peak that this walk meets.
    Below that peak the kit's nfet at L = 2 and 4 um climbs again, past the peak, where the device is off.
    """
    start = len(curve) - 1
    while start > 0 and curve[start - 1] >= curve[start]:
        start -= 1
    return start


def hermite_slope_root(step, y0, y1, slope0, slope1, target):
    """Find where the cubic Hermite from (0, y0) to (step, y1), with end slopes slope0 and slope1, has the slope target.

    Returns the fraction of the step, between 0 and 1, for a target between the two end slopes.
    """
    a = 6 * (y0 - y1) + 3 * step * (slope0 + slope1)
    b = 6 * (y1 - y0) - step * (4 * slope0 + 2 * slope1)
    c = step * (slope0 - target)
    if abs(a) <= 1e-12 * (abs(b) + abs(c)):
        roots = [-c / b] if b else [0.0]
    else:
        root = math.sqrt(max(b * b - 4 * a * c, 0.0))
        roots = [(-b - root) / (2 * a), (-b + root) / (2 * a)]
    inside = [value for value in roots if -1e-9 <= value <= 1 + 1e-9]
    return min(max(inside[0] if inside else min(roots, key=lambda value: abs(value - 0.5)), 0.0), 1.0)


class Table:
    """One device at one corner, over L, VGS, VDS and VSB (magnitudes, L and W in um)."""

    def __init__(self, data, source="table"):
        missing = [name for name in REQUIRED if name not in data]
        if missing:
            raise ValueError(f"{source} lacks {', '.join(missing)}")
        self.data = data
        self.source = source
        self.axes = [np.asarray(data[name], dtype=float).reshape(-1) for name in AXES]
        for name, axis in zip(AXES, self.axes):
            if not axis.size or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise ValueError(f"{source}: the {name} axis is not a rising list of numbers")
        shape = tuple(len(axis) for axis in self.axes)
        for name in ARRAYS:
            if np.shape(data[name]) != shape:
                raise ValueError(f"{source}: {name} has shape {np.shape(data[name])}, the axes give {shape}")
        self._interpolators = {}

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as archive:
                data = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, zipfile.BadZipFile) as error:
            raise ValueError(f"{path} can't be read as a table: {error}") from None
        return cls(data, str(path))

    @property
    def device(self):
        return str(self.data["DEVICE"])

    @property
    def corner(self):
        return str(self.data["CORNER"])

    @property
    def temp(self):
        return float(self.data["TEMP"])

    @property
    def width(self):
        return float(self.data["W"])

    def at(self, name, l, vgs, vds, vsb=0.0):
        """Interpolate a quantity at one of the table's lengths and a bias; vgs may be an array."""
        name = name.upper()
        if name not in ARRAYS:
            raise KeyError(f"{self.source} has no quantity {name}")
        length = self.length_index(l)
        point = [vgs, vds, vsb]
        fixed = []
        for index, (axis, value) in enumerate(zip(AXES[1:], point), start=1):
            low, high = self.axes[index][0], self.axes[index][-1]
            values = np.atleast_1d(value)
            if not np.all(np.isfinite(values)) or np.any(values < low - 1e-12) or np.any(values > high + 1e-12):
                raise ValueError(f"{axis} = {value} is outside the table's {low:g} to {high:g}")
            if len(self.axes[index]) == 1:
                fixed.append(index)
        interpolator = self._interpolator(name, length, tuple(fixed))
        grid = np.broadcast_arrays(*[np.asarray(value, dtype=float) for index, value in enumerate(point, start=1) if index not in fixed])
        values = interpolator(np.stack(grid, axis=-1))
        if name in LOGARITHMIC:
            values = np.exp(values)
        if all(np.ndim(value) == 0 for value in point):
            return float(values.reshape(()))
        return values

    def length_index(self, l):
        """Find a length among the table's own, because values between lengths are not within 2 % of the device."""
        lengths = self.axes[0]
        matches = np.nonzero(np.isclose(lengths, l, rtol=1e-9, atol=0))[0] if np.ndim(l) == 0 else []
        if not len(matches):
            listed = ", ".join(f"{length:g}" for length in lengths)
            raise ValueError(
                f"L = {l} um is not one of the lengths of {self.source} ({listed} um): "
                "a lookup between lengths is not within 2 %, so build the table at that length"
            )
        return int(matches[0])

    def _interpolator(self, name, length, fixed):
        key = (name, length, fixed)
        if key not in self._interpolators:
            values = np.asarray(self.data[name], dtype=float)[length]
            if name in LOGARITHMIC:
                with np.errstate(divide="ignore", invalid="ignore"):
                    values = np.where(values > 0, np.log(values), np.nan)
            values = values[tuple(0 if index in fixed else slice(None) for index in range(1, 4))]
            axes = [axis for index, axis in enumerate(self.axes) if index and index not in fixed]
            self._interpolators[key] = RegularGridInterpolator(axes, values)
        return self._interpolators[key]

    def conducting(self, l, vds, vsb=0.0):
        """Return the gate voltages, gm/ID and ln ID of the conducting branch at a bias."""
        vgs = self.axes[1]
        curve = self.at("GM_ID", l, vgs, vds, vsb)
        start = branch_start(curve)
        return vgs[start:], curve[start:], np.log(self.at("ID", l, vgs[start:], vds, vsb))

    def vgs_for_gm_id(self, gm_id, l, vds, vsb=0.0):
        """Return the VGS at which gm/ID falls to gm_id on the conducting branch.

        Between two gate points ln ID is taken as the cubic whose slopes at both ends are the table's
        gm/ID, so gm/ID follows a parabola there. A straight line between the points lags where gm/ID
        bends most, near the weak-inversion peak, and ID/W is steep there.
        """
        vgs, curve, log_id = self.conducting(l, vds, vsb)
        where = f"{self.source} at L={l:g}, VDS={vds:g}, VSB={vsb:g}"
        if not math.isfinite(gm_id) or gm_id > curve[0]:
            raise ValueError(
                f"gm/ID of {gm_id:g} is above the conducting branch of {where}, whose peak is {curve[0]:.4g} at VGS = {vgs[0]:g} V"
            )
        if gm_id < curve[-1]:
            raise ValueError(f"gm/ID of {gm_id:g} is below every value of {where}")
        index = min(int(np.nonzero(curve >= gm_id)[0][-1]), len(vgs) - 2)
        step = vgs[index + 1] - vgs[index]
        fraction = hermite_slope_root(step, *log_id[index:index + 2], *curve[index:index + 2], gm_id)
        return float(vgs[index] + fraction * step)

    def vgs_for_id_w(self, id_w, l, vds, vsb=0.0):
        """Return the VGS at which the current density reaches id_w."""
        vgs = self.axes[1]
        curve = np.log(self.at("ID_W", l, vgs, vds, vsb))
        if not (id_w > 0 and curve[0] <= np.log(id_w) <= curve[-1]):
            raise ValueError(f"ID/W of {id_w:g} A/um is outside {self.source} at L={l:g}, VDS={vds:g}")
        if np.any(np.diff(curve) <= 0):
            raise ValueError(f"ID/W of {self.source} does not rise with VGS at L={l:g}, VDS={vds:g}")
        return float(np.interp(np.log(id_w), curve, vgs))

    def size(self, gm_id, current, l, vds, vsb=0.0):
        """Return VGS, W and the small-signal figures of a device at gm_id and current."""
        vgs = self.vgs_for_gm_id(gm_id, l, vds, vsb)
        width = current / self.at("ID_W", l, vgs, vds, vsb)
        scale = width / self.width
        figures = {
            "vgs": vgs,
            "w": width,
            "gm": gm_id * current,
            "gds": self.at("GDS", l, vgs, vds, vsb) * scale,
            "cgg": self.at("CGG", l, vgs, vds, vsb) * scale,
            "ft": self.at("FT", l, vgs, vds, vsb),
            "n": self.at("N", l, vgs, vds, vsb),
            "gamma": self.at("GAMMA", l, vgs, vds, vsb),
            "fco": self.at("FCO", l, vgs, vds, vsb),
        }
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise ValueError(f"{', '.join(bad)} of {self.source} at L={l:g}, VGS={vgs:.4g} V, VDS={vds:g} is not finite")
        return figures

    def summary(self):
        """Give each length's figures at VDS of half the sweep, VSB = 0, in weak and moderate inversion."""
        vds_axis = self.axes[2]
        vds = float(vds_axis[np.argmin(abs(vds_axis - vds_axis[-1] / 2))])
        rows = []
        for l in self.axes[0]:
            weak = self.vgs_for_id_w(WEAK_ID_W, l, vds)
            moderate = self.vgs_for_gm_id(MODERATE_GM_ID, l, vds)
            rows.append({
                "device": self.device,
                "corner": self.corner,
                "temp_c": self.temp,
                "l_um": float(l),
                "vds_v": vds,
                "weak_vgs_v": weak,
                "weak_gm_id": self.at("GM_ID", l, weak, vds),
                "weak_n": self.at("N", l, weak, vds),
                "weak_gamma": self.at("GAMMA", l, weak, vds),
                "weak_fco_hz": self.at("FCO", l, weak, vds),
                "moderate_vgs_v": moderate,
                "moderate_id_w_a_per_um": self.at("ID_W", l, moderate, vds),
                "moderate_gm_gds": self.at("GM_GDS", l, moderate, vds),
                "moderate_ft_hz": self.at("FT", l, moderate, vds),
                "moderate_gamma": self.at("GAMMA", l, moderate, vds),
                "moderate_fco_hz": self.at("FCO", l, moderate, vds),
            })
        return rows
