"""Input coupling table from an extracted netlist."""

import subprocess
import sys

import pytest

from ngspice_deck import CASES, ROOT

SCRIPT = ROOT / "scripts" / "input_coupling.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=60)


def rows(stdout):
    """Read the list-table back into a dictionary of rows."""
    table, current = {}, None
    for line in stdout.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            table[current[0]] = current
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return table


def test_sums_and_mirrors():
    result = run(f"block={CASES / 'coupling_block.spice'}")
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    print(table)
    # inp to d1p is set against inn to d1n, and the OTA's prefix is dropped
    assert table["d1p"][1:4] == ["2.500", "0.000", "+0.500"]
    assert table["tail"][1:4] == ["1.000", "1.500", "-0.500"]
    assert table["xfb_prp_14"][1:4] == ["0.030", "0.000", "-0.010"]
    assert table["vss"][1] == "2.000"
    assert table["the other input"][1:3] == ["0.100", "0.100"]
    # Devices are not capacitors of the wiring
    assert table["outn"][1] == "0.500"


def test_columns_in_order():
    block = CASES / "coupling_block.spice"
    result = run(f"first={block}", f"second={block}")
    header = result.stdout.splitlines()[3:10]
    print(header)
    assert "inp first" in header[1] and "inp second" in header[4]


@pytest.mark.parametrize(
    "case, message",
    [
        ("coupling_garbled.spice", "unknown unit"),
        ("coupling_short_line.spice", "3 fields"),
        ("coupling_no_inputs.spice", "no capacitor touches"),
        ("absent.spice", "No such file"),
    ],
)
def test_bad_netlists_fail(case, message):
    result = run(f"x={CASES / case}")
    print(f"{case}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert message in result.stderr


def test_usage():
    assert run().returncode != 0
    assert run(str(CASES / "coupling_block.spice")).returncode != 0
