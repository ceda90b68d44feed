"""Via1 pads beside the rails."""

import dataclasses

import pytest

from avstore import rules as kit_rules
from avstore import template as row_template


def nm(value):
    return round(value * 1000)


def rail_space(row, track):
    """Metal1 space in nm from a Via1 pad on a track to the nearer rail."""
    pad = nm(row.pad) / 2
    rail = nm(row.rail_width) / 2
    centre = nm(row.track(track))
    if track <= row_template.TRACKS // 2:
        return (centre - pad) - rail
    return (nm(row.row_height) - rail) - (centre + pad)


def test_pad_is_via1_with_its_enclosure(row, rule_table):
    pad = rule_table["V1.a"] + 2 * rule_table["V1.c"]
    assert nm(row.pad) == nm(pad), f"template pad {row.pad} um, V1.a + 2 V1.c = {pad:.3f} um"


@pytest.mark.parametrize("track, rail", [(1, "VSS"), (7, "VDD")], ids=["track1-VSS", "track7-VDD"])
def test_pad_clears_rail(track, rail, row, rule_table):
    space = rail_space(row, track)
    limit = nm(rule_table["M1.b"])
    print(f"track {track}: {space:g} nm to {rail}, rail {row.rail_width} um, M1.b {limit} nm")
    assert space >= limit, \
        f"Via1 pad on track {track} is {space:g} nm from {rail}, M1.b is {limit} nm"


# grid steps added to the rail width and to the row height, and the rails then too close
CHANGES = {
    "rail-edges-1-step-out-at-limit": (2, 0, []),
    "rail-edges-2-steps-out-past-limit": (4, 0, ["VSS", "VDD"]),
    "row-2-steps-lower-past-limit": (0, -2, ["VDD"]),
}


@pytest.mark.parametrize("change", list(CHANGES))
def test_wider_rail_is_caught(change, row, rule_table):
    # The template keeps one grid step to spare, so each rail edge must move out
    # two steps (a 0.28 um rail) before a pad comes closer than M1.b.
    width_steps, height_steps, close = CHANGES[change]
    changed = dataclasses.replace(row, rail_width=round(row.rail_width + width_steps * row.grid, 4),
                                  row_height=round(row.row_height + height_steps * row.grid, 4))
    measured = {rail: rail_space(changed, track) for track, rail in ((1, "VSS"), (7, "VDD"))}
    print(f"rail {changed.rail_width} um, row {changed.row_height} um: pads {measured} nm from the rails, "
          f"M1.b {nm(rule_table['M1.b'])} nm")
    if not close:
        spaces = row_template.check_rails(changed)
        print(f"check_rails: {spaces} um")
        assert {rail: nm(space) for rail, space in spaces.items()} == measured
        return
    with pytest.raises(kit_rules.KitError, match="M1.b") as error:
        row_template.check_rails(changed)
    print(f"check_rails: {error.value}")
    named = [rail for rail in ("VSS", "VDD") if f"beside {rail}" in str(error.value)]
    assert named == close, f"check_rails names {named}, expected {close}"
