"""Via1 pads beside the rails."""

import dataclasses

import pytest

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


@pytest.mark.parametrize("steps, passes", [(1, True), (2, False)],
                         ids=["rail-edges-1-step-out-at-limit", "rail-edges-2-steps-out-past-limit"])
@pytest.mark.parametrize("track", [1, 7], ids=["track1", "track7"])
def test_wider_rail_is_caught(track, steps, passes, row, rule_table):
    # The template keeps one grid step to spare, so each rail edge must move out
    # two steps (a 0.28 um rail) before a pad comes closer than M1.b.
    wider = dataclasses.replace(row, rail_width=round(row.rail_width + 2 * steps * row.grid, 4))
    space = rail_space(wider, track)
    limit = nm(rule_table["M1.b"])
    print(f"rail {wider.rail_width} um, track {track}: {space:g} nm, M1.b {limit} nm")
    if passes:
        assert space >= limit, f"rail {wider.rail_width} um: pad {space:g} nm from the rail, M1.b {limit} nm"
    else:
        assert space < limit, \
            f"rail {wider.rail_width} um: pad {space:g} nm from the rail passes M1.b {limit} nm"
