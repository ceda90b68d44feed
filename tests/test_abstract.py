"""LEF pins and obstructions."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from avstore.layout import abstract
from avstore.layout.assemble import DBU, LAYERS

CASES = Path(__file__).resolve().parent / "cases" / "abstract"
CELL = "LPIN"
WIDTH = 1.92
HEIGHT = 3.36
RAIL = 0.13

# an L of two touching rectangles labelled on one arm only
L_PIN = [(0.30, 0.60, 0.51, 2.00), (0.51, 0.60, 1.00, 0.81)]
Z_PIN = [(1.30, 1.00, 1.51, 2.50)]
LOOSE = [(0.70, 2.30, 1.10, 2.80)]
VSS_RAIL = [(0, -RAIL, WIDTH, RAIL)]
VDD_RAIL = [(0, HEIGHT - RAIL, WIDTH, HEIGHT + RAIL)]
METAL1 = L_PIN + Z_PIN + LOOSE + VSS_RAIL + VDD_RAIL
LABELS = {"A": (0.405, 1.50), "Z": (1.405, 1.75), "VSS": (0.96, 0.0), "VDD": (0.96, HEIGHT)}


def dbu(value):
    return round(value / DBU)


def region(boxes):
    shapes = db.Region()
    for x1, y1, x2, y2 in boxes:
        shapes.insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
    return shapes


def write_gds(path, metal1=METAL1, labels=LABELS):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(region(metal1))
    top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(region([(0, 0, WIDTH, HEIGHT)]))
    texts = top.shapes(layout.layer(*LAYERS["Metal1.text"]))
    for name, points in labels.items():
        for x, y in points if isinstance(points, list) else [points]:
            texts.insert(db.Text(name, db.Trans(dbu(x), dbu(y))))
    layout.write(str(path))
    return path


def lef_rects(text):
    """RECTs of each PIN and of OBS, in database units."""
    sections = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
        elif words[:1] == ["OBS"]:
            current = "OBS"
        elif words[:1] == ["END"] and current in (words[1:2] or ["OBS"]):
            current = None
        elif words[:1] == ["RECT"] and current:
            x1, y1, x2, y2 = (float(word) for word in words[1:5])
            sections.setdefault(current, []).append((x1, y1, x2, y2))
    return sections


def check_cover(name, rects, expected):
    drawn = region(rects)
    wanted = region(expected).merged()
    assert (drawn.merged() ^ wanted).is_empty(), \
        f"{name}: RECTs {rects} do not cover exactly {list(wanted.each())}"
    area = sum(dbu(x2 - x1) * dbu(y2 - y1) for x1, y1, x2, y2 in rects)
    assert area == wanted.area(), f"{name}: RECTs add up to {area} dbu2, the metal is {wanted.area()} dbu2"


def test_pins_hold_whole_net_and_obs_only_other_metal(tmp_path):
    gds = write_gds(tmp_path / f"{CELL}.gds")
    text = abstract.macro(CELL, gds, CASES / f"{CELL}.cdl")
    print(text)
    rects = lef_rects(text)

    # check each pin against its own Metal1
    for name, expected in [("A", L_PIN), ("Z", Z_PIN), ("VSS", VSS_RAIL), ("VDD", VDD_RAIL)]:
        assert name in rects, f"PIN {name} has no RECT in\n{text}"
        check_cover(f"PIN {name}", rects[name], expected)

    # check OBS holds the unlabelled shape and no pin metal
    assert "OBS" in rects, f"no OBS in\n{text}"
    check_cover("OBS", rects["OBS"], LOOSE)
    overlap = region(rects["OBS"]) & region(L_PIN + Z_PIN + VSS_RAIL + VDD_RAIL)
    assert overlap.is_empty(), f"OBS covers pin metal {list(overlap.each())}"

    # check directions from .PININFO
    for name, direction in [("A", "INPUT"), ("Z", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")]:
        pattern = r"PIN %s\n\s+DIRECTION %s ;" % (name, direction)
        assert re.search(pattern, text), f"PIN {name} is not {direction} in\n{text}"


def test_split_nets_keeps_the_whole_polygon(tmp_path):
    metal1 = region(METAL1).merged()
    labels = [(name, db.Point(dbu(x), dbu(y))) for name, (x, y) in LABELS.items()]
    nets, obstruction = abstract.split_nets(metal1, labels, tmp_path / "none.gds")
    print(f"nets {sorted(nets)}, obstruction {list(obstruction.each())}")
    assert (nets["A"] ^ region(L_PIN).merged()).is_empty(), \
        f"net A is {list(nets['A'].each())}, drawn {L_PIN}"
    assert (obstruction ^ region(LOOSE)).is_empty(), f"obstruction is {list(obstruction.each())}"


FAULTS = {
    "two-labels-one-shape": (
        {"labels": dict(LABELS, Z=[LABELS["Z"], (0.90, 0.70)])}, f"{CELL}.cdl",
        "labels A and Z share one Metal1 shape"),
    "port-without-label": (
        {"labels": {name: point for name, point in LABELS.items() if name != "Z"}}, f"{CELL}.cdl",
        "ports ['Z'] have no label"),
    "label-not-a-port": (
        {"labels": dict(LABELS, B=(0.90, 2.55))}, f"{CELL}.cdl",
        "labels ['B'] are not ports"),
    "label-off-metal1": (
        {"labels": dict(LABELS, A=(0.10, 1.50))}, f"{CELL}.cdl",
        "label A is not on Metal1"),
    "cdl-without-pininfo": (
        {}, f"{CELL}_no_pininfo.cdl",
        f"no .SUBCKT {CELL} with a .PININFO line"),
}


@pytest.mark.parametrize("case", list(FAULTS), ids=list(FAULTS))
def test_fault_is_named(case, tmp_path):
    changes, cdl, cause = FAULTS[case]
    gds = write_gds(tmp_path / f"{CELL}.gds", **changes)
    with pytest.raises(abstract.AbstractError) as caught:
        abstract.macro(CELL, gds, CASES / cdl)
    message = str(caught.value)
    print(f"{case}: {message}")
    assert cause in message, f"{case}: message {message!r} does not say {cause!r}"
    named = gds.name if cdl == f"{CELL}.cdl" else cdl
    assert named in message, f"{case}: message {message!r} does not name {named}"
