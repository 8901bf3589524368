"""The skilta command"""

import argparse
import json
import math
import os
import sys
import time

from rich.console import Console
from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn

from . import derive, kit, lut, spec


DEFAULT_VGS_STEP = 0.025
DEFAULT_VDS_STEP = 0.05


class UsageError(Exception):
    """A command line that names something that can't be used."""


def numbers(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers") from None
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} must list positive finite numbers")
    return values


def lengths(text):
    values = numbers(text)
    if len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"{text!r} names a length twice")
    return sorted(values)


def step(text):
    values = numbers(text)
    if len(values) != 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not one number")
    return values[0]


def slope(text):
    value = step(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"a slope factor of {value:g} is below 1")
    return value


def names(text):
    values = [item.strip() for item in text.split(",") if item.strip()]
    if not values:
        raise argparse.ArgumentTypeError("the list is empty")
    if len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"{text!r} names an entry twice")
    return values


def cores():
    """Count the cores that this process may run on."""
    return len(os.sched_getaffinity(0))


def parser():
    top = argparse.ArgumentParser(prog="skilta", description="A noise budget down to transistor widths on SKY130.")
    commands = top.add_subparsers(dest="command", required=True)

    table = commands.add_parser("lut", help="characterise a MOSFET into gm/ID tables for each corner")
    table.add_argument("--dev", type=names, required=True, help="device, e.g. pfet_g5v0d10v5 (a comma list for several)")
    table.add_argument("--L", dest="lengths", type=lengths, required=True, help="lengths in um, e.g. 1,2,4")
    table.add_argument("--corners", type=names, help="corners of the specification (default: all of them)")
    table.add_argument("--jobs", type=int, default=cores(), help="ngspice runs at once (default: the core count)")
    table.add_argument("--out", default="build/lut", help="output folder (default: build/lut)")
    table.add_argument("--limits", default="signoff/chargeamp.limits.toml", help="specification that names the corners")
    table.add_argument("--pdk", default=None, help="kit name (default: $PDK or sky130A)")
    table.add_argument("--pdk-root", default=None, help="kit folder (default: $PDK_ROOT)")
    table.add_argument("--vgs-step", type=step, default=DEFAULT_VGS_STEP, help=f"gate step in V (default: {DEFAULT_VGS_STEP})")
    table.add_argument("--vds-step", type=step, default=DEFAULT_VDS_STEP, help=f"drain step in V (default: {DEFAULT_VDS_STEP})")

    chain = commands.add_parser("derive", help="work through the first stage's budget chain, step by step")
    chain.add_argument("file", help="design inputs, e.g. specs/chargeamp.toml")
    chain.add_argument("--n", type=slope, help="slope factor of the input pair in weak inversion, in place of the tables")
    chain.add_argument("--tables", default="build/lut", help="folder of skilta lut's tables (default: build/lut)")
    chain.add_argument("--json", action="store_true", help="print one JSON object in place of the steps")
    chain.add_argument("--build", action="store_true", help="build the input pair's table with skilta lut when it is missing")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    console = Console(stderr=True)
    command = {"lut": lut_command, "derive": derive_command}[arguments.command]
    try:
        return command(arguments, console)
    except (UsageError, kit.KitError, spec.SpecError) as error:
        console.print(f"skilta {arguments.command}: {error}", markup=False, soft_wrap=True)
        return 2
    except (lut.LutError, derive.DeriveError) as error:
        console.print(f"skilta {arguments.command}: {error}", markup=False, soft_wrap=True)
        return 1


def check_step(option, step, vmax):
    """Refuse a grid step that leaves fewer than two steps of the sweep up to the highest supply."""
    if round(vmax / step) < 2:
        raise UsageError(f"{option} {step:g} leaves fewer than two steps up to {vmax:g} V")


def lut_command(arguments, console):
    if arguments.jobs < 1:
        raise UsageError("--jobs must be at least 1")
    if os.path.exists(arguments.out) and not os.path.isdir(arguments.out):
        raise UsageError(f"--out {arguments.out} is not a folder")
    library = kit.library(arguments.pdk_root, arguments.pdk)
    devices = [kit.device(name, library) for name in arguments.dev]
    if len(set(devices)) != len(devices):
        raise UsageError(f"--dev {','.join(arguments.dev)} names a device twice")
    corners = kit.corners(arguments.limits, arguments.corners)
    sweep = grid(arguments.limits, arguments.vgs_step, arguments.vds_step)
    return build_tables(devices, corners, arguments.lengths, arguments.out, arguments.jobs, library, sweep, console)


def grid(limits, vgs_step, vds_step):
    """Lay out the sweep up to the highest supply of every corner of the specification."""
    vmax = max(corner.vdd for corner in kit.corners(limits))
    check_step("--vgs-step", vgs_step, vmax)
    check_step("--vds-step", vds_step, vmax)
    return lut.grid(vmax, vgs_step, vds_step)


def build_tables(devices, corners, lengths, out, jobs, library, sweep, console):
    """Run skilta lut's sweeps with a progress bar; return the exit status."""
    runs = len(devices) * len(corners) * len(lengths)
    print(
        f"skilta lut: {runs} ngspice runs, {jobs} at once on {cores()} cores, "
        f"{sweep.vgs.count} x {sweep.vds.count} x {sweep.vsb.count} points each, library {library}",
        flush=True,
    )

    begin = time.monotonic()
    failed = []
    with Progress(
        TextColumn("lut"), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn(), console=console, transient=False
    ) as progress:
        task = progress.add_task("runs", total=runs)

        def report(job, outcome):
            progress.console.print(f"{job.label}: {outcome}", markup=False)
            progress.advance(task)
            if outcome == "failed":
                failed.append(job)

        written, failures = lut.build(devices, corners, lengths, out, jobs, library, sweep, report)

    for path in written:
        print(f"wrote {path}")
    print(f"skilta lut: {runs - len(failed)} of {runs} runs done in {time.monotonic() - begin:.0f} s", flush=True)
    if failures:
        for failure in failures:
            print(f"skilta lut: {failure}", file=sys.stderr)
        return 1
    return 0


def derive_command(arguments, console):
    design = spec.load(arguments.file)
    build = None
    if arguments.build:
        if design.limits is None:
            raise UsageError(f"--build reads the corners from the specification, and {design.path} names none in limits")

        def build(pair, tables):
            library = kit.library()
            device = kit.device(pair["device"], library)
            corners = kit.corners(design.limits, [pair["corner"]])
            sweep = grid(design.limits, DEFAULT_VGS_STEP, DEFAULT_VDS_STEP)
            if build_tables([device], corners, [pair["l"] * 1e6], tables, 1, library, sweep, console):
                raise lut.LutError(f"the input pair's table was not built in {tables}")

    try:
        chain = derive.run(design, arguments.n, arguments.tables, build)
    except derive.DeriveError as error:
        if not arguments.json:
            print("\n".join(derive.report(error.chain, design)), flush=True)
        raise
    if arguments.json:
        print(json.dumps({**chain.results, "references": chain.references, "limits": chain.limits}, indent=2))
    else:
        print("\n".join(derive.report(chain, design)))
    return 0
