"""Bisection, table interpolation and worst-state selection."""

import bisect as bisection

from avstore.char import CharError


class SearchError(CharError):
    pass


def bisect(passes, low, high, resolution, max_steps=40):
    """Boundary between a passing low end and a failing high end, to within resolution.

    passes(x) is called on the bracket ends first: low must pass and high must fail,
    or the search is not bracketed and fails. It also fails when max_steps are spent
    before the bracket is narrower than resolution.
    """
    if not high > low:
        raise SearchError(f"bracket [{low:g}, {high:g}] is empty")
    if resolution <= 0:
        raise SearchError(f"resolution {resolution:g} is not positive")
    if not passes(low):
        raise SearchError(f"not bracketed: the low end {low:g} fails")
    if passes(high):
        raise SearchError(f"not bracketed: the high end {high:g} passes")
    steps = 0
    while high - low > resolution:
        if steps == max_steps:
            raise SearchError(f"did not close to {resolution:g} in {max_steps} steps: [{low:g}, {high:g}]")
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
        steps += 1
    return low, high


def _segment(index, value, name, outside=False):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise SearchError(f"{name} index {index} is not rising with two points or more")
    if not outside and not index[0] <= value <= index[-1]:
        raise SearchError(f"{name} {value:g} lies outside the table, [{index[0]:g}, {index[-1]:g}]")
    position = min(max(bisection.bisect_right(index, value) - 1, 0), len(index) - 2)
    share = (value - index[position]) / (index[position + 1] - index[position])
    return position, share


def interpolate(index_1, index_2, values, first, second, outside=False):
    """Bilinear lookup in a table. A point outside the indices fails, or with outside is read on the
    straight line through the two end points, as OpenSTA extrapolates."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise SearchError(f"table of {len(values)} rows does not fit indices of {len(index_1)} x {len(index_2)}")
    row, row_share = _segment(index_1, first, "index_1 value", outside)
    column, column_share = _segment(index_2, second, "index_2 value", outside)
    top = values[row][column] * (1 - column_share) + values[row][column + 1] * column_share
    bottom = values[row + 1][column] * (1 - column_share) + values[row + 1][column + 1] * column_share
    return top * (1 - row_share) + bottom * row_share


def worst(tables):
    """Pointwise largest of equally shaped tables, with the key of the table that gave each point.

    tables maps a side-state key to a table (list of rows). Equal values keep the first key.
    """
    if not tables:
        raise SearchError("no side state to choose from")
    keys = list(tables)
    shape = [len(row) for row in tables[keys[0]]]
    for key in keys:
        if [len(row) for row in tables[key]] != shape:
            raise SearchError(f"side state {key} has a table of another shape")
    chosen = [[None] * width for width in shape]
    result = [[None] * width for width in shape]
    for row, width in enumerate(shape):
        for column in range(width):
            for key in keys:
                value = tables[key][row][column]
                if value is None:
                    raise SearchError(f"side state {key} has no value at ({row}, {column})")
                if result[row][column] is None or value > result[row][column]:
                    result[row][column] = value
                    chosen[row][column] = key
    return result, chosen
