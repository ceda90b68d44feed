"""LEF abstracts from cell GDS."""

import re
from pathlib import Path

import klayout.db as db

from avstore.layout.assemble import DBU, LAYERS
from avstore.template import SITE_NAME

GENERATOR = "avstore.layout.abstract"
CLASSES = {"TAP": "CORE WELLTAP", "FILL1": "CORE SPACER"}
USE = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class AbstractError(RuntimeError):
    pass


def pin_directions(cdl_path, cell_name):
    """Port directions from the .PININFO line of the cell's CDL."""
    text = Path(cdl_path).read_text()
    match = re.search(r"^\.SUBCKT\s+%s\s+([^\n]*)\n\*\.PININFO\s+([^\n]*)" % re.escape(cell_name),
                      text, re.M | re.I)
    if not match:
        raise AbstractError(f"{cdl_path}: no .SUBCKT {cell_name} with a .PININFO line")
    ports = match.group(1).split()
    directions = {}
    for item in match.group(2).split():
        name, _, code = item.partition(":")
        if code not in DIRECTIONS:
            raise AbstractError(f"{cdl_path}: unknown pin direction {item}")
        directions[name] = DIRECTIONS[code]
    if sorted(ports) != sorted(directions):
        raise AbstractError(f"{cdl_path}: .PININFO names {sorted(directions)}, "
                            f".SUBCKT names {sorted(ports)}")
    return ports, directions


def gate_area(cdl_path, cell_name, net):
    """Gate area in um2 of the schematic's transistors whose gate is on net."""
    text = Path(cdl_path).read_text()
    body = re.search(r"^\.SUBCKT\s+%s\b(.*?)^\.ENDS" % re.escape(cell_name), text, re.M | re.S | re.I)
    if not body:
        raise AbstractError(f"{cdl_path}: no .SUBCKT {cell_name}")
    area = 0.0
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            continue
        if len(words) < 6:
            raise AbstractError(f"{cdl_path}: transistor line too short: {line.strip()}")
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            width = spice_number(values["w"])
            length = spice_number(values["l"])
            count = spice_number(values.get("m", "1"))
        except (KeyError, ValueError) as error:
            raise AbstractError(f"{cdl_path}: transistor {words[0]} has no readable w, l: {error}")
        if words[2] == net:
            area += width * length * count * 1e12
    return area


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def layer_region(layout, cell, name):
    """Flat copy of one layer of a cell, empty where the layer is absent."""
    shapes = db.Region()
    index = layout.find_layer(*LAYERS[name])
    if index is not None:
        shapes.insert(cell.begin_shapes_rec(index))
    return shapes


def diffusion_area(gds_path, cell_name, net_metal):
    """Source and drain Activ in um2 that contacts reach from the net's Metal1."""
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise AbstractError(f"{gds_path} has no cell {cell_name}")

    def region(name):
        return layer_region(layout, cell, name).merged()

    diffusion = region("Activ") - region("GatPoly")
    contacts = region("Cont") & net_metal
    reached = diffusion.interacting(contacts)
    return reached.area() * DBU * DBU


def read_cell(gds_path, cell_name):
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise AbstractError(f"{gds_path} has no cell {cell_name}")
    if abs(layout.dbu - DBU) > 1e-9:
        raise AbstractError(f"{gds_path} uses a database unit of {layout.dbu} um")

    def region(name):
        return layer_region(layout, cell, name)

    labels = []
    index = layout.find_layer(*LAYERS["Metal1.text"])
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, shape.text.trans.disp))
    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise AbstractError(f"{gds_path}: {cell_name} has no prBoundary")
    return region("Metal1").merged(), labels, boundary


def upper_metal(gds_path, cell_name):
    """Metal2 of a cell, which is obstruction in full."""
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise AbstractError(f"{gds_path} has no cell {cell_name}")
    return layer_region(layout, cell, "Metal2").merged()


def split_nets(metal1, labels, gds_path):
    """Each label's Metal1 polygon, by net; the rest is obstruction."""
    polygons = list(metal1.each())
    owner = {}
    nets = {}
    for name, point in labels:
        hits = [i for i, polygon in enumerate(polygons) if polygon.inside(point)]
        if not hits:
            raise AbstractError(f"{gds_path}: label {name} is not on Metal1")
        for i in hits:
            if owner.get(i, name) != name:
                raise AbstractError(f"{gds_path}: labels {owner[i]} and {name} share one Metal1 shape")
            owner[i] = name
            nets.setdefault(name, db.Region()).insert(polygons[i])
    obstruction = db.Region()
    for i, polygon in enumerate(polygons):
        if i not in owner:
            obstruction.insert(polygon)
    return nets, obstruction


def access_points(template, region, sites):
    """Track crossings where a whole Via1 pad lands on the pin's Metal1."""
    half = round(template.pad / 2 / DBU)
    points = []
    for column in range(sites):
        x = round(template.column(column) / DBU)
        for track in range(1, 8):
            y = round(template.track(track) / DBU)
            pad = db.Region(db.Box(x - half, y - half, x + half, y + half))
            if (pad - region).is_empty():
                points.append((column, track))
    return points


def check_access(template, cell_name, gds_path, cdl_path, least=2):
    """Every signal pin offers at least two Via1 access points on the track grid."""
    ports, _ = pin_directions(cdl_path, cell_name)
    metal1, labels, boundary = read_cell(gds_path, cell_name)
    nets, _ = split_nets(metal1, labels, gds_path)
    sites = round(boundary.width() * DBU / template.site_width)
    found = {}
    for port in ports:
        if port in USE:
            continue
        found[port] = access_points(template, nets[port], sites)
        if len(found[port]) < least:
            raise AbstractError(f"{cell_name}: pin {port} has {len(found[port])} Via1 access "
                                f"points on the track grid, fewer than {least}")
    return found


def rects(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        box = polygon.bbox()
        boxes.append(box)
    if not boxes:
        return boxes
    # trapezoid pieces of a Manhattan shape are its boxes; check none were lost
    covered = db.Region()
    for box in boxes:
        covered.insert(box)
    if not (covered ^ region.merged()).is_empty():
        raise AbstractError("Metal1 shape is not Manhattan")
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def number(value):
    text = f"{value * DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def macro(cell_name, gds_path, cdl_path):
    ports, directions = pin_directions(cdl_path, cell_name)
    metal1, labels, boundary = read_cell(gds_path, cell_name)
    labelled = {name for name, _ in labels}
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise AbstractError(f"{gds_path}: ports {missing} have no label")
    extra = sorted(labelled - set(ports))
    if extra:
        raise AbstractError(f"{gds_path}: labels {extra} are not ports of {cdl_path}")
    nets, obstruction = split_nets(metal1, labels, gds_path)

    lines = [
        f"MACRO {cell_name}",
        f"  CLASS {CLASSES.get(cell_name, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {number(boundary.width())} BY {number(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions[port]} ;")
        lines.append(f"    USE {USE.get(port, 'SIGNAL')} ;")
        if port in USE:
            lines.append("    SHAPE ABUTMENT ;")
        elif directions[port] == "INPUT":
            area = gate_area(cdl_path, cell_name, port)
            lines.append("    ANTENNAMODEL OXIDE1 ;")
            lines.append(f"    ANTENNAGATEAREA {area:.4f} LAYER Metal1 ;")
        else:
            area = diffusion_area(gds_path, cell_name, nets[port])
            lines.append(f"    ANTENNADIFFAREA {area:.4f} LAYER Metal1 ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        for box in rects(nets[port]):
            lines.append(f"        RECT {number(box.left)} {number(box.bottom)} "
                         f"{number(box.right)} {number(box.top)} ;")
        lines.append("    END")
        lines.append(f"  END {port}")
    metal2 = upper_metal(gds_path, cell_name)
    if not obstruction.is_empty() or not metal2.is_empty():
        lines.append("  OBS")
        for layer, shapes in (("Metal1", obstruction), ("Metal2", metal2)):
            if shapes.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            for box in rects(shapes):
                lines.append(f"      RECT {number(box.left)} {number(box.bottom)} "
                             f"{number(box.right)} {number(box.top)} ;")
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return "\n".join(lines) + "\n"


def site(template):
    return "\n".join([
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template.site_width:g} BY {template.row_height:g} ;",
        f"END {SITE_NAME}",
    ]) + "\n"


def library(template, macros):
    header = [
        f"# Generated by {GENERATOR} from the cell GDS; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
    ]
    body = [site(template)] + macros
    return "\n".join(header) + "\n".join(body) + "END LIBRARY\n"
