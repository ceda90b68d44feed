"""Latch-up distances of rows tapped by OpenROAD."""

import pytest

from avstore import taps

# core widths in sites: shortest row, rows around one and two tap
# distances, and long rows with many interior taps
ROWS = {
    "two-taps": 6,
    "one-distance": 41,
    "two-distances": 78,
    "two-distances-and-a-tap": 82,
    "long": 420,
}


@pytest.fixture(scope="module")
def placed(tmp_path_factory, row):
    runs = {}
    for case, sites in ROWS.items():
        width = round(sites * row.site_width, 4)
        runs[case] = (width, taps.place(width, 4, tmp_path_factory.mktemp(case), template=row))
    return runs


@pytest.mark.parametrize("case", list(ROWS), ids=list(ROWS))
def test_rows_stay_within_latchup(case, placed, row):
    width, rows = placed[case]
    worst = taps.worst_distances(rows, row)
    for kind, limit in (("substrate", row.latchup), ("well", row.latchup)):
        distance, y = worst[kind]
        print(f"{case}: core {width} um, farthest from a {kind} tie {distance:.3f} um "
              f"in the row at y = {y} um, limit {limit} um")
        assert distance <= limit, f"{case}: {kind} tie {distance:.3f} um away, limit {limit} um"


def test_every_row_starts_and_ends_with_a_tap(placed, row):
    for case, (width, rows) in placed.items():
        for y, (start, end, found) in rows.items():
            edges = sorted(x for x, _ in found)
            print(f"{case}: row {y} um, TAPs at {edges}")
            assert edges[0] == pytest.approx(start), f"{case}: row {y} starts without a TAP"
            assert edges[-1] + row.tap_width == pytest.approx(end), f"{case}: row {y} ends without a TAP"


def test_plan_first_distance_breaks_latchup(tmp_path, row):
    # the design review's failing case: tapcell -distance 38.4
    rows = taps.place(round(200 * row.site_width, 4), 4, tmp_path, distance=38.4, template=row)
    distance, y = taps.worst_distances(rows, row)["substrate"]
    print(f"-distance 38.4: farthest from a substrate tie {distance:.3f} um, limit {row.latchup} um")
    assert distance > row.latchup


@pytest.mark.parametrize("spans", [[(0.2, 1.2), (10.0, 11.0), (40.0, 41.0)],
                                   [(0.2, 1.2), (30.2, 31.2), (40.0, 41.0)]],
                         ids=["long-gap-last", "long-gap-first"])
def test_farthest_picks_the_longer_gap_in_either_order(spans):
    distance = taps.farthest(0.0, 41.2, spans)
    print(f"spans {spans}: farthest {distance:.3f} um, expected 14.5 um")
    assert distance == pytest.approx(14.5)


@pytest.mark.parametrize("gap, passes", [(39.99, True), (40.01, False)], ids=["inside", "just-past"])
def test_farthest_against_limit(gap, passes, row):
    distance = taps.farthest(0.0, 2.0 + gap, [(0.0, 1.0), (1.0 + gap, 2.0 + gap)])
    print(f"gap {gap} um: farthest {distance:.3f} um, limit {row.latchup} um")
    assert (distance <= row.latchup) == passes


def test_row_ends_count():
    distance = taps.farthest(0.0, 30.0, [(5.0, 6.0)])
    print(f"row end 24 um past the only tie: farthest {distance:.3f} um")
    assert distance == pytest.approx(24.0)


def test_mirrored_tap_moves_its_tie(row):
    spans = taps.tie_spans([(0.0, "R0"), (10.0, "MY")], (0.2, 0.5), row.tap_width)
    print(f"tie spans {spans}")
    assert spans[0] == pytest.approx((0.2, 0.5))
    assert spans[1] == pytest.approx((10.0 + row.tap_width - 0.5, 10.0 + row.tap_width - 0.2))


@pytest.mark.parametrize("text, cause", [
    ("ROW 5.0 6.0 40.0\nINST TAP 5.0 6.0 R0\n", "ends before"),
    ("ROW 5.0 6.0 40.0\nDONE\n", "no rows or no TAPs"),
    ("ROW 5.0 6.0 40.0\nINST TAP 5.0 R0\nDONE\n", "unparsed"),
    ("ROW 5.0 6.0 40.0\nINST FILL1 5.0 6.0 R0\nDONE\n", "not TAP"),
    ("ROW 5.0 6.0 forty\nINST TAP 5.0 6.0 R0\nDONE\n", "unparsed"),
    ("ROW 5.0 6.0 40.0\nINST TAP 5.0 9.36 R0\nDONE\n", "sits on no row"),
], ids=["cut-short", "no-taps", "garbled-line", "other-master", "garbled-row", "off-row"])
def test_bad_output_fails(text, cause):
    with pytest.raises(taps.TapError, match=cause):
        taps.parse(text)


def test_missing_openroad_fails(tmp_path, monkeypatch, row):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(taps.TapError, match="openroad is not on PATH"):
        taps.place(10.0, 2, tmp_path, template=row)
