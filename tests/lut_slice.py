"""The CI slice of the tables"""

from skilta import cli

from ngspice_deck import ROOT

LIMITS = ROOT / "signoff" / "chargeamp.limits.toml"
SLICE = ROOT / "build" / "lut-slice"
DEVICE = "pfet_g5v0d10v5"


def slice_table(corner):
    """Return the slice's table at a corner, built unless make test has built it already."""
    path = SLICE / f"{DEVICE}_{corner}.npz"
    if not path.exists():
        print(f"building the {corner} slice at {SLICE}")
        assert cli.main(["lut", "--dev", DEVICE, "--L", "1", "--corners", corner, "--jobs", "1", "--out", str(SLICE),
                         "--limits", str(LIMITS)]) == 0
    return path
