"""Centre-of-cell check of the Liberty tables."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from avstore import rules as kit_rules
from avstore.char import CharError, cells, centres, characterise, corners, deck, grid, liberty, run, sequential, \
    verilog
from avstore.char.centres import Centre, ConstraintCentre

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = "typ_1p20V_25C"
CORNERS = [TYPICAL, "slow_1p08V_125C"]
# centre of the first cell of the kit's 4 x 4 constraint index, 18.6 and 516.36 ps, in ns
FIRST_CONSTRAINT_CENTRE = (0.0186 + 0.51636) / 2


def centre(simulated, listed, table="cell_rise"):
    return Centre("INV_1", TYPICAL, "Y", "A", "", table, 0.1, 0.01, simulated, listed)


@pytest.mark.parametrize("simulated, listed, inside", [
    (0.100, 0.1049, True), (0.100, 0.1051, False), (0.100, 0.0951, True), (0.100, 0.0949, False),
    (0.020, 0.0219, True), (0.020, 0.0221, False), (0.020, 0.0181, True), (0.020, 0.0179, False)])
def test_allowance_just_inside_and_past(simulated, listed, inside):
    entry = centre(simulated, listed)
    print(f"ngspice {simulated * 1e3:.1f} ps, table {listed * 1e3:.2f} ps: {entry.ratio:.3f} of the allowance "
          f"{entry.allowed * 1e3:.2f} ps")
    assert (entry.ratio <= 1) == inside


def test_midpoints_of_an_index():
    assert centres.midpoints([1.0, 2.0, 4.0]) == [1.5, 3.0]


def test_centre_points_lie_inside_every_table_cell():
    class Cell:
        drive = 2.0
    slews, loads = grid.slews(), grid.loads(2.0)
    points = centres.centre_points(Cell())
    print(f"{len(points)} centres for a {len(slews)} x {len(loads)} table")
    assert len(points) == (len(slews) - 1) * (len(loads) - 1)
    assert points[0] == pytest.approx(((slews[0] + slews[1]) / 2, (loads[0] + loads[1]) / 2))
    assert points[-1] == pytest.approx(((slews[-2] + slews[-1]) / 2, (loads[-2] + loads[-1]) / 2))


@pytest.mark.parametrize("order", ["first", "last"])
def test_summary_names_the_worst_centre_in_either_order(order):
    small, large = centre(0.100, 0.102), centre(0.100, 0.110, "cell_fall")
    entries = [large, small] if order == "first" else [small, large]
    lines = centres.summary(entries)
    print("\n".join(lines))
    assert "1 outside" in lines[0]
    assert "cell_fall" in lines[-2] and "worst of all" in lines[-2]
    assert lines[-1].startswith("centres: miss:") and "cell_fall" in lines[-1]


def test_summary_of_nothing_fails():
    with pytest.raises(CharError, match="no table centre"):
        centres.summary([])


def state_figures(rise, fall, rise_slew, fall_slew):
    return {("Y", "A", "", "cell_rise"): rise, ("Y", "A", "", "rise_transition"): rise_slew,
            ("Y", "A", "", "cell_fall"): fall, ("Y", "A", "", "fall_transition"): fall_slew}


@pytest.mark.parametrize("swap", [False, True])
def test_slowest_state_gives_delay_and_its_own_slew(swap):
    one = state_figures([0.10, 0.20], [0.30, 0.10], [0.01, 0.02], [0.03, 0.04])
    two = state_figures([0.15, 0.12], [0.20, 0.40], [0.05, 0.06], [0.07, 0.08])
    merged = centres.slowest([two, one] if swap else [one, two])
    print(merged)
    assert merged[("Y", "A", "", "cell_rise")] == [0.15, 0.20]
    assert merged[("Y", "A", "", "rise_transition")] == [0.05, 0.02]
    assert merged[("Y", "A", "", "cell_fall")] == [0.30, 0.40]
    assert merged[("Y", "A", "", "fall_transition")] == [0.03, 0.08]


class Cell:
    name = "INV_1"
    kind = "combinational"


def test_compare_interpolates_the_listed_table():
    listed = {("Y", "A", "", "cell_rise"): ([0.0, 1.0], [0.0, 1.0], [[0.0, 0.1], [0.2, 0.3]])}
    found = centres.compare(Cell(), TYPICAL, {("Y", "A", "", "cell_rise"): [0.15]}, listed, [(0.5, 0.5)])
    print(found[0].line())
    assert found[0].listed == pytest.approx(0.15) and found[0].ratio == pytest.approx(0.0)


def test_compare_fails_on_a_table_missing_from_liberty():
    with pytest.raises(CharError, match="has no cell_fall table"):
        centres.compare(Cell(), TYPICAL, {("Y", "A", "", "cell_fall"): [0.1]}, {}, [(0.5, 0.5)])


def test_compare_fails_on_a_liberty_table_not_simulated():
    listed = {("Y", "A", "", "cell_fall"): ([0.0, 1.0], [0.0, 1.0], [[0.0, 0.1], [0.2, 0.3]])}
    with pytest.raises(CharError, match="not simulated"):
        centres.compare(Cell(), TYPICAL, {}, listed, [(0.5, 0.5)])


def test_compare_fails_outside_the_table():
    listed = {("Y", "A", "", "cell_rise"): ([0.0, 1.0], [0.0, 1.0], [[0.0, 0.1], [0.2, 0.3]])}
    with pytest.raises(CharError, match="outside the table"):
        centres.compare(Cell(), TYPICAL, {("Y", "A", "", "cell_rise"): [0.1]}, listed, [(1.5, 0.5)])


class Deck:
    path = "INV_1.sp"
    points = [(0.1, 0.01), (0.2, 0.02)]
    arc = ("A", "Y", {}, "negative_unate")
    timing = {"edges": ("fall", "rise")}


def test_simulated_fails_on_a_missing_point():
    with pytest.raises(CharError, match="1 points returned, 2 expected"):
        centres.simulated(Cell(), Deck(), [{"point": 0.0}])


def test_simulated_fails_on_points_out_of_order():
    fields = {"delay1": 1e-11, "slew1": 1e-11, "delay2": 1e-11, "slew2": 1e-11}
    with pytest.raises(CharError, match="point 1 returned in place of 0"):
        centres.simulated(Cell(), Deck(), [{"point": 1.0, **fields}, {"point": 0.0, **fields}])


def test_simulated_takes_each_edge_to_its_table():
    points = [{"point": float(index), "delay1": 10e-12 * (index + 1), "slew1": 1e-12, "delay2": 30e-12,
               "slew2": 2e-12} for index in range(2)]
    found = centres.simulated(Cell(), Deck(), points)
    assert found[("Y", "A", "", "cell_fall")] == pytest.approx([0.01, 0.02])
    assert found[("Y", "A", "", "cell_rise")] == pytest.approx([0.03, 0.03])
    assert found[("Y", "A", "", "rise_transition")] == pytest.approx([0.002, 0.002])


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(CharError, match="not found"):
        centres.check(["INV_1"], [TYPICAL], tmp_path)


def test_garbled_liberty_file_fails(tmp_path):
    views = tmp_path / "views"
    views.mkdir()
    (views / f"avstore_{TYPICAL}.lib").write_text("library (avstore) { cell (INV_1) { pin (Y) {\n")
    with pytest.raises(CharError, match="not readable"):
        centres.check(["INV_1"], [TYPICAL], tmp_path)


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """The INV_1 stand-in characterised at the typical corner, its Liberty file written and its centres run."""
    build = tmp_path_factory.mktemp("build")
    (build / "extracted").mkdir()
    (build / "views").mkdir()
    shutil.copyfile(CASES / "INV_1.spice", build / "extracted" / "INV_1.spice")
    shutil.copyfile(ROOT / "cells" / "INV_1" / "INV_1.lef", build / "views" / "INV_1.lef")
    results = characterise.characterise(["INV_1"], [TYPICAL], build, jobs=2)
    liberty.write(TYPICAL, results, build / "views" / f"avstore_{TYPICAL}.lib")
    compared, constraints = centres.check(["INV_1"], [TYPICAL], build, jobs=2)
    assert constraints == [], "an inverter has no setup or hold table"
    return build, compared


def test_stand_in_centres_cover_every_table(stand_in):
    _, compared = stand_in
    points = (len(grid.slews()) - 1) * (len(grid.loads()) - 1)
    tables = sorted({entry.table for entry in compared})
    print("\n".join(centres.summary(compared)))
    assert tables == sorted(centres.TABLES)
    assert len(compared) == 4 * points


def test_stand_in_centre_against_a_deck_of_its_own(stand_in, tmp_path):
    """The check's ngspice figure at the first centre against a plain transient of the same point."""
    build, compared = stand_in
    first = [entry for entry in compared if entry.table == "cell_fall"][0]
    corner = corners.get(TYPICAL)
    vdd, ramp = corner.vdd, first.slew * 1e-9 / 0.6
    lines = deck.header("INV_1 stand-in, A rising at one centre", corner, [build / "extracted" / "INV_1.spice"])
    lines += [f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"Va A 0 PWL(0 0 1n 0 {1e-9 + ramp:g} {vdd})",
              "XDUT A Y VDD VSS INV_1", f"Cload Y 0 {first.load * 1e-12:g}",
              ".control", "set num_threads=1", f"tran 1p {3e-9 + ramp:g} 0 1p",
              f"meas tran delay trig v(A) val={vdd / 2:g} rise=1 targ v(Y) val={vdd / 2:g} fall=1", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(deck.spiceinit())
    (tmp_path / "centre.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "centre.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=kit_rules.tool_env(), timeout=120)
    found = re.search(r"^delay\s+=\s+(\S+)", done.stdout, re.MULTILINE)
    assert done.returncode == 0 and found, done.stdout[-1500:] + done.stderr[-1500:]
    own = float(found.group(1)) * 1e9
    print(f"centre {first.slew * 1e3:.1f} ps, {first.load * 1e3:.2f} fF: check {first.simulated * 1e3:.2f} ps, "
          f"own deck {own * 1e3:.2f} ps")
    assert first.simulated == pytest.approx(own, rel=0.01)


def test_constraint_points_between_the_grid_and_below_it():
    index = [0.0186, 0.51636, 1.263, 2.5074]
    points = centres.constraint_points((index, index, None))
    slews = [pair for pair, _ in points]
    middles = centres.midpoints(index)
    quarters = [index[0] + share * (index[1] - index[0]) for share in (0.25, 0.75)]
    floor = centres.CHECK_FLOOR
    print(f"{len(points)} points: {[(round(data * 1e3, 1), round(clock * 1e3, 1)) for data, clock in slews]} ps")
    assert len(points) == len(set(slews)) == 7 * 7 - 4 * 4 - 8 + 16 + 3
    assert all((middle, middle) in slews for middle in middles)
    assert all((data, middle) in slews for data in index for middle in middles[1:])
    assert all((middle, clock) in slews for clock in index for middle in middles[1:])
    assert not any((data, middles[0]) in slews or (middles[0], data) in slews for data in index)
    assert all((data, quarter) in slews and (quarter, data) in slews for data in index for quarter in quarters)
    assert {(floor, floor), (floor, middles[0]), (middles[0], floor)} <= set(slews)
    assert not any((data, clock) in slews for data in index for clock in index)
    assert floor < index[0] and floor != sequential.FLOOR_SLEW


def test_constraint_table_reads_the_group_and_edge_asked_for(tmp_path):
    """Four tables of distinct values: each search reads its own timing group and data edge."""
    tables = {("setup_rising", "rise_constraint"): 0.1, ("setup_rising", "fall_constraint"): 0.2,
              ("hold_rising", "rise_constraint"): 0.3, ("hold_rising", "fall_constraint"): 0.4}
    groups = ""
    for timing_type in ("setup_rising", "hold_rising"):
        groups += f"timing () {{ related_pin : \"CLK\"; timing_type : {timing_type};\n"
        for name in ("rise_constraint", "fall_constraint"):
            value = tables[(timing_type, name)]
            groups += (f"{name} (CONSTRAINT_4x4) {{ index_1 (\"0.01, 0.5\"); index_2 (\"0.01, 0.5\"); "
                       f"values (\"{value}, {value}\", \"{value}, {value}\"); }}\n")
        groups += "}\n"
    path = tmp_path / "four.lib"
    path.write_text(f"library (avstore) {{ cell (DFF_IPP_1) {{ pin (D) {{ direction : input;\n{groups}}} }} }}\n")
    library = verilog.read(path)
    for (kind, edge), (timing_type, name) in centres.CONSTRAINTS.items():
        found = centres.constraint_table(library, "DFF_IPP_1", path, kind, edge)
        print(f"{kind} {edge}: {found[2][0][0]} from {timing_type} {name}")
        assert found[2] == [[tables[(timing_type, name)]] * 2] * 2


def constraint_centre(listed, found):
    return ConstraintCentre("DFF_IPP_1", TYPICAL, "hold_rising rise_constraint", 0.27, 0.27, listed, found)


@pytest.mark.parametrize("listed, found, miss", [
    (0.1275, 0.1275, False), (0.1275, 0.1265, False), (0.1275, 0.1285, True), (-0.0100, -0.0090, True),
    (-0.0100, -0.0110, False), (-0.1458734, -0.145873, False), (-0.1458734, -0.145872, True)])
def test_constraint_centre_fails_just_past_the_listed_time(listed, found, miss):
    entry = constraint_centre(listed, found)
    print(entry.line())
    assert entry.miss == miss


@pytest.mark.parametrize("order", ["first", "last"])
def test_summary_names_the_least_constraint_margin_in_either_order(order):
    safe, unsafe = constraint_centre(0.140, 0.120), constraint_centre(0.1275, 0.1425)
    entries = [unsafe, safe] if order == "first" else [safe, unsafe]
    lines = centres.summary([centre(0.100, 0.101)], entries)
    print("\n".join(lines))
    assert "2 setup and hold points between and below the grid points, 1 at which the cell fails" in lines[-2]
    assert "table 127.5 ps" in lines[-2] and "margin -15.0 ps" in lines[-2]
    assert lines[-1].startswith("centres: miss:") and "table 127.5 ps" in lines[-1]


def test_constraint_table_of_a_missing_cell_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (avstore) { cell (INV_1) { area : 4.84; } }\n")
    with pytest.raises(CharError, match="DFF_IPP_1 is not in"):
        centres.constraint_table(verilog.read(path), "DFF_IPP_1", path, "hold", "rise")


def test_constraint_table_of_a_cell_without_setup_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (avstore) { cell (DFF_IPP_1) { pin (D) { direction : input; } } }\n")
    with pytest.raises(CharError, match="0 hold_rising groups of D on CLK"):
        centres.constraint_table(verilog.read(path), "DFF_IPP_1", path, "hold", "rise")


def between_grid_points(tmp_path, name, kind, edge, corner_name, data, clock):
    """A setup or hold read from the committed Liberty file at one data and clock slew in ns, then tried on
    the extracted cell as the first trial of a search."""
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} not built; run make extract")
    path = ROOT / "lib" / f"avstore_{corner_name}.lib"
    cell = cells.load(name)
    try:
        listed = centres.constraint_table(verilog.read(path), cell.name, path, kind, edge)
        trial = centres.constraint_deck(cell, corners.get(corner_name), netlist, kind, edge, listed,
                                        [((data, clock), (1, 1))], tmp_path / f"{kind}_{edge}")
        return centres.constraint_found(cell, corner_name, trial, run.run_one(trial).points)[0]
    except CharError as error:
        pytest.fail(str(error))


@pytest.mark.parametrize("corner_name", CORNERS)
def test_ipp_hold_rise_between_grid_points(tmp_path, corner_name):
    """The cell stores its 0 with D rising at the hold time that OpenSTA reads at 267 ps data and clock slews."""
    entry = between_grid_points(tmp_path, "DFF_IPP_1", "hold", "rise", corner_name, FIRST_CONSTRAINT_CENTRE,
                                FIRST_CONSTRAINT_CENTRE)
    print(entry.line())
    assert not entry.miss


@pytest.mark.parametrize("corner_name", CORNERS)
def test_tgms_setup_rise_at_a_data_slew_sample(tmp_path, corner_name):
    """DFF_TGMS_1's setup bends along the data slew: at 267 ps of data and 516 ps of clock slew, where a
    sample of the characterisation set the typical guard, the cell works at the value OpenSTA reads."""
    entry = between_grid_points(tmp_path, "DFF_TGMS_1", "setup", "rise", corner_name, FIRST_CONSTRAINT_CENTRE,
                                0.51636)
    print(entry.line())
    assert not entry.miss
