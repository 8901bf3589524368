"""Benchmark of the table builder"""

import argparse
import itertools
import sys
import time
from pathlib import Path

from skilta import cli, kit, lut

DEVICES = "nfet_g5v0d10v5,pfet_g5v0d10v5"
LENGTHS = "1,2,4"

# Sub-grid of the serial sweep: one ngspice run for each point
SERIAL_DEVICE = "pfet_g5v0d10v5"
SERIAL_VGS = (0.6, 0.9, 1.2)
SERIAL_VDS = (0.9, 1.8)


def ratio(batch_seconds, batch_points, serial_seconds, serial_points):
    """Return the serial time per point, that time for every point of the batch, and its ratio to the batch."""
    if min(batch_seconds, batch_points, serial_seconds, serial_points) <= 0:
        raise ValueError("every time and point count of the benchmark must be positive")
    per_point = serial_seconds / serial_points
    extrapolated = per_point * batch_points
    return per_point, extrapolated, extrapolated / batch_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/lut-bench")
    parser.add_argument("--limits", default="signoff/chargeamp.limits.toml")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    cores = cli.cores()

    # Build both devices at three lengths and every corner
    begin = time.monotonic()
    status = cli.main(["lut", "--dev", DEVICES, "--L", LENGTHS, "--out", str(out), "--limits", arguments.limits])
    batch_seconds = time.monotonic() - begin
    if status != 0:
        print(f"bench-lut: the build failed with status {status}")
        return 1
    corners = kit.corners(arguments.limits)
    sweep = lut.grid(max(corner.vdd for corner in corners))
    runs = len(DEVICES.split(",")) * len(LENGTHS.split(",")) * len(corners)
    batch_points = runs * sweep.vgs.count * sweep.vds.count * sweep.vsb.count
    print(f"bench-lut: batch build of {runs} runs, {batch_points} points, in {batch_seconds:.1f} s on {cores} cores", flush=True)

    # Run the sub-grid one point per ngspice run, one after another
    library = kit.library()
    device = kit.device(SERIAL_DEVICE, library)
    corner = corners[0]
    points = list(itertools.product(SERIAL_VGS, SERIAL_VDS))
    begin = time.monotonic()
    for index, (vgs, vds) in enumerate(points):
        lut.point(device, corner, 1.0, vgs, vds, 0.0, library, out / "serial" / f"point{index}")
        print(f"bench-lut: serial point {index + 1} of {len(points)}", flush=True)
    serial_seconds = time.monotonic() - begin

    per_point, extrapolated, factor = ratio(batch_seconds, batch_points, serial_seconds, len(points))
    print(f"bench-lut: serial sweep of {len(points)} points at {corner.name} in {serial_seconds:.1f} s, {per_point:.2f} s per point")
    print(f"bench-lut: the batch build's points one run each, one after another, would take {extrapolated:.0f} s")
    print(f"bench-lut: wall time {batch_seconds:.1f} s on {cores} cores; the serial sweep takes {factor:.0f} times as long")
    return 0


if __name__ == "__main__":
    sys.exit(main())
