"""Lookup in the gm/ID tables"""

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


class Table:
    """One device at one corner, over L, VGS, VDS and VSB (magnitudes, L and W in um)."""

    def __init__(self, data, source="table"):
        missing = [name for name in REQUIRED if name not in data]
        if missing:
            raise ValueError(f"{source} lacks {', '.join(missing)}")
        self.data = data
        self.source = source
        self.axes = [np.asarray(data[name], dtype=float).reshape(-1) for name in AXES]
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
        """Interpolate a quantity at a bias; vgs may be an array."""
        name = name.upper()
        if name not in ARRAYS:
            raise KeyError(f"{self.source} has no quantity {name}")
        point = [l, vgs, vds, vsb]
        fixed = []
        for index, (axis, value) in enumerate(zip(AXES, point)):
            low, high = self.axes[index][0], self.axes[index][-1]
            values = np.atleast_1d(value)
            if np.any(values < low - 1e-12) or np.any(values > high + 1e-12):
                raise ValueError(f"{axis} = {value} is outside the table's {low:g} to {high:g}")
            if len(self.axes[index]) == 1:
                fixed.append(index)
        interpolator = self._interpolator(name, tuple(fixed))
        grid = np.broadcast_arrays(*[np.asarray(value, dtype=float) for index, value in enumerate(point) if index not in fixed])
        values = interpolator(np.stack(grid, axis=-1))
        if name in LOGARITHMIC:
            values = np.exp(values)
        if all(np.ndim(value) == 0 for value in point):
            return float(values.reshape(()))
        return values

    def _interpolator(self, name, fixed):
        key = (name, fixed)
        if key not in self._interpolators:
            values = np.asarray(self.data[name], dtype=float)
            if name in LOGARITHMIC:
                with np.errstate(divide="ignore", invalid="ignore"):
                    values = np.where(values > 0, np.log(values), np.nan)
            values = values[tuple(0 if index in fixed else slice(None) for index in range(4))]
            axes = [axis for index, axis in enumerate(self.axes) if index not in fixed]
            self._interpolators[key] = RegularGridInterpolator(axes, values)
        return self._interpolators[key]

    def vgs_for_gm_id(self, gm_id, l, vds, vsb=0.0):
        """Return the VGS at which gm/ID falls to gm_id, on the strong-inversion side."""
        vgs = self.axes[1]
        curve = self.at("GM_ID", l, vgs, vds, vsb)
        above = np.nonzero(curve >= gm_id)[0]
        if not above.size:
            raise ValueError(f"gm/ID of {gm_id:g} is above every value of {self.source} at L={l:g}, VDS={vds:g}")
        index = above[-1]
        if index == len(vgs) - 1:
            raise ValueError(f"gm/ID of {gm_id:g} is below every value of {self.source} at L={l:g}, VDS={vds:g}")
        fraction = (curve[index] - gm_id) / (curve[index] - curve[index + 1])
        return float(vgs[index] + fraction * (vgs[index + 1] - vgs[index]))

    def vgs_for_id_w(self, id_w, l, vds, vsb=0.0):
        """Return the VGS at which the current density reaches id_w."""
        vgs = self.axes[1]
        curve = np.log(self.at("ID_W", l, vgs, vds, vsb))
        if not curve[0] <= np.log(id_w) <= curve[-1]:
            raise ValueError(f"ID/W of {id_w:g} A/um is outside {self.source} at L={l:g}, VDS={vds:g}")
        if np.any(np.diff(curve) <= 0):
            raise ValueError(f"ID/W of {self.source} does not rise with VGS at L={l:g}, VDS={vds:g}")
        return float(np.interp(np.log(id_w), curve, vgs))

    def size(self, gm_id, current, l, vds, vsb=0.0):
        """Return VGS, W and the small-signal figures of a device at gm_id and current."""
        vgs = self.vgs_for_gm_id(gm_id, l, vds, vsb)
        width = current / self.at("ID_W", l, vgs, vds, vsb)
        scale = width / self.width
        return {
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
