"""Tap arithmetic at the row ends."""

import dataclasses
import math

import numpy as np
import pytest

from avstore import template as row_template

STEP = 0.005

ROWS = {
    "two-taps": lambda t: 2 * t.tap_width,
    "two-taps-and-a-site": lambda t: 2 * t.tap_width + t.site_width,
    "longest-without-interior-tap": lambda t: t.tap_distance + 2 * t.tap_width - t.site_width,
    "first-interior-tap": lambda t: t.tap_distance + 2 * t.tap_width,
    "1d": lambda t: t.tap_distance,
    "2d": lambda t: 2 * t.tap_distance,
    "3d": lambda t: 3 * t.tap_distance,
    "4d": lambda t: 4 * t.tap_distance,
    "10d": lambda t: 10 * t.tap_distance,
    "longest-last-gap": lambda t: 3 * t.tap_distance + 2 * t.tap_width - t.site_width,
    "long-500um": lambda t: math.floor(500 / t.site_width) * t.site_width,
    "long-2000um": lambda t: math.floor(2000 / t.site_width) * t.site_width,
}


def site_widths(row, longest):
    """Every whole-site core width from two TAPs up to longest."""
    first = 2 * row.tap_sites
    last = math.floor(longest / row.site_width)
    return [round(sites * row.site_width, 4) for sites in range(first, last + 1)]


def tie_spans(core_width, row):
    left, _, right, _ = row.substrate_tie
    return [(edge + left, edge + right) for edge in row_template.tap_columns(core_width, row)]


def sampled_farthest(core_width, row):
    """Largest distance to the nearest tie over the row, sampled at 5 nm."""
    points = np.arange(0.0, core_width + STEP / 2, STEP)
    spans = np.array(tie_spans(core_width, row))
    outside = np.maximum(spans[:, :1] - points, points - spans[:, 1:])
    distance = np.clip(outside, 0.0, None).min(axis=0)
    worst = int(distance.argmax())
    return float(distance[worst]), float(points[worst])


def worst_row(row, longest):
    """Core width with the largest farthest_from_tie, and that distance."""
    return max(((row_template.farthest_from_tie(width, row), width)
                for width in site_widths(row, longest)))


@pytest.mark.parametrize("case", list(ROWS), ids=list(ROWS))
def test_row_stays_within_latchup(case, row):
    core_width = round(ROWS[case](row), 4)
    edges = row_template.tap_columns(core_width, row)
    print(f"{case}: core {core_width} um, TAPs at {edges}")

    # check the endcaps and that TAPs sit on sites without overlap
    assert edges[0] == 0.0 and edges[-1] == pytest.approx(core_width - row.tap_width), \
        f"{case}: endcaps at {edges[0]} and {edges[-1]} um, row is {core_width} um"
    for edge in edges:
        sites = edge / row.site_width
        assert abs(sites - round(sites)) < 1e-6, f"{case}: TAP at {edge} um is off the site grid"
    for left, right in zip(edges, edges[1:]):
        assert right >= left + row.tap_width - 1e-6, \
            f"{case}: TAPs at {left} and {right} um overlap ({row.tap_width} um wide)"

    # check the first and last gap on their own
    spans = tie_spans(core_width, row)
    first = (spans[1][0] - spans[0][1]) / 2
    last = (spans[-1][0] - spans[-2][1]) / 2
    assert first <= row.latchup, f"{case}: first gap {first:.3f} um from a tie, limit {row.latchup} um"
    assert last <= row.latchup, f"{case}: last gap {last:.3f} um from a tie, limit {row.latchup} um"

    # compare the arithmetic with a sampled row, ends included
    farthest = row_template.farthest_from_tie(core_width, row)
    sampled, where = sampled_farthest(core_width, row)
    assert farthest <= row.latchup, \
        f"{case}: farthest_from_tie {farthest:.3f} um, limit {row.latchup} um"
    assert sampled <= row.latchup, \
        f"{case}: x = {where:.3f} um is {sampled:.3f} um from a tie, limit {row.latchup} um"
    assert abs(farthest - sampled) <= STEP, \
        f"{case}: farthest_from_tie {farthest:.3f} um, sampled {sampled:.3f} um at x = {where:.3f} um"


def test_every_row_width_stays_within_latchup(row):
    distance, width = worst_row(row, 6 * row.tap_distance + 2 * row.tap_width)
    print(f"worst row {width} um: {distance:.3f} um from a tie")
    assert distance <= row.latchup, \
        f"row of {width} um has a point {distance:.3f} um from a tie, limit {row.latchup} um"


def test_template_distance_leaves_a_tap_inside_latchup(row):
    reach = row.tap_distance + row.tap_width
    assert reach <= row.latchup + 1e-9, \
        f"tap distance {row.tap_distance} um plus TAP {row.tap_width} um is {reach:.3f} um, limit {row.latchup} um"


@pytest.mark.parametrize("extra_sites, passes", [(0, True), (1, False)],
                         ids=["one-site-inside-limit", "one-site-past-limit"])
def test_tap_distance_past_latchup_is_caught(extra_sites, passes, row):
    # The last gap is longest when one more interior tap just misses the right
    # endcap, a row of 3d + 2 TAP - 1 site. Half that gap is d plus half of
    # (TAP - site - tie length), which sets the largest d on the site grid.
    left, _, right, _ = row.substrate_tie
    offset = (row.tap_width - row.site_width - (right - left)) / 2
    limit_sites = math.floor((row.latchup - offset) / row.site_width + 1e-6)
    distance = round((limit_sites + extra_sites) * row.site_width, 4)
    wide = dataclasses.replace(row, tap_distance=distance)

    # sweep every row width up to a few tap pitches
    farthest, width = worst_row(wide, 6 * distance + 2 * wide.tap_width)
    print(f"tap distance {distance} um: worst row {width} um, {farthest:.3f} um from a tie")
    if passes:
        assert farthest <= row.latchup, \
            f"tap distance {distance} um: row of {width} um reaches {farthest:.3f} um, limit {row.latchup} um"
        assert row.tap_distance <= distance, \
            f"template tap distance {row.tap_distance} um is past the {distance} um limit"
    else:
        assert farthest > row.latchup, \
            f"tap distance {distance} um: worst row {width} um reaches only {farthest:.3f} um, limit {row.latchup} um"
        end = round(3 * distance + 2 * wide.tap_width - wide.site_width, 4)
        at_end = row_template.farthest_from_tie(end, wide)
        assert at_end > row.latchup, \
            f"tap distance {distance} um: row of {end} um reaches {at_end:.3f} um, limit {row.latchup} um"
