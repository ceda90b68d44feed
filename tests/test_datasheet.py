"""Datasheet pages."""

import os
from pathlib import Path

import klayout.db as db
import matplotlib.text
import pytest

from avstore.char import datasheet
from avstore.layout.assemble import DBU, LAYERS

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
LIBRARIES = {TYPICAL: CASES / f"avstore_{TYPICAL}.lib", SLOW: CASES / f"avstore_{SLOW}.lib"}
KIT_LIBRARY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
HEIGHT = 3.36

# a rough inverter: two diffusions, one gate, rails and an output strap
INVERTER = {
    "Activ": [(0.30, 0.30, 1.10, 1.00), (0.30, 2.20, 1.10, 3.00)],
    "GatPoly": [(0.60, 0.10, 0.73, 3.20)],
    "Cont": [(0.35, 0.50, 0.51, 0.66), (0.35, 2.50, 0.51, 2.66)],
    "Metal1": [(0.90, 0.40, 1.10, 3.00)],
}
INVERTER_LABELS = {"A": (0.66, 1.50), "Y": (1.00, 1.70)}


def write_gds(path, name, width, drawn=None, labels=None):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)

    # add the row frame, then the cell's own shapes
    frame = {
        "prBoundary": [(0, 0, width, HEIGHT)],
        "NWell": [(-0.1, 1.9, width + 0.1, HEIGHT + 0.14)],
        "pSD": [(0, 0, width, 1.6)],
        "Metal1": [(0, -0.13, width, 0.13), (0, HEIGHT - 0.13, width, HEIGHT + 0.13)],
    }
    for layer, boxes in [*frame.items(), *(drawn or {}).items()]:
        for box in boxes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))

    # label the rails and signal pins
    texts = top.shapes(layout.layer(*LAYERS["Metal1.text"]))
    points = {"VSS": (width / 2, 0), "VDD": (width / 2, HEIGHT), **(labels or {})}
    for text, (x, y) in points.items():
        texts.insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def inverter_gds(folder, name="INV_1"):
    return write_gds(folder / f"{name}.gds", name, 1.44, INVERTER, INVERTER_LABELS)


def page_lines(figure):
    return [artist.get_text() for artist in figure.findobj(matplotlib.text.Text) if artist.get_text()]


def test_inverter_page_is_written_and_reproducible(tmp_path):
    gds = inverter_gds(tmp_path)
    first = datasheet.write("INV_1", LIBRARIES, gds, tmp_path / "INV_1.pdf")
    second = datasheet.write("INV_1", LIBRARIES, gds, tmp_path / "again" / "INV_1.pdf")
    data = first.read_bytes()
    print(f"INV_1: {len(data)} bytes, second run identical: {data == second.read_bytes()}")
    assert data.startswith(b"%PDF") and len(data) > 5000
    assert data == second.read_bytes(), "two runs gave different PDF bytes"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["INV_1.gds", "INV_1.pdf", "again"]


def test_filler_page_is_written(tmp_path):
    gds = write_gds(tmp_path / "FILL1.gds", "FILL1", 0.48)
    lines = page_lines(datasheet.page("FILL1", LIBRARIES, gds))
    out = datasheet.write("FILL1", LIBRARIES, gds, tmp_path / "FILL1.pdf")
    print(f"FILL1: {out.stat().st_size} bytes")
    assert out.read_bytes().startswith(b"%PDF")
    assert "no logic" in lines and "no timing arcs" in lines
    assert any(line.startswith("Area 1.6128 um2, 1 site of") for line in lines), lines


def test_page_text_shows_function_area_and_delays(tmp_path):
    lines = page_lines(datasheet.page("INV_1", LIBRARIES, inverter_gds(tmp_path)))

    def rows(*words):
        return [line for line in lines if all(word in line.split() for word in words)]

    # check the fall delay at the smallest slew and load, 0.0217 ns typical and 0.0389 ns slow
    print(f"function and area: {[line for line in lines if line.startswith(('Y =', 'Area'))]}")
    print(f"delay rows: {rows(TYPICAL, '21.7') + rows(SLOW, '38.9')}")
    assert "Y = !A" in lines
    assert any(line.startswith("Area 4.8384 um2, 3 sites") for line in lines)
    assert rows("A", "->", "Y", TYPICAL, "21.7"), "typical fall delay"
    assert rows(SLOW, "38.9"), "slow fall delay"
    assert rows("A", "52.4", "2050.0"), "leakage of state A"
    assert any("avstore.char.datasheet" in line and "INV_1.gds" in line for line in lines), "footer"


def test_missing_gds_names_the_cell(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="INV_1") as caught:
        datasheet.write("INV_1", LIBRARIES, tmp_path / "INV_1.gds", tmp_path / "INV_1.pdf")
    print(f"caught: {caught.value}")
    assert not (tmp_path / "INV_1.pdf").exists()


def test_cell_absent_from_liberty_names_the_cell(tmp_path):
    gds = inverter_gds(tmp_path, "NAND2_1")
    with pytest.raises(datasheet.DatasheetError, match="NAND2_1 is not in") as caught:
        datasheet.write("NAND2_1", LIBRARIES, gds, tmp_path / "NAND2_1.pdf")
    print(f"caught: {caught.value}")
    assert not (tmp_path / "NAND2_1.pdf").exists()


def test_truncated_liberty_fails(tmp_path):
    text = LIBRARIES[TYPICAL].read_text()
    truncated = tmp_path / f"avstore_{TYPICAL}.lib"
    truncated.write_text(text[:len(text) // 2])
    libraries = {**LIBRARIES, TYPICAL: truncated}
    with pytest.raises(datasheet.DatasheetError, match="INV_1.*cannot be parsed") as caught:
        datasheet.write("INV_1", libraries, inverter_gds(tmp_path), tmp_path / "INV_1.pdf")
    print(f"caught: {caught.value}")
    assert not (tmp_path / "INV_1.pdf").exists()


def test_sequential_cell_shows_setup_and_hold(tmp_path):
    name = "sg13g2_dfrbp_1"
    gds = write_gds(tmp_path / f"{name}.gds", name, 13.92)
    lines = page_lines(datasheet.page(name, {TYPICAL: KIT_LIBRARY}, gds))
    checks = [line for line in lines if "setup_rising" in line or "hold_rising" in line]
    print(f"{name}: {checks}")
    assert "Setup and hold (ps) at the first table point" in lines
    assert len(checks) == 2
    assert any(line.startswith("ff (IQ, IQN)") for line in lines)


def test_command_line_writes_one_page_per_cell(tmp_path, capsys):
    folder = tmp_path / "gds"
    folder.mkdir()
    inverter_gds(folder)
    write_gds(folder / "FILL1.gds", "FILL1", 0.48)
    out = tmp_path / "datasheets"
    arguments = [argument for path in LIBRARIES.values() for argument in ("--lib", str(path))]
    status = datasheet.main(arguments + ["--gds-dir", str(folder), "--out", str(out), "INV_1", "FILL1"])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert printed.splitlines() == [f"datasheet: INV_1 -> {out / 'INV_1.pdf'}",
                                    f"datasheet: FILL1 -> {out / 'FILL1.pdf'}"]

    # fail the run for a cell without a GDS
    empty = tmp_path / "empty"
    empty.mkdir()
    status = datasheet.main(arguments + ["--gds-dir", str(empty), "--out", str(empty), "FILL1"])
    error = capsys.readouterr().err
    print(error)
    assert status != 0 and "FILL1: GDS" in error
    assert not (empty / "FILL1.pdf").exists()
