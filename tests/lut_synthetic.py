"""A gm/ID table from a closed-form device, for tests that need no simulator."""

import numpy as np

from skilta import lut

SLOPE = 1.5
THRESHOLD = 0.7
BETA = 2e-4
LAMBDA = 0.05
TEMP = 27.0


def current(vgs, vds, length, vsb=0.0, body=0.0):
    """Drain current of an EKV-like device of the table's width, in A, whose threshold rises by body per volt of VSB."""
    ut = lut.thermal_voltage(TEMP)
    specific = 2 * SLOPE * BETA / length * ut**2
    forward = np.log1p(np.exp((vgs - THRESHOLD - body * vsb) / (2 * SLOPE * ut))) ** 2
    return specific * forward * (1 + LAMBDA * vds)


def transconductance(vgs, vds, length, vsb=0.0, body=0.0):
    """The derivative of current() with respect to vgs."""
    ut = lut.thermal_voltage(TEMP)
    specific = 2 * SLOPE * BETA / length * ut**2
    x = (vgs - THRESHOLD - body * vsb) / (2 * SLOPE * ut)
    root = np.log1p(np.exp(x))
    return specific * 2 * root / (1 + np.exp(-x)) / (2 * SLOPE * ut) * (1 + LAMBDA * vds)


def table(lengths=(1.0, 2.0, 4.0), bump=False, off_state=False, body=0.0):
    """Build a table's data on the default grid's gate axis.

    bump adds a dip in gm/ID in weak inversion, and off_state a rise below it past the peak above
    the dip, as the kit's nfet shows at L = 2 and 4 um. body raises the threshold by that much per volt of VSB.
    """
    vgs = np.arange(0, 2.0001, 0.025)
    vds = np.array([0.5, 1.0, 1.5, 2.0])
    vsb = np.array([0.0, 0.5])
    grid = np.meshgrid(np.array(lengths), vgs, vds, vsb, indexing="ij")
    l_grid, vgs_grid, vds_grid, vsb_grid = grid
    drain = current(vgs_grid, vds_grid, l_grid, vsb_grid, body)
    gm = transconductance(vgs_grid, vds_grid, l_grid, vsb_grid, body)
    if bump:
        gm = gm * (1 - 0.03 * np.exp(-(((vgs_grid - 0.3) / 0.05) ** 2)))
    if off_state:
        gm = gm * (1 + 2 * np.exp(-vgs_grid / 0.05))
    kelvin = TEMP + 273.15
    data = {
        "ID": drain,
        "GM": gm,
        "GDS": LAMBDA * drain / (1 + LAMBDA * vds_grid),
        "GMB": 0.3 * gm,
        "CGG": 1e-14 * l_grid + 0 * drain,
        "CGS": 0.7e-14 * l_grid + 0 * drain,
        "CGD": 1e-16 + 0 * drain,
        "VT": THRESHOLD + 0 * drain,
        "STH": 4 * lut.BOLTZMANN * kelvin * 0.7 * gm,
        "SFL": 1e-18 * drain / l_grid,
        "EF": 0.9 + 0 * drain,
    }
    lut.derive(data, TEMP)
    data.update(
        L=np.array(lengths),
        VGS=vgs,
        VDS=vds,
        VSB=vsb,
        W=np.array(lut.WIDTH),
        TEMP=np.array(TEMP),
        DEVICE=np.array("nfet_synthetic"),
        CORNER=np.array("tt"),
    )
    return data


def flat_index(values, value):
    return int(np.argmin(abs(np.asarray(values) - value)))
