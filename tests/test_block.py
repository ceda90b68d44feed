"""Block netlist generator."""

import re
import shutil
from pathlib import Path

import pytest

from avstore import block

ROOT = Path(__file__).resolve().parents[1]
INSTANCE = re.compile(r"^\s+(\w+)\s+(\w+)\s+\(", re.MULTILINE)


def copy_cells(tmp_path, names):
    for name in names:
        shutil.copytree(ROOT / "cells" / name, tmp_path / "cells" / name)
    return tmp_path


def test_every_built_cell_is_used():
    names = block.row_cells()
    text = block.netlist(names)
    used = {cell for cell, _ in INSTANCE.findall(text)}
    physical = {name for name, cell in block.describe(names).items() if cell.kind in block.PHYSICAL}
    print(f"cells {names}: the netlist instantiates {sorted(used)}, the flow places {sorted(physical)}")
    assert used | physical == set(names)
    assert {"TAP", "FILL1"} <= physical


def test_no_net_joins_two_flipflops():
    text = block.netlist(block.row_cells())
    drivers = {}
    for cell, instance in INSTANCE.findall(text):
        line = re.search(rf"\b{instance}\s+\((.*)\);", text).group(1)
        for pin, net in re.findall(r"\.(\w+)\((\w+)\)", line):
            drivers.setdefault(net, []).append((cell, pin))
    flipflops = {name for name, cell in block.describe(block.row_cells()).items() if cell.kind == "flipflop"}
    for net, ends in drivers.items():
        kinds = [cell in flipflops for cell, pin in ends if pin != "CLK"]
        assert sum(kinds) <= 1, f"net {net} joins {ends}"
    print(f"{len(drivers)} nets, none between two flip-flops")


def test_list_without_flipflop_fails(tmp_path):
    root = copy_cells(tmp_path, ["INV_1", "TAP", "FILL1"])
    with pytest.raises(block.BlockError, match="no flip-flop") as error:
        block.netlist(["INV_1", "TAP", "FILL1"], root)
    print(error.value)


def test_cell_without_lef_fails(tmp_path):
    root = copy_cells(tmp_path, ["INV_1", "TAP", "FILL1", "DFF_TGMS_1"])
    (root / "cells" / "DFF_TGMS_1" / "DFF_TGMS_1.lef").unlink()
    with pytest.raises(block.BlockError, match="DFF_TGMS_1 has no LEF") as error:
        block.netlist(["INV_1", "TAP", "FILL1", "DFF_TGMS_1"], root)
    print(error.value)


def test_unknown_cell_fails(tmp_path):
    root = copy_cells(tmp_path, ["INV_1", "DFF_TGMS_1"])
    with pytest.raises(block.BlockError, match="NOCELL") as error:
        block.netlist(["INV_1", "DFF_TGMS_1", "NOCELL"], root)
    print(error.value)
