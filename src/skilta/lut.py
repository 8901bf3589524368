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
PARAMETERS = ("id", "gm", "gmbs", "cgg", "cgs", "cgd", "vth")

# Drain steps either side of each bias for gds: the sweep's, and the point check's own
DRAIN_STEP = 0.005
POINT_DRAIN_STEP = 0.01

# Guard against a hung ngspice, scaled to the points of a run
SECONDS_PER_POINT = 0.02
SECONDS_AT_LEAST = 120.0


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

    @property
    def points(self):
        return self.vgs.count * self.vds.count * self.vsb.count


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
    lengths: tuple
    folder: Path

    @property
    def label(self):
        return f"{self.device.name} {self.corner.name} L={','.join(f'{length:g}' for length in self.lengths)}"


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


def device_values(device, corner, library):
    return dict(model=device.model, instance=instance(device), polarity=device.polarity, corner=corner, library=library)


def run_deck(folder, deck, label, points=1):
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
    log_path = folder / "ngspice.log"
    timeout = max(SECONDS_AT_LEAST, SECONDS_PER_POINT * points)
    try:
        result = subprocess.run(
            [ngspice, "-b", "-o", "ngspice.log", "deck.sp"],
            cwd=folder,
            env=environment,
            stdout=subprocess.DEVNULL,
            stderr=subprocess.PIPE,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise LutError(f"{label}: ngspice did not finish within {timeout:.0f} s and was stopped, see {log_path}") from None
    log = (log_path.read_text(errors="replace") if log_path.exists() else "") + result.stderr
    problems = [line for line in log.splitlines() if re.search(r"\berror\b|could not find|unknown", line, re.I)]
    if result.returncode != 0 or problems or not re.search(r"^skilta lut: \w+ done$", log, re.M):
        tail = "\n".join((problems or log.splitlines())[-8:])
        raise LutError(f"{label}: ngspice run failed (exit {result.returncode}), see {log_path}\n{tail}")
    return log


def run(job, library, sweep):
    """Run one sweep of every length of a job in its own folder and return each length's arrays over (VGS, VDS, VSB)."""
    deck = render(
        "lut_sweep.sp",
        **device_values(job.device, job.corner, library),
        lengths=[f"{length:g}" for length in job.lengths],
        drain_step=DRAIN_STEP,
        vgs=sweep.vgs,
        vds=sweep.vds,
        vsb=sweep.vsb,
        noise=sweep.noise,
    )
    run_deck(job.folder, deck, job.label, len(job.lengths) * sweep.points)
    return collect(job.folder / "sweep.raw", job, sweep)


def point(device, corner, length, vgs, vds, vsb, library, folder):
    """Simulate one bias in a deck of its own: the operating point and the noise by generator.

    Returns the table's measured quantities at that bias, the noise split as ngspice reports it for
    each generator at 1 Hz rather than fitted, gm/ID and gm/gds as plain ratios, and the channel's
    own gds as the model gives it (GDS_CHANNEL) beside the drain terminal's.
    """
    label = f"{device.name} {corner.name} L={length:g} at VGS={vgs:g} VDS={vds:g} VSB={vsb:g}"
    deck = render(
        "lut_point.sp",
        **device_values(device, corner, library),
        length=f"{length:g}",
        drain_step=POINT_DRAIN_STEP,
        vgs=float(vgs),
        vds=float(vds),
        vsb=float(vsb),
    )
    log = run_deck(folder, deck, label)

    values = {}
    for name in (*PARAMETERS, "gds", "gdst"):
        match = re.search(rf"^(?:@\S+\[{name}\]|{name})\s*=\s*(\S+)$", log, re.M)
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

    # Ratios of the gm/ID method, taken here directly so that the table's own derive() is checked
    data = operating_point(values)
    data.update(
        STH=thermal,
        SFL=generators["1overf"][0],
        EF=math.log10(generators["1overf"][0] / generators["1overf"][1]),
        GM_ID=data["GM"] / data["ID"],
        GM_GDS=data["GM"] / data["GDS"],
        GDS_CHANNEL=values["gds"],
    )
    return data


def operating_point(values):
    """Turn the device's own parameters into the table's magnitudes."""
    return {
        "ID": abs(values["id"]),
        "GM": values["gm"],
        "GDS": values["gdst"],
        "GMB": values["gmbs"],
        "CGG": values["cgg"],
        "CGS": -values["cgs"],
        "CGD": -values["cgd"],
        "VT": abs(values["vth"]),
    }


def collect(raw_path, job, sweep):
    """Read the rows of a sweep back into arrays for each length, checking every row's bias."""
    try:
        rows = rawfile.read(raw_path)
    except (OSError, rawfile.RawError) as error:
        raise LutError(f"{job.label}: {error}") from None
    shape = (sweep.vgs.count, sweep.vds.count, sweep.vsb.count)
    per_length = sweep.vds.count * sweep.vsb.count
    if len(rows) != len(job.lengths) * per_length:
        raise LutError(f"{job.label}: {raw_path} holds {len(rows)} rows, expected {len(job.lengths) * per_length}")

    names = (*PARAMETERS, "gdst", "s1", "s2", "s3")
    arrays = {length: {name: np.empty(shape) for name in names} for length in job.lengths}
    vgs = sweep.vgs.values
    for index, row in enumerate(rows):
        row_length, rest = divmod(index, per_length)
        row_vsb, row_vds = divmod(rest, sweep.vds.count)
        length = job.lengths[row_length]
        columns = arrays[length]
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
        biases = (("lum", length, "L", "um"), ("vds", sweep.vds.values[row_vds], "vds", "V"), ("vsb", sweep.vsb.values[row_vsb], "vsb", "V"))
        for column, expected, name, unit in biases:
            if column not in found or not np.allclose(found[column], expected, atol=1e-9):
                raise LutError(f"{job.label}: row {index} of {raw_path} is not at {name} = {expected:g} {unit}")
        for name in columns:
            columns[name][:, row_vds, row_vsb] = found[name]

    for length, columns in arrays.items():
        for name in (*PARAMETERS, "gdst"):
            if not np.all(np.isfinite(columns[name])):
                raise LutError(f"{job.label}: {name} is not finite at every point of L = {length:g} in {raw_path}")
    return arrays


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
    """Return a table in the layout that pygmid's Lookup reads from a .pkl file.

    pygmid takes the highest gm/ID of each gate sweep as the start of the branch that it reads by gm/ID.
    Where the device is off, below the conducting branch, the kit's nfet reaches a higher gm/ID than on
    that branch, so GM is left out (NaN) at those points.
    """
    names = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "VT", "STH", "SFL", "L", "VGS", "VDS", "VSB", "W")
    converted = {name: np.array(data[name], dtype=float) for name in names}
    converted["GM"][off_state(data["GM_ID"])] = np.nan
    converted["TEMP"] = np.array(kelvin(float(data["TEMP"])))
    converted["NFING"] = np.array(1.0)
    converted["CORNER"] = str(data["CORNER"])
    converted["INFO"] = (
        f"skilta lut, {data['DEVICE']}, W and L in um, magnitudes of voltages and currents, "
        "GM left out where the device is off and its gm/ID exceeds the conducting branch's"
    )
    return converted


def off_state(gm_id):
    """Mark the points below each gate sweep's conducting branch whose gm/ID exceeds the branch's peak."""
    gm_id = np.asarray(gm_id, dtype=float)
    mask = np.zeros(gm_id.shape, dtype=bool)
    for index in np.ndindex(gm_id.shape[0], *gm_id.shape[2:]):
        where = (index[0], slice(None), *index[1:])
        curve = gm_id[where]
        start = lookup.branch_start(curve)
        mask[where] = (np.arange(len(curve)) < start) & (curve > curve[start])
    return mask


def stem(out, device, corner):
    """Name a table's files in a folder, without their endings."""
    return Path(out) / f"{device.name}_{corner.name}"


def plan(devices, corners, lengths, out, together=False):
    """List the runs of a build: one for each length, or one for each table with every length in it."""
    groups = [tuple(lengths)] if together else [(length,) for length in lengths]
    return [
        Job(device, corner, group, out / "runs" / f"{device.name}_{corner.name}_L{'_'.join(f'{length:g}' for length in group)}")
        for device in devices
        for corner in corners
        for group in groups
    ]


def build(devices, corners, lengths, out, jobs, library, sweep, report):
    """Run every sweep, write each table once all its lengths have run, and return the tables written and the failures."""
    out = Path(out)
    results = {}
    failures = []
    written = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        started = {pool.submit(_timed, run, job, library, sweep): job for job in plan(devices, corners, lengths, out)}
        for future in as_completed(started):
            job = started[future]
            try:
                columns, seconds = future.result()
            except LutError as error:
                failures.append(str(error))
                report(job, "failed")
                continue
            for length, arrays in columns.items():
                results[job.device, job.corner, length] = arrays
            report(job, f"done in {seconds:.0f} s")

            # Write the table while the other runs go on
            if all((job.device, job.corner, length) in results for length in lengths):
                by_length = {length: results[job.device, job.corner, length] for length in lengths}
                data = table(job.device, job.corner, list(lengths), by_length, sweep)
                written.append(write(data, stem(out, job.device, job.corner)))

    # A table short of a length that was asked for is not written, and an older one of that name is removed
    for device in devices:
        for corner in corners:
            missing = [length for length in lengths if (device, corner, length) not in results]
            if missing:
                remove(stem(out, device, corner))
                failures.append(f"{device.name} {corner.name}: no table written, L = {', '.join(f'{length:g}' for length in missing)} did not run")
    if written:
        write_summary(out)
    return written, failures


def _timed(function, *arguments):
    begin = time.monotonic()
    return function(*arguments), time.monotonic() - begin


OUTPUTS = (".npz", ".pkl", "_gmid.png", "_gain.png")


def remove(base):
    for suffix in OUTPUTS:
        Path(f"{base}{suffix}").unlink(missing_ok=True)


def write(data, base):
    """Write a table as a NumPy archive, a pygmid file and two plots.

    Every file goes through a temporary name that no reader of tables globs. The old pair is removed
    before the new one takes its names, and the archive comes last, so that a stopped run never leaves
    an archive and a pygmid file from two builds.
    """
    partial = {suffix: Path(f"{base}{suffix}.partial") for suffix in OUTPUTS}
    with open(partial[".npz"], "wb") as handle:
        np.savez_compressed(handle, **data)
    with open(partial[".pkl"], "wb") as handle:
        pickle.dump(pygmid(data), handle)
    plots.draw(data, base, ending=".partial")
    remove(base)
    for suffix in reversed(OUTPUTS):
        os.replace(partial[suffix], f"{base}{suffix}")
    return Path(f"{base}.npz")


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
    temporary = Path(out) / "summary.csv.partial"
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, Path(out) / "summary.csv")


def _cell(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)
