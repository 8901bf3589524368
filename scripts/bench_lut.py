"""Benchmark of the table builder"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from skilta import cli, kit, lookup, lut

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
LENGTHS = (1.0, 2.0, 4.0)

# Arrays compared between the two builds where the device conducts. The serial deck sizes the device
# through a parameter, and at a bin edge such as L = 1 um the kit then picks the other model bin. The
# bins meet within 4e-5 at 27 C but step by up to 7.4 % in ID at -40 C and 85 C, so only the tables
# at 27 C are held together. GDS and the noise are left out, because the other bin moves GDS by up to
# 2 % and the noise split turns its flicker into up to 75 % in STH deep in triode.
COMPARED = ("ID", "GM", "CGG")
AXES = ("L", "VGS", "VDS", "VSB")
CONDUCTING = 1e-10
HELD_TEMP = 27.0
APART = 1e-4


def ratio(serial_seconds, parallel_seconds):
    """Return how many times as fast the parallel build is."""
    if min(serial_seconds, parallel_seconds) <= 0:
        raise ValueError("both times of the benchmark must be positive")
    return serial_seconds / parallel_seconds


def largest_difference(first, second, names=COMPARED):
    """Return the largest relative difference between two tables' arrays where the first conducts.

    Points where either table is not finite are left out.
    """
    for name in AXES:
        if not np.array_equal(first[name], second[name]):
            raise ValueError(f"the two tables have other {name} axes")
    conducting = np.asarray(first["ID_W"], dtype=float) >= CONDUCTING
    worst = 0.0
    for name in names:
        a, b = np.asarray(first[name], dtype=float), np.asarray(second[name], dtype=float)
        if a.shape != b.shape:
            raise ValueError(f"{name} has shape {a.shape} in one table and {b.shape} in the other")
        compared = conducting & np.isfinite(a) & np.isfinite(b) & (a != 0)
        if np.any(compared):
            worst = max(worst, float(np.max(abs(b[compared] / a[compared] - 1))))
    return worst


def builds_agree(worst):
    """Tell whether the two builds of a table at 27 C lie close enough to have swept the same grid."""
    return worst <= APART


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/lut-bench")
    parser.add_argument("--limits", default="signoff/chargeamp.limits.toml")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    cores = cli.cores()
    lengths = ",".join(f"{length:g}" for length in LENGTHS)

    # Build both devices at three lengths and every corner, one run for each length, across the cores
    begin = time.monotonic()
    status = cli.main(["lut", "--dev", ",".join(DEVICES), "--L", lengths, "--out", str(out / "parallel"), "--limits", arguments.limits])
    parallel_seconds = time.monotonic() - begin
    if status != 0:
        print(f"bench-lut: the parallel build failed with status {status}")
        return 1
    corners = kit.corners(arguments.limits)
    runs = len(DEVICES) * len(LENGTHS) * len(corners)
    print(f"bench-lut: parallel build of {runs} runs in {parallel_seconds:.1f} s on {cores} cores", flush=True)

    # Sweep the same grid with one ngspice process for each table, one after another
    library = kit.library()
    sweep = lut.grid(max(corner.vdd for corner in corners))
    jobs = lut.plan([kit.device(name, library) for name in DEVICES], corners, LENGTHS, out / "serial", together=True)
    worst = 0.0
    steps = 0.0
    serial_seconds = 0.0
    for index, job in enumerate(jobs, start=1):
        begin = time.monotonic()
        columns = lut.run(job, library, sweep)
        seconds = time.monotonic() - begin
        serial_seconds += seconds
        serial = lut.table(job.device, job.corner, list(LENGTHS), columns, sweep)
        parallel = lookup.Table.load(f"{lut.stem(out / 'parallel', job.device, job.corner)}.npz").data
        difference = largest_difference(parallel, serial)
        if job.corner.temp == HELD_TEMP:
            worst = max(worst, difference)
        else:
            steps = max(steps, difference)
        print(f"bench-lut: serial table {index} of {len(jobs)}, {job.label}, in {seconds:.1f} s, "
              f"largest difference from the parallel table {difference:.2g}", flush=True)

    print(f"bench-lut: serial sweep of {len(jobs)} tables in {serial_seconds:.1f} s, one ngspice process each")
    print(f"bench-lut: parallel build {parallel_seconds:.1f} s on {cores} cores, "
          f"{ratio(serial_seconds, parallel_seconds):.2f} times as fast as the serial sweep")
    print(f"bench-lut: the builds differ by up to {worst:.2g} at {HELD_TEMP:g} C and by up to {steps:.2g} at the other "
          "temperatures, where the kit's model bins step at the lengths' edges")
    if not builds_agree(worst):
        print(f"bench-lut: the two builds differ at {HELD_TEMP:g} C, so they did not sweep the same grid")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
