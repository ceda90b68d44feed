"""Devices with shortened diffusion contacts."""

import pytest

from avstore.layout import assemble, magic, source

DBU = assemble.DBU


def test_short_contacts_end_the_metal_sooner(row, tmp_path):
    cell = source.Cell("PROBE", sites=6, template=row)
    full = cell.pmos("M0", x=0.72, w=1.12)
    short = cell.pmos("M1", x=2.16, w=1.12, coverage=90)
    assert full.cell_name() != short.cell_name()
    paths = magic.generate(cell.devices, tmp_path / "devices")

    drawn = {device.name: assemble.read_device(paths[device.key()]) for device in (full, short)}
    for name, regions in drawn.items():
        metal = [polygon.bbox() for polygon in regions["Metal1"].merged().each()]
        print(f"{name}: {regions['Cont'].count()} contacts, Metal1 columns "
              f"{[round(box.height() * DBU, 3) for box in metal]} um tall, Activ {regions['Activ'].bbox()}")
    assert drawn["M1"]["Cont"].count() == drawn["M0"]["Cont"].count()
    assert drawn["M1"]["Activ"].bbox() == drawn["M0"]["Activ"].bbox()
    assert drawn["M1"]["Metal1"].bbox().height() < drawn["M0"]["Metal1"].bbox().height()


@pytest.mark.parametrize("coverage", [10, 101])
def test_coverage_outside_the_generator_range_names_the_device(coverage, row):
    cell = source.Cell("PROBE", sites=6, template=row)
    with pytest.raises(source.SourceError, match="M0 asks for") as error:
        cell.nmos("M0", x=0.72, w=0.74, coverage=coverage)
    print(error.value)
