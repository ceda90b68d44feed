"""Study bench, setup sweep and sessions."""

import csv
import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from avstore.char import corners, run
from avstore.char.deck import RESULT
from avstore.study import bench, grids, session
from avstore.study.grids import StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "study"
BUILD = ROOT / "build"
EXTRACTED = BUILD / "extracted"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CORNERS = [TYPICAL, SLOW]
STAGE = "study_ci"
# four INV_1 inputs, 1.86 um each
LOAD_UM = 4 * 1.86

# setup sweep: the stand-in's D-to-Q is least + |setup - place|, so a 5 ps grid lands within 2.5 ps
PLACE_PS = 5.0
LEAST_PS = 150.0
LEAST_SETUP_PS = 100.0
OTHER_PS = 110.0
OTHER_SETUP_PS = 70.0
# a setup 8 ps short of the place is lost, so the next coarse step, at least 10 ps short, closes the bracket
LOST_SHORT_PS = 8.0
NEVER_PS = 5000.0
# The stand-in's window starts 2.5 FO4 ahead of the clock and a second one 5 FO4. The early and late
# places lie before the first and past the last step of the second, and no least is below its place,
# as D-to-Q is the setup plus a clock-to-Q.
EARLY_SETUP_PS = 400.0
EARLY_PS = 450.0
LATE_SETUP_PS = -100.0
LATE_WINDOW_FO4 = 5.0

# D capacitance in fF with the clock low and the extra while it is high, in both orders
D_FF = 1.0
D_MORE_FF = 0.5
D_CAP_FF = 0.01

# glitch: the stand-in moves Q by 9 or 11 % of VDD in one hold and less in the other
GLITCH_MV = 2.0

# Second simulation, at the library sizing and four INV_1 inputs. Each window starts two to six
# coarse steps ahead of the least D-to-Q at both corners, to keep the sweep short.
SECOND_WINDOWS_FO4 = {"tgms": 2.0, "ipp": -1.0}
PAIRS = {"tgms": "DFF_TGMS_1", "ipp": "DFF_IPP_1"}
DELAY_SHARE = 0.10
ENERGY_SHARE = 0.15

# The hand sum of D takes the gate capacitance per um of the bench's load inverter, whose devices
# keep the kit's pre_layout=1 and so carry the model's overlap and fringe estimate. The
# topology's devices have pre_layout=0, so the hand sum reads about 20 % high at both corners.
# The bounds hold that and still catch a lost wiring capacitor (-50 %) or a doubled input inverter.
D_CAP_BELOW = 0.25
D_CAP_ABOVE = 0.05
# The driver's output capacitance is estimated from the gate's per um, which is larger than the
# drain's junction and overlap, and short-circuit current adds a little, so the driver draws about
# 13 % less than the hand figure. A factor of 2, or a hand figure without the driver, falls outside.
CLOCK_ENERGY_SHARE = 0.25

# memory: a stand-in that never captures costs two runs a point; the control session keeps every
# plot, about 16 MB over 200 points, and the fixed 2 MB is the characterisation loop's
SHORT_SESSION = 20
LONG_SESSION = 200
ALLOWANCE_MB = 2.0
CLEAR_GROWTH_MB = 3 * ALLOWANCE_MB


def fo4_of(corner_name):
    try:
        return session.fo4(corner_name, BUILD)
    except StudyError as error:
        pytest.fail(str(error))


def stand_ins():
    return grids.load(CASES / "grids.toml", CASES)


def planned_point(topology, load_um=LOAD_UM, **params):
    unknown = sorted(set(params) - set(topology.defaults))
    if unknown:
        pytest.fail(f"{topology.name} has no parameters {unknown}")
    return {"topology": topology, "params": {**topology.defaults, **params}, "load_um": load_um, "sizing": params}


@dataclasses.dataclass
class Session:
    corner: object
    fo4_s: float
    planned: list
    run: object

    def results(self):
        """Each point's values and its points.csv row."""
        return [(values, session.row(point, values, self.corner, self.fo4_s))
                for point, values in zip(self.planned, self.run.points)]


def run_sessions(folder, named, patch=None):
    """Run each label's (corner, points) session, two at a time; patch may edit a deck's text."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    decks = {}
    for label, (corner_name, planned) in named.items():
        corner = corners.get(corner_name)
        fo4_s, slew_s = fo4_of(corner_name)
        deck = session.plan(corner, planned, fo4_s, slew_s, Path(folder) / label)
        deck.label = label
        if patch:
            deck.text = patch(label, deck.text)
        decks[label] = (corner, fo4_s, planned, deck)
    try:
        runs = run.run_all([deck for *_, deck in decks.values()], jobs=2)
    except run.RunError as error:
        pytest.fail(str(error))
    return {label: Session(corner, fo4_s, planned, runs[label]) for label, (corner, fo4_s, planned, _) in decks.items()}


def number(row, key):
    if row[key] == "":
        pytest.fail(f"{row['topology']} {row['sizing']}: no {key} ({row['status']}, {row['reason']})")
    return float(row[key])


# setup sweep

def curve(larger, place=LEAST_SETUP_PS, other_place=OTHER_SETUP_PS, least=LEAST_PS, other=OTHER_PS, **extra):
    """Stand-in parameters whose rising or falling D-to-Q is the larger, by more than their places differ."""
    smaller = "fall" if larger == "rise" else "rise"
    return {f"standin_{larger}_ps": least, f"standin_{larger}_setup_ps": place,
            f"standin_{smaller}_ps": other, f"standin_{smaller}_setup_ps": other_place, **extra}


SWEEP = {
    "middle_rise_larger": ("window", curve("rise")),
    "middle_fall_larger": ("window", curve("fall")),
    "lost_rise_larger": ("window", curve("rise", standin_rise_lost_ps=LEAST_SETUP_PS - LOST_SHORT_PS)),
    "lost_fall_larger": ("window", curve("fall", standin_fall_lost_ps=LEAST_SETUP_PS - LOST_SHORT_PS)),
    "early_rise_larger": ("late", curve("rise", EARLY_SETUP_PS, EARLY_SETUP_PS - 30, EARLY_PS, EARLY_PS - 40)),
    "early_fall_larger": ("late", curve("fall", EARLY_SETUP_PS, EARLY_SETUP_PS - 30, EARLY_PS, EARLY_PS - 40)),
    "late_rise_larger": ("late", curve("rise", LATE_SETUP_PS, LATE_SETUP_PS - 20)),
    "late_fall_larger": ("late", curve("fall", LATE_SETUP_PS, LATE_SETUP_PS - 20)),
    "never": ("late", {"standin_rise_lost_ps": NEVER_PS, "standin_fall_lost_ps": NEVER_PS}),
    "d_high_larger": ("late", {"standin_rise_lost_ps": NEVER_PS, "standin_fall_lost_ps": NEVER_PS,
                               "standin_data_ff": D_FF, "standin_data_high_ff": D_MORE_FF}),
    "d_low_larger": ("late", {"standin_rise_lost_ps": NEVER_PS, "standin_fall_lost_ps": NEVER_PS,
                              "standin_data_ff": D_FF + D_MORE_FF, "standin_data_high_ff": -D_MORE_FF}),
}


def fail_level1_of_second_point(label, text):
    """Put level1's time past the run's end for the second point of the stale session.

    No netlist can make a measure fail on a step that captured: every measure that can fail (a
    when or a find at) is either needed for capture or falls between clock edges that are, and
    max, min and integ clip their windows to the run. So the deck text is edited instead.
    """
    if label != "stale":
        return text
    line = f"let settled1 = t_clock1 + {bench.number(bench.PERIOD)} - 10e-12"
    if line not in text:
        pytest.fail(f"{label}: no line {line!r} in the session deck")
    return text.replace(line, line + " + 10e-9 * (point eq 1)")


@pytest.fixture(scope="module")
def stand_in_runs(tmp_path_factory):
    """The sweep in its two windows and the stale session, side by side."""
    topologies, _ = stand_ins()
    standin = topologies["standin"]
    windows = {"window": standin, "late": dataclasses.replace(standin, window_fo4=LATE_WINDOW_FO4)}
    named = {label: (TYPICAL, [planned_point(topology, **params)
                               for deck_label, params in SWEEP.values() if deck_label == label])
             for label, topology in windows.items()}
    named["stale"] = (TYPICAL, [planned_point(standin), planned_point(standin),
                                planned_point(standin, standin_rise_lost_ps=NEVER_PS, standin_fall_lost_ps=NEVER_PS)])
    return run_sessions(tmp_path_factory.mktemp("stand_ins"), named, fail_level1_of_second_point)


@pytest.fixture(scope="module")
def sweep(stand_in_runs):
    results = {label: iter(stand_in_runs[label].results()) for label in ("window", "late")}
    return {name: next(results[label]) for name, (label, _) in SWEEP.items()}


@pytest.fixture(scope="module")
def stale(stand_in_runs):
    return stand_in_runs["stale"].results()


def larger_side(case):
    return "rise" if "rise_larger" in case else "fall"


def check_least(case, values, row):
    """The least D-to-Q and its setup on the larger side, against the stand-in's curve."""
    side = larger_side(case)
    clock, data = ("t_clock2", "t_data_rise") if side == "rise" else ("t_clock4", "t_data_fall")
    setup = (values[clock] - values[data]) * 1e12
    least = number(row, "dq_ps")
    rise, fall = number(row, "dq_rise_ps"), number(row, "dq_fall_ps")
    print(f"{case}: least D-to-Q {least:.1f} ps at a {side} setup of {setup:.1f} ps, known {LEAST_PS:g} ps "
          f"at {LEAST_SETUP_PS:g} ps, limit {PLACE_PS:g} ps; rise {rise:.1f} ps, fall {fall:.1f} ps, "
          f"{row['steps']} steps, {row['lost_steps']} lost")
    assert row["status"] == "valid", row["reason"]
    assert least == (rise if side == "rise" else fall) == max(rise, fall)
    assert abs(setup - LEAST_SETUP_PS) <= PLACE_PS
    assert abs(least - LEAST_PS) <= PLACE_PS


@pytest.mark.parametrize("case", ["middle_rise_larger", "middle_fall_larger"])
def test_least_in_the_middle_of_the_window(sweep, case):
    values, row = sweep[case]
    check_least(case, values, row)
    assert row["lost_steps"] == "0" and row["first_lost_ps"] == ""


@pytest.mark.parametrize("case", ["lost_rise_larger", "lost_fall_larger"])
def test_lost_steps_close_the_bracket(sweep, case):
    values, row = sweep[case]
    check_least(case, values, row)
    first_lost, lead = number(row, "first_lost_ps"), number(row, "lead_ps")
    print(f"{case}: first lost step at a lead of {first_lost:.1f} ps, least at {lead:.1f} ps")
    assert int(row["lost_steps"]) >= 1
    assert first_lost < lead


@pytest.mark.parametrize("case", ["early_rise_larger", "early_fall_larger"])
def test_least_at_the_early_end_is_invalid(sweep, case):
    _, row = sweep[case]
    print(f"{case}: {row['status']}, {row['reason']}, {row['steps']} steps, place at a setup of "
          f"{EARLY_SETUP_PS:g} ps, window from a lead of {LATE_WINDOW_FO4:g} FO4")
    assert row["status"] == "invalid"
    assert row["reason"] == session.STATUS[2]
    assert row["steps"] == "2"


@pytest.mark.parametrize("case", ["late_rise_larger", "late_fall_larger"])
def test_least_past_the_late_end_is_invalid(sweep, case):
    values, row = sweep[case]
    print(f"{case}: {row['status']}, {row['reason']}, {row['steps']} steps, least at a lead of "
          f"{values['lead'] * 1e12:.1f} ps, place at a setup of {LATE_SETUP_PS:g} ps")
    assert row["status"] == "invalid"
    assert row["reason"] == "the least D-to-Q lies at the late end of the window"


def test_no_step_captures_is_invalid(sweep):
    values, row = sweep["never"]
    print(f"never: {row['status']}, {row['reason']}, {row['steps']} steps, {row['lost_steps']} lost, "
          f"t_q_rise {values['t_q_rise']:g}, t_q_fall {values['t_q_fall']:g}")
    assert row["status"] == "invalid"
    assert row["reason"] == session.STATUS[1]
    assert row["lost_steps"] == "1" and row["dq_ps"] == "" and row["energy_fj"] == ""


@pytest.mark.parametrize("case", ["d_high_larger", "d_low_larger"])
def test_d_capacitance_is_the_larger_clock_level(sweep, case):
    values, row = sweep[case]
    low, high = values["c_d_low"] * 1e15, values["c_d_high"] * 1e15
    params = dict(SWEEP[case][1])
    expected = (params["standin_data_ff"], params["standin_data_ff"] + params["standin_data_high_ff"])
    print(f"{case}: D {low:.4f} fF with the clock low and {high:.4f} fF with it high (set {expected[0]:g} and "
          f"{expected[1]:g} fF), d_cap_ff {row['d_cap_ff']}, limit {D_CAP_FF:g} fF")
    assert abs(low - expected[0]) <= D_CAP_FF and abs(high - expected[1]) <= D_CAP_FF
    assert abs(number(row, "d_cap_ff") - max(expected)) <= D_CAP_FF


# glitch rejection, in a whole session at both corners

@pytest.fixture(scope="module")
def glitch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("glitch")
    for corner_name in CORNERS:
        record = BUILD / "char" / corner_name / "fo4" / "fo4.json"
        if not record.is_file():
            pytest.fail(f"{record} not found; run make fo4")
        copy = folder / "char" / corner_name / "fo4" / "fo4.json"
        copy.parent.mkdir(parents=True)
        shutil.copy(record, copy)
    topologies, found = stand_ins()
    planned = grids.points(topologies, found, "glitch")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    try:
        written = session.sessions(planned, CORNERS, folder, stage=STAGE, jobs=2)
    except StudyError as error:
        pytest.fail(str(error))
    results = {}
    for corner_name, path in zip(CORNERS, written):
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        # the raw hold figures, from the session's own result lines
        output = (folder / "study" / corner_name / "session" / "ngspice.out").read_text()
        values = [dict((key, float(value)) for key, value in (item.split("=") for item in line.split()[1:]))
                  for line in output.splitlines() if line.strip().startswith(RESULT + " ")]
        results[corner_name] = list(zip(planned, rows, values))
    return results


def held_mv(values, edge, vdd):
    rail = 0.0 if edge == 1 else vdd
    return max(values[f"q_max{edge}"] - rail, rail - values[f"q_min{edge}"]) * 1e3


@pytest.mark.parametrize("corner_name", CORNERS)
def test_glitch_just_past_the_limit_is_rejected(glitch, corner_name):
    vdd = corners.get(corner_name).vdd
    limit = session.GLITCH_SHARE * vdd * 1e3
    checked = 0
    for point, row, values in glitch[corner_name]:
        shares = {1: point["sizing"]["standin_glitch_low"], 3: point["sizing"]["standin_glitch_high"]}
        moved = {edge: held_mv(values, edge, vdd) for edge in shares}
        print(f"{corner_name}: Q moves {moved[1]:.1f} mV holding 0 and {moved[3]:.1f} mV holding 1 (set "
              f"{shares[1]:.0%} and {shares[3]:.0%} of VDD), limit {limit:.0f} mV: {row['status']} {row['reason']}")
        for edge, share in shares.items():
            assert abs(moved[edge] - share * vdd * 1e3) <= GLITCH_MV
        over = [edge for edge, share in shares.items() if share > session.GLITCH_SHARE]
        if over:
            assert row["status"] == "rejected"
            reported = re.fullmatch(r"Q moves (\d+) mV while it holds in transition (\d)", row["reason"])
            assert reported and int(reported[2]) == over[0]
            assert abs(int(reported[1]) - moved[over[0]]) <= 1
            checked += 1
        else:
            assert row["status"] == "valid", row["reason"]
    assert checked == 2


# a sizing that never captures and a failed measure after a good point, from the stale session

def test_sizing_that_never_captures_is_invalid(stale):
    (first, _), _, (values, row) = stale
    print(f"never captures: {row['status']}, {row['reason']}; t_q_rise {values['t_q_rise']:g} "
          f"(first point {first['t_q_rise']:g}), t_q_fall {values['t_q_fall']:g} (first point {first['t_q_fall']:g})")
    assert row["status"] == "invalid" and row["reason"] == session.STATUS[1]
    assert values["t_q_rise"] == values["t_q_fall"] == bench.SENTINEL


def test_failed_measure_after_good_point_is_not_reused(stale):
    (first, first_row), (values, row), _ = stale
    print(f"first point: {first_row['status']}, level1 {first['level1']:g} V; second point: {row['status']}, "
          f"{row['reason']}, level1 {values['level1']:g}, sentinel {bench.SENTINEL:g}")
    assert first_row["status"] == "valid" and first["level1"] != bench.SENTINEL
    assert values["status"] == 0 and values["level1"] == bench.SENTINEL
    assert row["status"] == "invalid" and row["reason"] == "no number from level1"


# output parser on a study deck

def parse_deck(tmp_path):
    topologies, _ = stand_ins()
    planned = [planned_point(topologies["standin"]), planned_point(topologies["standin"], load_um=14.88)]
    return session.plan(corners.get(TYPICAL), planned, 60e-12, 50e-12, tmp_path / "parse")


RESULT_VALUES = {"point": 0, "status": 0, "steps": 13, "lost": 0, "first_lost": 0, "lead": 7.4838e-11,
                 "clock_um": 0.4976, "c_d_low": 9.995e-16, "c_d_high": 9.995e-16, "c_clock": 1.999e-15,
                 "c_load": 1.49434e-14, "t_clock0": 5.97e-10, "t_clock1": 1.597e-09, "t_clock2": 2.597e-09,
                 "t_clock3": 3.597e-09, "t_clock4": 4.597e-09, "t_data_rise": 2.497e-09, "t_data_fall": 4.495e-09,
                 "t_q_rise": 2.648e-09, "t_q_fall": 4.638e-09, "level1": 3.9e-10, "level2": 1.2, "level3": 1.2,
                 "level4": 3.9e-10, "q_max1": 3.9e-10, "q_min1": 3.9e-10, "q_max3": 1.2, "q_min3": 1.2,
                 "cell1": 0, "cell2": 0, "cell3": 0, "cell4": 0, "clock1": -3.14e-15, "clock2": -3.14e-15,
                 "clock3": -3.14e-15, "clock4": -3.14e-15, "data1": -4.92e-15, "data2": -3.24e-15,
                 "data3": 2.35e-15, "data4": 0}
LISTED_FAILURE = " meas tran t_q_rise when v(q)=0.6 rise=1 td=2.392120e-09 failed!"
LISTED_ERROR = "Error: measure  t_q_rise  when(WHEN) : out of interval"


def result_line(point):
    return " " + " ".join([RESULT] + [f"{key}={value:g}" for key, value in {**RESULT_VALUES, "point": point}.items()])


def session_output(points=2):
    lines = ["", "Note: No compatibility mode selected!", "", "Circuit: study bench, typ_1p20v_25c", "",
             "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "",
             "Using SPARSE 1.3 as Direct Linear Solver"]
    for point in range(points):
        lines += [" Reset re-loads circuit study bench, typ_1p20v_25c", "No. of Data Rows : 536",
                  " c_d_low             =  -1.19940e-15 from=  2.50000e-10 to=  7.00000e-10",
                  "No. of Data Rows : 1380", " t_clock0            =  5.971490e-10",
                  " q_max1              =  3.926840e-10 at=  1.597150e-09", LISTED_FAILURE, result_line(point)]
    lines += ["Total DRAM available = 64000.000 MB.", "DRAM currently available = 60000.000 MB.",
              "Maximum ngspice program size =   23.664 MB.", "Current ngspice program size =   23.600 MB.",
              "Shared ngspice pages =   12.000 MB.", "Text (code) pages =    6.340 MB.", "Stack = 0 bytes.",
              "Library pages =    6.820 MB.", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def test_parser_reads_a_fabricated_session(tmp_path):
    deck = parse_deck(tmp_path)
    points, peak = run.parse(deck, session_output(), LISTED_ERROR + "\n", 0)
    print(f"{deck.path}: {len(points)} points, peak {peak:g} MB, listed failures of t_q_rise passed over")
    assert [point["point"] for point in points] == [0, 1] and peak == 23.664
    assert points[1]["lead"] == RESULT_VALUES["lead"]


UNLISTED_FAILURE = LISTED_FAILURE.replace("t_q_rise", "t_q_late")
GARBLED = {
    "garbled field": lambda out, err: (out.replace(" lead=7.4838e-11", " lead=7.48.38e-11", 1), err),
    "field without value": lambda out, err: (out.replace(" lead=7.4838e-11", " lead", 1), err),
    "missing field": lambda out, err: (out.replace(" data4=0\n", "\n", 1), err),
    "missing point": lambda out, err: ("\n".join(line for line in out.splitlines()
                                                 if not line.startswith(f" {RESULT} point=1 ")) + "\n", err),
    "unknown line": lambda out, err: (out.replace("No. of Data Rows : 1380", "Warning: vector q is missing", 1), err),
    "unlisted failure on stdout": lambda out, err: (out.replace(LISTED_FAILURE, UNLISTED_FAILURE, 1), err),
    "unlisted failure on stderr": lambda out, err: (out, err.replace("t_q_rise", "t_q_late")),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_parser_fails_a_garbled_session_naming_the_deck(tmp_path, case):
    deck = parse_deck(tmp_path)
    stdout, stderr = GARBLED[case](session_output(), LISTED_ERROR + "\n")
    assert (stdout, stderr) != (session_output(), LISTED_ERROR + "\n")
    with pytest.raises(run.RunError) as error:
        run.parse(deck, stdout, stderr, 0)
    print(f"{case}: {error.value}")
    assert f"deck {deck.path}" in str(error.value)


# second simulation: library sizing, parameterised topology beside the extracted cell

@pytest.fixture(scope="module")
def second(tmp_path_factory):
    topologies, _ = grids.load()
    models = [dataclasses.replace(topologies[name], window_fo4=window) for name, window in SECOND_WINDOWS_FO4.items()]
    cells = []
    for index, (name, cell) in enumerate(PAIRS.items(), len(models) + 1):
        netlist = EXTRACTED / f"{cell}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist} not found; run make extract")
        cells.append(grids.Topology(cell, index, netlist, cell, cell, SECOND_WINDOWS_FO4[name], {}, {}))
    planned = [planned_point(topology) for topology in models + cells]
    sessions = run_sessions(tmp_path_factory.mktemp("second"), {name: (name, planned) for name in CORNERS})
    results = {}
    for corner_name, found in sessions.items():
        for point, (values, row) in zip(planned, found.results()):
            print(f"{corner_name} {row['topology']}: {row['status']} {row['reason']}, D-to-Q {row['dq_ps']} ps "
                  f"at a lead of {row['lead_ps']} ps, {row['steps']} steps, energy {row['energy_fj']} fJ")
            results[corner_name, row["topology"]] = (point, values, row)
    return results


def valid(second, corner_name, name):
    point, values, row = second[corner_name, name]
    if row["status"] != "valid":
        pytest.fail(f"{corner_name} {name}: {row['status']}, {row['reason']}")
    return point, values, row


@pytest.mark.parametrize("name", list(PAIRS))
@pytest.mark.parametrize("corner_name", CORNERS)
def test_second_simulation_delay(second, corner_name, name):
    *_, model = valid(second, corner_name, name)
    *_, cell = valid(second, corner_name, PAIRS[name])
    share = number(model, "dq_ps") / number(cell, "dq_ps") - 1
    print(f"{corner_name}: least D-to-Q {name} {model['dq_ps']} ps at a setup of {model['setup_ps']} ps, "
          f"{PAIRS[name]} {cell['dq_ps']} ps at {cell['setup_ps']} ps, {share:+.1%} (bound {DELAY_SHARE:.0%})")
    assert abs(share) <= DELAY_SHARE


TGMS_ENERGY_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                     reason="miss: the parameterised TGMS draws about 19 % less energy per cycle "
                                            "than the extracted DFF_TGMS_1")


@pytest.mark.parametrize("name", [pytest.param("tgms", marks=TGMS_ENERGY_MISS), "ipp"])
@pytest.mark.parametrize("corner_name", CORNERS)
def test_second_simulation_energy(second, corner_name, name):
    *_, model = valid(second, corner_name, name)
    *_, cell = valid(second, corner_name, PAIRS[name])
    share = number(model, "energy_fj") / number(cell, "energy_fj") - 1
    print(f"{corner_name}: energy per cycle {name} {model['energy_fj']} fJ (cell {model['energy_cell_fj']}, clock "
          f"{model['energy_clock_fj']}, data {model['energy_data_fj']}), {PAIRS[name]} {cell['energy_fj']} fJ (cell "
          f"{cell['energy_cell_fj']}, clock {cell['energy_clock_fj']}, data {cell['energy_data_fj']}), "
          f"{share:+.1%} (bound {ENERGY_SHARE:.0%})")
    assert abs(share) <= ENERGY_SHARE


def wiring_on_d(params):
    """The wiring capacitor on D in F, from tgms.cir's expression on the input inverter's branch."""
    text = Path(grids.load()[0]["tgms"].netlist).read_text()
    branch = text.split(".if (tgms_input == 1)", 1)[-1].split(".else", 1)[0]
    found = re.search(r"^Cw_d D VSS \{(\w+) \* \(([\w +]+)\) \* 1f\}$", branch, re.MULTILINE)
    if not found:
        pytest.fail("no Cw_d line on tgms.cir's input inverter branch")
    return params[found[1]] * sum(params[name.strip()] for name in found[2].split("+")) * 1e-15, found[0]


@pytest.mark.parametrize("corner_name", CORNERS)
def test_d_capacitance_by_hand(second, corner_name):
    point, values, row = valid(second, corner_name, "tgms")
    params = point["params"]
    if params["tgms_input"] != 1:
        pytest.fail("the library sizing has no input inverter")
    per_um = values["c_load"] / point["load_um"]
    widths = params["tgms_wn_dn"] + params["tgms_wp_dn"]
    wire, line = wiring_on_d(params)
    hand = per_um * widths + wire
    measured = max(values["c_d_low"], values["c_d_high"])
    print(f"{corner_name}: D {measured * 1e15:.3f} fF (clock low {values['c_d_low'] * 1e15:.3f}, high "
          f"{values['c_d_high'] * 1e15:.3f}); hand {per_um * 1e15:.3f} fF/um x {widths:.2f} um "
          f"+ {wire * 1e15:.3f} fF ({line}) = {hand * 1e15:.3f} fF, {measured / hand - 1:+.1%} "
          f"(bounds -{D_CAP_BELOW:.0%}, +{D_CAP_ABOVE:.0%})")
    assert hand * (1 - D_CAP_BELOW) <= measured <= hand * (1 + D_CAP_ABOVE)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_clock_driver_energy_by_hand(second, corner_name):
    point, values, row = valid(second, corner_name, "tgms")
    vdd = corners.get(corner_name).vdd
    per_um = values["c_load"] / point["load_um"]
    driver = per_um * values["clock_um"]
    hand = (values["c_clock"] + driver) * vdd ** 2
    measured = session.energy(values, vdd, "clock")
    print(f"{corner_name}: clock driver {measured * 1e15:.3f} fJ a cycle; hand (pin {values['c_clock'] * 1e15:.3f} fF "
          f"+ driver {per_um * 1e15:.3f} fF/um x {values['clock_um']:.3f} um) x ({vdd:g} V)^2 = {hand * 1e15:.3f} fJ, "
          f"{measured / hand - 1:+.1%} (bound {CLOCK_ENERGY_SHARE:.0%})")
    assert abs(measured / hand - 1) <= CLOCK_ENERGY_SHARE


# memory over a long session

def keep_plots(label, text):
    """Leave every transient's plot in place, so the control session must see memory grow.

    setplot const takes the loop back to the constants plot, where destroy all leaves it, so the
    loop's own vectors still work.
    """
    if label != "kept":
        return text
    if "destroy all" not in text:
        pytest.fail("no destroy all in the session deck")
    return text.replace("destroy all", "setplot const")


@pytest.fixture(scope="module")
def memory(tmp_path_factory):
    topologies, _ = stand_ins()
    quiet = topologies["quiet"]
    named = {"long": (TYPICAL, [planned_point(quiet)] * LONG_SESSION),
             "kept": (TYPICAL, [planned_point(quiet)] * LONG_SESSION),
             "short": (TYPICAL, [planned_point(quiet)] * SHORT_SESSION)}
    return run_sessions(tmp_path_factory.mktemp("memory"), named, keep_plots)


def test_session_memory_is_flat(memory):
    short, long = memory["short"].run.memory_mb, memory["long"].run.memory_mb
    print(f"peak with destroy all: {SHORT_SESSION} points {short:.3f} MB, {LONG_SESSION} points {long:.3f} MB, "
          f"growth {long - short:.3f} MB, limit {ALLOWANCE_MB:g} MB")
    assert [len(memory[label].run.points) for label in ("short", "long")] == [SHORT_SESSION, LONG_SESSION]
    assert long - short <= ALLOWANCE_MB


def test_session_memory_growth_is_visible(memory):
    long, kept = memory["long"].run.memory_mb, memory["kept"].run.memory_mb
    print(f"peak at {LONG_SESSION} points: with destroy all {long:.3f} MB, without {kept:.3f} MB, "
          f"growth {kept - long:.3f} MB, needed over {CLEAR_GROWTH_MB:g} MB")
    assert kept - long > CLEAR_GROWTH_MB


# energy by equation (2) and the FO4 record

# charges in fC drawn in transitions 1 to 4 (0-0, 0-1, 1-1, 1-0); negative is drawn from the supply
CHARGES = {"cell": (-10, -40, -12, -30), "clock": (-3, -3, -3, -3), "data": (-5, -3, 2, 0)}
# by hand at 1.2 V: E00 = 1.2 x 18 = 21.6, E01 = 1.2 x 46 = 55.2, E11 = 1.2 x 13 = 15.6 and
# E10 = 1.2 x 33 = 39.6 fJ, so at 25 % activity 0.375 x 37.2 + 0.125 x 94.8 = 25.8 fJ
HAND_FJ = {(0.25, None): 25.8, (0.0, None): 18.6, (1.0, None): 47.4,
           (0.25, "cell"): 1.2 * (0.375 * 22 + 0.125 * 70), (0.25, "clock"): 1.2 * 3,
           (0.25, "data"): 1.2 * (0.375 * 3 + 0.125 * 3)}


@pytest.mark.parametrize("activity, part", list(HAND_FJ))
def test_energy_by_equation_2(activity, part):
    values = {f"{name}{edge}": charge * 1e-15 for name, charges in CHARGES.items()
              for edge, charge in enumerate(charges, 1)}
    found = session.energy(values, 1.2, part, activity) * 1e15
    print(f"activity {activity:g}, {part or 'all parts'}: {found:.6f} fJ, by hand {HAND_FJ[activity, part]:.6f} fJ")
    assert found == pytest.approx(HAND_FJ[activity, part], abs=1e-9)


FO4_RECORD = {"cell": "sg13g2_inv_1", "corner": TYPICAL, "fo4_ps": 59.95, "rise_ps": 59.42, "fall_ps": 60.48,
              "rise_slew_ps": 56.75, "fall_slew_ps": 49.19, "seconds": 2.4}


def write_fo4(build, text):
    path = build / "char" / TYPICAL / "fo4" / "fo4.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_fo4_record_is_read(tmp_path):
    write_fo4(tmp_path, json.dumps(FO4_RECORD))
    fo4_s, slew_s = session.fo4(TYPICAL, tmp_path)
    print(f"FO4 {fo4_s * 1e12:.2f} ps, mean slew {slew_s * 1e12:.3f} ps")
    assert fo4_s == pytest.approx(59.95e-12) and slew_s == pytest.approx(52.97e-12)


def test_missing_fo4_record_fails(tmp_path):
    with pytest.raises(StudyError, match="not found") as error:
        session.fo4(TYPICAL, tmp_path)
    print(error.value)
    assert str(tmp_path / "char" / TYPICAL / "fo4" / "fo4.json") in str(error.value)


FO4_GARBLED = {
    "not JSON": "{\"fo4_ps\": 59.95,",
    "no fo4_ps": json.dumps({key: value for key, value in FO4_RECORD.items() if key != "fo4_ps"}),
    "no fall slew": json.dumps({key: value for key, value in FO4_RECORD.items() if key != "fall_slew_ps"}),
    "text for a number": json.dumps({**FO4_RECORD, "fo4_ps": "59.95 ps"}),
    "null": json.dumps({**FO4_RECORD, "rise_slew_ps": None}),
    "a list": json.dumps([FO4_RECORD]),
    "zero": json.dumps({**FO4_RECORD, "fo4_ps": 0}),
    "negative": json.dumps({**FO4_RECORD, "fall_slew_ps": -49.19}),
    "not a number": json.dumps({**FO4_RECORD, "fo4_ps": math.nan}),
    "true": json.dumps({**FO4_RECORD, "fo4_ps": True}),
}


@pytest.mark.parametrize("case", list(FO4_GARBLED))
def test_garbled_fo4_record_fails(tmp_path, case):
    path = write_fo4(tmp_path, FO4_GARBLED[case])
    with pytest.raises(StudyError, match="not readable") as error:
        session.fo4(TYPICAL, tmp_path)
    print(f"{case}: {error.value}")
    assert str(path) in str(error.value)
