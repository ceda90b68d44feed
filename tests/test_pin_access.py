"""Pin access and antenna areas of the abstracts."""

from pathlib import Path

import klayout.db as db
import pytest

from avstore import template as row_template
from avstore.layout import abstract, assemble, magic, source

ROOT = Path(__file__).resolve().parents[1]
DBU = assemble.DBU


@pytest.fixture(scope="module")
def inv_1(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv_1")
    cell = source.load(ROOT / "cells" / "INV_1" / "INV_1.py")
    paths = magic.generate(cell.devices, folder / "devices")
    gds = assemble.assemble(cell, paths, folder / "INV_1.gds")
    return cell, gds, ROOT / "cells" / "INV_1" / "INV_1.cdl"


def pin_region(*boxes):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))
    return region.merged()


def test_inv_1_access_points(inv_1):
    cell, gds, cdl = inv_1
    found = abstract.check_access(cell.template, "INV_1", gds, cdl)
    print(f"INV_1 access points: {found}")
    assert found["A"] == [(1, 3), (2, 3)]
    assert found["Y"] == [(0, 4), (0, 5), (0, 6)]


@pytest.mark.parametrize("tracks, expected", [((3, 4), 2), ((3, 3), 1)], ids=["two_tracks", "one_track"])
def test_access_points_counted(tracks, expected):
    t = row_template.get()
    half = t.pad / 2
    x = t.column(1)
    region = pin_region((x - half, t.track(tracks[0]) - half, x + half, t.track(tracks[1]) + half))
    points = abstract.access_points(t, region, sites=3)
    print(f"tracks {tracks}: {len(points)} access points, expected {expected}")
    assert len(points) == expected


def test_pad_one_grid_step_short_is_no_access():
    t = row_template.get()
    half = t.pad / 2
    x = t.column(0)
    region = pin_region((x - half + t.grid, t.track(2) - half, x + half, t.track(5) + half))
    points = abstract.access_points(t, region, sites=1)
    print(f"pin one grid step narrow: {len(points)} access points")
    assert points == []


def test_pin_with_one_access_point_fails(tmp_path):
    t = row_template.get()
    cell = source.Cell("ONEPIN", sites=2, template=t)
    cell.pin_on_column("A", 0, 3, 3)
    cell.pin_on_column("Y", 1, 1, 7)
    gds = assemble.assemble(cell, {}, tmp_path / "ONEPIN.gds")
    cdl = tmp_path / "ONEPIN.cdl"
    cdl.write_text(".SUBCKT ONEPIN A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(abstract.AbstractError, match="pin A has 1 Via1 access points"):
        abstract.check_access(t, "ONEPIN", gds, cdl)


def test_gate_area_against_hand_calculation():
    # both gates of INV_1 are on A: (0.74 + 1.12) um x 0.13 um
    expected = (0.74 + 1.12) * 0.13
    area = abstract.gate_area(ROOT / "cells" / "INV_1" / "INV_1.cdl", "INV_1", "A")
    print(f"INV_1 A gate area {area:.4f} um2, hand calculation {expected:.4f} um2")
    assert area == pytest.approx(expected, rel=1e-6)
    assert abstract.gate_area(ROOT / "cells" / "INV_1" / "INV_1.cdl", "INV_1", "Y") == 0.0


def test_drain_area_against_hand_calculation(inv_1):
    # drain Activ runs from the gate edge to the Activ end: Cnt.f + Cnt.a + Cnt.c
    cell, gds, cdl = inv_1
    length = 0.11 + 0.16 + 0.07
    expected = length * (0.74 + 1.12)
    metal1, labels, _ = abstract.read_cell(gds, "INV_1")
    nets, _ = abstract.split_nets(metal1, labels, gds)
    area = abstract.diffusion_area(gds, "INV_1", nets["Y"])
    print(f"INV_1 Y diffusion area {area:.4f} um2, hand calculation {expected:.4f} um2")
    assert area == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("line", ["MN0 Y A VSS VSS sg13_lv_nmos l=0.13u",
                                  "MN0 Y A VSS VSS sg13_lv_nmos w=0.7q l=0.13u",
                                  "MN0 Y A"], ids=["no_width", "bad_unit", "short_line"])
def test_garbled_transistor_line_fails(tmp_path, line):
    cdl = tmp_path / "BAD.cdl"
    cdl.write_text(f".SUBCKT BAD A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n{line}\n.ENDS\n")
    with pytest.raises(abstract.AbstractError):
        abstract.gate_area(cdl, "BAD", "A")
