"""One study session per corner: the points, their status and points.csv."""

import csv
import json
import math
from pathlib import Path

from avstore.char import budget, corners, run
from avstore.study import bench
from avstore.study.grids import StudyError

ACTIVITY = 0.25
GLITCH_SHARE = 0.1
COLUMNS = ["topology", "sizing", "widths", "d_cap_ff", "load_um", "load_ff", "status", "reason", "setup_ps",
           "lead_ps", "dq_ps", "dq_fo4", "dq_rise_ps", "dq_fall_ps", "energy_fj", "energy_cell_fj",
           "energy_clock_fj", "energy_data_fj", "clock_driver_um", "steps", "lost_steps", "first_lost_ps"]
STATUS = {1: "no step captured D", 2: "the least D-to-Q lies at the early end of the window",
          3: "the least D-to-Q lies at the late end of the window"}


def fo4(corner_name, build):
    """FO4 delay and the mean FO4 slew of a corner in s, from the characterisation's FO4 run."""
    path = Path(build) / "char" / corner_name / "fo4" / "fo4.json"
    try:
        record = json.loads(path.read_text())
        figures = {name: record[name] for name in ("fo4_ps", "rise_slew_ps", "fall_slew_ps")}
    except FileNotFoundError:
        raise StudyError(f"FO4 of {corner_name} not found in {path}; run make fo4") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"FO4 record {path} is not readable: {error}") from None

    # a zero, negative or missing figure would pass on to every delay in FO4 and to the ramps
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"FO4 record {path} is not readable: {name} is {value!r}, not a positive number")
    return figures["fo4_ps"] * 1e-12, (figures["rise_slew_ps"] + figures["fall_slew_ps"]) / 2 * 1e-12


def plan(corner, planned, fo4_s, slew_s, folder):
    """The session deck of one corner."""
    topologies = sorted({point["topology"].name: point["topology"] for point in planned}.values(),
                        key=lambda topology: topology.index)
    order = {topology.name: position for position, topology in enumerate(topologies, 1)}
    points = [{"topology": order[point["topology"].name], "params": point["params"], "load_um": point["load_um"],
               "inverted": point["topology"].inverted(point["params"])} for point in planned]
    leads = [point["topology"].window_fo4 * fo4_s for point in planned]
    ramp = slew_s / 0.6
    return bench.session_deck(corner, topologies, points, leads, ramp, folder,
                              [topology.netlist for topology in topologies])


def judge(values, inverted, vdd):
    """A point's status and reason from its result line, by the study's rules."""
    code = int(values["status"])
    if code:
        return "invalid", STATUS.get(code, f"status {code}")
    missing = [name for name in bench.MEASURES if values[name] == bench.SENTINEL]
    if missing:
        return "invalid", "no number from " + ", ".join(missing)
    high, low = (0.0, vdd) if inverted else (vdd, 0.0)
    for edge, rail in ((1, low), (2, high), (3, high), (4, low)):
        level = values[f"level{edge}"]
        if abs(level - rail) >= bench.LEVEL_SHARE * vdd:
            return "invalid", f"transition {edge} ends at {level:.3f} V, not at {rail:g} V"
    for edge, rail in ((1, low), (3, high)):
        moved = max(values[f"q_max{edge}"] - rail, rail - values[f"q_min{edge}"])
        if moved > GLITCH_SHARE * vdd:
            return "rejected", f"Q moves {moved * 1e3:.0f} mV while it holds in transition {edge}"
    return "valid", ""


def energy(values, vdd, part=None, activity=ACTIVITY):
    """Energy per cycle in J by the paper's equation (2); transitions 1 to 4 are 0-0, 0-1, 1-1 and 1-0."""
    parts = [part] if part else ["cell", "clock", "data"]
    each = {edge: -vdd * sum(values[f"{name}{edge}"] for name in parts) for edge in range(1, 5)}
    return (1 - activity) / 2 * (each[1] + each[3]) + activity / 2 * (each[2] + each[4])


def row(point, values, corner, fo4_s):
    """One line of points.csv."""
    vdd = corner.vdd
    topology = point["topology"]
    status, reason = judge(values, topology.inverted(point["params"]), vdd)
    delay_rise = values["t_q_rise"] - values["t_data_rise"]
    delay_fall = values["t_q_fall"] - values["t_data_fall"]
    delay = max(delay_rise, delay_fall)
    good = status != "invalid"
    number = (lambda value, scale, digits: f"{value * scale:.{digits}f}" if good else "")
    return {"topology": topology.name,
            "sizing": ";".join(f"{key}={value:g}" for key, value in sorted(point["sizing"].items())),
            "widths": ";".join(f"{key}={value:g}" for key, value in sorted(point["params"].items())),
            "d_cap_ff": f"{max(values['c_d_low'], values['c_d_high']) * 1e15:.3f}",
            "load_um": f"{point['load_um']:g}", "load_ff": f"{values['c_load'] * 1e15:.3f}",
            "status": status, "reason": reason,
            "setup_ps": number(values["t_clock2"] - values["t_data_rise"], 1e12, 1),
            "lead_ps": number(values["lead"], 1e12, 1), "dq_ps": number(delay, 1e12, 1),
            "dq_fo4": number(delay / fo4_s, 1, 3), "dq_rise_ps": number(delay_rise, 1e12, 1),
            "dq_fall_ps": number(delay_fall, 1e12, 1), "energy_fj": number(energy(values, vdd), 1e15, 3),
            **{f"energy_{part}_fj": number(energy(values, vdd, part), 1e15, 3) for part in ("cell", "clock", "data")},
            "clock_driver_um": f"{values['clock_um']:.3f}", "steps": f"{values['steps']:g}",
            "lost_steps": f"{values['lost']:g}",
            "first_lost_ps": f"{values['first_lost'] * 1e12:.1f}" if values["lost"] else ""}


def write(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


def sessions(planned, corner_names, build, stage="study", jobs=None):
    """Every corner's session in one pool, once the stage fits its count; points.csv for each corner."""
    decks = {}
    for corner_name in corner_names:
        corner = corners.get(corner_name)
        fo4_s, slew_s = fo4(corner_name, build)
        deck = plan(corner, planned, fo4_s, slew_s, Path(build) / "study" / corner_name / "session")
        deck.label = f"study/{corner_name}"
        decks[corner_name] = (corner, fo4_s, deck)
    budget.check(stage, {deck.label: deck.runs for _, _, deck in decks.values()})
    runs = run.run_all([deck for _, _, deck in decks.values()], jobs)
    written = []
    for corner_name, (corner, fo4_s, deck) in decks.items():
        rows = [row(point, values, corner, fo4_s) for point, values in zip(planned, runs[deck.label].points)]
        written.append(write(Path(build) / "study" / corner_name / "points.csv", rows))
        invalid = [entry for entry in rows if entry["status"] != "valid"]
        print(f"study: {corner_name}: {len(rows)} points, {len(rows) - len(invalid)} valid", flush=True)
        for entry in invalid:
            print(f"study: {corner_name}: {entry['topology']} {entry['sizing']} at {entry['load_um']} um: "
                  f"{entry['status']}, {entry['reason']}", flush=True)
    return written


def read(path):
    """Rows of a points.csv; a missing file or one with other columns fails."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            columns = reader.fieldnames
    except FileNotFoundError:
        raise StudyError(f"study points {path} not found; run make study") from None
    if columns != COLUMNS:
        raise StudyError(f"study points {path} have the columns {columns}, not the study's")
    return rows


def summary(rows, corner_name):
    """Table rows: for each topology, its points, valid points, fastest and least-energy valid points."""
    found = []
    for name in sorted({entry["topology"] for entry in rows}):
        entries = [entry for entry in rows if entry["topology"] == name]
        valid = [entry for entry in entries if entry["status"] == "valid"]
        if not valid:
            found.append([name, corner_name, str(len(entries)), "0", "", "", "", ""])
            continue
        fastest = min(valid, key=lambda entry: (float(entry["dq_fo4"]), float(entry["energy_fj"])))
        thrifty = min(valid, key=lambda entry: (float(entry["energy_fj"]), float(entry["dq_fo4"])))
        found.append([name, corner_name, str(len(entries)), str(len(valid)),
                      f"{float(fastest['dq_fo4']):.2f}", f"{float(fastest['energy_fj']):.1f}",
                      f"{float(thrifty['dq_fo4']):.2f}", f"{float(thrifty['energy_fj']):.1f}"])
    return found
