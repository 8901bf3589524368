"""The process kit and the specification's corners"""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    """A kit, device, model file or corner that can't be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


def library(pdk_root=None, pdk=None):
    """Return the combined model library of a kit under PDK_ROOT."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    pdk = pdk or os.environ.get("PDK") or "sky130A"
    if not (pdk_root / pdk).is_dir():
        present = sorted(path.name for path in pdk_root.iterdir() if path.is_dir()) if pdk_root.is_dir() else []
        raise KitError(f"kit {pdk} is not under {pdk_root} (found: {', '.join(present) or 'nothing'})")
    path = pdk_root / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"kit {pdk} has no combined model library at {path}")
    return path


def device(name, library_path):
    """Check that a MOSFET is defined in the kit and return it with its polarity."""
    short = name.removeprefix("sky130_fd_pr__")
    kind = short.split("_", 1)[0]
    if kind not in ("nfet", "pfet"):
        raise KitError(f"device {name} is not an nfet or a pfet")

    # Look for the subcircuit in the files that the library includes
    pattern = re.compile(rf"^\s*\.subckt\s+sky130_fd_pr__{re.escape(short)}\s", re.I | re.M)
    for path in model_files(library_path):
        if pattern.search(path.read_text(errors="replace")):
            return Device(short, 1 if kind == "nfet" else -1)
    raise KitError(f"device {name} is not defined in {library_path}")


def model_files(library_path):
    """List the library and every file that it includes or reads sections of, in the order read."""
    files = []
    pending = [Path(library_path)]
    while pending:
        path = pending.pop(0)
        if path in files or not path.is_file():
            continue
        files.append(path)
        # A section header such as ".lib tt" names no file and drops out here
        text = path.read_text(errors="replace")
        for match in re.finditer(r"^\s*\.(?:include|lib)\s+\"?([^\s\"]+)", text, re.I | re.M):
            pending.append(path.parent / match.group(1))
    return files


def corners(limits_path, names=None):
    """Read the corners of a specification and pick those named, in the order asked."""
    limits_path = Path(limits_path)
    if not limits_path.is_file():
        raise KitError(f"specification {limits_path} is missing")
    try:
        table = tomllib.loads(limits_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"specification {limits_path} can't be read: {error}") from None
    try:
        known = {
            entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in table["corner"]
        }
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"specification {limits_path} has a corner without name, process, vdd or temp ({error})") from None
    if not known:
        raise KitError(f"specification {limits_path} lists no corners")
    if names is None:
        return list(known.values())
    unknown = [name for name in names if name not in known]
    if unknown:
        raise KitError(f"corner {', '.join(unknown)} is not in {limits_path} (it lists {', '.join(known)})")
    return [known[name] for name in names]
