"""Platform files written from the row template."""

import dataclasses
import re

import pytest

from avstore import platform, template as row_template

CELLS = ["DFF_TGMS_1", "FILL1", "INV_1", "TAP"]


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
