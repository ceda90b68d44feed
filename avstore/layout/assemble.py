"""Cell assembly on the row template."""

from pathlib import Path

import klayout.db as db

from avstore.layout.source import SourceError

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# only these layers are taken from a generated device
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")

DBU = 0.001


def to_box(box):
    x1, y1, x2, y2 = box
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def read_device(path):
    """Drawing shapes of one generated device, by layer name; texts and pins are dropped."""
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    if abs(source.dbu - DBU) > 1e-9:
        raise SourceError(f"{path} uses a database unit of {source.dbu} um, not {DBU}")
    regions = {}
    for name in DEVICE_LAYERS:
        index = source.find_layer(*LAYERS[name])
        regions[name] = db.Region()
        if index is not None:
            regions[name].insert(top.begin_shapes_rec(index))
    return regions


def device_regions(device, path):
    regions = read_device(path)
    activ = regions["Activ"].bbox()
    if activ.empty():
        raise SourceError(f"device {device.name}: {path.name} has no Activ")
    x1, y1, x2, y2 = device.activ()
    width = x2 - x1
    height = y2 - y1
    drawn = (activ.width() * DBU, activ.height() * DBU)
    if abs(drawn[0] - width) > 1e-6 or abs(drawn[1] - height) > 1e-6:
        raise SourceError(
            f"device {device.name}: generator drew Activ {drawn[0]:.3f} x {drawn[1]:.3f} um, "
            f"source expects {width:.3f} x {height:.3f} um")
    shift = db.Trans(round(x1 / DBU) - activ.left, round(y1 / DBU) - activ.bottom)
    return {name: region.transformed(shift) for name, region in regions.items()}


def assemble(cell, device_paths, output):
    t = cell.template
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    drawn = {name: db.Region() for name in LAYERS}
    width = cell.width
    height = cell.height

    # devices
    for device in cell.devices:
        for name, region in device_regions(device, device_paths[device.key()]).items():
            drawn[name] += region

    # source shapes
    for layer, box in cell.shapes:
        if layer not in drawn:
            raise SourceError(f"{cell.name}: unknown layer {layer}")
        drawn[layer].insert(to_box(box))

    # rails, well, implant and boundary
    half = t.rail_width / 2
    drawn["Metal1"].insert(to_box((0, -half, width, half)))
    drawn["Metal1"].insert(to_box((0, height - half, width, height + half)))
    drawn["NWell"].insert(to_box((0, t.nwell_bottom, width, height + t.nwell_overhang)))
    if cell.kind != "tap":
        drawn["pSD"].insert(to_box((0, t.psd_bottom, width, t.psd_top)))
    drawn["prBoundary"].insert(to_box((0, 0, width, height)))

    # pins and labels
    rails = [("VSS", (0, -half, width, half)), ("VDD", (0, height - half, width, height + half))]
    for name, box in rails + [(pin.name, pin.box) for pin in cell.pins]:
        drawn["Metal1.pin"].insert(to_box(box))
        x1, y1, x2, y2 = box
        label = db.Text(name, db.Trans(round((x1 + x2) / 2 / DBU), round((y1 + y2) / 2 / DBU)))
        top.shapes(layers["Metal1.text"]).insert(label)

    for name, region in drawn.items():
        if name != "Metal1.text":
            top.shapes(layers[name]).insert(region.merged())

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return output
