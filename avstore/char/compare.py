"""Flip-flop comparison bench."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

from avstore import rules as kit_rules
from avstore.char import CharError, budget, cells, corners, drivers, run
from avstore.char.characterise import netlist_ports
from avstore.char.deck import Deck, control_end, header, number, result_line, vector

LOAD_CELL = "INV_1"
FANOUT = 4
# ports held at a level or left open, and nets started at a level, by cell
TIES = {"sg13g2_dfrbp_1": {"RESET_B": "VDD", "Q_N": "qn_open"}}
STARTS = {"sg13g2_dfrbp_1": {"qn_open": 1}}
EDGE = 50e-12
RAMP = EDGE / 0.6
MAX_STEP = 5e-12
SETTLE = 1e-9
CAPTURE_SHARE = 0.1
PUSHOUT = 0.10
COARSE = 20e-12
FINE = 5e-12
# a pulsed flip-flop still captures data that arrives after the edge, up to its hold time
SETUP_RANGE = (-400e-12, 600e-12)
HOLD_RANGE = (-200e-12, 700e-12)
PERIOD = 1e-9
CYCLES = 8
# D changes in two of eight cycles: 25 % data activity
DATA_CYCLES = (2, 6)
LEAKAGE_HOLD = 2e-6
LEAKAGE_WINDOW = 0.2e-6
LEAKAGE_STEP = 2e-9
FIELDS = ["point", "qend", "tq"]


def circuit(name, corner, build, title, loads=True):
    """Header, supplies, the flip-flop and, unless loads is false, four INV_1 inputs on Q."""
    netlist = Path(build) / "extracted" / f"{name}.spice"
    load = Path(build) / "extracted" / f"{LOAD_CELL}.spice"
    order = netlist_ports(netlist, name)
    load_order = netlist_ports(load, LOAD_CELL)
    nets = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "VDD", "VSS": "VSS", **TIES.get(name, {})}
    unknown = [port for port in order if port not in nets]
    if unknown:
        raise CharError(f"{name}: ports {', '.join(unknown)} have no net in the comparison bench")
    lines = header(title, corner, [netlist, load])
    # the loads have a supply of their own, so energy and leakage are the flip-flop's alone
    lines += [f"Vvdd VDD 0 {number(corner.vdd)}", f"Vload load_vdd 0 {number(corner.vdd)}", "Vvss VSS 0 0",
              f"XDUT {' '.join(nets[port] for port in order)} {name}"]
    for index in range(FANOUT if loads else 0):
        load_nets = {"A": "q", "Y": f"load{index}", "VDD": "load_vdd", "VSS": "VSS"}
        lines.append(f"XLOAD{index} {' '.join(load_nets[port] for port in load_order)} {LOAD_CELL}")

    # start the operating point with Q low; a bistable cell otherwise needs gmin stepping
    starts = {"q": 0, **STARTS.get(name, {})}
    lines.append(".nodeset " + " ".join(f"v({net})={number(level * corner.vdd)}" for net, level in starts.items()))
    return lines


def edge(time, start, end):
    return f"{number(time)} {number(start)} {number(time + RAMP)} {number(end)}"


def offsets(start, end, step):
    count = int(round((end - start) / step)) + 1
    return [round(start + index * step, 15) for index in range(count)]


def sweep_deck(name, corner, build, kind, rising, points, folder):
    """Data edge stepped across the capturing clock edge, for setup or hold.

    rising says that the value Q must take is high. An offset is the time from the clock's
    50 % point to the 50 % point of the data edge that moves.
    """
    vdd = corner.vdd
    half = vdd / 2
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    first = 200e-12
    second = first + 1.5e-9
    centre = second + RAMP / 2
    stop = second + SETTLE

    # the first clock edge stores the opposite of the data under test
    clock = f"VCLK clk 0 PWL(0 0 {edge(first, 0, vdd)} {edge(first + 0.5e-9, vdd, 0)} {edge(second, 0, vdd)})"
    moving = f"'{number(centre - RAMP / 2)}+offset' {number(low if kind == 'setup' else high)} " \
             f"'{number(centre + RAMP / 2)}+offset' {number(high if kind == 'setup' else low)}"
    if kind == "setup":
        data = f"VD d 0 PWL(0 {number(low)} {moving})"
    else:
        data = f"VD d 0 PWL(0 {number(low)} {edge(first + 0.6e-9, low, high)} {moving})"
    lines = circuit(name, corner, build, f"{name} {kind} sweep, D {'rising' if rising else 'falling'}, {corner.name}")
    lines += [".param offset=0", clock, data]
    crossing = "rise" if rising else "fall"
    captured = f"qend > {number(half)}" if rising else f"qend < {number(half)}"
    lines += [".control", "set num_threads=1", vector("offsets", points),
              "let point = 0",
              "while point < length(offsets)",
              "  let offset_now = offsets[point]",
              "  alterparam offset = $&offset_now",
              "  reset",
              "  save v(q)",
              f"  tran 1p {number(stop)} 0 {number(MAX_STEP)}",
              f"  meas tran qend find v(q) at={number(stop - MAX_STEP)}",
              f"  if {captured}",
              f"    meas tran tq when v(q)={number(half)} {crossing}=1",
              "  else",
              "    let tq = 0",
              "  end",
              "  " + result_line(FIELDS),
              "  destroy all",
              "  let point = point + 1",
              "end"] + control_end()
    deck = Deck(Path(folder).name, folder, "\n".join(lines) + "\n", len(points), FIELDS)
    deck.timing = {"offsets": list(points), "clock": centre, "rising": rising, "kind": kind}
    return deck


def sweep_points(deck, points, vdd):
    """Offset, capture and CLK-to-Q of every point of a sweep."""
    timing = deck.timing
    final = vdd if timing["rising"] else 0.0
    found = []
    for index, (offset, values) in enumerate(zip(timing["offsets"], points)):
        if int(values["point"]) != index:
            raise CharError(f"{deck.path}: point {values['point']:g} returned in place of {index}")
        captured = abs(values["qend"] - final) < CAPTURE_SHARE * vdd
        if captured and values["tq"] <= timing["clock"] - RAMP / 2:
            raise CharError(f"{deck.path}: point {index}: Q crossed at {values['tq']:.4g} s, before the clock edge")
        found.append((offset, values["tq"] - timing["clock"] if captured else None))
    if len(found) != len(timing["offsets"]):
        raise CharError(f"{deck.path}: {len(found)} points for {len(timing['offsets'])} offsets")
    return found


def setup_figures(sweep, source):
    """Setup from a 10 % push-out of CLK-to-Q, and the least D-to-Q, from a sweep of early to late data."""
    reference = sweep[0][1]
    if reference is None:
        raise CharError(f"{source}: data {-sweep[0][0] * 1e12:.0f} ps before the edge is not captured")
    if sweep[-1][1] is not None:
        raise CharError(f"{source}: data {sweep[-1][0] * 1e12:.0f} ps after the edge is still captured; "
                        f"widen the sweep")
    good = [delay is not None and delay <= reference * (1 + PUSHOUT) for _, delay in sweep]
    captured = [delay is not None for _, delay in sweep]
    last = max(index for index, ok in enumerate(good) if ok)
    lost = captured.index(False)
    if not all(good[:last + 1]) or any(captured[lost:]):
        raise CharError(f"{source}: capture is lost and found again as the data arrives later")
    data_to_q = [(delay - offset, offset) for offset, delay in sweep if delay is not None]
    least, at = min(data_to_q)
    if at == sweep[0][0]:
        raise CharError(f"{source}: the least D-to-Q lies at the early end of the sweep")
    return {"setup": -sweep[last][0], "clock_to_q": reference, "data_to_q": least, "data_to_q_offset": at}


def hold_figures(sweep, source):
    """Hold from a sweep of the data's return from early to late: the first offset that no longer upsets Q."""
    reference = sweep[-1][1]
    if reference is None:
        raise CharError(f"{source}: data {sweep[-1][0] * 1e12:.0f} ps after the edge still upsets Q")
    if sweep[0][1] is not None:
        raise CharError(f"{source}: data {-sweep[0][0] * 1e12:.0f} ps before the edge is held; widen the sweep")
    good = [delay is not None and delay <= reference * (1 + PUSHOUT) for _, delay in sweep]
    held = [delay is not None for _, delay in sweep]
    first = min(index for index, ok in enumerate(good) if ok)
    upset = len(held) - 1 - held[::-1].index(False)
    if not all(good[first:]) or any(held[:upset + 1]):
        raise CharError(f"{source}: Q is held and upset again as the data returns later")
    return {"hold": sweep[first][0]}


def refine(sweep, figures, kind):
    """Fine offsets around what the coarse sweep found."""
    if kind == "setup":
        centres = [-figures["setup"], figures["data_to_q_offset"]]
    else:
        centres = [figures["hold"]]
    return offsets(min(centres) - COARSE, max(centres) + COARSE, FINE)


def energy_deck(name, corner, build, folder):
    """CLK for eight cycles after one to settle, with D changing in two of them."""
    vdd = corner.vdd
    start = 0.5e-9
    rises = [start + cycle * PERIOD for cycle in range(CYCLES + 1)]
    data = ["0 0"]
    level = 0.0
    for cycle in DATA_CYCLES:
        change = start + cycle * PERIOD + 3 * PERIOD / 4
        data.append(edge(change, level, vdd - level))
        level = vdd - level
    clock = ["0 0"] + [f"{edge(rise, 0, vdd)} {edge(rise + PERIOD / 2, vdd, 0)}" for rise in rises]
    window = (start + PERIOD - RAMP, start + (CYCLES + 1) * PERIOD - RAMP)
    # the clock source's charge over one high half and one low half
    clock_rise = (rises[1] - RAMP, rises[1] + PERIOD / 2 - RAMP)
    clock_fall = (rises[1] + PERIOD / 2 - RAMP, rises[2] - RAMP)

    # A driver takes from VDD the net charge it delivers while its output is high. Counting
    # only that charge leaves out the kicks that the other input couples onto it, which
    # cancel over a high half.
    highs = {"clock": [(rise - RAMP, rise + PERIOD / 2 - RAMP) for rise in rises[1:]]}
    changes = [start + cycle * PERIOD + 3 * PERIOD / 4 for cycle in DATA_CYCLES]
    highs["data"] = [(changes[index] - RAMP, changes[index + 1] - RAMP) for index in range(0, len(changes), 2)]

    lines = circuit(name, corner, build, f"{name} energy per cycle, {corner.name}")
    lines += [f"VCLK clk 0 PWL({' '.join(clock)})", f"VD d 0 PWL({' '.join(data)})"]
    fields = ["supply", "clock", "data", "clock_rise", "clock_fall"]
    lines += [".control", "set num_threads=1", "save v(clk) v(d) i(Vvdd) i(VCLK) i(VD)",
              f"tran 1p {number(window[1] + PERIOD / 4)} 0 {number(MAX_STEP)}",
              f"let supply_power = -{number(vdd)} * i(Vvdd)",
              f"meas tran supply integ supply_power from={number(window[0])} to={number(window[1])}",
              f"meas tran clock_rise integ i(VCLK) from={number(clock_rise[0])} to={number(clock_rise[1])}",
              f"meas tran clock_fall integ i(VCLK) from={number(clock_fall[0])} to={number(clock_fall[1])}"]
    for driver, source in (("clock", "VCLK"), ("data", "VD")):
        names = []
        for index, (begin, end) in enumerate(highs[driver]):
            names.append(f"{driver}_high{index}")
            lines.append(f"meas tran {names[-1]} integ i({source}) from={number(begin)} to={number(end)}")
        lines.append(f"let {driver} = -{number(vdd)} * ({' + '.join(names)})")
    lines += [result_line(fields)] + control_end()
    return Deck("energy", folder, "\n".join(lines) + "\n", 1, fields)


def leakage_deck(name, corner, build, stored, folder):
    """One clock pulse stores D, then the clock stays low for a long hold.

    Some nodes settle through leakage alone for tens of ns, so the figure is the
    mean over the last part of a 2 us hold, simulated with a coarse step.
    """
    vdd = corner.vdd
    level = stored * vdd
    # the loads' gate current would flow from the cell's supply through Q, so they are left out
    lines = circuit(name, corner, build, f"{name} leakage with {stored} stored, {corner.name}", loads=False)
    lines += [f"VCLK clk 0 PWL(0 0 {edge(0.5e-9, 0, vdd)} {edge(1e-9, vdd, 0)})", f"VD d 0 {number(level)}"]
    fields = ["q", "supply", "data"]
    lines += [".control", "set num_threads=1", "save v(q) i(Vvdd) i(VD)",
              f"tran 1p {number(LEAKAGE_HOLD)} 0 {number(LEAKAGE_STEP)}",
              f"let supply_power = -{number(vdd)} * i(Vvdd)",
              f"let data_power = -{number(level)} * i(VD)",
              f"meas tran q find v(q) at={number(LEAKAGE_HOLD)}",
              f"meas tran supply avg supply_power from={number(LEAKAGE_HOLD - LEAKAGE_WINDOW)} "
              f"to={number(LEAKAGE_HOLD)}",
              f"meas tran data avg data_power from={number(LEAKAGE_HOLD - LEAKAGE_WINDOW)} to={number(LEAKAGE_HOLD)}",
              result_line(fields)] + control_end()
    deck = Deck(f"leakage_{stored}", folder, "\n".join(lines) + "\n", 1, fields)
    deck.stored = stored
    return deck


def energy_figures(deck, values, vdd):
    """Energy per cycle of the supply and of the clock and data drivers, and the clock pin capacitance."""
    rise = -values["clock_rise"] / vdd
    fall = values["clock_fall"] / vdd
    if rise <= 0 or fall <= 0:
        raise CharError(f"{deck.path}: clock pin charge has the wrong sign ({rise:.3g} F, {fall:.3g} F)")
    for driver in ("clock", "data"):
        if values[driver] <= 0:
            raise CharError(f"{deck.path}: the {driver} driver delivers {values[driver]:.3g} J, not a positive energy")
    return {"energy": (values["supply"] + values["clock"] + values["data"]) / CYCLES,
            "clock_capacitance": (rise + fall) / 2}


def leakage_figure(decks, results, vdd):
    """Mean leakage power of the two stored states, from the supply and the data source."""
    powers = []
    for deck, values in zip(decks, results):
        rail = deck.stored * vdd
        if abs(values["q"] - rail) > CAPTURE_SHARE * vdd:
            raise CharError(f"{deck.path}: Q at {values['q']:.4g} V in the operating point, not {rail:g} V")
        powers.append(values["supply"] + values["data"])
    return {"leakage": sum(powers) / len(powers)}


def measure(name, corner_name, build, jobs=None):
    corner = corners.get(corner_name)
    folder = Path(build) / "char" / corner.name / "compare" / name
    sweeps = [(kind, rising) for kind in ("setup", "hold") for rising in (True, False)]
    ranges = {"setup": SETUP_RANGE, "hold": HOLD_RANGE}

    # a sweep is named by its late data edge, as Liberty names constraints: a hold sweep
    # whose Q rises is upset by D falling
    names = {(kind, rising): f"{kind}_{'rise' if rising == (kind == 'setup') else 'fall'}"
             for kind, rising in sweeps}

    # coarse sweeps and the energy run, then fine sweeps around what the coarse ones found
    coarse = {sweep: sweep_deck(name, corner, build, sweep[0], sweep[1], offsets(*ranges[sweep[0]], COARSE),
                                folder / f"{names[sweep]}_coarse")
              for sweep in sweeps}
    energy = energy_deck(name, corner, build, folder / "energy")
    leakage = [leakage_deck(name, corner, build, stored, folder / f"leakage_{stored}") for stored in (0, 1)]
    first_round = list(coarse.values()) + [energy] + leakage
    for deck in first_round:
        deck.label = f"{corner.name}/{name}/{deck.folder.name}"
    planned = sum(deck.analyses for deck in first_round) + len(sweeps) * 13
    budget.check("compare", {f"{corner.name}/{name}": planned})
    runs = run.run_all(first_round, jobs)

    fine = {}
    for sweep, deck in coarse.items():
        points = sweep_points(deck, runs[deck.label].points, corner.vdd)
        figures = setup_figures(points, deck.path) if sweep[0] == "setup" else hold_figures(points, deck.path)
        fine[sweep] = sweep_deck(name, corner, build, sweep[0], sweep[1], refine(points, figures, sweep[0]),
                                 folder / f"{names[sweep]}_fine")
        fine[sweep].label = f"{corner.name}/{name}/{fine[sweep].folder.name}"
        fine[sweep].coarse = points
    fine_runs = run.run_all(list(fine.values()), jobs)

    found = {"cell": name, "corner": corner.name}
    for (kind, rising), deck in fine.items():
        points = sorted(deck.coarse + sweep_points(deck, fine_runs[deck.label].points, corner.vdd),
                        key=lambda point: point[0])
        merged = list({offset: delay for offset, delay in points}.items())
        figures = setup_figures(merged, deck.path) if kind == "setup" else hold_figures(merged, deck.path)
        figures.pop("data_to_q_offset", None)
        for key, value in figures.items():
            found[f"{key}_{names[(kind, rising)].split('_')[1]}"] = value
    found.update(energy_figures(energy, runs[energy.label].points[0], corner.vdd))
    found.update(leakage_figure(leakage, [runs[deck.label].points[0] for deck in leakage], corner.vdd))
    (folder / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


# report

KIT_CELL = "sg13g2_dfrbp_1"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
ROWS = [
    ("area", "area", "um2", 1, "{:.2f}", "LEF"),
    ("CLK to Q, Q rising", "clock_to_q_rise", "ps", 1e12, "{:.1f}", "setup_rise_coarse"),
    ("CLK to Q, Q falling", "clock_to_q_fall", "ps", 1e12, "{:.1f}", "setup_fall_coarse"),
    ("least D to Q, D rising", "data_to_q_rise", "ps", 1e12, "{:.1f}", "setup_rise_coarse, setup_rise_fine"),
    ("least D to Q, D falling", "data_to_q_fall", "ps", 1e12, "{:.1f}", "setup_fall_coarse, setup_fall_fine"),
    ("setup, D rising", "setup_rise", "ps", 1e12, "{:.0f}", "setup_rise_coarse, setup_rise_fine"),
    ("setup, D falling", "setup_fall", "ps", 1e12, "{:.0f}", "setup_fall_coarse, setup_fall_fine"),
    ("hold, D rising", "hold_rise", "ps", 1e12, "{:.0f}", "hold_rise_coarse, hold_rise_fine"),
    ("hold, D falling", "hold_fall", "ps", 1e12, "{:.0f}", "hold_fall_coarse, hold_fall_fine"),
    ("clock pin capacitance", "clock_capacitance", "fF", 1e15, "{:.2f}", "energy"),
    ("energy per cycle, 25 % data activity", "energy", "fJ", 1e15, "{:.1f}", "energy"),
    ("leakage, mean of Q low and Q high", "leakage", "pW", 1e12, "{:.0f}", "leakage_0, leakage_1"),
]


def area(name, build):
    if name.startswith("sg13g2_"):
        return cells.area(name, kit_rules.kit_path(KIT_LEF))
    return cells.area(name, Path(build) / "views" / f"{name}.lef")


def source_commit(root):
    """The commit the run was made from, marked when the tree held uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CharError(f"cannot read the source commit in {root}: {error}") from None
    return commit + (" with uncommitted changes" if changed else "")


TITLE = "avstore beside the kit's cells"
FLIPFLOP_TITLE = f"Flip-flops beside {KIT_CELL}"


def report(figures, build, commit, driver_figures):
    """doc/kit_comparison.rst from the figures of every flip-flop, inverter and buffer at every corner."""
    if not figures:
        raise CharError("no figures of the flip-flop bench")
    cells_found = sorted({entry["cell"] for entry in figures}, key=lambda name: (name == KIT_CELL, name))
    corner_names = [name for name in corners.load() if any(entry["corner"] == name for entry in figures)]
    table = {(entry["cell"], entry["corner"]): entry for entry in figures}
    lines = [
        ".. Generated by avstore.char.compare (make compare); do not edit.",
        "",
        "=" * len(TITLE),
        TITLE,
        "=" * len(TITLE),
        "",
        "The flip-flops, INV_4 and BUF_2 are set here beside the cells of the same function in the kit's "
        "sg13g2_stdcell. Our cells and the kit's are measured by one bench, with the same loads, drivers and "
        "models.",
        "",
        FLIPFLOP_TITLE,
        "=" * len(FLIPFLOP_TITLE),
        "",
        "Each flip-flop of the library is measured here by the same bench as the kit's sg13g2_dfrbp_1, "
        "on the netlists that ``signoff extract`` writes, which carry wiring capacitance and no resistance "
        "for both. The kit cell's RESET_B is tied to VDD and its Q_N is left open. Q drives the inputs of "
        f"{FANOUT} INV_1, which have a supply of their own, and CLK and D are driven by straight ramps of "
        f"{EDGE * 1e12:.0f} ps (20-80 %).",
        "",
        f"Setup is the earliest data arrival at which CLK-to-Q is no more than {PUSHOUT:.0%} later than with "
        "data far ahead of the edge, and hold is the earliest return of the data after the edge that "
        f"keeps that bound. The data edge is stepped by {COARSE * 1e12:.0f} ps and then by {FINE * 1e12:.0f} ps "
        "around what the coarse steps found, and the least D-to-Q is taken over the same steps. Energy per "
        f"cycle is the energy from the cell's supply and from the clock and data drivers over {CYCLES} cycles of "
        f"{PERIOD * 1e9:.0f} ns in which D changes twice, divided by {CYCLES}, where each driver takes from VDD the "
        "net charge it delivers while its output is high. Leakage is the mean power of the cell's supply and the "
        "data source at the end of a 2 us hold with the clock low, with Q low and with Q high, and without the "
        "load inverters. Setup and hold rows are named by the data edge that moves, as Liberty names them.",
        "",
        f"The figures were made by ``make compare`` from commit {commit}. The run column names the run folders "
        "under build/char/CORNER/compare/CELL/ that each figure comes from.",
        "",
    ]
    lines += drivers.corner_tables(cells_found, corner_names, table, ROWS)
    lines += drivers.section(driver_figures, commit)
    return "\n".join(lines)


def main(argv=None):
    root = Path(__file__).resolve().parents[2]
    parser = argparse.ArgumentParser(prog="python -m avstore.char.compare")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    parser.add_argument("--build", default=str(root / "build"))
    parser.add_argument("--report", help="write the comparison report here")
    parser.add_argument("--drivers", nargs="+", default=[],
                        help=f"inverters and buffers to compare, the kit's among them "
                             f"({' '.join(drivers.cell_names())})")
    parser.add_argument("cells", nargs="*", help="flip-flops to compare, the kit's among them")
    arguments = parser.parse_intermixed_args(argv)
    if not arguments.cells and not arguments.drivers:
        parser.error("name flip-flops, --drivers or both")
    if arguments.report and not (arguments.cells and arguments.drivers):
        parser.error("--report needs the flip-flops and --drivers")
    corner_names = arguments.corner or list(corners.load())
    try:
        commit = source_commit(root)
        figures = []
        for corner_name in corner_names:
            for name in arguments.cells:
                found = measure(name, corner_name, arguments.build)
                found["area"] = area(name, arguments.build)
                figures.append(found)
                print(f"compare {corner_name} {name}: CLK-to-Q {found['clock_to_q_rise'] * 1e12:.1f} / "
                      f"{found['clock_to_q_fall'] * 1e12:.1f} ps, setup {found['setup_rise'] * 1e12:.0f} / "
                      f"{found['setup_fall'] * 1e12:.0f} ps, energy {found['energy'] * 1e15:.1f} fJ", flush=True)

        # inverters and buffers, every cell and corner in one pool
        driver_figures = drivers.measure(arguments.drivers, corner_names, arguments.build) if arguments.drivers else []
        for found in driver_figures:
            found["area"] = area(found["cell"], arguments.build)
            print(f"compare {found['corner']} {found['cell']}: into 16 INV_1 {found['delay_rise_16'] * 1e12:.1f} / "
                  f"{found['delay_fall_16'] * 1e12:.1f} ps, A {found['input_capacitance'] * 1e15:.2f} fF, "
                  f"leakage {found['leakage'] * 1e12:.0f} pW", flush=True)
        if arguments.report:
            Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.report).write_text(report(figures, arguments.build, commit, driver_figures) + "\n")
            print(f"compare: {arguments.report}", flush=True)
    except CharError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
