"""Cell datasheet pages."""

import argparse
import functools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import matplotlib
from liberty.parser import parse_liberty
from liberty.types import EscapedString
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import PathPatch, Patch
from matplotlib.path import Path as Outline

from avstore.char import CharError, statetable
from avstore.layout.assemble import LAYERS

GENERATOR = "avstore.char.datasheet"
LIBRARY_PREFIX = "avstore_"
SITE_WIDTH = 0.48
SITE_HEIGHT = 3.36

# drawing order, bottom first: (layer, colour, opacity)
DRAWN = [
    ("prBoundary", "#808080", 0.10),
    ("NWell", "#d4b000", 0.25),
    ("pSD", "#9040c0", 0.15),
    ("Activ", "#20a040", 0.45),
    ("GatPoly", "#d02020", 0.50),
    ("Metal1", "#2050d0", 0.40),
    ("Cont", "#202020", 0.70),
]
LABEL_LAYER = "Metal1.text"

# Liberty unit strings to the page units (ps, fF, pW, V)
TIME_UNITS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1e3, "10ns": 1e4, "100ns": 1e5, "1us": 1e6}
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3, "nf": 1e6}
LEAKAGE_UNITS = {"1pw": 1.0, "1nw": 1e3, "1uw": 1e6, "1mw": 1e9, "1w": 1e12}
VOLTAGE_UNITS = {"1v": 1.0, "1mv": 1e-3}

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

# page geometry in inches
PAGE_WIDTH = 8.27
PAGE_HEIGHT = 11.69
MARGIN = 0.5
LINE = 0.15
DRAWING = 3.0
BODY_SIZE = 7.5
HEADING_SIZE = 10
MONOSPACE_ASPECT = 0.6


class DatasheetError(CharError):
    pass


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def points(self):
        """Smallest input slew at the smallest and largest load, then a middle point."""
        rows, columns = len(self.values), len(self.values[0])
        picks = [(0, 0), (0, columns - 1), (rows // 2, columns // 2)]
        return list(dict.fromkeys(picks))

    def at(self, point):
        if not self.index_1 and not self.index_2:
            return self.values[0][0]
        row, column = point
        if row < len(self.values) and column < len(self.values[row]):
            return self.values[row][column]
        return None

    def slew(self, point):
        return self.index_1[point[0]] if point[0] < len(self.index_1) else None

    def load(self, point):
        return self.index_2[point[1]] if point[1] < len(self.index_2) else None


@dataclass
class Corner:
    name: str
    path: Path
    library: object
    cell: object
    scale: dict


def text(value):
    if value is None:
        return ""
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def show(value, form):
    return "-" if value is None else format(value, form)


def scaled(value, factor, form):
    return "-" if value is None else format(value * factor, form)


def shown_path(path):
    relative = os.path.relpath(Path(path).resolve())
    return str(path) if relative.startswith("..") else relative


# Liberty

# the stamp is part of the cache key, so an edited file is read again
@functools.lru_cache(maxsize=8)
def parsed(path, stamp):
    return parse_liberty(Path(path).read_text())


def read_library(cell, path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{cell}: Liberty file {path} not found")
    status = path.stat()
    try:
        library = parsed(str(path.resolve()), (status.st_mtime_ns, status.st_size))
    except Exception as error:
        raise DatasheetError(f"{cell}: Liberty file {path} cannot be parsed: {error}") from None
    if library.group_name != "library":
        raise DatasheetError(f"{cell}: {path} holds a {library.group_name} group, not a library")
    return library


def unit(cell, path, table, written):
    factors = {name.lower(): factor for name, factor in table.items()}
    key = written.replace(" ", "").lower()
    if key not in factors:
        raise DatasheetError(f"{cell}: {path} uses the unit {written!r}, which the datasheet does not know")
    return factors[key]


def scales(cell, path, library):
    """Factors from the library's units to ps, fF, pW and fJ."""
    time = unit(cell, path, TIME_UNITS, text(library.get("time_unit")) or "1ns")
    leakage = unit(cell, path, LEAKAGE_UNITS, text(library.get("leakage_power_unit")) or "1pW")
    voltage = unit(cell, path, VOLTAGE_UNITS, text(library.get("voltage_unit")) or "1V")
    load = library.get("capacitive_load_unit") or [1, "pf"]
    try:
        capacitance = float(load[0]) * unit(cell, path, CAPACITANCE_UNITS, text(load[1]))
    except (TypeError, ValueError, IndexError):
        raise DatasheetError(f"{cell}: {path} has an unreadable capacitive_load_unit {load!r}") from None
    return {"time": time, "capacitance": capacitance, "leakage": leakage,
            "energy": capacitance * voltage * voltage}


def find_cell(cell, path, library):
    found = [group for group in library.get_groups("cell") if group.args and text(group.args[0]) == cell]
    if not found:
        raise DatasheetError(f"{cell}: cell {cell} is not in {path}")
    if len(found) > 1:
        raise DatasheetError(f"{cell}: {path} holds cell {cell} {len(found)} times")
    return found[0]


def load_corners(cell, libraries):
    if not libraries:
        raise DatasheetError(f"{cell}: no Liberty files given")
    corners = []
    for name, path in libraries.items():
        library = read_library(cell, path)
        corners.append(Corner(name, Path(path), library, find_cell(cell, path, library),
                              scales(cell, path, library)))
    return corners


def numbers(cell, group, key):
    """Numbers of an index or values attribute, one list per quoted string."""
    if group is None or key not in group:
        return None
    entries = group[key]
    if not isinstance(entries, list):
        entries = [entries]
    rows = []
    for entry in entries:
        words = [word for word in re.split(r"[,\s\\]+", text(entry)) if word]
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DatasheetError(f"{cell}: {key} {text(entry)!r} is not a list of numbers") from None
    return rows


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            if group.args:
                found[text(group.args[0])] = group
    return found


def read_table(cell, corner, group):
    template = templates(corner.library).get(text(group.args[0])) if group.args else None
    index_1 = numbers(cell, group, "index_1") or numbers(cell, template, "index_1") or [[]]
    index_2 = numbers(cell, group, "index_2") or numbers(cell, template, "index_2") or [[]]
    values = numbers(cell, group, "values")
    index_1, index_2 = index_1[0], index_2[0]
    where = f"{cell}: {group.group_name} table in {corner.path}"
    if not values:
        raise DatasheetError(f"{where} has no values")

    # one-dimensional tables list their values along index_1
    if not index_2:
        values = [value for row in values for value in row]
        if index_1 and len(values) != len(index_1):
            raise DatasheetError(f"{where} has {len(values)} values for {len(index_1)} index points")
        return Table(index_1, [], [[value] for value in values])

    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise DatasheetError(f"{where} is not {len(index_1)} x {len(index_2)}")
    return Table(index_1, index_2, values)


def tables(cell, corner, group, kinds):
    found = {}
    for kind in kinds:
        groups = group.get_groups(kind)
        if groups:
            found[kind] = read_table(cell, corner, groups[0])
    return found


def signal_pins(corner):
    return [pin for pin in corner.cell.get_groups("pin") if pin.args]


def direction(pin):
    return text(pin.get("direction")).lower()


def arc_name(pin, group):
    related = text(group.get("related_pin"))
    name = f"{related} -> {pin}" if related else pin
    kind = text(group.get("timing_type"))
    if kind and kind != "combinational":
        name += f" {kind}"
    when = text(group.get("when"))
    if when:
        name += f" when {when}"
    return name


def groups_by_arc(corner, kind, wanted):
    """Timing or internal_power groups of every pin, by arc name."""
    found = {}
    for pin in signal_pins(corner):
        name = text(pin.args[0])
        for group in pin.get_groups(kind):
            if wanted(group):
                found.setdefault(arc_name(name, group), group)
    return found


def union(corners, arcs):
    names = []
    for corner in corners:
        for name in arcs[corner.name]:
            if name not in names:
                names.append(name)
    return names


# page content

def table_lines(header, rows, left=1):
    """Monospace rows; the first left columns are text, the rest are right aligned."""
    widths = [max(len(line[i]) for line in [header, *rows]) for i in range(len(header))]

    def line(cells):
        return "  ".join(cell.ljust(width) if i < left else cell.rjust(width)
                         for i, (cell, width) in enumerate(zip(cells, widths))).rstrip()

    return [("header", line(header))] + [("row", line(row)) for row in rows]


def statetable_rows(cell, group):
    """The table's rows under a header of its inputs, node and next value."""
    table = group.get("table")
    if table is None or len(group.args) != 2:
        raise DatasheetError(f"{cell}: the statetable group has no table or lacks its inputs and node")
    inputs, node = text(group.args[0]).split(), text(group.args[1])
    rows = []
    for row in statetable.split_liberty_table(text(table)):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise DatasheetError(f"{cell}: statetable row {row!r} is not {len(inputs)} inputs : node : next")
        rows.append(parts[0] + parts[1] + parts[2])
    return table_lines(inputs + [node, f"{node}+"], rows, left=len(inputs) + 2)


def summary(cell, corners):
    first = corners[0].cell
    lines = []

    # state the area and flags
    areas = {corner.name: corner.cell.get("area") for corner in corners}
    if any(area is None for area in areas.values()):
        missing = [name for name, area in areas.items() if area is None]
        raise DatasheetError(f"{cell}: no area at {', '.join(missing)}")
    area = float(areas[corners[0].name])
    sites = number(area / (SITE_WIDTH * SITE_HEIGHT))
    lines.append(("note", f"Area {number(area)} um2, {sites} {'site' if sites == '1' else 'sites'} "
                          f"of {number(SITE_WIDTH)} x {number(SITE_HEIGHT)} um"))
    for corner in corners[1:]:
        if abs(float(areas[corner.name]) - area) > 1e-6:
            lines.append(("note", f"Area at {corner.name}: {number(float(areas[corner.name]))} um2"))
    flags = [f"footprint {text(first.get('cell_footprint'))}"] if first.get("cell_footprint") else []
    flags += [key for key in ("dont_use", "dont_touch", "is_filler_cell") if text(first.get(key)) == "true"]
    if flags:
        lines.append(("note", ", ".join(flags)))
    lines.append(("note", "Corners: " + ", ".join(corner.name for corner in corners)))

    # write the function of each output
    lines.append(("gap", ""))
    lines.append(("heading", "Function"))
    outputs = [pin for pin in signal_pins(corners[0]) if direction(pin) in ("output", "inout")]
    if not outputs:
        lines.append(("note", "no logic"))
    for pin in outputs:
        function = text(pin.get("function")) or text(pin.get("state_function"))
        name = text(pin.args[0])
        lines.append(("row", f"{name} = {function}" if function else f"{name}: no function given"))
    for group in first.groups:
        if group.group_name in STATE_GROUPS:
            state = f"{group.group_name} ({', '.join(text(arg) for arg in group.args)})"
            if group.group_name != "statetable":
                state += ": " + ", ".join(f"{item.name} {text(item.value)}" for item in group.attributes)
            lines.append(("row", state))
            if group.group_name == "statetable":
                lines += statetable_rows(cell, group)

    # list the pins
    lines.append(("gap", ""))
    lines.append(("heading", "Pins (input capacitance in fF)"))
    names = []
    for corner in corners:
        for pin in signal_pins(corner) + corner.cell.get_groups("pg_pin"):
            name = text(pin.args[0]) if pin.args else ""
            if name and name not in names:
                names.append(name)
    if not names:
        lines.append(("note", "no pins in the Liberty files"))
        return lines
    rows = []
    for name in names:
        row, kind = [name], ""
        for corner in corners:
            pin = (corner.cell.get_groups("pin", name) or corner.cell.get_groups("pg_pin", name) or [None])[0]
            if pin is None:
                row.append("-")
                continue
            kind = kind or direction(pin) or text(pin.get("pg_type"))
            capacitance = pin.get("capacitance")
            if direction(pin) in ("input", "inout") and capacitance is not None:
                row.append(f"{float(capacitance) * corner.scale['capacitance']:.2f}")
            else:
                row.append("-")
        rows.append([row[0], kind or "-", *row[1:]])
    order = {"input": 0, "inout": 1, "output": 2}
    rows.sort(key=lambda row: order.get(row[1], 3))
    lines += table_lines(["pin", "direction", *(corner.name for corner in corners)], rows, left=2)
    return lines


def sampled(cell, corners, arcs, kinds, scale, form):
    """Rows of each arc and corner at the table points, values scaled to the page unit."""
    rows = []
    for name in union(corners, arcs):
        arc = name
        for corner in corners:
            label = [arc, corner.name]
            arc = ""
            group = arcs[corner.name].get(name)
            if group is None:
                rows.append(label + ["-"] * (2 + len(kinds)))
                continue
            found = tables(cell, corner, group, kinds)
            reference = next(found[kind] for kind in kinds if kind in found)
            for point in reference.points():
                row = label + [scaled(reference.slew(point), corner.scale["time"], ".1f"),
                               scaled(reference.load(point), corner.scale["capacitance"], ".1f")]
                row += [scaled(found[kind].at(point) if kind in found else None, corner.scale[scale], form)
                        for kind in kinds]
                rows.append(row)
                label = ["", ""]
    return rows


def having(kinds):
    return lambda group: any(group.get_groups(kind) for kind in kinds)


def timing(cell, corners):
    arcs = {corner.name: groups_by_arc(corner, "timing", having(DELAY_TABLES)) for corner in corners}
    lines = [("heading", "Delay and output slew (ps), input slew in ps, load in fF")]
    rows = sampled(cell, corners, arcs, DELAY_TABLES, "time", ".1f")
    if not rows:
        return lines + [("note", "no timing arcs")]
    header = ["arc", "corner", "input slew", "load", "rise delay", "fall delay", "rise slew", "fall slew"]
    return lines + table_lines(header, rows, left=2)


def energy(cell, corners):
    arcs = {corner.name: groups_by_arc(corner, "internal_power", having(ENERGY_TABLES)) for corner in corners}
    rows = sampled(cell, corners, arcs, ENERGY_TABLES, "energy", ".2f")
    if not rows:
        return []
    header = ["arc", "corner", "input slew", "load", "rise", "fall"]
    return [("heading", "Internal energy (fJ), input slew in ps, load in fF")] + table_lines(header, rows, left=2)


def leakage(cell, corners):
    states = []
    values = {}
    for corner in corners:
        for group in corner.cell.get_groups("leakage_power"):
            state = text(group.get("when")) or "any"
            value = group.get("value")
            if value is None:
                raise DatasheetError(f"{cell}: leakage_power without a value in {corner.path}")
            if state not in states:
                states.append(state)
            values[corner.name, state] = float(value) * corner.scale["leakage"]
    rows = [[state, *(show(values.get((corner.name, state)), ".1f") for corner in corners)]
            for state in states]
    totals = [corner.cell.get("cell_leakage_power") for corner in corners]
    rows.append(["cell", *(scaled(None if total is None else float(total), corner.scale["leakage"], ".1f")
                           for total, corner in zip(totals, corners))])
    header = ["state", *(corner.name for corner in corners)]
    return [("heading", "Leakage (pW)")] + table_lines(header, rows)


def constraints(cell, corners):
    """Setup and hold at the first table point, when the cell has them."""
    def wanted(group):
        kind = text(group.get("timing_type"))
        return kind.startswith(("setup_", "hold_")) and any(group.get_groups(name) for name in CONSTRAINT_TABLES)

    arcs = {corner.name: groups_by_arc(corner, "timing", wanted) for corner in corners}
    names = union(corners, arcs)
    if not names:
        return []
    rows = []
    for name in names:
        row = [name]
        for corner in corners:
            group = arcs[corner.name].get(name)
            found = tables(cell, corner, group, CONSTRAINT_TABLES) if group is not None else {}
            row += [scaled(found[kind].at((0, 0)) if kind in found else None, corner.scale["time"], ".1f")
                    for kind in CONSTRAINT_TABLES]
        rows.append(row)
    header = ["check"] + [f"{corner.name} {edge}" for corner in corners for edge in ("rise", "fall")]
    return [("heading", "Setup and hold (ps) at the first table point")] + table_lines(header, rows)


# layout

def read_layout(cell, gds):
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{cell}: GDS {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"{cell}: GDS {gds} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise DatasheetError(f"{cell}: GDS {gds} has no cell {cell}")

    shapes = {}
    for name, _, _ in DRAWN:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            shapes[name] = [polygon.to_dtype(layout.dbu) for polygon in region.each()]
    if not shapes:
        raise DatasheetError(f"{cell}: GDS {gds} has no shapes on the drawn layers")

    labels = []
    index = layout.find_layer(*LAYERS[LABEL_LAYER])
    if index is not None:
        walk = top.begin_shapes_rec(index)
        while not walk.at_end():
            shape = walk.shape()
            if shape.is_text():
                label = walk.dtrans() * shape.dtext
                labels.append((label.string, label.x, label.y))
            walk.next()
    return shapes, labels


def outline(polygons):
    """One compound path; holes wind against their hull, so they stay open."""
    vertices, codes = [], []
    for polygon in polygons:
        loops = [list(polygon.each_point_hull())]
        loops += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for loop in loops:
            vertices += [(point.x, point.y) for point in loop] + [(loop[0].x, loop[0].y)]
            codes += [Outline.MOVETO] + [Outline.LINETO] * (len(loop) - 1) + [Outline.CLOSEPOLY]
    return Outline(vertices, codes)


def extent(shapes, labels):
    box = db.DBox()
    for polygons in shapes.values():
        for polygon in polygons:
            box += polygon.bbox()
    for _, x, y in labels:
        box += db.DPoint(x, y)
    return box.enlarged(0.2, 0.2)


def draw_layout(axes, shapes, labels):
    handles = []
    for name, colour, opacity in DRAWN:
        if name not in shapes:
            continue
        edge = colour if name == "prBoundary" else "none"
        axes.add_patch(PathPatch(outline(shapes[name]), facecolor=colour, alpha=opacity,
                                 edgecolor=edge, linewidth=0.8))
        handles.append(Patch(facecolor=colour, alpha=max(opacity, 0.3), label=name))
    for name, x, y in labels:
        axes.text(x, y, name, ha="center", va="center", fontsize=8, fontweight="bold",
                  bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.7, "linewidth": 0})

    box = extent(shapes, labels)
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8)
    axes.tick_params(labelsize=7)
    return handles


# page

def block_height(lines):
    return sum(LINE * (1.6 if kind == "heading" else 0.5 if kind == "gap" else 1.0) for kind, _ in lines)


def place(figure, lines, left, top, width, height):
    """Write lines downwards from top (inches from the page top)."""
    widest = max((len(line) for kind, line in lines if kind in ("header", "row")), default=1)
    size = min(BODY_SIZE, width * 72 / (widest * MONOSPACE_ASPECT))
    y = top
    for kind, line in lines:
        if kind == "gap":
            y += LINE * 0.5
            continue
        if kind == "heading":
            y += LINE * 0.6
            figure.text(left / PAGE_WIDTH, 1 - y / height, line, fontsize=HEADING_SIZE * 0.9,
                        fontweight="bold", va="top")
        elif kind == "note":
            figure.text(left / PAGE_WIDTH, 1 - y / height, line, fontsize=BODY_SIZE + 0.5, va="top")
        else:
            figure.text(left / PAGE_WIDTH, 1 - y / height, line, fontsize=size, family="monospace",
                        fontweight="bold" if kind == "header" else "normal", va="top")
        y += LINE
    return y


def page(cell, libraries, gds):
    """The datasheet figure of one cell; raises DatasheetError when an input is missing or unreadable."""
    corners = load_corners(cell, libraries)
    shapes, labels = read_layout(cell, gds)

    # gather the text before sizing the page
    try:
        side = summary(cell, corners)
        sections = [timing(cell, corners), energy(cell, corners), leakage(cell, corners),
                    constraints(cell, corners)]
    except (AssertionError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{cell}: Liberty data the datasheet cannot read: {error!r}") from error
    body = []
    for section in sections:
        if section:
            body += section + [("gap", "")]
    footer = (f"Drawn from {', '.join(shown_path(corner.path) for corner in corners)} and {shown_path(gds)}. "
              f"Generated by {GENERATOR}.")

    # size the drawing to the cell outline, at most 3 in square
    box = extent(shapes, labels)
    scale = min(DRAWING / box.width(), DRAWING / box.height())
    plot_width, plot_height = box.width() * scale, box.height() * scale
    title = 0.8
    drawing = plot_height + 1.0
    band = max(drawing, block_height(side))
    height = max(PAGE_HEIGHT, MARGIN + title + band + 0.3 + block_height(body) + 0.4 + MARGIN)

    figure = Figure(figsize=(PAGE_WIDTH, height))
    FigureCanvasAgg(figure)

    # draw the title
    figure.text(MARGIN / PAGE_WIDTH, 1 - MARGIN / height, cell, fontsize=20, fontweight="bold", va="top")
    figure.text(MARGIN / PAGE_WIDTH, 1 - (MARGIN + 0.4) / height, "avstore standard cell, IHP SG13G2",
                fontsize=9, va="top")

    # draw the layout with its legend below
    top = MARGIN + title
    centre = MARGIN + 0.4 + DRAWING / 2
    axes = figure.add_axes([(centre - plot_width / 2) / PAGE_WIDTH, 1 - (top + plot_height) / height,
                            plot_width / PAGE_WIDTH, plot_height / height])
    handles = draw_layout(axes, shapes, labels)
    figure.legend(handles=handles, loc="upper center", ncol=4, fontsize=7, frameon=False,
                  bbox_to_anchor=(centre / PAGE_WIDTH, 1 - (top + plot_height + 0.45) / height))

    # place the summary beside the drawing and the tables below
    place(figure, side, 4.2, top, PAGE_WIDTH - 4.2 - MARGIN, height)
    place(figure, body, MARGIN, top + band + 0.3, PAGE_WIDTH - 2 * MARGIN, height)

    figure.text(MARGIN / PAGE_WIDTH, MARGIN / height, footer, fontsize=6.5, va="bottom", wrap=True)
    return figure


def write(cell, libraries, gds, out):
    """Write the datasheet page of one cell to out, replacing it only when the page is complete."""
    out = Path(out)
    figure = page(cell, libraries, gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(f".{out.name}.{os.getpid()}")
    try:
        with matplotlib.rc_context({"pdf.fonttype": 42, "svg.hashsalt": GENERATOR}):
            figure.savefig(scratch, format="pdf", metadata={"CreationDate": None})
        if os.path.getsize(scratch) == 0:
            raise DatasheetError(f"{cell}: the PDF writer left {out} empty")
        os.replace(scratch, out)
    finally:
        if os.path.exists(scratch):
            os.unlink(scratch)
    return out


def corner_name(path):
    stem = Path(path).stem
    return stem[len(LIBRARY_PREFIX):] if stem.startswith(LIBRARY_PREFIX) else stem


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--lib", action="append", required=True, type=Path, help="Liberty file of one corner")
    parser.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("build/datasheets"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    libraries = {}
    for path in args.lib:
        name = corner_name(path)
        if name in libraries:
            print(f"error: {libraries[name]} and {path} are both corner {name}", file=sys.stderr)
            return 1
        libraries[name] = path

    status = 0
    for cell in args.cells:
        out = args.out / f"{cell}.pdf"
        try:
            write(cell, libraries, args.gds_dir / f"{cell}.gds", out)
        except (DatasheetError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"datasheet: {cell} -> {out}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
