"""TIEHL outputs kept off the rails."""

import os
from pathlib import Path

import klayout.db as db
import pytest

from avstore import template as row_template
from avstore.layout import assemble, magic, source

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("AVSTORE_BUILD", ROOT / "build"))
GDS = BUILD / "gds" / "TIEHL.gds"
SOURCE = ROOT / "cells" / "TIEHL" / "TIEHL.py"
DBU = assemble.DBU

# each output and the rail it must not reach
OUTPUTS = {"HI": "VDD", "LO": "VSS"}


def read(path):
    """Metal1 shapes, one by one, the Metal1 labels and the boundary of a cell GDS."""
    if not Path(path).is_file():
        pytest.fail(f"{path} not built; run make gds CELL=TIEHL")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = db.Region()
    shapes.insert(top.begin_shapes_rec(layout.find_layer(*assemble.LAYERS["Metal1"])))
    shapes.merged_semantics = False
    labels = {}
    for shape in top.shapes(layout.find_layer(*assemble.LAYERS["Metal1.text"])).each():
        if shape.is_text():
            labels[shape.text.string] = db.Point(shape.text.trans.disp)
    boundary = top.bbox_per_layer(layout.find_layer(*assemble.LAYERS["prBoundary"]))
    return shapes, labels, boundary


def spot(point):
    """A square of two database units around a label's point."""
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def walk(shapes, point):
    """Metal1 of the net at point: shapes are taken in while they touch what was found."""
    found = shapes.interacting(spot(point))
    while True:
        grown = shapes.interacting(found)
        if grown.count() == found.count():
            return found
        found = grown


def rail(name, boundary):
    """The rail's box as the row template draws it."""
    t = row_template.get()
    half = t.rail_width / 2
    centre = 0.0 if name == "VSS" else t.row_height
    return db.Region(db.Box(boundary.left, round((centre - half) / DBU),
                            boundary.right, round((centre + half) / DBU)))


def shorts(path):
    """Each output that reaches its rail, with what it reaches."""
    shapes, labels, boundary = read(path)
    found = {}
    for output, rail_name in OUTPUTS.items():
        assert output in labels, f"{path}: no Metal1 label {output}"
        net = walk(shapes, labels[output])
        touched = net.interacting(rail(rail_name, boundary))
        joined = [name for name, point in labels.items()
                  if name != output and not net.interacting(spot(point)).is_empty()]
        print(f"{path.name}: {output} is {net.count()} Metal1 shapes, {touched.count()} touching the "
              f"{rail_name} rail, labels joined {joined or 'none'}")
        if not touched.is_empty() or rail_name in joined:
            found[output] = rail_name
    return found


def test_outputs_stay_off_their_rails():
    assert shorts(GDS) == {}


def strapped(output, tmp_path, row):
    """A copy of TIEHL with a Metal1 strap from the output's pin to its rail."""
    cell = source.load(SOURCE, row)
    x1, y1, x2, y2 = next(pin.box for pin in cell.pins if pin.name == output)
    if OUTPUTS[output] == "VDD":
        cell.metal1(x1, y2, x2, cell.height)
    else:
        cell.metal1(x1, 0, x2, y1)
    paths = magic.generate(cell.devices, tmp_path / "devices")
    return assemble.assemble(cell, paths, tmp_path / "TIEHL.gds")


@pytest.mark.parametrize("output", sorted(OUTPUTS))
def test_strap_to_the_rail_is_found(output, tmp_path, row):
    gds = strapped(output, tmp_path, row)
    assert shorts(gds) == {output: OUTPUTS[output]}
