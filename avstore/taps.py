"""Tap placement and latch-up distances."""

import re
import shutil
import subprocess
from pathlib import Path

from avstore import rules as kit_rules
from avstore import template as row_template

RUN_LIMIT = 120
MIRRORED = {"MY", "R180"}

SCRIPT = """\
read_lef {tech_lef}
read_lef {library_lef}
read_verilog empty.v
link_design empty
initialize_floorplan -die_area {{0 0 {die_x} {die_y}}} -core_area {{{margin} {margin_y} {core_x} {core_y}}} -site {site}
tapcell -distance {distance} -tapcell_master TAP -endcap_master TAP
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach row [[ord::get_db_block] getRows] {{
  set box [$row getBBox]
  puts "ROW [expr {{[$box xMin] / double($dbu)}}] [expr {{[$box yMin] / double($dbu)}}] [expr {{[$box xMax] / double($dbu)}}]"
}}
foreach inst [[ord::get_db_block] getInsts] {{
  set loc [$inst getLocation]
  puts "INST [[$inst getMaster] getName] [expr {{[lindex $loc 0] / double($dbu)}}] [expr {{[lindex $loc 1] / double($dbu)}}] [$inst getOrient]"
}}
puts "DONE"
"""

NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?)"
ROW_LINE = re.compile(rf"^ROW {NUMBER} {NUMBER} {NUMBER}$")
INST_LINE = re.compile(rf"^INST (\S+) {NUMBER} {NUMBER} (R0|R90|R180|R270|MX|MY|MXR90|MYR90)$")


class TapError(RuntimeError):
    pass


def parse(text):
    """Rows and TAPs from the script's output: {row y: (x min, x max, [(x, orient)])}."""
    rows = {}
    taps = []
    done = False
    for line in text.splitlines():
        if not line.startswith(("ROW", "INST", "DONE")):
            continue
        if line == "DONE":
            done = True
            continue
        row = ROW_LINE.match(line)
        inst = INST_LINE.match(line)
        if row:
            start, y, end = (round(float(value), 4) for value in row.groups())
            rows[y] = (start, end, [])
        elif inst:
            master, x, y, orient = inst.groups()
            if master != "TAP":
                raise TapError(f"tapcell placed {master}, not TAP")
            taps.append((round(float(x), 4), round(float(y), 4), orient))
        else:
            raise TapError(f"unparsed OpenROAD line: {line}")
    if not done:
        raise TapError("OpenROAD output ends before the placement was listed")
    if not rows or not taps:
        raise TapError("OpenROAD listed no rows or no TAPs")
    for x, y, orient in taps:
        if y not in rows:
            raise TapError(f"TAP at ({x}, {y}) sits on no row")
        rows[y][2].append((x, orient))
    return rows


def place(core_width, row_count, folder, distance=None, template=None, library_lef=None):
    """Run OpenROAD's tapcell on an empty core and return its rows and TAPs."""
    template = template or row_template.get()
    distance = template.tap_distance if distance is None else distance
    openroad = shutil.which("openroad")
    if openroad is None:
        raise TapError("openroad is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(__file__).resolve().parents[1]
    library_lef = Path(library_lef or root / "lef" / "avstore.lef")
    if not library_lef.is_file():
        raise TapError(f"{library_lef} not found")
    margin = 2 * template.site_width * 5
    margin_y = 2 * template.row_height
    (folder / "empty.v").write_text("module empty ();\nendmodule\n")
    script = SCRIPT.format(
        tech_lef=kit_rules.kit_path(row_template.TECH_LEF), library_lef=library_lef.resolve(),
        die_x=round(core_width + 2 * margin, 4), die_y=round(row_count * template.row_height + 2 * margin_y, 4),
        margin=margin, margin_y=margin_y, core_x=round(margin + core_width, 4),
        core_y=round(margin_y + row_count * template.row_height, 4),
        site=row_template.SITE_NAME, distance=distance)
    (folder / "tapcell.tcl").write_text(script)
    result = subprocess.run([openroad, "-no_init", "-exit", "tapcell.tcl"], cwd=folder,
                            env=kit_rules.tool_env(), capture_output=True, text=True,
                            timeout=RUN_LIMIT, stdin=subprocess.DEVNULL)
    (folder / "tapcell.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TapError(f"openroad exited {result.returncode}; see {folder / 'tapcell.out'}")
    return parse(result.stdout)


def tie_spans(taps, tie, tap_width):
    """Tie extents along the row, mirrored with the TAP where it is flipped."""
    left, right = tie
    spans = []
    for x, orient in sorted(taps):
        if orient in MIRRORED:
            spans.append((x + tap_width - right, x + tap_width - left))
        else:
            spans.append((x + left, x + right))
    return spans


def farthest(row_start, row_end, spans):
    """Largest distance along a row from any point to its nearest tie."""
    if not spans:
        raise TapError("a row without ties")
    spans = sorted(spans)
    worst = max(spans[0][0] - row_start, row_end - spans[-1][1], 0.0)
    for (_, right), (left, _) in zip(spans, spans[1:]):
        worst = max(worst, (left - right) / 2)
    return worst


def worst_distances(rows, template=None):
    """Farthest point from a substrate tie and from a well tie over all rows."""
    template = template or row_template.get()
    substrate = (template.substrate_tie[0], template.substrate_tie[2])
    well = (template.well_tie[0], template.well_tie[2])
    worst = {"substrate": (0.0, None), "well": (0.0, None)}
    for y, (start, end, taps) in sorted(rows.items()):
        for kind, tie in (("substrate", substrate), ("well", well)):
            distance = farthest(start, end, tie_spans(taps, tie, template.tap_width))
            if distance > worst[kind][0]:
                worst[kind] = (distance, y)
    return worst
