"""Bisection, interpolation and worst-state choice."""

import math

import pytest

from avstore.char.search import SearchError, bisect, interpolate, worst

INDEX_1 = [0.1, 0.2, 0.4]
INDEX_2 = [1.0, 2.0, 4.0, 8.0]
VALUES = [[1.0, 2.0, 4.0, 8.0],
          [3.0, 5.0, 9.0, 17.0],
          [7.0, 11.0, 19.0, 35.0]]


def below(value):
    return math.nextafter(value, -math.inf)


def above(value):
    return math.nextafter(value, math.inf)


def counted(boundary):
    """A pass test x <= boundary that counts its calls."""
    calls = []

    def passes(x):
        calls.append(x)
        return x <= boundary
    return passes, calls


@pytest.mark.parametrize("boundary", [above(0.0), 0.5, below(1.0)])
def test_bisect_boundary_inside(boundary):
    passes, _ = counted(boundary)
    low, high = bisect(passes, 0.0, 1.0, 1e-3)
    print(f"boundary {boundary!r}: found [{low:.6g}, {high:.6g}], width {high - low:.3g} <= 1e-3")
    assert low <= boundary < high
    assert high - low <= 1e-3


@pytest.mark.parametrize("boundary, says", [(below(0.0), "low end"), (1.0, "high end")])
def test_bisect_boundary_outside(boundary, says):
    passes, _ = counted(boundary)
    with pytest.raises(SearchError, match=says) as error:
        bisect(passes, 0.0, 1.0, 1e-3)
    print(f"boundary {boundary!r} outside [0, 1]: {error.value}")


@pytest.mark.parametrize("max_steps", [5, 40])
def test_bisect_exact_step_count(max_steps):
    # width 1 halves to exactly 2**-max_steps after max_steps steps
    resolution = 2.0 ** -max_steps
    passes, calls = counted(1 / 3)
    low, high = bisect(passes, 0.0, 1.0, resolution, max_steps=max_steps)
    steps = len(calls) - 2
    print(f"resolution 2**-{max_steps}: {steps} steps of {max_steps} allowed, width {high - low:.3g}")
    assert steps == max_steps
    assert high - low <= resolution


@pytest.mark.parametrize("max_steps", [5, 40])
def test_bisect_one_step_too_many(max_steps):
    resolution = below(2.0 ** -max_steps)
    passes, calls = counted(1 / 3)
    with pytest.raises(SearchError, match=f"in {max_steps} steps") as error:
        bisect(passes, 0.0, 1.0, resolution, max_steps=max_steps)
    print(f"resolution just under 2**-{max_steps}: {len(calls) - 2} steps, then {error.value}")
    assert len(calls) - 2 == max_steps


@pytest.mark.parametrize("low, high, resolution, says", [
    (0.0, 1.0, 0.0, "not positive"),
    (0.0, 1.0, -1e-3, "not positive"),
    (1.0, 1.0, 1e-3, "empty"),
    (1.0, 0.0, 1e-3, "empty"),
])
def test_bisect_bad_arguments(low, high, resolution, says):
    passes, calls = counted(0.5)
    with pytest.raises(SearchError, match=says) as error:
        bisect(passes, low, high, resolution)
    print(f"[{low:g}, {high:g}] at resolution {resolution:g}: {error.value}, {len(calls)} calls")
    assert not calls


@pytest.mark.parametrize("row", [0, -1])
@pytest.mark.parametrize("column", [0, -1])
def test_interpolate_corners(row, column):
    found = interpolate(INDEX_1, INDEX_2, VALUES, INDEX_1[row], INDEX_2[column])
    print(f"corner ({INDEX_1[row]:g}, {INDEX_2[column]:g}): {found:g}, table {VALUES[row][column]:g}")
    assert found == VALUES[row][column]


@pytest.mark.parametrize("first, second, expected", [
    # halfway in both: (2 + 4 + 5 + 9) / 4
    (0.15, 3.0, 5.0),
    # a quarter down the second row segment, three quarters across the last column segment
    # top 9 + 0.75 * 8 = 15, bottom 19 + 0.75 * 16 = 31, 15 + 0.25 * 16 = 19
    (0.25, 7.0, 19.0),
    # on a grid row, between columns: 3 + 0.5 * 2
    (0.2, 1.5, 4.0),
])
def test_interpolate_between_points(first, second, expected):
    found = interpolate(INDEX_1, INDEX_2, VALUES, first, second)
    print(f"({first:g}, {second:g}): {found:.12g}, by hand {expected:g}")
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("first, second, says", [
    (below(INDEX_1[0]), INDEX_2[0], "index_1"),
    (above(INDEX_1[-1]), INDEX_2[0], "index_1"),
    (INDEX_1[0], below(INDEX_2[0]), "index_2"),
    (INDEX_1[0], above(INDEX_2[-1]), "index_2"),
])
def test_interpolate_past_edges(first, second, says):
    with pytest.raises(SearchError, match=f"{says} value .* outside") as error:
        interpolate(INDEX_1, INDEX_2, VALUES, first, second)
    print(f"({first!r}, {second!r}): {error.value}")


@pytest.mark.parametrize("first, second, expected", [
    # half a first row segment below index_1: 1 - 0.5 * (3 - 1)
    (0.05, 1.0, 0.0),
    # the last row, three last column segments past index_2: 19 + 3 * 16
    (0.4, 16.0, 67.0),
    # a quarter below both: 1 - 0.5 * 2 - 0.25 * 1 + 0.5 * 0.25 * (5 - 3 - 2 + 1)
    (0.05, 0.75, -0.125),
])
def test_interpolate_outside_on_the_end_segments(first, second, expected):
    found = interpolate(INDEX_1, INDEX_2, VALUES, first, second, outside=True)
    print(f"({first:g}, {second:g}) outside the table: {found:.12g}, by hand {expected:g}")
    assert found == pytest.approx(expected, rel=1e-12, abs=1e-12)


def test_interpolate_table_of_wrong_shape():
    with pytest.raises(SearchError, match="does not fit") as error:
        interpolate(INDEX_1, INDEX_2, [row[:-1] for row in VALUES], 0.1, 1.0)
    print(f"3 x 3 table on 3 x 4 indices: {error.value}")


@pytest.mark.parametrize("order", [("X", "Y"), ("Y", "X")])
def test_worst_slower_state_first(order):
    slow, fast = [[4.0, 5.0]], [[3.0, 1.0]]
    tables = {order[0]: slow, order[1]: fast}
    result, chosen = worst(tables)
    print(f"{order[0]} slower and listed first: {result} from {chosen}")
    assert result == slow
    assert chosen == [[order[0], order[0]]]


@pytest.mark.parametrize("order", [("X", "Y"), ("Y", "X")])
def test_worst_slower_state_second(order):
    fast, slow = [[3.0, 1.0]], [[4.0, 5.0]]
    tables = {order[0]: fast, order[1]: slow}
    result, chosen = worst(tables)
    print(f"{order[1]} slower and listed second: {result} from {chosen}")
    assert result == slow
    assert chosen == [[order[1], order[1]]]


def test_worst_mixed_points():
    tables = {"X": [[1.0, 6.0, 2.0], [5.0, 5.0, 0.5]],
              "Y": [[2.0, 3.0, 2.0], [4.0, 7.0, 0.4]],
              "Z": [[0.5, 6.5, 1.0], [9.0, 1.0, 0.1]]}
    result, chosen = worst(tables)
    print(f"mixed: {result} from {chosen}")
    assert result == [[2.0, 6.5, 2.0], [9.0, 7.0, 0.5]]
    # equal values at (0, 2) keep the first key, X
    assert chosen == [["Y", "Z", "X"], ["Z", "Y", "X"]]


@pytest.mark.parametrize("other", [
    [[1.0, 2.0]],
    [[1.0, 2.0], [3.0]],
    [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]],
])
def test_worst_table_of_another_shape(other):
    with pytest.raises(SearchError, match="another shape") as error:
        worst({"X": [[1.0, 2.0], [3.0, 4.0]], "Y": other})
    print(f"shape {[len(row) for row in other]} against [2, 2]: {error.value}")


def test_worst_missing_value():
    with pytest.raises(SearchError, match="no value") as error:
        worst({"X": [[1.0, 2.0]], "Y": [[3.0, None]]})
    print(f"gap in Y: {error.value}")
