"""Plots of a gm/ID table"""

import numpy as np
from matplotlib.figure import Figure


def draw(data, stem, ending=""):
    """Draw gm/ID against ID/W and gm/gds against gm/ID at half the drain sweep, VSB = 0, into STEM_gmid.png and STEM_gain.png."""
    vds = np.asarray(data["VDS"])
    column = int(np.argmin(abs(vds - vds[-1] / 2)))
    title = f"{data['DEVICE']} at {data['CORNER']}, {float(data['TEMP']):g} C, VDS = {vds[column]:g} V, VSB = 0"
    curves = [
        ("gmid", "ID/W (A/um)", "ID_W", "log", "gm/ID (S/A)", "GM_ID", "linear"),
        ("gain", "gm/ID (S/A)", "GM_ID", "linear", "gm/gds", "GM_GDS", "log"),
    ]
    for suffix, xlabel, xname, xscale, ylabel, yname, yscale in curves:
        figure = Figure(figsize=(6, 4.2), dpi=100)
        axes = figure.add_subplot()
        for index, length in enumerate(np.asarray(data["L"])):
            x = np.asarray(data[xname])[index, :, column, 0]
            y = np.asarray(data[yname])[index, :, column, 0]
            keep = np.isfinite(x) & np.isfinite(y) & (np.asarray(data["ID_W"])[index, :, column, 0] > 1e-13)
            axes.plot(x[keep], y[keep], label=f"L = {length:g} um")
        axes.set_xscale(xscale)
        axes.set_yscale(yscale)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(title, fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
        figure.tight_layout()
        figure.savefig(f"{stem}_{suffix}.png{ending}", format="png")
