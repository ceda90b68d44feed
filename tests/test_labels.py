"""Port labels of the cell GDS."""

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from avstore.layout import assemble, magic, source

ROOT = Path(__file__).resolve().parents[1]

CELLS = ["INV_1", "TAP", "FILL1"]
LABEL = (8, 25)
PIN = (8, 2)
PIN_DATATYPE = 2


def subckt_ports(name):
    text = (ROOT / "cells" / name / f"{name}.cdl").read_text()
    match = re.search(r"^\.SUBCKT\s+%s\s+([^\n]*)$" % re.escape(name), text, re.M | re.I)
    assert match, f"{name}.cdl has no .SUBCKT {name} line"
    return match.group(1).split()


def texts_by_layer(path):
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.setdefault((info.layer, info.datatype), []).append(shape.text.string)
    return layout, found


def pin_layers(layout):
    """Layers with shapes that carry the pin purpose."""
    layers = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == PIN_DATATYPE and not layout.top_cell().begin_shapes_rec(index).at_end():
            layers.append((info.layer, info.datatype))
    return layers


def check_labels(name, path):
    ports = subckt_ports(name)
    layout, texts = texts_by_layer(path)

    # check the Metal1 labels against the .SUBCKT ports
    labels = Counter(texts.pop(LABEL, []))
    assert labels == Counter(ports), \
        f"{name}: Metal1 labels {sorted(labels.elements())}, .SUBCKT ports {sorted(ports)}"

    # check that no other layer carries text or pin shapes
    assert not texts, f"{name}: text on other layers {texts}"
    extra = [layer for layer in pin_layers(layout) if layer != PIN]
    assert not extra, f"{name}: pin-purpose shapes on {extra}, only {PIN} is allowed"


@pytest.fixture(scope="module")
def built(tmp_path_factory, row):
    """Each cell's source, device GDS and cell GDS, built once."""
    folder = tmp_path_factory.mktemp("build")
    cells = {}
    for name in CELLS:
        cell = source.load(ROOT / "cells" / name / f"{name}.py", row)
        devices = magic.generate(cell.devices, folder / "devices" / name)
        gds = assemble.assemble(cell, devices, folder / "gds" / f"{name}.gds")
        print(f"built {name}: {len(cell.devices)} devices, {gds}")
        cells[name] = (cell, devices, gds)
    return folder, cells


@pytest.mark.parametrize("name", CELLS)
def test_cell_gds_holds_only_its_ports(name, built):
    _, cells = built
    check_labels(name, cells[name][2])


def test_device_labels_are_dropped(built):
    folder, cells = built
    cell, devices, _ = cells["INV_1"]
    assert devices, "INV_1 has no generated devices"

    # add the port labels and pin shapes of a doports 1 generator to each device
    labelled = {}
    for key, path in devices.items():
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        box = top.bbox()
        for name, layer in [("D", (8, 25)), ("S", (8, 25)), ("G", (5, 25)), ("S", (1, 25))]:
            top.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(box.center())))
        for layer in [(8, 2), (1, 2), (5, 2)]:
            top.shapes(layout.layer(*layer)).insert(box)
        copy = folder / "labelled" / path.name
        copy.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(copy))
        labelled[key] = copy
    print(f"labelled devices: {sorted(path.name for path in labelled.values())}")

    # reassemble and check that only the cell's own labels remain
    gds = assemble.assemble(cell, labelled, folder / "labelled" / "INV_1.gds")
    check_labels("INV_1", gds)



@pytest.mark.parametrize("layer, text", [((8, 25), "S"), ((5, 25), "G"), ((1, 2), None)],
                         ids=["second-S-on-metal1", "G-on-poly", "activ-pin-shape"])
def test_check_catches_a_stray_label(layer, text, built, tmp_path):
    _, cells = built
    layout = db.Layout()
    layout.read(str(cells["INV_1"][2]))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*layer))
    if text:
        shapes.insert(db.Text(text, db.Trans(top.bbox().center())))
    else:
        shapes.insert(top.bbox())
    stray = tmp_path / "INV_1.gds"
    layout.write(str(stray))
    with pytest.raises(AssertionError) as caught:
        check_labels("INV_1", stray)
    print(f"caught: {caught.value}".splitlines()[0])
