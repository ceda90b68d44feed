"""Guesses and brackets of the constraint searches."""

import math

import pytest

from avstore.char import grid, sequential

SLEWS = grid.constraint_slews()


def guessed(kind, value):
    """Each point's guess from the exact values of the points before it, beside its own value."""
    points = sequential.search_points(kind)
    slews = [slew for slew, _ in points]
    positions = [position for _, position in points]
    exact = [value(data or 0.0, clock) for data, clock in slews]
    found = []
    for (terms, margin), position, own in zip(sequential.predictions(slews, positions), positions, exact):
        guess = sum(weight * exact[order] for order, weight in terms.items()) if terms else None
        found.append((position, terms, margin, guess, own))
    return found


def kinds(found):
    """Which rule each point's guess follows, read from its number of terms, with the half width it takes."""
    names = {}
    rules = {0: ("first", sequential.FIRST_MARGIN), 1: ("before", None), 2: ("line", sequential.LINE_MARGIN),
             3: ("plane", sequential.PREDICTED_MARGIN), 5: ("plane", sequential.PREDICTED_MARGIN)}
    for position, terms, margin, _, _ in found:
        names[position], expected = rules[len(terms)]
        assert expected is None or margin == expected, f"{position}: half width {margin:g} s"
    return names


def test_rule_of_each_point():
    names = kinds(guessed("setup", lambda data, clock: 0.0))
    print(f"rules in search order: {names}")
    assert [position for position, name in names.items() if name == "before"] == [(0, 1), (1, 3)]
    assert [position for position, name in names.items() if name == "line"] == [(0, 2), (0, 3), (2, 0), (3, 3)]
    assert sum(name == "plane" for name in names.values()) == 9
    assert list(names.values()).count("first") == 1


def test_earlier_points_only():
    for kind in ("setup", "pulse"):
        for order, (position, terms, _, _, _) in enumerate(guessed(kind, lambda data, clock: 0.0)):
            assert all(earlier < order for earlier in terms), f"{kind} {position} guessed from a later point"


@pytest.mark.parametrize("kind", ["setup", "pulse"])
def test_constant_table_is_guessed_exactly(kind):
    found = guessed(kind, lambda data, clock: 0.125)
    errors = [abs(guess - own) for _, terms, _, guess, own in found if terms]
    print(f"{kind}: largest error on a constant table {max(errors):.3g} ns over {len(errors)} guesses")
    assert max(errors) < 1e-12


def test_bilinear_table_is_guessed_exactly():
    """Every plane guess from the third row on and every line guess along an axis the table is straight in."""
    found = guessed("setup", lambda data, clock: 0.05 + 0.2 * data - 0.15 * clock + 0.04 * data * clock)
    names = kinds(found)
    exact = [(position, guess - own) for position, terms, _, guess, own in found
             if names[position] == "plane" and position[0] > 1 or names[position] == "line"]
    print(f"errors on a bilinear table (ns): {[(position, f'{error:.2g}') for position, error in exact]}")
    assert len(exact) == 10
    assert all(abs(error) < 1e-12 for _, error in exact)


def test_second_row_misses_only_the_interaction():
    """On a table without a data-by-clock term, the second row's planes are exact as well."""
    found = guessed("setup", lambda data, clock: 0.05 + 0.2 * data ** 2 - 0.15 * math.sqrt(clock))
    names = kinds(found)
    errors = [abs(guess - own) for position, terms, margin, guess, own in found if names[position] == "plane"]
    print(f"largest plane error on a separable table: {max(errors):.3g} ns over {len(errors)} planes")
    assert max(errors) < 1e-12


def test_margins_are_powers_of_two_of_the_resolution():
    for kind in ("setup", "pulse"):
        points = sequential.search_points(kind)
        margins = [margin for _, margin in sequential.predictions([slew for slew, _ in points],
                                                                  [position for _, position in points])]
        steps = [math.log2(margin / sequential.RESOLUTION) for margin in margins]
        print(f"{kind}: half widths {[round(margin * 1e12) for margin in margins]} ps, {steps} steps")
        assert all(step == round(step) for step in steps)


@pytest.mark.parametrize("margin, steps", [(8e-12, 3), (8.001e-12, 4), (20e-12, 5), (256e-12, 8)])
def test_power_margin_and_steps(margin, steps):
    rounded = sequential.power_margin(margin)
    found = sequential.step_limit(rounded) - sequential.MAX_WIDEN
    print(f"{margin * 1e12:g} ps rounds up to {rounded * 1e12:g} ps, {found} steps to 1 ps")
    assert rounded >= margin * (1 - 1e-9)
    assert found == steps
