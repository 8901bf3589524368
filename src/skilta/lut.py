"""gm/ID tables of the kit's MOSFETs"""

import math
import os
import pickle
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import kit, lookup, plots, rawfile
from .equations import BOLTZMANN, kelvin, thermal_voltage

# Width of the characterised device in um, one finger
WIDTH = 10.0

# Operating-point parameters saved at every point, as the device reports them
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth")


class LutError(Exception):
    """A table that can't be built."""


@dataclass(frozen=True)
class Axis:
    start: float
    step: float
    count: int

    @property
    def stop(self):
        return self.start + (self.count - 1) * self.step

    @property
    def values(self):
        return self.start + self.step * np.arange(self.count)


@dataclass(frozen=True)
class Noise:
    """Noise frequencies: three points a factor of ratio apart, taken from a dec sweep."""

    start: float = 1.0
    stop: float = 1e5
    per_decade: int = 2

    @property
    def middle(self):
        return self.last // 2

    @property
    def last(self):
        return round(math.log10(self.stop / self.start) * self.per_decade)

    @property
    def ratio(self):
        return math.sqrt(self.stop / self.start)


@dataclass(frozen=True)
class Grid:
    vgs: Axis
    vds: Axis
    vsb: Axis
    noise: Noise = Noise()


def grid(vmax, vgs_step=0.025, vds_step=0.05, vsb=(0.0, 0.5, 3)):
    """Sweep gate and drain from zero to vmax, and a few bulk voltages."""
    return Grid(
        vgs=Axis(0.0, vgs_step, round(vmax / vgs_step) + 1),
        vds=Axis(vds_step, vds_step, round(vmax / vds_step)),
        vsb=Axis(*vsb),
    )


@dataclass(frozen=True)
class Job:
    device: kit.Device
    corner: kit.Corner
    length: float
    folder: Path

    @property
    def label(self):
        return f"{self.device.name} {self.corner.name} L={self.length:g}"


def render(template, **values):
    """Render one of the package's ngspice decks."""
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("skilta", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(template).render(parameters=PARAMETERS, width=f"{WIDTH:g}", **values)


def instance(device):
    """Name the MOSFET inside the kit's subcircuit as ngspice flattens it."""
    return f"m.xm.m{device.model}"


def device_values(device, corner, length, library):
    return dict(
        model=device.model,
        instance=instance(device),
        polarity=device.polarity,
        length=f"{length:g}",
        corner=corner,
        library=library,
    )


def run_deck(folder, deck, label):
    """Run a deck in a fresh folder with one thread and return its log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise LutError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", "-o", "ngspice.log", "deck.sp"],
        cwd=folder,
        env=environment,
        stdout=subprocess.DEVNULL,
        stderr=subprocess.PIPE,
        text=True,
    )
    log_path = folder / "ngspice.log"
    log = (log_path.read_text(errors="replace") if log_path.exists() else "") + result.stderr
    problems = [line for line in log.splitlines() if re.search(r"\berror\b|could not find|unknown", line, re.I)]
    if result.returncode != 0 or problems or not re.search(r"^skilta lut: \w+ done$", log, re.M):
        tail = "\n".join((problems or log.splitlines())[-8:])
        raise LutError(f"{label}: ngspice run failed (exit {result.returncode}), see {log_path}\n{tail}")
    return log


def run(job, library, sweep):
    """Run one sweep in its own folder and return its arrays over (VGS, VDS, VSB)."""
    deck = render(
        "lut_sweep.sp",
        **device_values(job.device, job.corner, job.length, library),
        vgs=sweep.vgs,
        vds=sweep.vds,
        vsb=sweep.vsb,
        noise=sweep.noise,
    )
    run_deck(job.folder, deck, job.label)
    return collect(job.folder / "sweep.raw", job, sweep)


def point(device, corner, length, vgs, vds, vsb, library, folder):
    """Simulate one bias in a deck of its own: the operating point and the noise by generator.

    Returns the table's quantities at that bias, the noise split as ngspice reports it for
    each generator at 1 Hz rather than fitted.
    """
    label = f"{device.name} {corner.name} L={length:g} at VGS={vgs:g} VDS={vds:g} VSB={vsb:g}"
    deck = render(
        "lut_point.sp", **device_values(device, corner, length, library), vgs=float(vgs), vds=float(vds), vsb=float(vsb)
    )
    log = run_deck(folder, deck, label)

    values = {}
    for name in PARAMETERS:
        match = re.search(rf"^@\S+\[{name}\]\s*=\s*(\S+)$", log, re.M)
        if not match:
            raise LutError(f"{label}: the log has no value for {name}")
        values[name] = float(match.group(1))
    try:
        spectra = rawfile.read(Path(folder) / "point.raw")[-1]
    except (OSError, rawfile.RawError) as error:
        raise LutError(f"{label}: {error}") from None
    prefix = f"onoise.{instance(device)}."
    generators = {name[len(prefix):]: values_ for name, values_ in spectra.items() if name.startswith(prefix)}
    if "1overf" not in generators or "id" not in generators:
        raise LutError(f"{label}: point.raw has no flicker or channel noise of the device")
    if not np.allclose(spectra["frequency"][:2], [1, 10]):
        raise LutError(f"{label}: point.raw is not at 1 Hz and 10 Hz")
    thermal = sum(density[0] for name, density in generators.items() if name != "1overf")

    data = operating_point(values)
    data.update(
        STH=thermal,
        SFL=generators["1overf"][0],
        EF=math.log10(generators["1overf"][0] / generators["1overf"][1]),
    )
    derive(data, corner.temp)
    return data


def operating_point(values):
    """Turn the device's own parameters into the table's magnitudes."""
    return {
        "ID": abs(values["id"]),
        "GM": values["gm"],
        "GDS": values["gds"],
        "GMB": values["gmbs"],
        "CGG": values["cgg"],
        "CGS": -values["cgs"],
        "CGD": -values["cgd"],
        "VT": abs(values["vth"]),
    }


def collect(raw_path, job, sweep):
    """Read the rows of a sweep back into arrays, checking every row's bias."""
    try:
        rows = rawfile.read(raw_path)
    except (OSError, rawfile.RawError) as error:
        raise LutError(f"{job.label}: {error}") from None
    shape = (sweep.vgs.count, sweep.vds.count, sweep.vsb.count)
    if len(rows) != sweep.vds.count * sweep.vsb.count:
        raise LutError(f"{job.label}: {raw_path} holds {len(rows)} rows, expected {sweep.vds.count * sweep.vsb.count}")

    columns = {name: np.empty(shape) for name in (*PARAMETERS, "s1", "s2", "s3")}
    vgs = sweep.vgs.values
    for index, row in enumerate(rows):
        row_vsb, row_vds = divmod(index, sweep.vds.count)
        found = {}
        for name, values in row.items():
            match = re.search(r"\[(\w+)\]", name)
            found[match.group(1) if match else name] = values
        missing = [name for name in columns if name not in found]
        if missing or "v(v-sweep)" not in found:
            raise LutError(f"{job.label}: row {index} of {raw_path} lacks {', '.join(missing) or 'the sweep'}")
        sweep_values = found["v(v-sweep)"]

        # Check the row's own bias against the grid
        if len(sweep_values) != sweep.vgs.count or not np.allclose(job.device.polarity * sweep_values, vgs, atol=1e-9):
            raise LutError(f"{job.label}: row {index} of {raw_path} has a gate sweep off the grid")
        for name, expected in (("vds", sweep.vds.values[row_vds]), ("vsb", sweep.vsb.values[row_vsb])):
            if name not in found or not np.allclose(found[name], expected, atol=1e-9):
                raise LutError(f"{job.label}: row {index} of {raw_path} is not at {name} = {expected:g} V")
        for name in columns:
            columns[name][:, row_vds, row_vsb] = found[name]

    for name in PARAMETERS:
        if not np.all(np.isfinite(columns[name])):
            raise LutError(f"{job.label}: {name} is not finite at every point of {raw_path}")
    return columns


def split_noise(s1, s2, s3, ratio):
    """Split drain-current noise at f, f*ratio and f*ratio^2 into white and 1/f^ef parts.

    Returns the white density, the flicker density at the first frequency and ef. Where the
    three points don't fall as a flicker part over a white floor (a device that is off), all
    three are NaN.
    """
    s1, s2, s3 = (np.asarray(value, dtype=float) for value in (s1, s2, s3))
    with np.errstate(divide="ignore", invalid="ignore"):
        falls = (s1 > s2) & (s2 > s3)
        x = np.where(falls, (s2 - s3) / (s1 - s2), np.nan)
        x = np.where((x > 0) & (x < 1), x, np.nan)
        flicker = (s1 - s2) / (1 - x)
        white = s3 - flicker * x * x
        exponent = -np.log(x) / math.log(ratio)
    bad = ~np.isfinite(x) | (white <= 0)
    return tuple(np.where(bad, np.nan, value) for value in (white, flicker, exponent))


def table(device, corner, lengths, columns, sweep):
    """Assemble one corner's table from the columns of each length."""
    stacked = {name: np.stack([columns[length][name] for length in lengths]) for name in columns[lengths[0]]}
    white, flicker, exponent = split_noise(stacked["s1"], stacked["s2"], stacked["s3"], sweep.noise.ratio)
    data = operating_point(stacked)
    data.update(STH=white, SFL=flicker * sweep.noise.start**exponent, EF=exponent)
    derive(data, corner.temp)
    data.update(
        L=np.array(lengths, dtype=float),
        VGS=sweep.vgs.values,
        VDS=sweep.vds.values,
        VSB=sweep.vsb.values,
        W=np.array(WIDTH),
        TEMP=np.array(corner.temp),
        DEVICE=np.array(device.name),
        CORNER=np.array(corner.name),
        PROCESS=np.array(corner.process),
    )
    return data


def derive(data, temp):
    """Add the ratios that the gm/ID method reads to a table's measured arrays."""
    with np.errstate(divide="ignore", invalid="ignore"):
        data["GM_ID"] = data["GM"] / data["ID"]
        data["GM_GDS"] = data["GM"] / data["GDS"]
        data["ID_W"] = data["ID"] / WIDTH
        data["N"] = 1 / (thermal_voltage(temp) * data["GM_ID"])
        data["FT"] = data["GM"] / (2 * math.pi * data["CGG"])
        data["GAMMA"] = data["STH"] / (4 * BOLTZMANN * kelvin(temp) * data["GM"])
        data["FCO"] = (data["SFL"] / data["STH"]) ** (1 / data["EF"])


def pygmid(data):
    """Return a table in the layout that pygmid's Lookup reads from a .pkl file."""
    names = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "VT", "STH", "SFL", "L", "VGS", "VDS", "VSB", "W")
    converted = {name: np.array(data[name]) for name in names}
    converted["TEMP"] = np.array(kelvin(float(data["TEMP"])))
    converted["NFING"] = np.array(1.0)
    converted["CORNER"] = str(data["CORNER"])
    converted["INFO"] = f"skilta lut, {data['DEVICE']}, W and L in um, magnitudes of voltages and currents"
    return converted


def build(devices, corners, lengths, out, jobs, library, sweep, report):
    """Run every sweep, write each corner's table and return the failures."""
    out = Path(out)
    plan = [
        Job(device, corner, length, out / "runs" / f"{device.name}_{corner.name}_L{length:g}")
        for device in devices
        for corner in corners
        for length in lengths
    ]
    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        started = {pool.submit(_timed, run, job, library, sweep): job for job in plan}
        for future in as_completed(started):
            job = started[future]
            try:
                columns, seconds = future.result()
            except LutError as error:
                failures.append(str(error))
                report(job, "failed")
                continue
            results[job.device, job.corner, job.length] = columns
            report(job, f"done in {seconds:.0f} s")

    # Write each corner from the lengths whose runs succeeded
    written = []
    for device in devices:
        for corner in corners:
            done = [length for length in lengths if (device, corner, length) in results]
            if done:
                columns = {length: results[device, corner, length] for length in done}
                written.append(write(table(device, corner, done, columns, sweep), out))
    if written:
        write_summary(out)
    return written, failures


def _timed(function, *arguments):
    begin = time.monotonic()
    return function(*arguments), time.monotonic() - begin


def write(data, out):
    """Write a table as a NumPy archive, a pygmid file and two plots."""
    stem = Path(out) / f"{data['DEVICE']}_{data['CORNER']}"
    np.savez_compressed(stem.with_suffix(".npz"), **data)
    with open(stem.with_suffix(".pkl"), "wb") as handle:
        pickle.dump(pygmid(data), handle)
    plots.draw(data, stem)
    return stem.with_suffix(".npz")


def write_summary(out):
    """Summarise every table in a folder at one bias in a CSV file."""
    rows = []
    for path in sorted(Path(out).glob("*.npz")):
        try:
            rows += lookup.Table.load(path).summary()
        except ValueError as error:
            raise LutError(f"no summary of {path}: {error}") from None
    header = list(rows[0])
    lines = [",".join(header)]
    lines += [",".join(_cell(row[name]) for name in header) for row in rows]
    (Path(out) / "summary.csv").write_text("\n".join(lines) + "\n")


def _cell(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)
