"""Ties of the extracted TAP."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/avstore.toml"
# nets that Magic names when a well or the substrate reaches no tie
UNTIED = ("untied_substrate", "well_", "Rfloat")


def extract(cell, folder):
    """The cell's netlist from signoff extract, building its GDS first when build/ lacks it."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
        subprocess.run(["make", "-s", "gds", f"CELL={cell}"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", CONFIG, cell, "--to", str(folder), "--out", str(folder / "log")],
                   cwd=ROOT, check=True, capture_output=True)
    return (folder / f"{cell}.spice").read_text()


def untied(netlist):
    return sorted({word for line in netlist.splitlines() for word in line.split()
                   if any(word.startswith(name) for name in UNTIED)})


def test_tap_ties_both_wells(tmp_path):
    found = untied(extract("TAP", tmp_path))
    print(f"TAP: untied nets {found}")
    assert not found


def test_fill1_shows_untied_wells(tmp_path):
    found = untied(extract("FILL1", tmp_path))
    print(f"FILL1, which has no ties: untied nets {found}")
    assert "untied_substrate" in found and any(name.startswith("well_") for name in found)
