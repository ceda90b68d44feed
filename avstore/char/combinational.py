"""Delay, slew, energy, capacitance and leakage of combinational cells."""

import itertools
from pathlib import Path

from avstore.char import CharError, grid
from avstore.char.deck import Deck, control_end, header, number, result_line, vector

# ramp of the library's default driver: straight, with the 20-80 % time as the slew index
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
FIRST_EDGE = 50e-12
MAX_STEP = 5e-12
SETTLE_FLOOR = 100e-12
# output settling allowance: a drive-1 pull-up is taken as 3 kohm, ten time constants
SETTLE_OHMS = 3e3
SETTLE_TAUS = 10
SETTLE_SHARE = 0.005
EDGE_FIELDS = ("delay", "slew", "charge", "input", "level")


def ramp(slew_ns):
    """Full 0-100 % ramp time in s for a 20-80 % slew in ns."""
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def settle(cell, load_pf):
    return SETTLE_FLOOR + SETTLE_TAUS * SETTLE_OHMS / cell.drive * (load_pf * 1e-12 + 5e-15)


def points(cell):
    """Table points (slew, load) in the order that rows of a 7 x 7 table are filled."""
    return list(itertools.product(grid.slews(), grid.loads(cell.drive)))


def arcs(cell):
    """(input, output, side state, sense) for every arc and every state that sensitises it."""
    found = []
    for output in cell.outputs:
        function = cell.functions[output]
        for pin in function.inputs:
            for state, sense in function.side_states(pin):
                found.append((pin, output, state, sense))
    return found


def state_label(state):
    return "".join(f"_{pin}{value}" for pin, value in sorted(state.items()))


def supplies(corner):
    return [f"Vvdd VDD 0 {number(corner.vdd)}", "Vvss VSS 0 0"]


def instance(cell, netlist_ports):
    return f"XDUT {' '.join(netlist_ports)} {cell.name}"


def arc_deck(cell, corner, netlist, netlist_ports, arc, folder, grid_points=None):
    """Both edges of one arc at every (slew, load) point, the table's own unless grid_points are given."""
    pin, output, state, sense = arc
    vdd = corner.vdd
    half = vdd / 2
    grid_points = grid_points or points(cell)
    ramps = [ramp(slew) for slew, _ in grid_points]
    loads = [load * 1e-12 for _, load in grid_points]
    seconds = [FIRST_EDGE + ramp_time + settle(cell, load) for ramp_time, (_, load) in zip(ramps, grid_points)]
    stops = [second + ramp_time + settle(cell, load)
             for second, ramp_time, (_, load) in zip(seconds, ramps, grid_points)]

    # input rises first, then falls; the output follows the arc's sense
    first_out, second_out = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    lines = header(f"{cell.name} {pin} to {output}{state_label(state)}, {corner.name}", corner, [netlist])
    lines += [".param ramp=1e-10 load=1e-15 second=1e-9"] + supplies(corner)
    lines.append(f"V{pin} {pin} 0 PWL(0 0 {number(FIRST_EDGE)} 0 '{number(FIRST_EDGE)}+ramp' {number(vdd)} "
                 f"'second' {number(vdd)} 'second+ramp' 0)")
    for other, value in sorted(state.items()):
        lines.append(f"V{other} {other} 0 {number(vdd * value)}")
    lines.append(instance(cell, netlist_ports))
    lines.append(f"Cload {output} 0 {{load}}")

    fields = ["point"] + [f"{name}{edge}" for edge in (1, 2) for name in EDGE_FIELDS]
    lines += [".control", "set num_threads=1",
              vector("ramps", ramps), vector("loads", loads), vector("seconds", seconds), vector("stops", stops),
              "let point = 0",
              "while point < length(loads)",
              "  let ramp_now = ramps[point]",
              "  let load_now = loads[point]",
              "  let second_now = seconds[point]",
              "  let stop_now = stops[point]",
              "  let settled1 = second_now - 1e-12",
              "  let settled2 = stop_now - 1e-12",
              "  alterparam ramp = $&ramp_now",
              "  alterparam load = $&load_now",
              "  alterparam second = $&second_now",
              "  reset",
              f"  save v({pin}) v({output}) i(Vvdd) i(V{pin})",
              f"  tran 1p $&stop_now 0 {number(MAX_STEP)}"]
    windows = {1: (number(FIRST_EDGE), "$&second_now", "$&settled1", "rise", first_out),
               2: ("$&second_now", "$&stop_now", "$&settled2", "fall", second_out)}
    for edge, (start, end, settled, input_edge, output_edge) in windows.items():
        low, high = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if output_edge == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
        lines += [
            f"  meas tran delay{edge} trig v({pin}) val={number(half)} {input_edge}=1 "
            f"targ v({output}) val={number(half)} {output_edge}=1",
            f"  meas tran slew{edge} trig v({output}) val={number(low)} {output_edge}=1 "
            f"targ v({output}) val={number(high)} {output_edge}=1",
            f"  meas tran charge{edge} integ i(Vvdd) from={start} to={end}",
            f"  meas tran input{edge} integ i(V{pin}) from={start} to={end}",
            f"  meas tran level{edge} find v({output}) at={settled}"]
    lines += ["  " + result_line(fields), "  destroy all", "  let point = point + 1", "end"] + control_end()
    deck = Deck(f"{cell.name}.{pin}_{output}{state_label(state)}", folder, "\n".join(lines) + "\n",
                len(grid_points), fields)
    deck.arc = arc
    deck.timing = {"ramps": ramps, "seconds": seconds, "stops": stops, "loads": loads,
                   "edges": (first_out, second_out)}
    return deck


def leakage_deck(cell, corner, netlist, netlist_ports, folder):
    """Supply and input currents at every input state, from an operating point each."""
    inputs = cell.inputs
    states = [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]
    fields = ["state", "supply"] + [f"input_{pin}" for pin in inputs]
    lines = header(f"{cell.name} leakage, {corner.name}", corner, [netlist]) + supplies(corner)
    lines += [f"V{pin} {pin} 0 0" for pin in inputs]
    lines.append(instance(cell, netlist_ports))
    lines += [".control", "set num_threads=1"]
    lines += [vector(f"level_{pin}", [corner.vdd * state[pin] for state in states]) for pin in inputs]
    lines += ["let state = 0", f"while state < {len(states)}"]
    for pin in inputs:
        lines += [f"  let level = level_{pin}[state]", f"  alter V{pin} $&level"]
    lines += ["  op", "  let supply = i(Vvdd)"] + [f"  let input_{pin} = i(V{pin})" for pin in inputs]
    lines += ["  " + result_line(fields), "  destroy all", "  let state = state + 1", "end"] + control_end()
    deck = Deck(f"{cell.name}.leakage", folder, "\n".join(lines) + "\n", len(states), fields)
    deck.states = states
    return deck


def tables(cell, corner, deck, run_points, leakage_after):
    """Delay, slew and energy tables of one arc deck, with the input charge of each edge.

    leakage_after gives the power in W that the supply alone delivers in the state after
    the rising and after the falling input edge; it is taken off the supply energy over
    each edge's window.
    """
    vdd = corner.vdd
    slews = grid.slews()
    loads = grid.loads(cell.drive)
    shape = (len(slews), len(loads))
    first_out, second_out = deck.timing["edges"]
    edges = {first_out: 1, second_out: 2}
    result = {name: [[None] * shape[1] for _ in range(shape[0])]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    capacitance = {"rise": [], "fall": []}
    if len(run_points) != shape[0] * shape[1]:
        raise CharError(f"{deck.path}: {len(run_points)} points for a {shape[0]} x {shape[1]} table")
    for index, values in enumerate(run_points):
        if int(values["point"]) != index:
            raise CharError(f"{deck.path}: point {values['point']:g} returned in place of {index}")
        row, column = divmod(index, shape[1])
        load = deck.timing["loads"][index]
        windows = {1: deck.timing["seconds"][index] - FIRST_EDGE,
                   2: deck.timing["stops"][index] - deck.timing["seconds"][index]}
        for direction, edge in edges.items():
            level = values[f"level{edge}"]
            rail = vdd if direction == "rise" else 0.0
            if abs(level - rail) > SETTLE_SHARE * vdd:
                raise CharError(f"{deck.path}: point {index}: output at {level:.4g} V after its "
                                f"{direction} edge, not within {SETTLE_SHARE:.1%} of {rail:g} V")
            supplied = -values[f"charge{edge}"] * vdd
            leaking = leakage_after[edge] * windows[edge]
            # the load takes the charge to the level it reached, which the settle check holds near VDD
            load_energy = load * vdd * level if direction == "rise" else 0.0
            result[f"cell_{direction}"][row][column] = values[f"delay{edge}"] * 1e9
            result[f"{direction}_transition"][row][column] = values[f"slew{edge}"] * 1e9
            result[f"{direction}_power"][row][column] = (supplied - leaking - load_energy) * 1e12
        # the input source delivers charge on its rising edge (edge 1) and takes it back on edge 2
        capacitance["rise"].append(-values["input1"] / vdd * 1e12)
        capacitance["fall"].append(values["input2"] / vdd * 1e12)
    for direction, values in capacitance.items():
        if min(values) <= 0:
            raise CharError(f"{deck.path}: {direction} input capacitance {min(values):.3g} pF is not positive")
    return result, capacitance


def leakage(cell, corner, deck, run_points):
    """Leakage in pW per input state: the power of the supply and every input source, and of the supply alone."""
    found = []
    for index, (state, values) in enumerate(zip(deck.states, run_points)):
        if int(values["state"]) != index:
            raise CharError(f"{deck.path}: state {values['state']:g} returned in place of {index}")
        supply = -values["supply"] * corner.vdd
        inputs = -sum(values[f"input_{pin}"] * corner.vdd * level for pin, level in state.items())
        found.append((state, (supply + inputs) * 1e12 + 0.0, supply * 1e12 + 0.0))
    return found
