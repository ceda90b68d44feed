"""Metal2 and Via1 inside a cell."""

from pathlib import Path

import klayout.db as db

from avstore.layout import abstract, assemble, source

CASES = Path(__file__).resolve().parent / "cases" / "abstract"
CELL = "LPIN"
DBU = assemble.DBU

# a Metal2 link between two Via1 on Metal1 of one inner net
LANDINGS = [(0.62, 0.80, 0.83, 1.09), (0.62, 2.00, 0.83, 2.29)]
LINK = (0.625, 0.85, 0.825, 2.24)
VIAS = [(0.725, 0.945), (0.725, 2.145)]


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def build(row, tmp_path, with_link=True):
    cell = source.Cell(CELL, sites=4, template=row)
    cell.pin_on_column("A", 0, 3, 4)
    cell.pin_on_column("Z", 3, 3, 4)
    if with_link:
        for landing in LANDINGS:
            cell.metal1(*landing)
        for x, y in VIAS:
            cell.via1(x, y)
        cell.metal2(*LINK)
    return assemble.assemble(cell, {}, tmp_path / f"{CELL}.gds")


def layer(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    shapes = db.Region()
    index = layout.find_layer(*assemble.LAYERS[name])
    if index is not None:
        shapes.insert(layout.top_cell().begin_shapes_rec(index))
    return shapes.merged()


def obstruction(text, name):
    """RECTs of one layer in the OBS section, in um."""
    found = []
    inside = False
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["OBS"]:
            inside = True
        elif inside and words[:1] == ["END"]:
            inside = False
        elif inside and words[:1] == ["LAYER"]:
            current = words[1]
        elif inside and words[:1] == ["RECT"] and current == name:
            found.append(tuple(float(word) for word in words[1:5]))
    return found


def test_metal2_and_via1_reach_the_gds(row, tmp_path):
    gds = build(row, tmp_path)
    metal2 = layer(gds, "Metal2")
    vias = layer(gds, "Via1")
    print(f"Metal2 {list(metal2.each())}, Via1 {list(vias.each())}")
    assert (metal2 ^ db.Region(box(*LINK))).is_empty(), f"Metal2 is {list(metal2.each())}"
    assert vias.count() == 2, f"{vias.count()} Via1 drawn, 2 placed"
    for polygon in vias.each():
        size = polygon.bbox()
        assert size.width() == size.height() == round(row.via1 / DBU), f"Via1 {size} is not {row.via1} um"


def test_metal2_is_obstruction(row, tmp_path):
    gds = build(row, tmp_path)
    text = abstract.macro(CELL, gds, CASES / f"{CELL}.cdl")
    print(text)
    rects = obstruction(text, "Metal2")
    assert rects == [LINK], f"Metal2 OBS is {rects}, drawn {LINK}"
    metal1 = obstruction(text, "Metal1")
    covered = db.Region()
    for rect in metal1:
        covered.insert(box(*rect))
    landings = db.Region()
    for rect in LANDINGS:
        landings.insert(box(*rect))
    assert (covered.merged() ^ landings.merged()).is_empty(), f"Metal1 OBS is {metal1}, drawn {LANDINGS}"


def test_no_metal2_no_metal2_obstruction(row, tmp_path):
    gds = build(row, tmp_path, with_link=False)
    text = abstract.macro(CELL, gds, CASES / f"{CELL}.cdl")
    print(text)
    assert "Metal2" not in text, f"a cell without Metal2 names it in\n{text}"
    assert "OBS" not in text, f"a cell without inner metal has an OBS in\n{text}"


def test_metal2_keeps_off_the_rails(row):
    keepout = row.metal2_keepout
    top = row.row_height - keepout
    print(f"Metal2 keep-out from each rail: {keepout} um")
    cell = source.Cell(CELL, sites=4, template=row)
    cell.metal2(0.6, keepout, 0.8, top)
    for y1, y2 in ((keepout - 0.005, 1.0), (2.0, top + 0.005)):
        try:
            cell.metal2(0.6, y1, 0.8, y2)
        except source.SourceError as error:
            print(f"Metal2 from {y1:g} to {y2:g} um: {error}")
        else:
            raise AssertionError(f"Metal2 from {y1:g} to {y2:g} um was accepted")
