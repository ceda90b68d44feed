"""Devices narrower than a diffusion contact."""

import klayout.db as db
import pytest

from avstore.layout import assemble, magic, source

LENGTH = 0.13
NARROW = 0.15
DBU = assemble.DBU


def flare(rule_table):
    return rule_table["Cnt.a"] + 2 * rule_table["Cnt.c"]


def layer(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    shapes = db.Region()
    index = layout.find_layer(*assemble.LAYERS[name])
    if index is not None:
        shapes.insert(layout.top_cell().begin_shapes_rec(index))
    return shapes.merged()


@pytest.mark.parametrize("kind", ["n", "p"])
def test_flared_device_geometry(kind, row, rule_table):
    cell = source.Cell("PROBE", sites=6, template=row)
    place = cell.nmos if kind == "n" else cell.pmos
    device = place("M0", x=1.2, w=NARROW)
    pitch = LENGTH + 2 * rule_table["Gat.d"] + flare(rule_table)
    left, bottom, right, top = device.activ()
    print(f"{kind}: Activ {left} {bottom} {right} {top}, pitch {device.pitch}, diffusions {device.diffusions()}")
    assert device.flared
    assert device.pitch == pytest.approx(pitch, abs=1e-9)
    assert device.diffusions() == pytest.approx([1.2 - pitch / 2, 1.2 + pitch / 2], abs=1e-9)
    assert top - bottom == pytest.approx(flare(rule_table), abs=1e-9)
    assert device.y_centre == pytest.approx((bottom + top) / 2, abs=1e-9)
    if kind == "n":
        assert bottom == pytest.approx(row.nmos_bottom, abs=1e-9)
    else:
        assert top == pytest.approx(row.pmos_top, abs=1e-9)


def test_wide_device_is_not_flared(row, rule_table):
    cell = source.Cell("PROBE", sites=6, template=row)
    device = cell.nmos("M0", x=1.2, w=flare(rule_table))
    print(f"w = {device.w}: Activ {device.activ()}, pitch {device.pitch}")
    assert not device.flared
    assert device.activ() == (round(1.2 - row.half_span(LENGTH), 4), row.nmos_bottom,
                              round(1.2 + row.half_span(LENGTH), 4), round(row.nmos_bottom + device.w, 4))
    assert device.pitch == pytest.approx(row.contacted_pitch, abs=1e-9)


def test_flared_stack_shares_its_contacts(row, tmp_path):
    cell = source.Cell("PROBE", sites=6, template=row)
    first = cell.nmos("M0", x=1.0, w=NARROW)
    second = cell.nmos("M1", x=round(1.0 + first.pitch, 4), w=NARROW)
    cell.pmos("M2", x=1.0, w=NARROW)
    paths = magic.generate(cell.devices, tmp_path / "devices")
    gds = assemble.assemble(cell, paths, tmp_path / "PROBE.gds")

    contacts = layer(gds, "Cont")
    sizes = sorted({(box.width(), box.height()) for box in (polygon.bbox() for polygon in contacts.each())})
    print(f"contacts {contacts.count()}, sizes {sizes} dbu")
    side = round(row.contact / DBU)
    assert contacts.count() == 5, f"{contacts.count()} contacts, expected 5 with one shared"
    assert sizes == [(side, side)], f"contact sizes {sizes} dbu, expected one {side} square"

    activ = layer(gds, "Activ")
    expected = db.Region()
    for device in cell.devices:
        expected.insert(assemble.to_box(device.activ()))
    print(f"Activ bounding boxes {[polygon.bbox() for polygon in activ.each()]}")
    assert activ.bbox() == expected.bbox()
    assert activ.count() == 2, "the stacked pair did not merge into one diffusion"
