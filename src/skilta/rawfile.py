"""ngspice raw files"""

import numpy as np


class RawError(Exception):
    """A raw file that can't be read."""


def read(path):
    """Read every plot of a binary raw file as a list of {name: array}."""
    data = open(path, "rb").read()
    if not data:
        raise RawError(f"{path} is empty")
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    return plots


def _plot(data, offset, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path} ends inside a header")
        line = data[offset:end].decode("ascii", errors="replace")
        offset = end + 1
        if line.startswith("\t") and "Variables" in header:
            fields = line.split()
            if len(fields) < 2:
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1])
            continue
        key, _, value = line.partition(":")
        if key == "Binary":
            break
        if key == "Values":
            raise RawError(f"{path} is an ASCII raw file; write it with filetype=binary")
        header[key] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: a plot header has no variable or point count") from None
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    if "real" not in header.get("Flags", ""):
        raise RawError(f"{path}: plot {header.get('Plotname')!r} is not real")

    size = 8 * count * points
    if offset + size > len(data):
        raise RawError(f"{path} ends inside the data of plot {header.get('Plotname')!r}")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
    offset += size
    return {name: values[:, index].copy() for index, name in enumerate(names)}, offset

