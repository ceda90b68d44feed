"""Flip-flop searches, decks, run counts and views."""

import json
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from avstore.char import CharError, budget, cells, characterise, corners, grid, liberty, run, sequential, verilog
from avstore.char.budget import BudgetError
from avstore.char.deck import Deck, number
from avstore.char.run import RunError
from avstore.char.search import interpolate

CASES = Path(__file__).resolve().parent / "cases" / "char" / "sequential"
STAND_IN = CASES / "DFF_TGMS_1.spice"
# a stand-in whose setup time for D rising is 40 ps by construction
CAPTURE = CASES / "DFF_TGMS_1.delayed_capture.spice"
CAPTURE_SETUP = 40e-12
RECORDED = CASES / "DFF_TGMS_1.pulse_high.ngspice.out"
TYPICAL = "typ_1p20V_25C"
NAME = "DFF_TGMS_1"


@pytest.fixture(scope="module")
def cell():
    return cells.load(NAME)


@pytest.fixture(scope="module")
def corner():
    return corners.get(TYPICAL)


def final_level(kind, edge, corner, stored=1):
    """Level that Q must reach in a search: the data's new value for setup, its old one for hold, and
    after a clock pulse the value that the pulse writes."""
    if kind == "pulse":
        return corner.vdd * stored
    rising = (kind, edge) in (("setup", "rise"), ("hold", "fall"))
    return corner.vdd if rising else 0.0


def synthetic_search(cell, corner, folder, kind, edge, boundary, guess, margin, limit=None, count=1, allowance=None,
                     stored=1):
    """Searches whose trial passes exactly when x >= boundary, run in ngspice without a transient.

    boundary is a number in s or a control expression of point. Each trial makes an operating point,
    because a batch run that makes no analysis fails.
    """
    boundary = number(boundary) if isinstance(boundary, float) else boundary
    trial = ["op", "destroy all", f"let delay = 1e-10 + 2e-11 * (x lt ({boundary}))",
             f"let qend = {number(final_level(kind, edge, corner, stored))}"]
    ports = characterise.netlist_ports(STAND_IN, NAME)
    limits = [limit] * count if limit else None
    deck = sequential.search_deck(cell, corner, STAND_IN, ports, kind, edge, folder, first_guess=guess, count=count,
                                  margin_list=[margin] * count, limits=limits, trial=trial, allowance=allowance,
                                  stored=stored)
    return deck, run.run_one(deck).points


def ps(value):
    return f"{value * 1e12:.3f}"


@pytest.mark.parametrize("kind, edge, guess, boundary, widened", [
    ("setup", "rise", 50e-12, 69.5e-12, 0),
    ("setup", "rise", 50e-12, 70.5e-12, 1),
    ("hold", "rise", -50e-12, -69.5e-12, 0),
    ("hold", "rise", -50e-12, -70.5e-12, 1),
], ids=["above_inside", "above_outside", "below_inside", "below_outside"])
def test_search_near_bracket_end(tmp_path, cell, corner, kind, edge, guess, boundary, widened):
    """The guess fails or passes, and the end on the boundary's side 20 ps away holds or is widened."""
    margin = 20e-12
    deck, points = synthetic_search(cell, corner, tmp_path / "search", kind, edge, boundary, guess, margin)
    values = points[0]
    table = sequential.searched(deck, points)
    runs_expected = 1 + 2 + widened + int(values["steps"])
    print(f"{kind} {edge}: guess {ps(guess)} ps, ends {ps(guess - margin)} and {ps(guess + margin)} ps, "
          f"boundary {ps(boundary)} ps, found [{ps(values['low'])}, {ps(values['value'])}] ps <= 1 ps wide, "
          f"{values['runs']:g} runs ({runs_expected} expected with {widened} widening), table {table[0][0]:.6f} ns")
    assert values["status"] == 0
    assert values["low"] < boundary <= values["value"]
    assert values["value"] - values["low"] <= 1e-12 * 1.0001
    assert values["runs"] == runs_expected
    assert values["steps"] == 5 + widened
    assert table[0][0] == pytest.approx(values["value"] * 1e9)


@pytest.mark.parametrize("limit, status", [(5, 0), (4, 1)], ids=["enough", "one_short"])
def test_search_step_count(tmp_path, cell, corner, limit, status):
    # a 20 ps bracket side halves to 0.625 ps in five steps
    deck, points = synthetic_search(cell, corner, tmp_path / "search", "setup", "fall", 55.3e-12, 50e-12,
                                    20e-12, limit=limit)
    values = points[0]
    print(f"{limit} steps allowed: status {values['status']:g}, {values['steps']:g} steps, "
          f"bracket [{ps(values['low'])}, {ps(values['value'])}] ps")
    assert values["status"] == status
    if status:
        with pytest.raises(CharError, match="within its step count") as error:
            sequential.searched(deck, points)
        print(f"error: {error.value}")
        assert str(deck.path) in str(error.value)
    else:
        assert values["low"] < 55.3e-12 <= values["value"]


# four widenings from a 20 ps side reach 20 + 40 + 80 + 160 + 320 = 620 ps past the guess
@pytest.mark.parametrize("boundary, status", [(669.5e-12, 0), (670.5e-12, 2)], ids=["last_widening", "one_past"])
def test_search_widening_limit(tmp_path, cell, corner, boundary, status):
    deck, points = synthetic_search(cell, corner, tmp_path / "search", "setup", "rise", boundary, 50e-12, 20e-12)
    values = points[0]
    print(f"boundary {ps(boundary)} ps from a guess of 50 ps: status {values['status']:g}, {values['runs']:g} runs "
          f"of at most {deck.runs}, bracket [{ps(values['low'])}, {ps(values['value'])}] ps")
    assert values["status"] == status
    if status:
        with pytest.raises(CharError, match="did not hold after widening"):
            sequential.searched(deck, points)
    else:
        # the search that spends every widening and step makes exactly the planned runs
        assert values["low"] < boundary <= values["value"]
        assert values["runs"] == deck.runs == 16


@pytest.mark.parametrize("allowance, status", [(2, 0), (1, 4)], ids=["enough", "one_short"])
def test_search_table_widenings(tmp_path, cell, corner, allowance, status):
    """Two points that each need one widening share the table's allowance."""
    deck, points = synthetic_search(cell, corner, tmp_path / "search", "setup", "rise", "70.5e-12 + point * 21e-12",
                                    50e-12, 20e-12, count=2, allowance=allowance)
    found = [(values["status"], values["runs"], ps(values["value"])) for values in points]
    print(f"allowance {allowance}: (status, runs, value in ps) {found}, at most {deck.runs} runs planned")
    assert [values["status"] for values in points] == [0, status]
    assert sum(values["runs"] for values in points) <= deck.runs
    if status:
        with pytest.raises(CharError, match="widenings were spent") as error:
            sequential.searched(deck, points)
        print(f"error: {error.value}")


@pytest.mark.parametrize("kind, boundary, guess, expected", [
    ("hold", "-60e-12 - point * 3e-12", -50e-12, [1, 1, 1, 1, 0]),
    ("setup", "60e-12 + point * 3e-12", 50e-12, [1, 1, 1, 1, 1]),
])
def test_search_reference_runs(tmp_path, cell, corner, kind, boundary, guess, expected):
    """The fifth point lies under the fourth: a hold search takes that column's reference, a setup
    search makes its own."""
    deck, points = synthetic_search(cell, corner, tmp_path / "search", kind, "rise", boundary, guess, 16e-12, count=5)
    references = [int(values["runs"] - 2 - values["steps"]) for values in points]
    print(f"{kind} at {deck.positions}: reference runs {references}, runs {[values['runs'] for values in points]}, "
          f"{sum(values['runs'] for values in points):g} of at most {deck.runs}")
    assert deck.positions[3][1] == deck.positions[4][1]
    assert references == expected
    assert all(values["status"] == 0 for values in points)
    assert sum(values["runs"] for values in points) <= deck.runs


@pytest.mark.parametrize("boundary", [10e-12, 1.5e-12], ids=["above_floor", "next_to_floor"])
def test_pulse_guess_below_floor(tmp_path, cell, corner, boundary):
    """A guess under the 1 ps floor of a pulse width is tried at the floor, so the bracket is [1, 17] ps
    with no widening: a reference, the guess, the end and four steps."""
    deck, points = synthetic_search(cell, corner, tmp_path / "search", "pulse", "high", boundary, -50e-12, 16e-12)
    values = points[0]
    print(f"guess -50 ps, boundary {ps(boundary)} ps: found [{ps(values['low'])}, {ps(values['value'])}] ps, "
          f"status {values['status']:g}, {values['steps']:g} steps in {values['runs']:g} runs (7 expected)")
    assert values["status"] == 0
    assert values["low"] < boundary <= values["value"]
    assert (values["steps"], values["runs"]) == (4, 7)


@pytest.mark.parametrize("edge", ["high", "low"])
def test_pulse_storing_a_zero(tmp_path, cell, corner, edge):
    """D starts high, so the loading clock pulse stores a 1, and falls before the pulse, which must write
    the 0: the search closes on a trial whose Q ends low."""
    deck, points = synthetic_search(cell, corner, tmp_path / "search", "pulse", edge, 150e-12, 140e-12, 16e-12,
                                    stored=0)
    data = next(line for line in deck.text.splitlines() if line.startswith(f"V{cell.data} "))
    values = points[0]
    print(f"{deck.name}: {data}; found [{ps(values['low'])}, {ps(values['value'])}] ps")
    assert deck.name == f"{NAME}.pulse_{edge}_0" and deck.stored == 0
    assert data.split("PWL(")[1].split()[:2] == ["0", number(corner.vdd)] and data.rstrip(")").endswith(" 0")
    assert values["status"] == 0 and values["low"] < 150e-12 <= values["value"]


def test_plan_searches_both_stored_values_of_each_pulse(tmp_path, cell, corner):
    decks = sequential.plan(cell, corner, STAND_IN, characterise.netlist_ports(STAND_IN, NAME), tmp_path)
    pulses = sorted((deck.search[1], deck.stored) for deck in decks if getattr(deck, "search", ("",))[0] == "pulse")
    print(f"pulse decks {pulses}")
    assert pulses == [("high", 0), ("high", 1), ("low", 0), ("low", 1)]


@pytest.mark.parametrize("ones, zeros", [([0.131, 0.2, 0.3, 0.4], [0.164, 0.19, 0.3, 0.41]),
                                         ([0.164, 0.19, 0.3, 0.41], [0.131, 0.2, 0.3, 0.4])],
                         ids=["zero_wider_first", "one_wider_first"])
def test_wider_pulse_is_kept_at_each_slew(ones, zeros):
    found = sequential.wider({1: ones, 0: zeros})
    print(f"storing a 1 {ones}, storing a 0 {zeros}: kept {found}")
    assert found == [0.164, 0.2, 0.3, 0.41]


@pytest.mark.parametrize("by_value, says", [({1: [0.1, 0.2]}, "both of"), ({1: [0.1, 0.2], 0: [0.1]}, "do not match")],
                         ids=["one_value_missing", "lengths_differ"])
def test_wider_pulse_of_incomplete_searches_fails(by_value, says):
    with pytest.raises(CharError, match=says):
        sequential.wider(by_value)


def test_search_on_stand_in(tmp_path, cell, corner):
    """First setup point of a stand-in with a 40 ps setup time, found to 1 ps within its run count."""
    ports = characterise.netlist_ports(CAPTURE, NAME)
    deck = sequential.search_deck(cell, corner, CAPTURE, ports, "setup", "rise", tmp_path / "setup", count=1,
                                  margin_list=[32e-12])
    points = run.run_one(deck).points
    setup = sequential.searched(deck, points)[0][0] * 1e-9
    values = points[0]
    print(f"setup rise at 18.6 ps slews on the stand-in: {setup * 1e12:.2f} ps, bracket "
          f"[{values['low'] * 1e12:.2f}, {values['value'] * 1e12:.2f}] ps, by construction "
          f"{CAPTURE_SETUP * 1e12:g} ps, limit 2 ps; reference CLK-to-Q {values['reference'] * 1e12:.1f} ps, "
          f"{values['runs']:g} runs of at most {deck.runs}")
    assert values["runs"] <= deck.runs
    assert setup == pytest.approx(CAPTURE_SETUP, abs=2e-12)


def test_samples_lie_in_the_middle_of_the_first_interval_and_below_the_index():
    slews = grid.constraint_slews()
    middle = (slews[0] + slews[1]) / 2
    samples = sequential.sample_points("hold")
    print(f"samples at {[(round(data * 1e3, 2), round(clock * 1e3, 2)) for (data, clock), _ in samples]} ps")
    assert len(samples) == 2 * len(slews) + 1
    assert all(clock == middle and column == 0.5 for (_, clock), (_, column) in samples[:len(slews)])
    assert all(data == middle and row == 0.5 for (data, _), (row, _) in samples[len(slews):-1])
    assert samples[-1] == ((sequential.FLOOR_SLEW, sequential.FLOOR_SLEW), (-0.5, -0.5))
    assert sequential.FLOOR_SLEW < slews[0]
    assert sequential.sample_points("pulse") == []


def test_sample_guess_is_the_line_through_its_neighbours():
    points = sequential.search_points("setup")
    positions = [position for _, position in points]
    samples = sequential.sample_points("setup")[:-1]
    predicted = sequential.sample_predictions(positions, samples)
    print(f"sample terms {[terms for terms, _ in predicted]}")
    for (_, (row, column)), (terms, margin) in zip(samples, predicted):
        neighbours = {(row, 0), (row, 1)} if column == 0.5 else {(0, column), (1, column)}
        assert {positions[order] for order in terms} == neighbours
        assert sorted(terms.values()) == [0.5, 0.5] and margin == sequential.SAMPLE_MARGIN


def test_floor_sample_is_guessed_as_the_table_reads_below_the_index():
    """On a table bilinear in the two slews, the floor sample's guess is the table's extrapolation there."""
    points = sequential.search_points("hold")
    positions = [position for _, position in points]
    floor = sequential.sample_points("hold")[-1]
    (terms, _), = sequential.sample_predictions(positions, [floor])

    def table(data, clock):
        return 0.05 + 0.2 * data - 0.15 * clock + 0.04 * data * clock
    values = {position: table(data, clock) for (data, clock), position in points}
    guess = sum(weight * values[positions[order]] for order, weight in terms.items())
    slews = grid.constraint_slews()
    listed = [[table(data, clock) for clock in slews] for data in slews]
    read = interpolate(slews, slews, listed, *floor[0], outside=True)
    print(f"floor sample {floor[0]}: guess {guess:.9f} ns, table read outside {read:.9f} ns, "
          f"exact {table(*floor[0]):.9f}")
    assert len(terms) == 4 and guess == pytest.approx(read, abs=1e-12) == pytest.approx(table(*floor[0]), abs=1e-12)


def test_sample_without_its_neighbours_fails():
    with pytest.raises(CharError, match="no searched neighbours"):
        sequential.sample_predictions([(0, 0)], sequential.sample_points("setup")[:1])


class SearchDeck:
    path = "DFF_TGMS_1.hold_rise.sp"

    def __init__(self, slews, positions):
        self.slews, self.positions, self.limits = slews, positions, [8] * len(slews)


def sampled(shortfalls):
    """A 2 x 2 table of 100, 200, 300 and 400 ps over slews of 0.1 and 0.3 ns, with samples each lying
    the given amount in s above what the table reads there: one on each of its two rows at 0.2 ns of
    clock slew, then, where more shortfalls are given, one on its first column at 0.2 ns of data slew
    and one at 0.05 ns on both pins, below the index."""
    slews = [(0.1, 0.1), (0.1, 0.3), (0.3, 0.1), (0.3, 0.3), (0.1, 0.2), (0.3, 0.2), (0.2, 0.1), (0.05, 0.05)]
    positions = [(0, 0), (0, 1), (1, 0), (1, 1), (0, 0.5), (1, 0.5), (0.5, 0), (-0.5, -0.5)]
    # the table is 100 ps + 1000 ps/ns of data slew + 500 ps/ns of clock slew less 50 ps, read outside too
    reads = [150e-12, 350e-12, 200e-12, 25e-12]
    count = 4 + len(shortfalls)
    slews, positions = slews[:count], positions[:count]
    values = [100e-12, 200e-12, 300e-12, 400e-12] + [read + shortfall for read, shortfall in zip(reads, shortfalls)]
    points = [{"point": float(index), "value": value, "low": value - 1e-12, "reference": 2e-10, "steps": 3.0,
               "runs": 5.0, "status": 0.0} for index, value in enumerate(values)]
    return SearchDeck(slews, positions), points


@pytest.mark.parametrize("shortfalls, guard, where", [
    ((12e-12, 5e-12), 16e-12, (0.1, 0.2)), ((5e-12, 12e-12), 16e-12, (0.3, 0.2)),
    ((-0.5e-12, -3e-12), 4e-12, (0.1, 0.2)), ((0.5e-12, -3e-12), 4.5e-12, (0.1, 0.2)),
    ((2e-12, 3e-12, 9e-12), 13e-12, (0.2, 0.1)), ((9e-12, 3e-12, 2e-12), 13e-12, (0.1, 0.2)),
    ((2e-12, 3e-12, -1e-12, 7e-12), 11e-12, (0.05, 0.05)), ((2e-12, 3e-12, 8e-12, 7e-12), 12e-12, (0.2, 0.1))],
    ids=["first_larger", "second_larger", "both_below", "just_above", "data_axis_larger", "data_axis_smaller",
         "floor_larger", "floor_smaller"])
def test_guard_is_the_largest_shortfall_plus_its_margin(shortfalls, guard, where):
    deck, points = sampled(shortfalls)
    table, found, (shortfall, place) = sequential.guarded(deck, points)
    print(f"shortfalls {[round(value * 1e12, 1) for value in shortfalls]} ps: guard {found * 1e3:.2f} ps from "
          f"{shortfall * 1e3:+.2f} ps at {place}, table {table}")
    assert found == pytest.approx(guard * 1e9) and place == where
    assert table == [[pytest.approx(0.1 + guard * 1e9), pytest.approx(0.2 + guard * 1e9)],
                     [pytest.approx(0.3 + guard * 1e9), pytest.approx(0.4 + guard * 1e9)]]


def test_guard_without_samples_fails():
    deck, points = sampled((0.0, 0.0))
    deck.slews, deck.positions, points = deck.slews[:4], deck.positions[:4], points[:4]
    with pytest.raises(CharError, match="no sample between the grid points"):
        sequential.guarded(deck, points)


def test_searched_table_leaves_the_samples_out():
    deck, points = sampled((12e-12, 5e-12))
    table = sequential.searched(deck, points)
    print(f"table {table}")
    assert table == [[pytest.approx(0.1), pytest.approx(0.2)], [pytest.approx(0.3), pytest.approx(0.4)]]


def test_guarded_hold_table_on_a_concave_stand_in(tmp_path, cell, corner):
    """A hold table whose boundary rises with the square root of the clock ramp, searched with its
    samples in ngspice: the guarded table reads at or above the boundary at every sample."""
    boundary = "-2e-11 + 4e-10 * sqrt(rclock / 1e-9)"
    trial = ["op", "destroy all", f"let delay = 1e-10 + 2e-11 * (x lt ({boundary}))",
             f"let qend = {number(final_level('hold', 'rise', corner))}"]
    ports = characterise.netlist_ports(STAND_IN, NAME)
    deck = sequential.search_deck(cell, corner, STAND_IN, ports, "hold", "rise", tmp_path / "hold", trial=trial)
    points = run.run_one(deck).points
    table, guard, (shortfall, where) = sequential.guarded(deck, points)
    slews = grid.constraint_slews()
    exact = [(-2e-11 + 4e-10 * (clock * 1e-9 / 0.6 / 1e-9) ** 0.5) * 1e9 for (_, clock), position
             in zip(deck.slews, deck.positions) if not sequential.on_grid(position)]
    read = [interpolate(slews, slews, table, data, clock, outside=True) for (data, clock), position
            in zip(deck.slews, deck.positions) if not sequential.on_grid(position)]
    print(f"guard {guard * 1e3:.2f} ps from {shortfall * 1e3:+.2f} ps at {where}; samples read "
          f"{[round(value * 1e3, 1) for value in read]} ps against {[round(value * 1e3, 1) for value in exact]} ps; "
          f"{sum(values['runs'] for values in points):g} runs of at most {deck.runs}")
    assert sum(values["runs"] for values in points) <= deck.runs
    assert all(listed >= own for listed, own in zip(read, exact))
    assert guard * 1e-9 == pytest.approx(shortfall * 1e-9 + sequential.GUARD_MARGIN, abs=1e-15)
    # by hand: the boundary at the middle clock slew less the mean of its two neighbours, on the first row
    own = [-20 + 400 * (slew / 0.6) ** 0.5 for slew in (slews[0], (slews[0] + slews[1]) / 2, slews[1])]
    by_hand = own[1] - (own[0] + own[2]) / 2
    print(f"largest shortfall by hand {by_hand:.2f} ps, found {shortfall * 1e3:.2f} ps")
    assert shortfall * 1e3 == pytest.approx(by_hand, abs=1.5)


def recorded_text():
    # drop the title line, which says the file is a recording
    return RECORDED.read_text().split("\n", 1)[1]


def recorded_deck(tmp_path):
    return Deck(f"{NAME}.pulse_high", tmp_path / "pulse_high", "", 1, sequential.SEARCH_FIELDS)


def test_recorded_search_output(tmp_path):
    points, peak = run.parse(recorded_deck(tmp_path), recorded_text(), "", 0)
    print(f"recorded pulse search: {points}, peak {peak} MB")
    assert points[0]["status"] == 0
    assert points[0]["value"] == pytest.approx(8.72852e-11)


@pytest.mark.parametrize("value, low, closed", [
    ("1.00764E-10", "9.97636E-11", True), ("1.00764E-10", "9.97536E-11", False),
    ("1.00051E-09", "9.99505E-10", True), ("1.00052E-09", "9.99505E-10", False)],
    ids=["one_ps_across_100_ps", "one_ps_and_10_fs", "one_ps_across_1_ns", "one_ps_and_15_fs"])
def test_bracket_printed_across_a_decade(tmp_path, value, low, closed):
    """A 1 ps bracket from 99.76 to 100.76 ps reads 1.0004 ps wide in ngspice's six digits, and one from
    999.5054 to 1000.5054 ps 1.005 ps: both close. Brackets 10 fs and 15 fs wider do not."""
    line = f"avstore point=0 value={value} low={low} reference=5.37658E-10 steps=3 runs=5 status=0"
    output = "\n".join(line if text.startswith("avstore ") else text for text in recorded_text().split("\n"))
    deck = recorded_deck(tmp_path)
    points, _ = run.parse(deck, output, "", 0)
    deck.search, deck.positions, deck.limits = ("pulse", "high"), [(0, 0)], [8]
    print(f"value {points[0]['value']:.6g} s, low {points[0]['low']:.6g} s, "
          f"{(points[0]['value'] - points[0]['low']) * 1e12:.5f} ps apart")
    if closed:
        assert sequential.searched(deck, points)[0][0] == pytest.approx(float(value) * 1e9)
    else:
        with pytest.raises(CharError, match="wider than 1 ps"):
            sequential.searched(deck, points)


@pytest.mark.parametrize("change, says", [
    (lambda line: re.sub(r"value=\S+", "value=8.7285Z-11", line), "not a number"),
    (lambda line: re.sub(r" status=\S+", "", line), "fields"),
    (lambda line: line.replace("steps=", "steps "), "garbled"),
    (lambda line: "", "0 points returned, 1 expected"),
], ids=["letter", "missing_field", "no_equals", "missing_line"])
def test_garbled_search_output(tmp_path, change, says):
    lines = recorded_text().split("\n")
    index = next(number for number, line in enumerate(lines) if line.startswith("avstore "))
    lines[index] = change(lines[index])
    deck = recorded_deck(tmp_path)
    with pytest.raises(RunError, match=says) as error:
        run.parse(deck, "\n".join(lines), "", 0)
    print(f"error: {error.value}")
    assert str(deck.path) in str(error.value)


def test_flipflop_over_the_stage_count(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    shutil.copyfile(STAND_IN, tmp_path / "extracted" / f"{NAME}.spice")
    planned = characterise.plan([NAME], corners.get(TYPICAL), tmp_path)[NAME][1]
    runs = sum(characterise.planned_runs(deck) for deck in planned)
    table = tmp_path / "budget.toml"
    table.write_text(f"[characterisation]\nmax_runs = {runs - 1}\n")
    monkeypatch.setattr(budget, "BUDGET", table)

    def no_runs(decks, jobs=None):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(run, "run_all", no_runs)
    with pytest.raises(BudgetError, match="stage characterisation") as error:
        characterise.characterise([NAME], [TYPICAL], tmp_path)
    print(f"{NAME} plans {runs} runs, {sum(deck.runs for deck in planned if hasattr(deck, 'search'))} of them "
          f"in searches; count {runs - 1}: {error.value}")
    assert not (tmp_path / "char").exists()


def table(rows, columns, offset, step=0.01):
    return [[offset + step * (row + column) for column in range(columns)] for row in range(rows)]


def flipflop_results(clock_states):
    """Figures of a flip-flop; clock_states lists (state, energy offset) of the CLK power entries in order."""
    slews, loads, size = grid.slews(), grid.loads(1.0), len(grid.constraint_slews())
    arc = {"pin": "CLK", "output": "Q", "type": "rising_edge"}
    for name, offset in (("cell_rise", 0.15), ("cell_fall", 0.14), ("rise_transition", 0.05),
                         ("fall_transition", 0.04), ("rise_power", 0.01), ("fall_power", 0.012)):
        arc[name] = table(len(slews), len(loads), offset)
    pin_power = [{"pin": "CLK", "state": state, "rise_power": [offset + 0.001 * index for index in range(7)],
                  "fall_power": [offset * 2 for _ in range(7)]} for state, offset in clock_states]
    pin_power += [{"pin": "D", "state": {"CLK": level, "Q": 0}, "rise_power": [0.002] * 7,
                   "fall_power": [0.001] * 7} for level in (0, 1)]
    return {"cell": NAME, "corner": TYPICAL, "kind": "flipflop", "footprint": "dff", "area": 20.0, "drive": 1.0,
            "clock": "CLK", "data": "D", "arcs": [arc],
            "pins": {"CLK": {"direction": "input", "clock": True, "rise": [0.002] * 14, "fall": [0.0021] * 14},
                     "D": {"direction": "input", "rise": [0.0015] * 14, "fall": [0.0016] * 14},
                     "Q": {"direction": "output", "function": "IQ", "next_state": "D"}},
            "leakage": [{"state": {"CLK": 0, "D": 0, "Q": 0}, "power": 250.0},
                        {"state": {"CLK": 1, "D": 1, "Q": 1}, "power": 270.0}],
            "pin_power": pin_power,
            "constraints": [{"pin": "D", "related": "CLK", "type": "hold_rising",
                             "rise": table(size, size, -0.031), "fall": table(size, size, -0.022)},
                            {"pin": "D", "related": "CLK", "type": "setup_rising",
                             "rise": table(size, size, 0.052), "fall": table(size, size, 0.061)}],
            "pulse_width": {"pin": "CLK", "rise": [0.087, 0.3, 0.47, 0.63], "fall": [0.095, 0.31, 0.48, 0.64]}}


def inverter_results():
    """INV_1 figures, which the Verilog writer needs for its reference load."""
    slews, loads = grid.slews(), grid.loads(1.0)
    arc = {"pin": "A", "output": "Y", "state": {}, "sense": "negative_unate"}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        arc[name] = table(len(slews), len(loads), 0.02)
    return {"cell": "INV_1", "corner": TYPICAL, "kind": "combinational", "footprint": "inv", "area": 4.8384,
            "drive": 1.0, "arcs": [arc],
            "pins": {"A": {"direction": "input", "rise": [0.003] * 49, "fall": [0.003] * 49},
                     "Y": {"direction": "output", "function": "!A"}},
            "leakage": [{"state": {"A": 0}, "power": 37.5}, {"state": {"A": 1}, "power": 78.5}]}


def write_liberty(folder, figures):
    paths = []
    for entry in (figures, inverter_results()):
        paths.append(Path(folder) / f"{entry['cell']}.json")
        paths[-1].write_text(json.dumps(entry))
    path = Path(folder) / f"{NAME}.lib"
    path.write_text(liberty.render(TYPICAL, paths))
    return path


def cell_group(path):
    library = parse_liberty(path.read_text())
    return next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == NAME)


def pins(group):
    return {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}


def values(group, name):
    return group.get_groups(name)[0].get_array("values").tolist()


def test_liberty_ff_group(tmp_path):
    path = write_liberty(tmp_path, flipflop_results([({"D": 0, "Q": 0}, 0.01), ({"D": 1, "Q": 1}, 0.02)]))
    group = cell_group(path)
    ff = group.get_groups("ff")
    found = {name: str(ff[0][name]).strip('"') for name in ("clocked_on", "next_state")} if ff else {}
    by_pin = pins(group)
    print(f"ff groups {len(ff)}, args {[str(arg) for arg in ff[0].args] if ff else []}, {found}; "
          f"Q function {by_pin['Q']['function']}, CLK clock {by_pin['CLK']['clock']}")
    assert len(ff) == 1
    assert [str(arg).strip('"') for arg in ff[0].args] == ["IQ", "IQN"]
    assert found == {"clocked_on": "CLK", "next_state": "D"}
    assert str(by_pin["Q"]["function"]).strip('"') == "IQ"
    assert str(by_pin["CLK"]["clock"]) == "true"
    kinds = sorted(str(timing["timing_type"]) for timing in by_pin["D"].get_groups("timing"))
    print(f"D timing groups: {kinds}")
    assert kinds == ["hold_rising", "setup_rising"]


@pytest.mark.parametrize("order", [(0.01, 0.02), (0.02, 0.01)], ids=["larger_second", "larger_first"])
def test_liberty_power_only_in_state_groups(tmp_path, order):
    states = [({"D": 0, "Q": 0}, order[0]), ({"D": 1, "Q": 1}, order[1])]
    path = write_liberty(tmp_path, flipflop_results(states))
    groups = pins(cell_group(path))["CLK"].get_groups("internal_power")
    conditions = [None if group["when"] is None else str(group["when"]).strip('"') for group in groups]
    rises = {condition: values(group, "rise_power")[0][0] for condition, group in zip(conditions, groups)}
    print(f"CLK energies {order[0]:g} then {order[1]:g}: groups {conditions}, first rise values {rises}")
    # OpenSTA adds a group without a condition at every toggle, on top of the state groups
    assert None not in conditions
    assert rises == pytest.approx({"!D&!Q": order[0], "D&Q": order[1]})


def test_verilog_checks_equal_liberty(tmp_path):
    path = write_liberty(tmp_path, flipflop_results([({"D": 0, "Q": 0}, 0.01), ({"D": 1, "Q": 1}, 0.02)]))
    group = cell_group(path)
    by_pin = pins(group)
    timing = {str(entry["timing_type"]): entry for entry in by_pin["D"].get_groups("timing")}
    width = by_pin["CLK"].get_groups("timing")[0]
    model = verilog.render(NAME, path)
    setuphold = re.findall(r"\$setuphold\(posedge CLK, (posedge|negedge) D, ([-\d.]+), ([-\d.]+), notifier\);",
                           model)
    widths = re.findall(r"\$width\((posedge|negedge) CLK, ([-\d.]+), 0, notifier\);", model)
    print(f"Verilog: setuphold {setuphold}, width {widths}")
    tables = {"posedge": "rise_constraint", "negedge": "fall_constraint"}
    assert len(setuphold) == 2 and len(widths) == 2
    for edge, setup, hold in setuphold:
        expected = (values(timing["setup_rising"], tables[edge])[0][0], values(timing["hold_rising"], tables[edge])[0][0])
        print(f"{edge} D: setup {setup}, hold {hold}; Liberty {expected[0]:g}, {expected[1]:g}")
        assert (float(setup), float(hold)) == pytest.approx(expected, abs=5e-5)
    for edge, limit in widths:
        expected = values(width, tables[edge])[0][0]
        print(f"{edge} CLK width {limit}; Liberty {expected:g}")
        assert float(limit) == pytest.approx(expected, abs=5e-5)
    assert "(posedge CLK => (Q : D)) = (" in model
