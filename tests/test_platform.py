"""Platform files written from the row template."""

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from avstore import platform, template as row_template

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["BUF_2", "DFF_TGMS_1", "FILL1", "INV_1", "INV_4", "TAP", "TIEHL"]


def tracks(text):
    return {layer: tuple(float(value) for value in values) for layer, *values in
            re.findall(r"make_tracks (\w+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)", text)}


def test_values_read_back_equal_the_template(row):
    files = platform.render(row, cells=CELLS)
    distance = float(re.search(r"tapcell -distance (\S+)", files["tapcell.tcl"]).group(1))
    site = re.search(r"PLACE_SITE = (\S+)", files["config.mk"]).group(1)
    found = tracks(files["make_tracks.tcl"])
    rail = float(re.search(r"-layer \{Metal1\} -width \{(\S+)\} -followpins", files["pdn.tcl"]).group(1))
    print(f"tap distance {distance}, site {site}, Metal1 {found['Metal1']}, Metal2 {found['Metal2']}, rail {rail}")
    assert distance == row.tap_distance
    assert site == row_template.SITE_NAME
    assert rail == row.rail_width
    assert found["Metal1"][2:] == (0.0, row.track_pitch)
    assert found["Metal2"][:2] == (row.site_width / 2, row.site_width)


def test_other_template_gives_other_platform(row):
    other = dataclasses.replace(row, tap_distance=row.tap_distance - row.site_width)
    ours = platform.render(row, cells=CELLS)["tapcell.tcl"]
    theirs = platform.render(other, cells=CELLS)["tapcell.tcl"]
    print(f"tap distance {row.tap_distance} and {other.tap_distance}: files differ {ours != theirs}")
    assert ours != theirs


def test_upper_layers_follow_the_technology_lef(row):
    found = tracks(platform.render(row, cells=CELLS)["make_tracks.tcl"])
    print(f"Metal3 {found['Metal3']}, Metal4 {found['Metal4']}")
    assert found["Metal3"][3] == 0.42 and found["Metal4"][1] == 0.48


def test_garbled_lef_fails(row):
    with pytest.raises(platform.PlatformError, match="has no layer Metal2") as error:
        platform.render(row, tech_lef_text="LAYER Metal1\n  DIRECTION HORIZONTAL ;\n  PITCH 0.42 ;\nEND Metal1\n",
                        cells=CELLS)
    print(error.value)


def test_commented_value_is_not_read():
    text = ("LAYER Via3\n  #RESISTANCE 0.68 ;\n  RESISTANCE 20 ;\nEND Via3\n")
    value = platform.via_resistance(platform.uncommented(text), "Via3")
    print(f"Via3 resistance {value} kohm")
    assert value == pytest.approx(0.02)


def test_buffer_and_tie_cells_read_back(row):
    text = platform.render(row, cells=CELLS)["config.mk"]
    found = dict(re.findall(r"^export (\w+) \??= (.+)$", text, re.MULTILINE))
    print({name: found.get(name) for name in ("CTS_BUF_LIST", "MIN_BUF_CELL_AND_PORTS", "TIEHI_CELL_AND_PORT",
                                              "TIELO_CELL_AND_PORT", "ABC_DRIVER_CELL")})
    assert found["CTS_BUF_LIST"] == "BUF_2" and found["MIN_BUF_CELL_AND_PORTS"] == "BUF_2 A X"
    assert found["TIEHI_CELL_AND_PORT"] == "TIEHL HI" and found["TIELO_CELL_AND_PORT"] == "TIEHL LO"
    assert found["ABC_DRIVER_CELL"] == "BUF_2"
    # the flow runs its own resizer and clock tree
    assert not {"PRE_RESIZE_TCL", "PRE_CTS_TCL", "SKIP_CTS_REPAIR_TIMING", "DONT_BUFFER_PORTS"} & set(found)
    assert set(platform.render(row, cells=CELLS)) == {"config.mk", "make_tracks.tcl", "tapcell.tcl", "pdn.tcl",
                                                      "setRC.tcl"}


@pytest.mark.parametrize("missing", ["BUF_2", "TIEHL"])
def test_list_without_buffer_or_tie_fails(row, missing):
    with pytest.raises(platform.PlatformError, match=f"needs {missing}") as error:
        platform.render(row, cells=[name for name in CELLS if name != missing])
    print(error.value)


def test_tie_pins_follow_the_functions(row, tmp_path):
    # a tie cell whose HI is low and LO high gives its pins the other way round
    shutil.copytree(ROOT / "cells" / "TIEHL", tmp_path / "cells" / "TIEHL")
    shutil.copytree(ROOT / "cells" / "BUF_2", tmp_path / "cells" / "BUF_2")
    path = tmp_path / "cells" / "TIEHL" / "TIEHL.toml"
    path.write_text(path.read_text().replace('HI = "1"', 'HI = "0"').replace('LO = "0"', 'LO = "1"'))
    text = platform.render(row, cells=CELLS, root=tmp_path)["config.mk"]
    found = re.search(r"^export TIEHI_CELL_AND_PORT = (.+)$", text, re.MULTILINE).group(1)
    print(f"tie high with the functions swapped: {found}")
    assert found == "TIEHL LO"


def test_inverter_as_buffer_fails(row, tmp_path):
    shutil.copytree(ROOT / "cells" / "TIEHL", tmp_path / "cells" / "TIEHL")
    shutil.copytree(ROOT / "cells" / "BUF_2", tmp_path / "cells" / "BUF_2")
    path = tmp_path / "cells" / "BUF_2" / "BUF_2.toml"
    path.write_text(path.read_text().replace('X = "A"', 'X = "!A"'))
    with pytest.raises(platform.PlatformError, match="not a buffer") as error:
        platform.render(row, cells=CELLS, root=tmp_path)
    print(error.value)


SDC_CASES = {"number": ("create_clock -name clk -period 2.0 [get_ports clk]\n", "2000"),
             "variable": ("set clock_period 1.5\ncreate_clock -name clk -period $clock_period [get_ports clk]\n", "1500"),
             "unreadable": ("set clock_period $half\ncreate_clock -name clk -period $clock_period [get_ports clk]\n", None),
             "zero": ("create_clock -name clk -period 0 [get_ports clk]\n", None)}


@pytest.mark.parametrize("case", SDC_CASES)
def test_abc_clock_period_from_the_sdc(tmp_path, case):
    text, expected = SDC_CASES[case]
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(text)
    makefile = tmp_path / "show.mk"
    makefile.write_text(f"include {ROOT / 'platform' / 'avstore' / 'config.mk'}\nshow:\n\t@echo period=$(ABC_CLOCK_PERIOD_IN_PS)\n")
    done = subprocess.run(["make", "-s", "-f", str(makefile), "show", f"SDC_FILE={sdc}",
                           f"PLATFORM_DIR={ROOT / 'platform' / 'avstore'}", f"AVSTORE_ROOT={ROOT}"],
                          capture_output=True, text=True, timeout=60)
    print(f"{case}: exit {done.returncode}, {done.stdout.strip()} {done.stderr.strip()[-160:]}")
    if expected is None:
        assert done.returncode != 0 and "no positive clock period" in done.stderr
    else:
        assert done.returncode == 0 and done.stdout.strip() == f"period={expected}"
