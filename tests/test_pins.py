"""Pin reader for the top cell's script."""

import shutil
import subprocess

from ngspice_deck import ROOT

SCRIPT = ROOT / "layout" / "pins.py"
# The layout flow runs pins.py with the system's python3, which has the klayout module
PYTHON = shutil.which("python3")
WRITER = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.005
cell = layout.create_cell("demo")
cell.shapes(layout.layer(70, 20)).insert(db.DBox(0, 0, 10, 5))
for label in sys.argv[2:]:
    name, x, y = label.split(",")
    cell.shapes(layout.layer(70, 5)).insert(db.DText(name, float(x), float(y)))
layout.write(sys.argv[1])
"""


def write_cell(path, labels):
    """Write a one-cell GDS with a metal-3 box and the given labels at points in um."""
    arguments = [f"{name},{x},{y}" for name, x, y in labels]
    subprocess.run([PYTHON, "-c", WRITER, str(path), *arguments], check=True, timeout=60)


def run(*paths):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=60)


def test_pins_in_internal_units(tmp_path):
    gds = tmp_path / "demo.gds"
    write_cell(gds, [("vss", 4.0, 0.1), ("code[0]", 1.5, 0.1)])
    result = run(gds)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "dict set pins demo {{{code[0]} 300 20} {{vss} 800 20}}" in result.stdout
    assert "dict set outline demo {0 0 2000 1000}" in result.stdout


def test_cell_without_pins_fails(tmp_path):
    gds = tmp_path / "bare.gds"
    write_cell(gds, [])
    result = run(gds)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "no labelled pins" in result.stderr


def test_missing_or_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file")
    for path in (tmp_path / "absent.gds", garbled):
        result = run(path)
        print(f"{path.name}: exit {result.returncode}")
        assert result.returncode != 0
    assert run().returncode != 0
