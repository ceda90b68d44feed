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


def pins_of(text):
    """Cell and pin-to-net map of every instance of a netlist."""
    found = {}
    for cell, instance in INSTANCE.findall(text):
        line = re.search(rf"\b{instance}\s+\((.*)\);", text).group(1)
        found[instance] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", line)))
    return found


def test_every_built_cell_is_used():
    names = block.row_cells()
    text = block.netlist(names)
    used = {cell for cell, _ in INSTANCE.findall(text)}
    flow = block.flow_cells(block.describe(names))
    print(f"cells {names}: the netlist instantiates {sorted(used)}, the flow places {sorted(flow)}")
    assert used | flow == set(names)
    assert flow == {"TAP", "FILL1", "BUF_2"}
    assert {"INV_1", "INV_4", "TIEHL"} <= used


def test_clock_buffer_is_the_platforms():
    # the generator leaves BUF_2 to the clock tree, so the committed platform must build the tree of it
    config = (ROOT / "platform" / "avstore" / "config.mk").read_text()
    found = re.search(r"^export CTS_BUF_LIST \??= (.+)$", config, re.MULTILINE).group(1).split()
    print(f"platform clock tree cells {found}, the generator's {block.CLOCK_BUFFER}")
    assert found == [block.CLOCK_BUFFER]


def test_chains_take_their_data_through_inv_4():
    instances = pins_of(block.netlist(block.row_cells()))
    for name in ("DFF_TGMS_1", "DFF_IPP_1"):
        cell, pins = instances[f"{name}_inverter0"]
        first = instances[f"{name}_stage0"][1]
        print(f"{name}: {cell} from {pins['A']} to {pins['Y']}, first stage D {first['D']}")
        assert cell == "INV_4" and pins["A"] == f"din_{name}" and first["D"] == pins["Y"]
        later = [instances[f"{name}_inverter{index}"][0] for index in range(1, block.CHAIN + 1)]
        assert set(later) == {"INV_1"}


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


def test_pipeline_acknowledges_through_the_next_stage():
    text = block.netlist(block.row_cells())
    stages = {}
    inverters = {}
    ties = {}
    for instance, (cell, pins) in pins_of(text).items():
        if cell == "CEL2_1":
            stages[int(instance.rsplit("stage", 1)[1])] = pins
        elif instance.startswith("CEL2_1_ack"):
            inverters[pins["Y"]] = pins["A"]
        elif cell == "TIEHL":
            ties[pins["HI"]] = instance
    print(f"{len(stages)} stages: " + "; ".join(f"{index}: A {pins['A']}, B {pins['B']}, Q {pins['Q']}"
                                                for index, pins in sorted(stages.items())) + f"; ties {ties}")
    assert sorted(stages) == list(range(block.PIPELINE))
    assert len(ties) == 1 and "reset_b" not in " ".join(re.findall(r"^\s+input (\w+);", text, re.MULTILINE))
    for index, pins in stages.items():
        request = stages[index - 1]["Q"] if index else "req_in_CEL2_1"
        later = stages[index + 1]["Q"] if index + 1 < block.PIPELINE else "ack_in_CEL2_1"
        assert pins["A"] == request
        assert inverters[pins["B"]] == later
        assert pins["RESET_B"] in ties
    assert stages[0]["Q"] == "ack_out_CEL2_1" and stages[block.PIPELINE - 1]["Q"] == "req_out_CEL2_1"


def test_pipeline_without_tie_cell_fails(tmp_path):
    names = ["INV_1", "TAP", "FILL1", "DFF_TGMS_1", "CEL2_1"]
    root = copy_cells(tmp_path, names)
    with pytest.raises(block.BlockError, match="lacks it") as error:
        block.netlist(names, root)
    print(error.value)


def test_cell_without_place_fails(tmp_path):
    # a second buffer has no place in the netlist, and the flow's clock tree takes BUF_2 alone
    names = ["INV_1", "TAP", "FILL1", "DFF_TGMS_1", "BUF_2"]
    root = copy_cells(tmp_path, names)
    shutil.copytree(root / "cells" / "BUF_2", root / "cells" / "BUF_4")
    for path in (root / "cells" / "BUF_4").iterdir():
        path.rename(path.with_name(path.name.replace("BUF_2", "BUF_4")))
    for path in (root / "cells" / "BUF_4").iterdir():
        path.write_text(path.read_text().replace("BUF_2", "BUF_4"))
    with pytest.raises(block.BlockError, match="no place for BUF_4") as error:
        block.netlist(names + ["BUF_4"], root)
    print(error.value)


def test_statetable_cell_that_is_not_a_c_element_fails(tmp_path):
    # a set-reset latch: A sets, B clears, and both high clear
    root = copy_cells(tmp_path, ["INV_1", "TAP", "FILL1", "DFF_TGMS_1", "CEL2_1"])
    path = root / "cells" / "CEL2_1" / "CEL2_1.toml"
    text = path.read_text()
    start, end = text.index("rows = ["), text.index("]", text.index("rows = [")) + 1
    rows = '["- - L : - : L", "H L H : - : H", "L H H : - : L", "L L H : - : N", "H H H : - : L"]'
    path.write_text(text[:start] + "rows = " + rows + text[end:])
    with pytest.raises(block.BlockError, match="not a two-input C-element") as error:
        block.netlist(["INV_1", "TAP", "FILL1", "DFF_TGMS_1", "CEL2_1"], root)
    print(error.value)


def test_probe_takes_the_types_in_turn():
    text = block.probe_netlist(60, block.row_cells())
    instances = pins_of(text)
    stages = {int(name[len("stage"):]): (cell, pins) for name, (cell, pins) in instances.items()
              if name.startswith("stage")}
    types = [stages[index][0] for index in sorted(stages)]
    inverters = [cell for name, (cell, _) in instances.items() if not name.startswith("stage")]
    print(f"{len(stages)} flip-flops ({types.count('DFF_TGMS_1')} DFF_TGMS_1, {types.count('DFF_IPP_1')} "
          f"DFF_IPP_1), {len(inverters)} inverters")
    assert sorted(stages) == list(range(60)) and set(inverters) == {"INV_1"}
    assert types.count("DFF_TGMS_1") == types.count("DFF_IPP_1") == 30
    assert all(first != second for first, second in zip(types, types[1:]))
    # three chains of 25, 25 and 10, each with an inverter after its last flip-flop
    assert len(inverters) == 60 + 3
    for index, (cell, pins) in stages.items():
        driver = next(other for other, ends in instances.values() if ends.get("Y") == pins["D"])
        assert driver == "INV_1"


def test_gaps_by_hand():
    # two rows of 100 sites of 480 units; the first holds cells on sites 0-3, 10-37 and 30-40 (an
    # overlap, as a failed placement leaves it) and 90-100, the second one cell on sites 50-77
    text = "\n".join(["row 0 0 48000 480", "row 3360 0 48000 480", "inst 0 0 1440", "inst 0 4800 12960",
                      "inst 0 14400 4800", "inst 0 43200 4800", "inst 3360 24000 12960"])
    found = block.row_gaps(text, "case")
    print(found)
    # free: 7 + 50 in the first row, 50 + 23 in the second
    assert found == {"free": 130, "sites": 200, "widest": 50}


def test_gaps_without_rows_fail():
    with pytest.raises(block.BlockError, match="no rows") as error:
        block.row_gaps("inst 0 0 1440\n", "case")
    print(error.value)
