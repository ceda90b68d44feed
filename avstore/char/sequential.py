"""Timing, constraints, power and leakage of flip-flops."""

import itertools
import math

from avstore.char import CharError, grid
from avstore.char.combinational import FIRST_EDGE, MAX_STEP, SETTLE_SHARE, SLEW_HIGH, SLEW_LOW, instance, ramp, \
    settle, supplies
from avstore.char.deck import Deck, control_end, header, number, result_line, vector
from avstore.char.search import interpolate

# clock pulse that loads the first state, on the fastest ramp of the index
INIT_HIGH = 300e-12
INIT_SETTLE = 300e-12
# data set up this long before a clock edge counts as far from it
SETUP_FAR = 1e-9
HOLD_GAP = 200e-12
# Q must settle after each measured clock edge before the clock moves again; the
# output allowance of an inverter is not enough, because CLK-to-Q comes first
CLOCK_TO_Q_WAIT = 1e-9
REFERENCE_WINDOW = 2e-9
# Some nodes of a dynamic first stage settle through leakage alone for tens of ns,
# so the leakage states are held for 2 us at a coarse step.
LEAKAGE_SETTLE = 2e-6
LEAKAGE_WINDOW = 0.2e-6
LEAKAGE_STEP = 10e-9

# constraint searches
SEARCH_STEP = 10e-12
RESOLUTION = 1e-12
PUSHOUT = 0.10
CORRECT_SHARE = 0.1
# Half widths are powers of two of the resolution, so bisection ends at exactly 1 ps
# and never spends a step on a finer bracket.
FIRST_MARGIN = 256e-12
PREDICTED_MARGIN = 8e-12
LINE_MARGIN = 128e-12
GIVEN_MARGIN = 16e-12
# Setup and hold bend between the grid points, most in the first slew interval, where bilinear
# interpolation read DFF_IPP_1's hold 15 ps short of the cell's own. Each table is searched also
# at the middle of that interval on every row and column, and at FLOOR_SLEW on both pins, below the
# index, where OpenSTA extrapolates (an ideal clock has no slew). Each sample starts from the value
# that the table gives there plus SAMPLE_OFFSET, and the table is lifted by the largest shortfall
# found plus GUARD_MARGIN. On an 11 x 11 map of both flip-flops at both corners, the largest
# shortfall left between the middle samples was 2.3 ps.
SAMPLE_OFFSET = 8e-12
SAMPLE_MARGIN = 16e-12
GUARD_MARGIN = 4e-12
FLOOR_SLEW = 0.001
MARGIN_FLOOR = 20e-12
MARGIN_SHARE = 0.3
MAX_WIDEN = 4
TERMS = 5
# PWL corners of a clipped pulse need distinct times
TINY = 1e-14

SEARCHES = {("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
            ("pulse", "high"), ("pulse", "low")}
# A pulse must write either value: DFF_TGMS_1's master takes a 0 more slowly than a 1
STORED = (1, 0)
STATUS = {1: "did not close to 1 ps within its step count", 2: "bracket did not hold after widening",
          3: "reference run with the data far from the edge did not switch Q, or the loading clock pulse "
             "did not store the starting state",
          4: "bracket did not hold and the table's widenings were spent"}
TABLE_FIELDS = ("delay", "slew", "charge", "level")
PIN_FIELDS = ("charge", "input", "level")
SEARCH_FIELDS = ["point", "value", "low", "reference", "steps", "runs", "status"]


def fast_ramp():
    return ramp(grid.slews()[0])


def init_end():
    """End of the loading clock pulse, which starts at FIRST_EDGE."""
    return FIRST_EDGE + 2 * fast_ramp() + INIT_HIGH


def init_clock(vdd, end_level="0"):
    """PWL points of the loading clock pulse; end_level 'vdd' keeps the clock high after it."""
    fast = fast_ramp()
    rise = FIRST_EDGE + fast
    fall = rise + INIT_HIGH
    return (f"0 0 {number(FIRST_EDGE)} 0 {number(rise)} {number(vdd)} {number(fall)} {number(vdd)} "
            f"{number(fall + fast)} {end_level}")


def flipflop_state(cell, clock, data, stored):
    return {cell.clock: clock, cell.data: data, cell.outputs[0]: stored}


def label(state):
    return "".join(f"_{pin}{value}" for pin, value in sorted(state.items()))


def lines_out(deck_lines):
    return "\n".join(deck_lines) + "\n"


def clock_deck(cell, corner, netlist, netlist_ports, folder, grid_points=None):
    """CLK-to-Q delay, slew and energy, Q rising on the first measured clock edge and falling on the second."""
    vdd, half = corner.vdd, corner.vdd / 2
    output = cell.outputs[0]
    fast = fast_ramp()
    grid_points = grid_points or list(itertools.product(grid.slews(), grid.loads(cell.drive)))
    timing = {name: [] for name in ("ramps", "loads", "data1", "first", "release", "data2", "second", "stops")}
    for slew, load in grid_points:
        ramp_time, load_f, wait = ramp(slew), load * 1e-12, settle(cell, load) + CLOCK_TO_Q_WAIT
        data1 = init_end() + HOLD_GAP
        first = max(FIRST_EDGE + fast + wait, data1 + fast + SETUP_FAR)
        release = first + ramp_time + wait
        data2 = release + fast + HOLD_GAP
        second = data2 + fast + SETUP_FAR
        for name, value in zip(timing, (ramp_time, load_f, data1, first, release, data2, second,
                                        second + ramp_time + wait)):
            timing[name].append(value)

    lines = header(f"{cell.name} {cell.clock} to {output}, {corner.name}", corner, [netlist])
    lines += [".param ramp=1e-10 load=1e-15 data1=1e-9 first=2e-9 release=3e-9 data2=4e-9 second=5e-9"]
    lines += supplies(corner)
    lines.append(f"V{cell.clock} {cell.clock} 0 PWL({init_clock(vdd)} 'first' 0 'first+ramp' {number(vdd)} "
                 f"'release' {number(vdd)} 'release+{number(fast)}' 0 'second' 0 'second+ramp' {number(vdd)})")
    lines.append(f"V{cell.data} {cell.data} 0 PWL(0 0 'data1' 0 'data1+{number(fast)}' {number(vdd)} "
                 f"'data2' {number(vdd)} 'data2+{number(fast)}' 0)")
    lines.append(instance(cell, netlist_ports))
    lines.append(f"Cload {output} 0 {{load}}")

    fields = ["point"] + [f"{name}{edge}" for edge in (1, 2) for name in TABLE_FIELDS]
    lines += [".control", "set num_threads=1"] + [vector(name, values) for name, values in timing.items()]
    lines += ["let point = 0", "while point lt length(loads)"]
    for name in timing:
        lines.append(f"  let {name}_now = {name}[point]")
    for name in ("ramp", "load", "data1", "first", "release", "data2", "second"):
        source = "ramps" if name == "ramp" else "loads" if name == "load" else name
        lines.append(f"  alterparam {name} = $&{source}_now")
    lines += ["  let settled1 = release_now - 1e-12", "  let settled2 = stops_now - 1e-12", "  reset",
              f"  save v({cell.clock}) v({output}) i(Vvdd)",
              f"  tran 1p $&stops_now 0 {number(MAX_STEP)}"]
    windows = {1: ("$&first_now", "$&release_now", "$&settled1", "rise"),
               2: ("$&second_now", "$&stops_now", "$&settled2", "fall")}
    for edge, (start, end, settled, direction) in windows.items():
        low, high = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if direction == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
        lines += [
            f"  meas tran delay{edge} trig v({cell.clock}) val={number(half)} td={start} rise=1 "
            f"targ v({output}) val={number(half)} td={start} {direction}=1",
            f"  meas tran slew{edge} trig v({output}) val={number(low)} td={start} {direction}=1 "
            f"targ v({output}) val={number(high)} td={start} {direction}=1",
            f"  meas tran charge{edge} integ i(Vvdd) from={start} to={end}",
            f"  meas tran level{edge} find v({output}) at={settled}"]
    lines += ["  " + result_line(fields), "  destroy all", "  let point = point + 1", "end"] + control_end()
    deck = Deck(f"{cell.name}.{cell.clock}_{output}", folder, lines_out(lines), len(grid_points), fields)
    deck.timing = timing
    deck.runs = len(grid_points)
    return deck


def pin_deck(cell, corner, netlist, netlist_ports, pin, folder):
    """Energy and charge of one input's edges while Q holds, in every state that Liberty's when groups name.

    The clock toggles with D steady at Q, because with D unequal to Q its rising edge is the CLK-to-Q
    arc. D toggles with the clock steady, at both levels of Q, so that the D groups cover every state.
    """
    vdd = corner.vdd
    output = cell.outputs[0]
    load = grid.loads(cell.drive)[0]
    wait = settle(cell, load)
    if pin == cell.clock:
        combinations = [(other, other) for other in (0, 1)]
    else:
        combinations = [(other, stored) for other in (0, 1) for stored in (0, 1)]
    grid_points = [(other, stored, slew) for other, stored in combinations for slew in grid.slews()]
    timing = {name: [] for name in ("levels", "starts", "ramps", "first", "second", "stops")}
    states = []
    for other, stored, slew in grid_points:
        ramp_time = ramp(slew)
        first = init_end() + INIT_SETTLE
        second = first + ramp_time + wait
        for name, value in zip(timing, (other * vdd, stored * vdd, ramp_time, first, second,
                                        second + ramp_time + wait)):
            timing[name].append(value)
        if pin == cell.clock:
            states.append({"after": (flipflop_state(cell, 1, other, other), flipflop_state(cell, 0, other, other)),
                           "when": {cell.data: other, output: other}, "stored": other, "edges": ("rise", "fall")})
        else:
            states.append({"after": (flipflop_state(cell, other, 1 - stored, stored),
                                     flipflop_state(cell, other, stored, stored)),
                           "when": {cell.clock: other, output: stored}, "stored": stored,
                           "edges": ("fall", "rise") if stored else ("rise", "fall")})

    lines = header(f"{cell.name} {pin} with {output} steady, {corner.name}", corner, [netlist])
    lines += [".param ramp=1e-10 first=1e-9 second=2e-9 level=0 start=0"] + supplies(corner)
    if pin == cell.clock:
        pulse = f"'first' 0 'first+ramp' {number(vdd)} 'second' {number(vdd)} 'second+ramp' 0"
        lines.append(f"V{cell.clock} {cell.clock} 0 PWL({init_clock(vdd)} {pulse})")
        lines.append(f"V{cell.data} {cell.data} 0 dc {{level}}")
    else:
        # D holds the stored value through the loading clock pulse, then leaves it and comes back
        other_level = f"'{number(vdd)}-start'"
        lines.append(f"V{cell.clock} {cell.clock} 0 PWL({init_clock(vdd, 'level')})")
        lines.append(f"V{cell.data} {cell.data} 0 PWL(0 'start' 'first' 'start' 'first+ramp' {other_level} "
                     f"'second' {other_level} 'second+ramp' 'start')")
    lines.append(instance(cell, netlist_ports))
    lines.append(f"Cload {output} 0 {number(load * 1e-12)}")

    fields = ["point"] + [f"{name}{edge}" for edge in (1, 2) for name in PIN_FIELDS]
    lines += [".control", "set num_threads=1"] + [vector(name, values) for name, values in timing.items()]
    lines += ["let point = 0", "while point lt length(stops)"]
    for name in timing:
        lines.append(f"  let {name}_now = {name}[point]")
    lines += ["  alterparam level = $&levels_now", "  alterparam start = $&starts_now", "  alterparam ramp = $&ramps_now",
              "  alterparam first = $&first_now", "  alterparam second = $&second_now",
              "  let settled1 = second_now - 1e-12", "  let settled2 = stops_now - 1e-12", "  reset",
              f"  save v({output}) i(Vvdd) i(V{pin})", f"  tran 1p $&stops_now 0 {number(MAX_STEP)}"]
    lines += pin_measures(output, pin, "$&first_now")
    lines += ["  " + result_line(fields), "  destroy all", "  let point = point + 1", "end"] + control_end()
    deck = Deck(f"{cell.name}.{pin}_power", folder, lines_out(lines), len(grid_points), fields)
    deck.timing, deck.states, deck.pin = timing, states, pin
    deck.runs = len(grid_points)
    return deck


def pin_measures(output, pin, first):
    """Supply and input charge over an input's rising and falling edge, and the output's level after each."""
    lines = []
    windows = {1: (first, "$&second_now", "$&settled1"), 2: ("$&second_now", "$&stops_now", "$&settled2")}
    for edge, (start, end, settled) in windows.items():
        lines += [f"  meas tran charge{edge} integ i(Vvdd) from={start} to={end}",
                  f"  meas tran input{edge} integ i(V{pin}) from={start} to={end}",
                  f"  meas tran level{edge} find v({output}) at={settled}"]
    return lines


def leakage_deck(cell, corner, netlist, netlist_ports, folder):
    """Supply and input currents in every state of clock, data and stored Q, each loaded by a transient.

    An operating point cannot tell the stored state, so the clock first loads Q, D then moves to its
    level, and the currents are averaged over the last LEAKAGE_WINDOW of a long settle.
    """
    vdd = corner.vdd
    output = cell.outputs[0]
    fast = fast_ramp()
    states = [flipflop_state(cell, clock, data, stored)
              for clock, data, stored in itertools.product((0, 1), repeat=3)]
    change = init_end() + HOLD_GAP
    stop = change + fast + LEAKAGE_SETTLE
    fields = ["state", "supply", f"input_{cell.clock}", f"input_{cell.data}", "level"]
    lines = header(f"{cell.name} leakage, {corner.name}", corner, [netlist])
    # trapezoidal integration rings in the input currents for nanoseconds; gear does not
    lines += [".options method=gear", ".param clock=0 stored=0 data=0"] + supplies(corner)
    lines.append(f"V{cell.clock} {cell.clock} 0 PWL({init_clock(vdd, 'clock')})")
    lines.append(f"V{cell.data} {cell.data} 0 PWL(0 'stored' {number(change)} 'stored' "
                 f"{number(change + fast)} 'data')")
    lines.append(instance(cell, netlist_ports))
    lines.append(f"Cload {output} 0 {number(grid.loads(cell.drive)[0] * 1e-12)}")
    lines += [".control", "set num_threads=1"]
    for name, pin in (("clock", cell.clock), ("data", cell.data), ("stored", output)):
        lines.append(vector(f"level_{name}", [vdd * state[pin] for state in states]))
    lines += ["let state = 0", f"while state lt {len(states)}"]
    for name in ("clock", "data", "stored"):
        lines += [f"  let level = level_{name}[state]", f"  alterparam {name} = $&level"]
    start = number(stop - LEAKAGE_WINDOW)
    lines += ["  reset", f"  save v({output}) i(Vvdd) i(V{cell.clock}) i(V{cell.data})",
              f"  tran 1p {number(stop)} 0 {number(LEAKAGE_STEP)}",
              f"  meas tran supply avg i(Vvdd) from={start} to={number(stop)}",
              f"  meas tran input_{cell.clock} avg i(V{cell.clock}) from={start} to={number(stop)}",
              f"  meas tran input_{cell.data} avg i(V{cell.data}) from={start} to={number(stop)}",
              f"  meas tran level find v({output}) at={number(stop - LEAKAGE_WINDOW / 2)}",
              "  " + result_line(fields), "  destroy all", "  let state = state + 1", "end"] + control_end()
    deck = Deck(f"{cell.name}.leakage", folder, lines_out(lines), len(states), fields)
    deck.states = states
    deck.runs = len(states)
    return deck


def snake(rows, columns):
    """Table cells in an order where each follows a neighbour: rows alternate direction."""
    order = []
    for row in range(rows):
        span = range(columns) if row % 2 == 0 else reversed(range(columns))
        order += [(row, column) for column in span]
    return order


def power_margin(margin):
    """The least power of two of RESOLUTION that is at least margin."""
    return RESOLUTION * 2 ** max(0, math.ceil(math.log2(margin / RESOLUTION - 1e-9)))


def predictions(slews, positions):
    """Guess and bracket half width in s of each search point, in search order.

    The guess is a weighted sum of earlier results, given as {order: weight}. A point with three
    searched neighbours takes the plane through them and, from the third row on, the change across
    the row above scaled to its own slew step, which is exact on a table bilinear in the two slews. A
    point in line with the two points before it along its row or column takes the straight line
    through them. Any other point starts from the point before, in a bracket that grows with the slew
    change. slews are (data, clock) in ns, the data slew None for a pulse.
    """
    index = {position: order for order, position in enumerate(positions)}
    data_slews = {row: slew[0] for slew, (row, _) in zip(slews, positions)}
    clock_slews = {column: slew[1] for slew, (_, column) in zip(slews, positions)}
    found = [({}, FIRST_MARGIN)]
    for order in range(1, len(positions)):
        row, column = positions[order]
        before_row, before_column = positions[order - 1]

        # plane through the neighbours above, beside and diagonal
        if before_row == row and row > 0:
            above, corner = index[(row - 1, column)], index[(row - 1, before_column)]
            terms = {above: 1.0, order - 1: 1.0, corner: -1.0}
            if row > 1:
                scale = (data_slews[row] - data_slews[row - 1]) / (data_slews[row - 1] - data_slews[row - 2])
                for key, weight in ((above, scale), (corner, -scale), (index[(row - 2, column)], -scale),
                                    (index[(row - 2, before_column)], scale)):
                    terms[key] = terms.get(key, 0.0) + weight
            found.append((terms, PREDICTED_MARGIN))
            continue

        # straight line along the first row or down a column
        line = None
        if row == before_row and order > 1 and positions[order - 2][0] == row:
            axis = clock_slews
            line = (order - 2, order - 1, positions[order - 2][1], before_column, column)
        elif column == before_column and (row - 2, column) in index:
            axis = data_slews
            line = (index[(row - 2, column)], order - 1, row - 2, before_row, row)
        if line:
            first, second, first_at, second_at, here = line
            scale = (axis[here] - axis[second_at]) / (axis[second_at] - axis[first_at])
            found.append(({second: 1.0 + scale, first: -scale}, LINE_MARGIN))
            continue

        # the point before, in a bracket that grows with the slew change
        change = sum(abs((a or 0.0) - (b or 0.0)) for a, b in zip(slews[order - 1], slews[order])) * 1e-9
        found.append(({order - 1: 1.0}, power_margin(MARGIN_FLOOR + MARGIN_SHARE * change)))
    return found


def step_limit(margin):
    """Bisection steps from a bracket side of margin, widened MAX_WIDEN times, down to RESOLUTION."""
    return math.ceil(math.log2(margin / RESOLUTION - 1e-9)) + MAX_WIDEN


def planned_runs(margins, references, allowance):
    """Most runs a search deck can make: per point a guess, a bracket end and its bisection steps, a
    reference run for each clock slew, and for each widening an end and one step more."""
    steps = sum(step_limit(margin) - MAX_WIDEN for margin in margins)
    widenings = min(allowance, MAX_WIDEN * len(margins))
    return references + 2 * len(margins) + steps + 2 * widenings


def search_points(kind):
    """(data slew, clock slew) per point, in search order, with its table position."""
    slews = grid.constraint_slews()
    if kind == "pulse":
        return [((None, slew), (0, column)) for column, slew in enumerate(slews)]
    return [((slews[row], slews[column]), (row, column)) for row, column in snake(len(slews), len(slews))]


def sample_points(kind):
    """Points of a setup or hold table in the middle of the first slew interval of every row and column,
    with positions half way between the table's, and one at FLOOR_SLEW on both pins, at position
    (-0.5, -0.5); a pulse width has none."""
    slews = grid.constraint_slews()
    if kind == "pulse":
        return []
    middle = (slews[0] + slews[1]) / 2
    along_rows = [((slews[row], middle), (row, 0.5)) for row in range(len(slews))]
    along_columns = [((middle, slews[column]), (0.5, column)) for column in range(len(slews))]
    return along_rows + along_columns + [((FLOOR_SLEW, FLOOR_SLEW), (-0.5, -0.5))]


def sample_predictions(positions, samples):
    """Each sample guessed as the table reads there: a middle sample on the line through its two
    neighbours, the floor sample on the plane of the first table cell, extended."""
    slews = grid.constraint_slews()
    index = {position: order for order, position in enumerate(positions)}
    found = []
    for (data, clock), (row, column) in samples:
        if column == 0.5:
            weights = {(row, 0): 0.5, (row, 1): 0.5}
        elif row == 0.5:
            weights = {(0, column): 0.5, (1, column): 0.5}
        else:
            across, down = ((value - slews[0]) / (slews[1] - slews[0]) for value in (clock, data))
            weights = {(0, 0): (1 - down) * (1 - across), (0, 1): (1 - down) * across,
                       (1, 0): down * (1 - across), (1, 1): down * across}
        if any(neighbour not in index for neighbour in weights):
            raise CharError(f"sample at table position ({row}, {column}) has no searched neighbours")
        found.append(({index[neighbour]: weight for neighbour, weight in weights.items()}, SAMPLE_MARGIN))
    return found


def waveform(kind, edge, vdd, stored=1):
    """Sources, the control lines that place them for a trial value x, the edge of Q and its final level.

    The control lines set clock50 (the 50 % time of the clock edge that Q follows) and last (the end of
    the last source edge). A larger x always passes: more setup, more hold, a wider pulse. A pulse
    writes stored, which D takes before it after the loading clock pulse has stored the other value.
    """
    fast = fast_ramp()
    ready = init_end() + INIT_SETTLE
    high = number(vdd)
    if kind == "setup":
        new = 1 if edge == "rise" else 0
        clock = f"PWL({init_clock(vdd)} 'cstart' 0 'cstart+rclock' {high})"
        data = f"PWL(0 {number(vdd * (1 - new))} 'dstart' {number(vdd * (1 - new))} 'dstart+rdata' {number(vdd * new)})"
        place = [f"let clock50 = {number(ready)} + rclock / 2 + (rdata / 2 + x - rclock / 2) * "
                 f"((rdata / 2 + x) gt (rclock / 2))",
                 "let cstart = clock50 - rclock / 2", "let dstart = clock50 - x - rdata / 2"]
        final = new
    elif kind == "hold":
        final = 1 if edge == "rise" else 0
        start_level, between = number(vdd * final), number(vdd * (1 - final))
        clock = f"PWL({init_clock(vdd)} 'cstart' 0 'cstart+rclock' {high})"
        data = (f"PWL(0 {start_level} {number(ready)} {start_level} {number(ready + fast)} {between} "
                f"'dstart' {between} 'dstart+rdata' {start_level})")
        early = number(ready + fast + SETUP_FAR)
        gap = number(ready + fast + HOLD_GAP)
        place = [f"let clock50 = {early} + rclock / 2",
                 f"let other = {gap} + rdata / 2 - x",
                 "let clock50 = clock50 + (other - clock50) * (other gt clock50)",
                 "let cstart = clock50 - rclock / 2", "let dstart = clock50 + x - rdata / 2"]
        final = 1 - final
    else:
        # a pulse narrower than its ramp is a clipped triangle with the same 50 % width
        start = number(ready + fast + SETUP_FAR)
        base, peak = ("0", "'vpeak'") if edge == "high" else (high, f"'{high}-vpeak'")
        clock = (f"PWL({init_clock(vdd, high if edge == 'low' else '0')} {start} {base} "
                 f"'{start}+atop' {peak} '{start}+btop' {peak} '{start}+pend' {base})")
        old, new = number(vdd * (1 - stored)), number(vdd * stored)
        data = f"PWL(0 {old} {number(ready)} {old} {number(ready + fast)} {new})"
        place = ["let share = (rclock + x) / (2 * rclock)",
                 "let share = share + (1 - share) * (share gt 1)",
                 f"let vpeak = {high} * share",
                 "let atop = rclock * share",
                 f"let btop = x + (rclock - x) / 2 * (x lt rclock) + {number(TINY)}",
                 f"let clock50 = {start} + rclock / 2" + (" + x" if edge == "low" else ""),
                 "let pend = rclock + x", "alterparam vpeak = $&vpeak", "alterparam atop = $&atop",
                 "alterparam btop = $&btop", "alterparam pend = $&pend"]
        final = stored
    return clock, data, place, final


def far_value(kind):
    """Trial value that puts the data (or the pulse end) far from the clock edge."""
    if kind == "setup":
        return f"rdata + {number(SETUP_FAR)}"
    if kind == "hold":
        return f"rclock + rdata + {number(REFERENCE_WINDOW + SETUP_FAR)}"
    return f"rclock + {number(SETUP_FAR)}"


def last_edge(kind, phase_reference):
    """End of the last source edge of a trial; the reference run of a hold search ignores its far data edge."""
    if kind == "pulse":
        return "cstart_end"
    if kind == "hold" and phase_reference:
        return "cstart + rclock"
    return "dend"


def search_deck(cell, corner, netlist, netlist_ports, kind, edge, folder, first_guess=0.0, count=None,
                margin_list=None, limits=None, trial=None, allowance=None, points=None, guesses=None, stored=1):
    """One constraint table searched by bisection inside the ngspice control loop, one search per point.

    Each point first tries its guess, then the bracket end on the side where the boundary lies, and
    widens that end while the boundary lies beyond it. count keeps the first points only, margin_list,
    limits and allowance replace the bracket half widths, the step counts and the table's widenings,
    and trial replaces the transient with control lines that set delay and qend from x. points
    replaces the table's points and samples with others, as search_points gives them, and guesses
    gives each of those its own first trial in s in place of a prediction from the points before it.
    stored is the value that a pulse writes.
    """
    if (kind, edge) not in SEARCHES:
        raise CharError(f"{cell.name}: no search {kind} {edge}")
    vdd, half = corner.vdd, corner.vdd / 2
    output = cell.outputs[0]
    load = grid.loads(cell.drive)[0] * 1e-12
    if points is None:
        table_points, samples = search_points(kind), sample_points(kind)
        points = table_points + samples
        table_slews = [slew for slew, _ in table_points]
        table_positions = [position for _, position in table_points]
        predicted = predictions(table_slews, table_positions) + sample_predictions(table_positions, samples)
        starts = [first_guess] + [0.0] * (len(table_points) - 1) + [SAMPLE_OFFSET] * len(samples)
    elif guesses is None:
        predicted = predictions([slew for slew, _ in points], [position for _, position in points])
        starts = [first_guess] + [0.0] * (len(points) - 1)
    else:
        predicted = [({}, GIVEN_MARGIN)] * len(points)
        starts = list(guesses)
    points, predicted, starts = points[:count], predicted[:count], starts[:count]
    slews = [slew for slew, _ in points]
    positions = [position for _, position in points]
    if margin_list is None:
        margin_list = [margin for _, margin in predicted]
    limits = limits or [step_limit(margin) for margin in margin_list]
    allowance = len(points) + MAX_WIDEN if allowance is None else allowance
    # A hold reference stops before its far data edge, so it depends on the clock slew alone and each
    # column makes it once. A setup reference moved by up to 0.5 ps with the data slew on DFF_IPP_1,
    # which moved its setup by 5 ps, so setup and pulse points make their own.
    keys = [column if kind == "hold" else order for order, (_, column) in enumerate(positions)]
    slots = sorted(set(keys))
    clock, data, place, final = waveform(kind, edge, vdd, stored)
    direction = "rise" if final else "fall"
    extreme = "max" if final else "min"
    crossed = f"qpeak gt {number(half)}" if final else f"qpeak lt {number(half)}"
    target = number(vdd * final)
    tolerance = number(CORRECT_SHARE * vdd)
    floor = RESOLUTION if kind == "pulse" else None

    title = f"{cell.name} {kind} {edge} search{f' storing a {stored}' if kind == 'pulse' else ''}, {corner.name}"
    lines = header(title, corner, [netlist])
    lines += [".param rclock=1e-10 rdata=1e-10 cstart=2e-9 dstart=2e-9 vpeak=1 atop=1e-10 btop=2e-10 pend=3e-10"]
    lines += supplies(corner)
    lines += [f"V{cell.clock} {cell.clock} 0 {clock}", f"V{cell.data} {cell.data} 0 {data}",
              instance(cell, netlist_ports), f"Cload {output} 0 {number(load)}"]
    fields = SEARCH_FIELDS

    # guess terms, TERMS to a point, the unused ones weighing nothing
    term_index, term_weight = [], []
    for terms, _ in predicted:
        pairs = list(terms.items()) + [(0, 0.0)] * (TERMS - len(terms))
        term_index += [order for order, _ in pairs]
        term_weight += [weight for _, weight in pairs]

    # ngspice reads a one-value vector as a scalar that cannot be indexed, so each vector gets a spare end
    columns = {"ramps_clock": [ramp(clock_slew) for _, clock_slew in slews],
               "ramps_data": [ramp(data_slew) if data_slew else 0.0 for data_slew, _ in slews],
               "margins": margin_list, "limits": limits, "starts": starts,
               "term_index": term_index, "term_weight": term_weight,
               "slot": [slots.index(key) for key in keys]}
    lines += [".control", "set num_threads=1"]
    lines += [vector(name, list(values) + [values[-1]]) for name, values in columns.items()]
    lines += [f"let found = vector({len(points) + 1}) * 0",
              f"let references = vector({len(slots) + 1}) * 0",
              "let spent = 0",
              "let point = 0",
              f"while point lt {len(points)}",
              "  let rclock = ramps_clock[point]",
              "  let rdata = ramps_data[point]",
              "  let width = margins[point]",
              "  let max_steps = limits[point]",
              "  alterparam rclock = $&rclock",
              "  alterparam rdata = $&rdata",
              "  let guess = starts[point]",
              "  let term = 0",
              f"  while term lt {TERMS}",
              f"    let flat = point * {TERMS} + term",
              "    let earlier = term_index[flat]",
              "    let guess = guess + term_weight[flat] * found[earlier]",
              "    let term = term + 1",
              "  end"]
    if floor is not None:
        lines.append(f"  let guess = guess + ({number(floor)} - guess) * (guess lt {number(floor)})")
    lines += ["  let low = guess", "  let high = guess", "  let toward = 0",
              "  let slot_now = slot[point]",
              "  let reference = references[slot_now]",
              "  let phase = 1",
              "  if reference eq 0",
              "    let phase = 0",
              "    let reference = 1",
              "  end",
              "  let trial = guess", "  let steps = 0", "  let runs = 0", "  let widened = 0", "  let status = 0",
              "  while phase lt 4",
              "    if phase eq 0",
              f"      let x = {far_value(kind)}",
              "    else",
              "      let x = trial",
              "    end"]
    lines += ["    " + line for line in place]
    if kind == "pulse":
        lines.append("    let cstart_end = clock50 - rclock / 2 + rclock + x" if edge == "high"
                     else "    let cstart_end = clock50 + rclock / 2")
    else:
        lines += ["    let dend = dstart + rdata",
                  "    let dend = dend + (cstart + rclock - dend) * ((cstart + rclock) gt dend)",
                  "    alterparam cstart = $&cstart", "    alterparam dstart = $&dstart"]
    lines += ["    if phase eq 0",
              f"      let stop_now = {last_edge(kind, True)} + {number(REFERENCE_WINDOW)}",
              "    else",
              f"      let stop_now = {last_edge(kind, False)} + 2 * reference + 200e-12",
              "    end",
              "    let edge_start = clock50 - rclock / 2",
              "    let settled = stop_now - 1e-12"]
    if trial is None:
        # measures live in the transient's plot, so they leave it as text before destroy all
        trial = ["reset",
                 f"save v({output})",
                 f"tran 1p $&stop_now 0 {number(SEARCH_STEP)}",
                 f"meas tran qpeak {extreme} v({output}) from=$&edge_start to=$&settled",
                 f"meas tran qend find v({output}) at=$&settled",
                 "let delay_now = 1",
                 f"if {crossed}",
                 f"  meas tran tq when v({output})={number(half)} {direction}=1 td=$&edge_start",
                 "  let delay_now = tq - clock50",
                 "end",
                 "set delay_text = \"$&delay_now\"",
                 "set level_text = \"$&qend\"",
                 "destroy all",
                 "let delay = $delay_text",
                 "let qend = $level_text"]
    lines += ["    " + line for line in trial]
    lines += ["    let runs = runs + 1",
              f"    let correct = abs(qend - {target}) le {tolerance}",
              f"    let pass = correct and (delay le {number(1 + PUSHOUT)} * reference)",
              "    if phase eq 0",
              "      if correct and (delay lt 1)",
              "        let reference = delay",
              "        let references[slot_now] = delay",
              "        let phase = 1",
              "      else",
              "        let status = 3",
              "        let phase = 4",
              "      end",
              "    else",
              "      if pass",
              "        let high = trial",
              "      else",
              "        let low = trial",
              "      end",
              "      if phase eq 1",
              "        let toward = 1 - 2 * pass",
              "        let trial = trial + toward * width",
              "        let phase = 2"]
    if floor is not None:
        lines.append(f"        let trial = trial + ({number(floor)} - trial) * (trial lt {number(floor)})")
    # an end on the boundary's side closes the bracket, and any other end is moved twice as far out
    lines += ["      else",
              "        if phase eq 2",
              "          if pass eq (toward gt 0)",
              "            let phase = 3",
              "          end",
              f"          if (phase eq 2) and (widened ge {MAX_WIDEN})",
              "            let status = 2",
              "            let phase = 4",
              "          end",
              f"          if (phase eq 2) and (spent ge {allowance})",
              "            let status = 4",
              "            let phase = 4",
              "          end",
              "          if phase eq 2",
              "            let width = 2 * width",
              "            let trial = trial + toward * width",
              "            let widened = widened + 1",
              "            let spent = spent + 1"]
    if floor is not None:
        lines.append(f"            let trial = trial + ({number(floor)} - trial) * (trial lt {number(floor)})")
    lines += ["          end",
              "        end",
              "      end",
              "      if phase eq 3",
              f"        if high - low le {number(RESOLUTION * 1.0001)}",
              "          let phase = 4",
              "        else",
              "          if steps ge max_steps",
              "            let status = 1",
              "            let phase = 4",
              "          else",
              "            let trial = (low + high) / 2",
              "            let steps = steps + 1",
              "          end",
              "        end",
              "      end",
              "    end",
              "  end",
              "  let value = high",
              "  " + result_line(fields),
              "  let found[point] = high",
              "  let point = point + 1",
              "end"] + control_end()
    deck = Deck(f"{cell.name}.{search_name(kind, edge, stored)}", folder, lines_out(lines), len(points), fields)
    deck.search = (kind, edge)
    deck.stored = stored
    deck.positions = positions
    deck.slews = slews
    deck.limits = limits
    deck.allowance = allowance
    deck.runs = planned_runs(margin_list, len(slots), allowance)
    return deck


def plan(cell, corner, netlist, netlist_ports, folder):
    decks = [clock_deck(cell, corner, netlist, netlist_ports, folder / f"{cell.clock}_{cell.outputs[0]}"),
             pin_deck(cell, corner, netlist, netlist_ports, cell.clock, folder / f"{cell.clock}_power"),
             pin_deck(cell, corner, netlist, netlist_ports, cell.data, folder / f"{cell.data}_power"),
             leakage_deck(cell, corner, netlist, netlist_ports, folder / "leakage")]
    for kind, edge in sorted(SEARCHES):
        for stored in STORED if kind == "pulse" else (1,):
            decks.append(search_deck(cell, corner, netlist, netlist_ports, kind, edge,
                                     folder / search_name(kind, edge, stored), stored=stored))
    return decks


def search_name(kind, edge, stored):
    return f"pulse_{edge}_{stored}" if kind == "pulse" else f"{kind}_{edge}"


def search_values(deck, run_points):
    """Each search's result in ns, in search order; any search that failed fails the deck."""
    if len(run_points) != len(deck.positions):
        raise CharError(f"deck {deck.path}: {len(run_points)} searches returned, {len(deck.positions)} expected")
    found = []
    for index, (values, (row, column)) in enumerate(zip(run_points, deck.positions)):
        if int(values["point"]) != index:
            raise CharError(f"deck {deck.path}: point {values['point']:g} returned in place of {index}")
        status = int(values["status"])
        where = f"deck {deck.path}: point {index} (table {row}, {column})"
        if status:
            raise CharError(f"{where}: search {STATUS.get(status, f'status {status}')}, "
                            f"{values['steps']:g} steps of {deck.limits[index]} in {values['runs']:g} runs, "
                            f"bracket [{values['low']:.4g}, {values['value']:.4g}] s")
        if values["value"] - values["low"] > RESOLUTION + printed(values["value"]) + printed(values["low"]):
            raise CharError(f"{where}: bracket [{values['low']:.4g}, {values['value']:.4g}] s is wider than 1 ps")
        found.append(values["value"] * 1e9)
    return found


def printed(value):
    """The most by which ngspice's print of a value, to six significant digits, is off it."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - 5) if value else 0.0


def on_grid(position):
    return all(float(coordinate).is_integer() for coordinate in position)


def searched(deck, run_points):
    """Search results in ns, placed in their table; samples between the grid points are left out."""
    found = search_values(deck, run_points)
    placed = [(position, value) for position, value in zip(deck.positions, found) if on_grid(position)]
    table = [[None] * (max(int(column) for (_, column), _ in placed) + 1)
             for _ in range(max(int(row) for (row, _), _ in placed) + 1)]
    for (row, column), value in placed:
        table[int(row)][int(column)] = value
    return table


def guarded(deck, run_points):
    """A setup or hold table lifted by its guard, the guard in ns, and the sample that set it.

    The guard is the largest amount by which a sample lies above the searched table, read as OpenSTA
    reads it, or nothing where every sample lies on or below it, plus GUARD_MARGIN.
    """
    found = search_values(deck, run_points)
    table = searched(deck, run_points)
    index_1 = sorted({data for (data, _), position in zip(deck.slews, deck.positions) if on_grid(position)})
    index_2 = sorted({clock for (_, clock), position in zip(deck.slews, deck.positions) if on_grid(position)})
    shortfalls = [(value - interpolate(index_1, index_2, table, data, clock, outside=True), (data, clock))
                  for (data, clock), position, value in zip(deck.slews, deck.positions, found)
                  if not on_grid(position)]
    if not shortfalls:
        raise CharError(f"deck {deck.path}: no sample between the grid points to size the guard from")
    shortfall, where = max(shortfalls)
    guard = max(shortfall, 0.0) + GUARD_MARGIN * 1e9
    return [[value + guard for value in row] for row in table], guard, (shortfall, where)


def clock_tables(cell, corner, deck, run_points, leakage_after):
    """CLK-to-Q delay, slew and energy tables; leakage_after gives the supply power in W after each edge."""
    vdd = corner.vdd
    shape = (len(grid.slews()), len(grid.loads(cell.drive)))
    result = {name: [[None] * shape[1] for _ in range(shape[0])]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    if len(run_points) != shape[0] * shape[1]:
        raise CharError(f"deck {deck.path}: {len(run_points)} points for a {shape[0]} x {shape[1]} table")
    timing = deck.timing
    for index, values in enumerate(run_points):
        if int(values["point"]) != index:
            raise CharError(f"deck {deck.path}: point {values['point']:g} returned in place of {index}")
        row, column = divmod(index, shape[1])
        windows = {1: timing["release"][index] - timing["first"][index],
                   2: timing["stops"][index] - timing["second"][index]}
        for direction, edge in (("rise", 1), ("fall", 2)):
            level = values[f"level{edge}"]
            rail = vdd if direction == "rise" else 0.0
            if abs(level - rail) > SETTLE_SHARE * vdd:
                raise CharError(f"deck {deck.path}: point {index}: Q at {level:.4g} V after its "
                                f"{direction} edge, not within {SETTLE_SHARE:.1%} of {rail:g} V")
            supplied = -values[f"charge{edge}"] * vdd
            leaking = leakage_after[edge] * windows[edge]
            load_energy = timing["loads"][index] * vdd * level if direction == "rise" else 0.0
            result[f"cell_{direction}"][row][column] = values[f"delay{edge}"] * 1e9
            result[f"{direction}_transition"][row][column] = values[f"slew{edge}"] * 1e9
            result[f"{direction}_power"][row][column] = (supplied - leaking - load_energy) * 1e12
    return result


def pin_tables(cell, corner, deck, run_points, supply_leakage):
    """Energy per input edge for each state of the other input, and the input charge of each edge.

    supply_leakage maps a state key (label) to the supply's own leakage power in W.
    """
    vdd = corner.vdd
    slews = grid.slews()
    if len(run_points) != len(deck.states):
        raise CharError(f"deck {deck.path}: {len(run_points)} points, {len(deck.states)} expected")
    by_state = {}
    capacitance = {"rise": [], "fall": []}
    for index, (values, state) in enumerate(zip(run_points, deck.states)):
        if int(values["point"]) != index:
            raise CharError(f"deck {deck.path}: point {values['point']:g} returned in place of {index}")
        rail = vdd * state["stored"]
        for edge in (1, 2):
            if abs(values[f"level{edge}"] - rail) > SETTLE_SHARE * vdd:
                raise CharError(f"deck {deck.path}: point {index}: Q moved to {values[f'level{edge}']:.4g} V "
                                f"while {deck.pin} switched, it must stay at {rail:g} V")
        key = label(state["when"])
        entry = by_state.setdefault(key, {"state": state["when"], "rise_power": [], "fall_power": []})
        windows = {1: deck.timing["second"][index] - deck.timing["first"][index],
                   2: deck.timing["stops"][index] - deck.timing["second"][index]}
        for edge, direction in enumerate(state["edges"], 1):
            supplied = -values[f"charge{edge}"] * vdd
            leaking = supply_leakage[label(state["after"][edge - 1])] * windows[edge]
            entry[f"{direction}_power"].append((supplied - leaking) * 1e12)
            # the input source delivers charge on a rising edge and takes it back on a falling one
            sign = -1 if direction == "rise" else 1
            capacitance[direction].append(sign * values[f"input{edge}"] / vdd * 1e12)
    for entry in by_state.values():
        if len(entry["rise_power"]) != len(slews):
            raise CharError(f"deck {deck.path}: state {entry['state']} has {len(entry['rise_power'])} points")
    for direction, values in capacitance.items():
        if min(values) <= 0:
            raise CharError(f"deck {deck.path}: {direction} input capacitance {min(values):.3g} pF is not positive")
    return list(by_state.values()), capacitance


def leakage(cell, corner, deck, run_points):
    """Leakage in pW per state of clock, data and Q, with the supply's own share in W."""
    found = []
    vdd = corner.vdd
    for index, (state, values) in enumerate(zip(deck.states, run_points)):
        if int(values["state"]) != index:
            raise CharError(f"deck {deck.path}: state {values['state']:g} returned in place of {index}")
        stored = state[cell.outputs[0]]
        if abs(values["level"] - vdd * stored) > SETTLE_SHARE * vdd:
            raise CharError(f"deck {deck.path}: state {index}: Q at {values['level']:.4g} V, "
                            f"it must hold {vdd * stored:g} V")
        supply = -values["supply"] * vdd
        inputs = -(values[f"input_{cell.clock}"] * vdd * state[cell.clock]
                   + values[f"input_{cell.data}"] * vdd * state[cell.data])
        found.append((state, (supply + inputs) * 1e12 + 0.0, supply))
    return found


def results(cell, corner, decks, runs, area):
    """One flip-flop's figures at one corner, as the Liberty writer reads them."""
    output = cell.outputs[0]
    by_name = {deck.name.split(".", 1)[1]: deck for deck in decks}
    states = leakage(cell, corner, by_name["leakage"], runs[by_name["leakage"].label].points)
    supply = {label(state): power for state, _, power in states}
    clock_deck_now = by_name[f"{cell.clock}_{output}"]
    after = {1: supply[label(flipflop_state(cell, 1, 1, 1))], 2: supply[label(flipflop_state(cell, 1, 0, 0))]}
    arc = clock_tables(cell, corner, clock_deck_now, runs[clock_deck_now.label].points, after)
    figures = {"cell": cell.name, "corner": corner.name, "kind": cell.kind, "footprint": cell.footprint,
               "area": area, "drive": cell.drive, "clock": cell.clock, "data": cell.data,
               "pins": {}, "arcs": [{"pin": cell.clock, "output": output, "type": "rising_edge", **arc}],
               "leakage": [{"state": state, "power": power} for state, power, _ in states],
               "pin_power": [], "constraints": []}
    for pin in cell.inputs:
        deck = by_name[f"{pin}_power"]
        entries, capacitance = pin_tables(cell, corner, deck, runs[deck.label].points, supply)
        figures["pins"][pin] = {"direction": "input", **capacitance}
        figures["pin_power"] += [{"pin": pin, **entry} for entry in entries]
    figures["pins"][cell.clock]["clock"] = True
    figures["pins"][output] = {"direction": "output", "function": "IQ", "next_state": cell.next_state[output]}
    tables, pulses = {}, {}
    for deck in decks:
        if not hasattr(deck, "search"):
            continue
        kind, edge = deck.search
        if kind == "pulse":
            pulses.setdefault(edge, {})[deck.stored] = searched(deck, runs[deck.label].points)[0]
            continue
        tables[deck.search], guard, (shortfall, (data, clock)) = guarded(deck, runs[deck.label].points)
        print(f"guard: {corner.name}/{cell.name} {kind} {edge}: {guard * 1e3:.1f} ps, from {shortfall * 1e3:+.1f} ps "
              f"at {data * 1e3:.1f} ps data and {clock * 1e3:.1f} ps clock slew", flush=True)
    for kind in ("hold", "setup"):
        figures["constraints"].append({"pin": cell.data, "related": cell.clock, "type": f"{kind}_rising",
                                       "rise": tables[(kind, "rise")], "fall": tables[(kind, "fall")]})
    widths = {}
    for edge, by_value in pulses.items():
        widths[edge] = wider(by_value)
        print(f"pulse: {corner.name}/{cell.name} {edge}: " + ", ".join(
            f"storing a {value} {' '.join(f'{width * 1e3:.0f}' for width in by_value[value])} ps"
            for value in sorted(by_value)), flush=True)
    figures["pulse_width"] = {"pin": cell.clock, "rise": widths["high"], "fall": widths["low"]}
    return figures


def wider(by_value):
    """The wider of the pulses that store each value, at every clock slew."""
    if sorted(by_value) != sorted(STORED):
        raise CharError(f"pulse widths storing {sorted(by_value)}, both of {sorted(STORED)} are needed")
    widths = [by_value[value] for value in STORED]
    if len({len(row) for row in widths}) != 1:
        raise CharError(f"pulse widths of {[len(row) for row in widths]} clock slews do not match")
    return [max(column) for column in zip(*widths)]
