"""Arc tables and leakage from fabricated run points."""

import re

import pytest

from avstore.char import CharError, cells, combinational, corners, grid

TYPICAL = "typ_1p20V_25C"
VDD = 1.2
PORTS = ["A", "Y", "VDD", "VSS"]
# row 1, column 1 of the table: the second slew and the second load
HAND_POINT = len(grid.loads()) + 1
LEAKAGE_AFTER = {1: 200e-12, 2: 100e-12}


@pytest.fixture(scope="module")
def inverter():
    return cells.load("INV_1"), corners.get(TYPICAL)


@pytest.fixture
def deck(inverter, tmp_path):
    cell, corner = inverter
    arc = combinational.arcs(cell)[0]
    return combinational.arc_deck(cell, corner, tmp_path / "INV_1.spice", PORTS, arc, tmp_path / "A_Y")


def settled_point(deck, index):
    """One point of a clean inverter run: output falls on edge 1 and rises on edge 2."""
    typical = {"point": index, "delay1": 20e-12, "slew1": 15e-12, "charge1": -5e-15, "input1": -3.9e-15,
               "level1": 0.0, "delay2": 25e-12, "slew2": 20e-12, "charge2": -50e-15, "input2": 3.9e-15,
               "level2": VDD}
    return {field: float(typical.get(field, 0.0)) for field in deck.fields}


def run_points(deck):
    return [settled_point(deck, index) for index in range(deck.analyses)]


def tables(inverter, deck, points):
    cell, corner = inverter
    return combinational.tables(cell, corner, deck, points, LEAKAGE_AFTER)


def test_edges_of_inverter(deck):
    print(f"INV_1 arc {deck.arc}: edges {deck.timing['edges']}, {deck.analyses} points")
    assert deck.timing["edges"] == ("fall", "rise")
    assert deck.analyses == len(grid.slews()) * len(grid.loads())


# an output must end within 0.5 % of VDD of its rail (README, Characterisation)
SETTLE_PERCENT = 0.5
LIMIT = SETTLE_PERCENT / 100 * VDD
EDGE_RAILS = [(1, 0.0, -1), (1, 0.0, 1), (2, VDD, -1), (2, VDD, 1)]


@pytest.mark.parametrize("edge, rail, side", EDGE_RAILS)
def test_settle_just_inside(inverter, deck, edge, rail, side):
    level = rail + side * LIMIT * 0.99
    points = run_points(deck)
    points[3][f"level{edge}"] = level
    result, _ = tables(inverter, deck, points)
    print(f"edge {edge}: output at {level:.5f} V, {abs(level - rail) * 1e3:.3f} mV from {rail:g} V, "
          f"limit {LIMIT * 1e3:.3f} mV: accepted")
    assert result["cell_rise"][0][3] == pytest.approx(0.025)


@pytest.mark.parametrize("edge, rail, side", EDGE_RAILS)
def test_settle_just_past(inverter, deck, edge, rail, side):
    level = rail + side * LIMIT * 1.01
    points = run_points(deck)
    points[3][f"level{edge}"] = level
    with pytest.raises(CharError, match="not within") as error:
        tables(inverter, deck, points)
    print(f"edge {edge}: output at {level:.5f} V, {abs(level - rail) * 1e3:.3f} mV from {rail:g} V, "
          f"limit {LIMIT * 1e3:.3f} mV: {error.value}")
    assert "point 3" in str(error.value)


def test_settle_message_states_limit(inverter, deck):
    points = run_points(deck)
    points[3]["level2"] = VDD - LIMIT * 1.5
    with pytest.raises(CharError) as error:
        tables(inverter, deck, points)
    stated = re.search(r"not within ([\d.]+) ?%", str(error.value))
    print(f"message: {error.value}; limit {SETTLE_PERCENT} %")
    assert stated and float(stated.group(1)) == pytest.approx(SETTLE_PERCENT)


@pytest.mark.parametrize("field, value, direction", [
    ("input1", 1e-16, "rise"), ("input1", 0.0, "rise"), ("input2", -1e-16, "fall"), ("input2", 0.0, "fall"),
])
def test_input_capacitance_not_positive(inverter, deck, field, value, direction):
    points = run_points(deck)
    points[5][field] = value
    with pytest.raises(CharError, match=f"{direction} input capacitance .* not positive") as error:
        tables(inverter, deck, points)
    print(f"{field} = {value:g} C at point 5: {error.value}")


def test_input_capacitance_value(inverter, deck):
    _, capacitance = tables(inverter, deck, run_points(deck))
    # 3.9 fC at 1.2 V
    print(f"input capacitance: rise {capacitance['rise'][0]:.6g} pF, fall {capacitance['fall'][0]:.6g} pF, "
          f"by hand 0.00325 pF")
    assert capacitance["rise"] == pytest.approx([0.00325] * deck.analyses)
    assert capacitance["fall"] == pytest.approx([0.00325] * deck.analyses)


def test_point_out_of_order(inverter, deck):
    points = run_points(deck)
    points[2], points[3] = points[3], points[2]
    with pytest.raises(CharError, match="point 3 returned in place of 2") as error:
        tables(inverter, deck, points)
    print(f"points 2 and 3 swapped: {error.value}")


def test_internal_energy_by_hand(inverter, deck):
    points = run_points(deck)
    result, _ = tables(inverter, deck, points)
    row, column = divmod(HAND_POINT, len(grid.loads()))
    timing = deck.timing
    load = timing["loads"][HAND_POINT]
    window1 = timing["seconds"][HAND_POINT] - combinational.FIRST_EDGE
    window2 = timing["stops"][HAND_POINT] - timing["seconds"][HAND_POINT]
    print(f"point {HAND_POINT}: load {load * 1e15:g} fF, windows {window1 * 1e12:g} ps and {window2 * 1e12:g} ps")
    assert load == pytest.approx(grid.loads()[1] * 1e-12)

    # output rises on edge 2: 50 fC from 1.2 V, less 100 pW of leakage and C V^2
    rise = (50e-15 * 1.2 - 100e-12 * window2 - load * 1.2 ** 2) * 1e12
    # output falls on edge 1: 5 fC from 1.2 V, less 200 pW of leakage, and no load term
    fall = (5e-15 * 1.2 - 200e-12 * window1) * 1e12
    print(f"rise_power {result['rise_power'][row][column]:.6g} pJ, by hand {rise:.6g} pJ")
    print(f"fall_power {result['fall_power'][row][column]:.6g} pJ, by hand {fall:.6g} pJ")
    assert result["rise_power"][row][column] == pytest.approx(rise, rel=1e-9)
    assert result["fall_power"][row][column] == pytest.approx(fall, rel=1e-9)

    print(f"cell_rise {result['cell_rise'][row][column]:g} ns, cell_fall {result['cell_fall'][row][column]:g} ns, "
          "by hand 0.025 and 0.02")
    assert result["cell_rise"][row][column] == pytest.approx(0.025)
    assert result["cell_fall"][row][column] == pytest.approx(0.020)
    assert result["rise_transition"][row][column] == pytest.approx(0.020)
    assert result["fall_transition"][row][column] == pytest.approx(0.015)


def leakage_points(deck):
    return [{"state": 0.0, "supply": -30e-12, "input_A": 10e-12},
            {"state": 1.0, "supply": -40e-12, "input_A": -20e-12}]


@pytest.fixture
def leakage_deck(inverter, tmp_path):
    cell, corner = inverter
    return combinational.leakage_deck(cell, corner, tmp_path / "INV_1.spice", PORTS, tmp_path / "leakage")


def test_leakage_by_hand(inverter, leakage_deck):
    cell, corner = inverter
    found = combinational.leakage(cell, corner, leakage_deck, leakage_points(leakage_deck))
    # A low: 30 pA from VDD only, the 10 pA into A at 0 V carries no power
    # A high: 40 pA from VDD and 20 pA out of the A source, both at 1.2 V
    expected = [({"A": 0}, 36.0, 36.0), ({"A": 1}, 72.0, 48.0)]
    for (state, power, supply), (hand_state, hand_power, hand_supply) in zip(found, expected):
        print(f"leakage at {state}: {power:.6g} pW ({supply:.6g} pW from VDD), "
              f"by hand {hand_power:g} pW ({hand_supply:g} pW)")
        assert state == hand_state
        assert power == pytest.approx(hand_power, rel=1e-9)
        assert supply == pytest.approx(hand_supply, rel=1e-9)


def test_leakage_state_out_of_order(inverter, leakage_deck):
    cell, corner = inverter
    points = leakage_points(leakage_deck)[::-1]
    with pytest.raises(CharError, match="state 1 returned in place of 0") as error:
        combinational.leakage(cell, corner, leakage_deck, points)
    print(f"states swapped: {error.value}")
