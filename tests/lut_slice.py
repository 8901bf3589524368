"""The CI slices of the tables"""

from skilta import cli

from ngspice_deck import ROOT

LIMITS = ROOT / "signoff" / "chargeamp.limits.toml"
SLICE = ROOT / "build" / "lut-slice"
DEVICE = "pfet_g5v0d10v5"

# Both devices at every length at tt, with drain steps of 0.3 V that hold 1.8 V and 3.3 V
LENGTHS_SLICE = ROOT / "build" / "lut-lengths"
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
LENGTHS = (1.0, 2.0, 4.0)
LENGTHS_COMMAND = ["lut", "--dev", ",".join(DEVICES), "--L", "1,2,4", "--corners", "tt", "--vds-step", "0.3",
                   "--out", str(LENGTHS_SLICE), "--limits", str(LIMITS)]


def slice_table(corner):
    """Return the slice's table at a corner, built unless make test has built it already."""
    path = SLICE / f"{DEVICE}_{corner}.npz"
    if not path.exists():
        print(f"building the {corner} slice at {SLICE}")
        assert cli.main(["lut", "--dev", DEVICE, "--L", "1", "--corners", corner, "--jobs", "1", "--out", str(SLICE),
                         "--limits", str(LIMITS)]) == 0
    return path


def lengths_table(device):
    """Return a device's table of the lengths slice, built unless make test has built it already."""
    path = LENGTHS_SLICE / f"{device}_tt.npz"
    if not path.exists():
        print(f"building the lengths slice at {LENGTHS_SLICE}")
        assert cli.main(LENGTHS_COMMAND) == 0
    return path
