"""OpenROAD-flow-scripts platform for the library."""

import argparse
import re
import os
import sys
from pathlib import Path

import jinja2

from avstore import rules as kit_rules
from avstore import template as row_template
from avstore.char import CharError, cells as descriptions

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("AVSTORE_BUILD", ROOT / "build"))
TEMPLATES = Path(__file__).resolve().parent / "templates" / "platform"
FILES = ("config.mk", "make_tracks.tcl", "tapcell.tcl", "pdn.tcl", "setRC.tcl")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
TAP_CELL = "TAP"
FILL_CELL = "FILL1"
BUFFER_CELL = "BUF_2"
TIE_CELL = "TIEHL"
# Load on each output that Yosys's ABC maps for, about four INV_1 inputs.
ABC_LOAD_FF = 12
# Upper-layer straps of the power grid, Metal4 across the rows and Metal5 along them. The
# pitch and the small offset keep a strap inside a core only a little wider than a flip-flop.
STRAP_WIDTH = 1.2
STRAP_PITCH = 12.0
STRAP_OFFSET = 2.4


class PlatformError(RuntimeError):
    pass


def uncommented(text):
    return re.sub(r"#[^\n]*", "", text)


def lef_layer(text, layer):
    """Direction, pitch and offset of a routing layer in the technology LEF."""
    match = re.search(r"LAYER\s+%s\b(.*?)END\s+%s\b" % (layer, layer), text, re.S)
    if not match:
        raise PlatformError(f"technology LEF has no layer {layer}")
    body = match.group(1)
    direction = re.search(r"\bDIRECTION\s+(\w+)", body)
    pitch = re.search(r"\bPITCH\s+([0-9.]+)", body)
    offset = re.search(r"\bOFFSET\s+([0-9.]+)", body)
    if not direction or not pitch:
        raise PlatformError(f"technology LEF gives no DIRECTION or PITCH for {layer}")
    return direction.group(1), float(pitch.group(1)), float(offset.group(1)) if offset else 0.0


def layer_rc(text, layer):
    """Wire resistance in kohm/um and capacitance in pF/um at minimum width, from the LEF's sheet values."""
    match = re.search(r"LAYER\s+%s\b(.*?)END\s+%s\b" % (layer, layer), text, re.S)
    if not match:
        raise PlatformError(f"technology LEF has no layer {layer}")
    body = match.group(1)
    values = {}
    for key, pattern in (("width", r"\bWIDTH\s+([0-9.Ee+-]+)\s*;"), ("sheet", r"\bRPERSQ\s+([0-9.Ee+-]+)"),
                         ("area", r"\bCPERSQDIST\s+([0-9.Ee+-]+)"), ("edge", r"\bEDGECAPACITANCE\s+([0-9.Ee+-]+)")):
        found = re.search(pattern, body)
        if not found:
            raise PlatformError(f"technology LEF gives no {key} value for {layer}")
        values[key] = float(found.group(1))
    resistance = values["sheet"] / values["width"] / 1000
    capacitance = values["area"] * values["width"] + 2 * values["edge"]
    return resistance, capacitance


def via_resistance(text, via):
    match = re.search(r"LAYER\s+%s\b(.*?)END\s+%s\b" % (via, via), text, re.S)
    found = re.search(r"\bRESISTANCE\s+([0-9.Ee+-]+)\s*;", match.group(1)) if match else None
    if not found:
        raise PlatformError(f"technology LEF gives no RESISTANCE for {via}")
    return float(found.group(1)) / 1000


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def tracks(template, tech_lef_text):
    """make_tracks arguments per layer: Metal1 and Metal2 on the row template, the rest as the LEF gives."""
    found = []
    for layer in ROUTING_LAYERS:
        direction, pitch, offset = lef_layer(tech_lef_text, layer)
        if layer in ("Metal1", "Metal2"):
            x = (template.site_width / 2, template.site_width)
            y = (0.0, template.track_pitch)
        else:
            x = y = (offset, pitch)
        found.append({"layer": layer, "direction": direction, "x_offset": number(x[0]), "x_pitch": number(x[1]),
                      "y_offset": number(y[0]), "y_pitch": number(y[1])})
    return found


def buffer_pins(cell):
    """Input and output of a one-input cell whose output follows its input."""
    if cell.kind != "combinational" or len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise PlatformError(f"{cell.name} is not a buffer: inputs {cell.inputs}, outputs {cell.outputs}")
    source, drain = cell.inputs[0], cell.outputs[0]
    if cell.functions[drain].text.strip() != source:
        raise PlatformError(f"{cell.name} is not a buffer: {drain} = {cell.functions[drain].text}")
    return source, drain


def tie_pins(cell):
    """The tie-high and tie-low outputs of a cell without inputs."""
    constants = {cell.functions[pin].text.strip(): pin for pin in cell.outputs} if cell.kind == "combinational" else {}
    if cell.inputs or sorted(constants) != ["0", "1"] or len(cell.outputs) != 2:
        raise PlatformError(f"{cell.name} is not a tie cell with one output at 1 and one at 0")
    return constants["1"], constants["0"]


def cell_roles(cells, root=ROOT):
    """Pins of the platform's buffer and tie cell, which must be among the cells."""
    missing = [name for name in (BUFFER_CELL, TIE_CELL) if name not in cells]
    if missing:
        raise PlatformError(f"the platform needs {', '.join(missing)}, and the cell list lacks it")
    try:
        buffer, tie = descriptions.load(BUFFER_CELL, root), descriptions.load(TIE_CELL, root)
    except CharError as error:
        raise PlatformError(str(error)) from None
    return buffer_pins(buffer), tie_pins(tie)


def render(template=None, tech_lef_text=None, cells=None, root=ROOT):
    """Every platform file as text, from the row template."""
    if template is None:
        template = row_template.get()
    if tech_lef_text is None:
        tech_lef_text = kit_rules.kit_path(row_template.TECH_LEF).read_text()
    tech_lef_text = uncommented(tech_lef_text)
    if not cells:
        raise PlatformError("no cells given for the platform's GDS list")
    (buffer_in, buffer_out), (tie_high, tie_low) = cell_roles(cells, root)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    values = {"site": row_template.SITE_NAME, "tap": TAP_CELL, "fill": FILL_CELL, "cells": cells,
              "buffer": BUFFER_CELL, "buffer_in": buffer_in, "buffer_out": buffer_out, "tie": TIE_CELL,
              "tie_high": tie_high, "tie_low": tie_low, "abc_load": number(ABC_LOAD_FF),
              "tap_distance": number(template.tap_distance), "rail_width": number(template.rail_width),
              "row_height": number(template.row_height), "tracks": tracks(template, tech_lef_text),
              "strap_width": number(STRAP_WIDTH), "strap_pitch": number(STRAP_PITCH),
              "strap_offset": number(STRAP_OFFSET), "tech_lef": row_template.TECH_LEF,
              "layers": [{"layer": layer, "resistance": f"{resistance:.4e}", "capacitance": f"{capacitance:.4e}"}
                         for layer in ROUTING_LAYERS for resistance, capacitance in [layer_rc(tech_lef_text, layer)]],
              "vias": [{"via": via, "resistance": f"{via_resistance(tech_lef_text, via):.4e}"} for via in VIAS]}
    return {name: environment.get_template(f"{name}.j2").render(**values) for name in FILES}


def write(out, cells, template=None):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in render(template, cells=cells).items():
        (out / name).write_text(text)
        print(f"platform: {out / name}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avstore.platform")
    parser.add_argument("--out", default=str(BUILD / "views" / "platform"))
    parser.add_argument("cells", nargs="+", help="row cells whose GDS the platform lists")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.out, arguments.cells)
    except (PlatformError, kit_rules.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
