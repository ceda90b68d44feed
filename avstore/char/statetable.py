"""Delay, slew, energy, capacitance and leakage of cells with a state table."""

import itertools
from collections import deque

from avstore.char import CharError, grid, sequential
from avstore.char.combinational import FIRST_EDGE, MAX_STEP, SETTLE_SHARE, SLEW_HIGH, SLEW_LOW, instance, ramp, \
    settle, supplies
from avstore.char.deck import Deck, control_end, header, number, result_line, vector
from avstore.char.sequential import LEAKAGE_SETTLE, LEAKAGE_STEP, LEAKAGE_WINDOW, fast_ramp, label, lines_out

INPUT_SYMBOLS = {"L": (0,), "H": (1,), "-": (0, 1)}
STATE_SYMBOLS = {"L": (0,), "H": (1,), "-": (0, 1)}
NEXT_SYMBOLS = {"L": 0, "H": 1, "N": None}
TABLE_FIELDS = ("before", "delay", "slew", "charge", "input", "level")
PIN_FIELDS = ("before", "charge1", "input1", "level1", "charge2", "input2", "level2")
# the output follows an inner stage, so it settles later than an inverter's
INNER_WAIT = 300e-12


class Statetable:
    """A Liberty statetable with one internal node, read as levels: L, H and - in, L, H and N out."""

    def __init__(self, cell, inputs, node, rows):
        self.cell = cell
        self.inputs = list(inputs)
        self.node = node
        if not self.inputs or len(set(self.inputs)) != len(self.inputs):
            raise CharError(f"{cell}: statetable inputs {self.inputs} must be distinct pins")
        if not isinstance(node, str) or not node.isidentifier() or node in self.inputs:
            raise CharError(f"{cell}: statetable node {node!r} must be a name that is not an input")
        if isinstance(rows, str) or not rows:
            raise CharError(f"{cell}: statetable needs a list of rows")
        self.rows = [self._row(number, text) for number, text in enumerate(rows, 1)]
        self._check()

    def _row(self, number, text):
        where = f"{self.cell}: statetable row {number} {text!r}"
        if not isinstance(text, str):
            raise CharError(f"{where} is not text")
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(self.inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise CharError(f"{where}: a row is {len(self.inputs)} input levels : the node : its next value")
        levels, (state,), (following,) = parts
        for symbol, known in [(symbol, INPUT_SYMBOLS) for symbol in levels] + [(state, STATE_SYMBOLS),
                                                                               (following, NEXT_SYMBOLS)]:
            if symbol not in known:
                raise CharError(f"{where}: symbol {symbol!r} is not one of {' '.join(known)}")
        return levels, state, following

    def _matches(self, levels, state):
        found = []
        for row, (symbols, current, following) in enumerate(self.rows):
            if all(levels[pin] in INPUT_SYMBOLS[symbol] for pin, symbol in zip(self.inputs, symbols)) \
                    and state in STATE_SYMBOLS[current]:
                found.append((row, following))
        return found

    def _check(self):
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, values))
            for state in (0, 1):
                found = self._matches(levels, state)
                where = f"{self.cell}: statetable at {label(levels)[1:]} with {self.node} = {state}"
                if not found:
                    raise CharError(f"{where} has no row")
                results = {following for _, following in found}
                if len(results) != 1:
                    raise CharError(f"{where} matches rows {[row + 1 for row, _ in found]} that disagree")
            if all(self.next(levels, state) != state for state in (0, 1)):
                raise CharError(f"{self.cell}: statetable at {label(levels)[1:]} has no stable state")

    def next(self, levels, state):
        """The node's value after the inputs take these levels."""
        following = NEXT_SYMBOLS[self._matches(levels, state)[0][1]]
        return state if following is None else following

    def stable(self, levels):
        return [state for state in (0, 1) if self.next(levels, state) == state]

    def vectors(self):
        return [dict(zip(self.inputs, values)) for values in itertools.product((0, 1), repeat=len(self.inputs))]

    def liberty_rows(self):
        return [f"{' '.join(symbols)} : {current} : {following}" for symbols, current, following in self.rows]

    def path(self, target, state):
        """Input vectors from one whose state the table forces to target with the node at state.

        Each step moves one input, so every vector on the way is stable at the node's value there.
        """
        key = tuple(target[pin] for pin in self.inputs)
        if state not in self.stable(target):
            raise CharError(f"{self.cell}: {self.node} = {state} is not stable at {label(target)[1:]}")
        starts = []
        for levels in self.vectors():
            if len(self.stable(levels)) == 1 and self.next(levels, 1 - self.stable(levels)[0]) == self.stable(levels)[0]:
                starts.append((tuple(levels[pin] for pin in self.inputs), self.stable(levels)[0]))
        queue = deque((start, [start[0]]) for start in starts)
        seen = set(starts)
        while queue:
            (values, node), walked = queue.popleft()
            if values == key and node == state:
                return [dict(zip(self.inputs, step)) for step in walked]
            for position in range(len(self.inputs)):
                moved = tuple(1 - value if index == position else value for index, value in enumerate(values))
                following = self.next(dict(zip(self.inputs, moved)), node)
                if (moved, following) not in seen:
                    seen.add((moved, following))
                    queue.append(((moved, following), walked + [moved]))
        raise CharError(f"{self.cell}: no input sequence reaches {self.node} = {state} at {label(target)[1:]}")

    def arcs(self, pin):
        """(side state, input edge, output edge) wherever one edge of pin moves the node."""
        others = [name for name in self.inputs if name != pin]
        found = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            for start in (0, 1):
                before, after = {**side, pin: start}, {**side, pin: 1 - start}
                for state in self.stable(before):
                    following = self.next(after, state)
                    if following == state:
                        continue
                    if following not in self.stable(after):
                        raise CharError(f"{self.cell}: {pin} moving at {label(side)[1:]} leaves "
                                        f"{self.node} without a stable value")
                    found.append((side, "rise" if start == 0 else "fall", "rise" if following else "fall", state))
        return found

    def passive(self, pin):
        """(side state, node value) where pin rises and falls again with the node held."""
        others = [name for name in self.inputs if name != pin]
        found = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            for state in self.stable({**side, pin: 0}):
                if self.next({**side, pin: 1}, state) == state and self.next({**side, pin: 0}, state) == state:
                    found.append((side, state))
        return found

    def states(self):
        """Every input vector with each node value stable at it."""
        return [(levels, state) for levels in self.vectors() for state in self.stable(levels)]


def split_liberty_table(text):
    """The rows of a Liberty table attribute, whose rows are split by commas and may end lines with a backslash."""
    return [row.strip() for row in text.replace("\\\n", " ").split(",")]


def from_description(cell, table):
    """The statetable of a cell description's [statetable] section."""
    if not isinstance(table, dict):
        raise CharError(f"{cell}: no [statetable] section")
    return Statetable(cell, table.get("inputs", []), table.get("node", ""), table.get("rows", []))


def side_when(side, output=None, state=None):
    levels = dict(side)
    if output is not None:
        levels[output] = state
    return levels


def _sources(cell, vdd, measured=None, conditioned=False):
    """Input sources that walk the steps of a path, then move the measured pin.

    Step k's levels are parameters l_PIN_k, step k + 1 starts at FIRST_EDGE + k gap, and the
    measured pin leaves its last level at first and may come back at second. A conditioned pin
    first makes one fast pulse, a gap long each way, so that an inner node left floating at the
    operating point takes the level it has in operation before anything is measured.
    """
    fast = number(fast_ramp())
    lines = []
    for pin in cell.inputs:
        points = ["0", f"'{level_name(pin, 0)}'"]
        for step in range(1, cell.steps + 1):
            at = f"{number(FIRST_EDGE)}+{step - 1}*gap"
            points += [f"'{at}'", f"'{level_name(pin, step - 1)}'", f"'{at}+{fast}'", f"'{level_name(pin, step)}'"]
        if pin == measured:
            last = f"'{level_name(pin, cell.steps)}'"
            moved = f"'{number(vdd)}-{level_name(pin, cell.steps)}'"
            if conditioned:
                at = f"{number(FIRST_EDGE)}+{cell.steps}*gap"
                points += [f"'{at}'", last, f"'{at}+{fast}'", moved, f"'{at}+gap'", moved, f"'{at}+gap+{fast}'", last]
            points += ["'first'", last, "'first+ramp'", moved, "'second'", moved, "'second+ramp'", last]
        lines.append(f"V{pin} {pin} 0 PWL({' '.join(points)})")
    return lines


def level_name(pin, step):
    return f"l_{pin}_{step}"


def _levels(cell, vdd, walks):
    """compose lines of each step's levels, one value per point, and the alterparam lines that use them."""
    setup, loop = [], []
    for pin in cell.inputs:
        for step in range(cell.steps + 1):
            values = [vdd * walk[min(step, len(walk) - 1)][pin] for walk in walks]
            setup.append(vector(level_name(pin, step), values))
            loop += [f"  let level_now = {level_name(pin, step)}[point]",
                     f"  alterparam {level_name(pin, step)} = $&level_now"]
    return setup, loop


def _wait(cell, load_pf):
    return settle(cell, load_pf) + INNER_WAIT


def _check_steps(cell, walks):
    longest = max(len(walk) - 1 for walk in walks)
    if longest > cell.steps:
        raise CharError(f"{cell.name}: a starting sequence of {longest} steps is longer than the {cell.steps} "
                        f"that the decks allow")


def arc_deck(cell, corner, netlist, netlist_ports, pin, side, edge, output_edge, state, folder, grid_points=None):
    """One table of delay, slew and energy: pin moves once, after a walk that sets the node to state."""
    vdd, half = corner.vdd, corner.vdd / 2
    output = cell.outputs[0]
    table = cell.statetable
    start = {**side, pin: 0 if edge == "rise" else 1}
    walk = table.path(start, state)
    _check_steps(cell, [walk])
    grid_points = grid_points or list(itertools.product(grid.slews(), grid.loads(cell.drive)))
    timing = {name: [] for name in ("ramps", "loads", "gaps", "first", "stops")}
    fast = fast_ramp()
    for slew, load in grid_points:
        gap = fast + _wait(cell, load)
        first = FIRST_EDGE + cell.steps * gap
        ramp_time = ramp(slew)
        for name, value in zip(timing, (ramp_time, load * 1e-12, gap, first, first + ramp_time + _wait(cell, load))):
            timing[name].append(value)

    title = f"{cell.name} {pin} {edge} to {output} {output_edge}{label(side)}, {corner.name}"
    lines = header(title, corner, [netlist])
    levels = " ".join(f"{level_name(name, step)}=0" for name in cell.inputs for step in range(cell.steps + 1))
    lines += [f".param ramp=1e-10 load=1e-15 gap=1e-9 first=1e-9 second=1 {levels}"] + supplies(corner)
    lines += _sources(cell, vdd, measured=pin)
    lines.append(instance(cell, netlist_ports))
    lines.append(f"Cload {output} 0 {{load}}")

    setup, loop = _levels(cell, vdd, [walk] * len(grid_points))
    fields = ["point"] + list(TABLE_FIELDS)
    low, high = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if output_edge == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
    lines += [".control", "set num_threads=1"] + [vector(name, values) for name, values in timing.items()] + setup
    lines += ["let point = 0", "while point lt length(loads)"]
    for name in timing:
        lines.append(f"  let {name}_now = {name}[point]")
    lines += loop
    lines += ["  alterparam ramp = $&ramps_now", "  alterparam load = $&loads_now", "  alterparam gap = $&gaps_now",
              "  alterparam first = $&first_now", "  let second_now = stops_now + 1e-9",
              "  alterparam second = $&second_now",
              "  let ready = first_now - 1e-12", "  let settled = stops_now - 1e-12", "  reset",
              f"  save v({pin}) v({output}) i(Vvdd) i(V{pin})",
              f"  tran 1p $&stops_now 0 {number(MAX_STEP)}",
              f"  meas tran before find v({output}) at=$&ready",
              f"  meas tran delay trig v({pin}) val={number(half)} td=$&first_now {edge}=1 "
              f"targ v({output}) val={number(half)} td=$&first_now {output_edge}=1",
              f"  meas tran slew trig v({output}) val={number(low)} td=$&first_now {output_edge}=1 "
              f"targ v({output}) val={number(high)} td=$&first_now {output_edge}=1",
              "  meas tran charge integ i(Vvdd) from=$&first_now to=$&stops_now",
              f"  meas tran input integ i(V{pin}) from=$&first_now to=$&stops_now",
              f"  meas tran level find v({output}) at=$&settled",
              "  " + result_line(fields), "  destroy all", "  let point = point + 1", "end"] + control_end()
    name = f"{cell.name}.{pin}_{edge}_{output}{label(side)}"
    deck = Deck(name, folder, lines_out(lines), len(grid_points), fields)
    deck.arc = {"pin": pin, "output": output, "side": side, "edge": edge, "output_edge": output_edge, "state": state}
    deck.timing = timing
    deck.runs = len(grid_points)
    return deck


def pin_deck(cell, corner, netlist, netlist_ports, pin, folder):
    """Energy and charge of pin rising and falling again in every state where the node holds."""
    vdd = corner.vdd
    output = cell.outputs[0]
    table = cell.statetable
    load = grid.loads(cell.drive)[0]
    wait = _wait(cell, load)
    fast = fast_ramp()
    passive = table.passive(pin)
    if not passive:
        raise CharError(f"{cell.name}: {pin} has no state in which it moves with {output} held")
    grid_points = [(side, state, slew) for side, state in passive for slew in grid.slews()]
    walks = [table.path({**side, pin: 0}, state) for side, state, _ in grid_points]
    _check_steps(cell, walks)
    gap = fast + wait
    first = FIRST_EDGE + (cell.steps + 2) * gap
    timing = {name: [] for name in ("ramps", "first", "second", "stops")}
    states = []
    for side, state, slew in grid_points:
        ramp_time = ramp(slew)
        second = first + ramp_time + wait
        for name, value in zip(timing, (ramp_time, first, second, second + ramp_time + wait)):
            timing[name].append(value)
        states.append({"when": side_when(side, output, state), "stored": state, "edges": ("rise", "fall"),
                       "after": ({**side, pin: 1, output: state}, {**side, pin: 0, output: state})})

    lines = header(f"{cell.name} {pin} with {output} held, {corner.name}", corner, [netlist])
    levels = " ".join(f"{level_name(name, step)}=0" for name in cell.inputs for step in range(cell.steps + 1))
    lines += [f".param ramp=1e-10 gap={number(gap)} first={number(first)} second=1 {levels}"] + supplies(corner)
    lines += _sources(cell, vdd, measured=pin, conditioned=True)
    lines.append(instance(cell, netlist_ports))
    lines.append(f"Cload {output} 0 {number(load * 1e-12)}")

    setup, loop = _levels(cell, vdd, walks)
    fields = ["point"] + list(PIN_FIELDS)
    lines += [".control", "set num_threads=1"] + [vector(name, values) for name, values in timing.items()] + setup
    lines += ["let point = 0", "while point lt length(stops)"]
    for name in timing:
        lines.append(f"  let {name}_now = {name}[point]")
    lines += loop
    lines += ["  alterparam ramp = $&ramps_now", "  alterparam second = $&second_now",
              f"  let ready = {number(first - 1e-12)}", "  let settled1 = second_now - 1e-12",
              "  let settled2 = stops_now - 1e-12", "  reset",
              f"  save v({output}) i(Vvdd) i(V{pin})", f"  tran 1p $&stops_now 0 {number(MAX_STEP)}",
              f"  meas tran before find v({output}) at=$&ready"]
    lines += sequential.pin_measures(output, pin, number(first))
    lines += ["  " + result_line(fields), "  destroy all", "  let point = point + 1", "end"] + control_end()
    deck = Deck(f"{cell.name}.{pin}_power", folder, lines_out(lines), len(grid_points), fields)
    deck.timing, deck.states, deck.pin = timing, states, pin
    deck.runs = len(grid_points)
    return deck


def leakage_deck(cell, corner, netlist, netlist_ports, folder):
    """Supply and input currents in every stable state, each reached by its walk and held."""
    vdd = corner.vdd
    output = cell.outputs[0]
    table = cell.statetable
    found = table.states()
    walks = [table.path(levels, state) for levels, state in found]
    _check_steps(cell, walks)
    load = grid.loads(cell.drive)[0]
    gap = fast_ramp() + _wait(cell, load)
    stop = FIRST_EDGE + cell.steps * gap + LEAKAGE_SETTLE
    start = number(stop - LEAKAGE_WINDOW)
    fields = ["state", "supply"] + [f"input_{pin}" for pin in cell.inputs] + ["level"]
    lines = header(f"{cell.name} leakage, {corner.name}", corner, [netlist])
    levels = " ".join(f"{level_name(name, step)}=0" for name in cell.inputs for step in range(cell.steps + 1))
    # trapezoidal integration rings in the input currents for nanoseconds; gear does not
    lines += [".options method=gear", f".param gap={number(gap)} first=1 ramp=1e-10 second=2 {levels}"]
    lines += supplies(corner) + _sources(cell, vdd)
    lines.append(instance(cell, netlist_ports))
    lines.append(f"Cload {output} 0 {number(load * 1e-12)}")
    setup, loop = _levels(cell, vdd, walks)
    lines += [".control", "set num_threads=1"] + setup
    lines += ["let point = 0", f"while point lt {len(found)}"] + loop
    lines += ["  let state = point", "  reset",
              f"  save v({output}) i(Vvdd) " + " ".join(f"i(V{pin})" for pin in cell.inputs),
              f"  tran 1p {number(stop)} 0 {number(LEAKAGE_STEP)}",
              f"  meas tran supply avg i(Vvdd) from={start} to={number(stop)}"]
    lines += [f"  meas tran input_{pin} avg i(V{pin}) from={start} to={number(stop)}" for pin in cell.inputs]
    lines += [f"  meas tran level find v({output}) at={number(stop - LEAKAGE_WINDOW / 2)}",
              "  " + result_line(fields), "  destroy all", "  let point = point + 1", "end"] + control_end()
    deck = Deck(f"{cell.name}.leakage", folder, lines_out(lines), len(found), fields)
    deck.states = [side_when(levels, output, state) for levels, state in found]
    deck.runs = len(found)
    return deck


def plan(cell, corner, netlist, netlist_ports, folder):
    decks = []
    for pin in cell.inputs:
        for side, edge, output_edge, state in cell.statetable.arcs(pin):
            name = f"{pin}_{edge}{label(side)}"
            decks.append(arc_deck(cell, corner, netlist, netlist_ports, pin, side, edge, output_edge, state,
                                  folder / name))
        decks.append(pin_deck(cell, corner, netlist, netlist_ports, pin, folder / f"{pin}_power"))
    decks.append(leakage_deck(cell, corner, netlist, netlist_ports, folder / "leakage"))
    return decks


def _rail_check(deck, index, what, level, stored, vdd):
    rail = vdd * stored
    if abs(level - rail) > SETTLE_SHARE * vdd:
        raise CharError(f"deck {deck.path}: point {index}: {what} at {level:.4g} V, it must be within "
                        f"{SETTLE_SHARE:.1%} of {rail:g} V")


def arc_tables(cell, corner, deck, run_points, leakage_after):
    """Delay, slew and energy tables of one arc deck, and the pin's input charge over its edge.

    leakage_after is the supply's own leakage power in W in the state after the edge.
    """
    vdd = corner.vdd
    arc = deck.arc
    direction = arc["output_edge"]
    shape = (len(grid.slews()), len(grid.loads(cell.drive)))
    if len(run_points) != shape[0] * shape[1]:
        raise CharError(f"deck {deck.path}: {len(run_points)} points for a {shape[0]} x {shape[1]} table")
    tables = {name: [[None] * shape[1] for _ in range(shape[0])]
              for name in (f"cell_{direction}", f"{direction}_transition", f"{direction}_power")}
    capacitance = []
    for index, values in enumerate(run_points):
        if int(values["point"]) != index:
            raise CharError(f"deck {deck.path}: point {values['point']:g} returned in place of {index}")
        _rail_check(deck, index, "the output before the edge", values["before"], arc["state"], vdd)
        _rail_check(deck, index, "the output after the edge", values["level"], 1 - arc["state"], vdd)
        row, column = divmod(index, shape[1])
        window = deck.timing["stops"][index] - deck.timing["first"][index]
        supplied = -values["charge"] * vdd
        load_energy = deck.timing["loads"][index] * vdd * values["level"] if direction == "rise" else 0.0
        tables[f"cell_{direction}"][row][column] = values["delay"] * 1e9
        tables[f"{direction}_transition"][row][column] = values["slew"] * 1e9
        tables[f"{direction}_power"][row][column] = (supplied - leakage_after * window - load_energy) * 1e12
        # the source delivers charge on a rising input edge and takes it back on a falling one
        sign = -1 if arc["edge"] == "rise" else 1
        capacitance.append(sign * values["input"] / vdd * 1e12)
    if min(capacitance) <= 0:
        raise CharError(f"deck {deck.path}: input capacitance {min(capacitance):.3g} pF is not positive")
    return tables, capacitance


def pin_tables(cell, corner, deck, run_points, supply_leakage):
    """Energy of each edge of an input while the node holds, by state, and the input charge of each edge."""
    if len(run_points) != len(deck.states):
        raise CharError(f"deck {deck.path}: {len(run_points)} points, {len(deck.states)} expected")
    for index, (values, state) in enumerate(zip(run_points, deck.states)):
        _rail_check(deck, index, "the output before the input moves", values["before"], state["stored"], corner.vdd)
    return sequential.pin_tables(cell, corner, deck, run_points, supply_leakage)


def leakage(cell, corner, deck, run_points):
    """Leakage in pW per stable state, with the supply's own share in W."""
    vdd = corner.vdd
    output = cell.outputs[0]
    found = []
    if len(run_points) != len(deck.states):
        raise CharError(f"deck {deck.path}: {len(run_points)} states returned, {len(deck.states)} expected")
    for index, (state, values) in enumerate(zip(deck.states, run_points)):
        if int(values["state"]) != index:
            raise CharError(f"deck {deck.path}: state {values['state']:g} returned in place of {index}")
        _rail_check(deck, index, "the output", values["level"], state[output], vdd)
        supply = -values["supply"] * vdd
        inputs = -sum(values[f"input_{pin}"] * vdd * state[pin] for pin in cell.inputs)
        found.append((state, (supply + inputs) * 1e12 + 0.0, supply))
    return found


def results(cell, corner, decks, runs, area):
    """One statetable cell's figures at one corner, as the Liberty writer reads them."""
    output = cell.outputs[0]
    table = cell.statetable
    by_name = {deck.name.split(".", 1)[1]: deck for deck in decks}
    states = leakage(cell, corner, by_name["leakage"], runs[by_name["leakage"].label].points)
    supply = {label(state): power for state, _, power in states}
    figures = {"cell": cell.name, "corner": corner.name, "kind": cell.kind, "footprint": cell.footprint,
               "area": area, "drive": cell.drive, "pins": {}, "arcs": [], "pin_power": [],
               "statetable": {"inputs": table.inputs, "node": table.node, "rows": table.liberty_rows()},
               "leakage": [{"state": state, "power": power} for state, power, _ in states]}
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    groups = {}
    for deck in decks:
        arc = getattr(deck, "arc", None)
        if arc is None:
            continue
        after = {**arc["side"], arc["pin"]: 1 if arc["edge"] == "rise" else 0,
                 output: 1 if arc["output_edge"] == "rise" else 0}
        tables, charge = arc_tables(cell, corner, deck, runs[deck.label].points, supply[label(after)])
        capacitance[arc["pin"]][arc["edge"]] += charge
        key = (arc["pin"], label(arc["side"]))
        group = groups.setdefault(key, {"pin": arc["pin"], "output": output, "state": arc["side"], "senses": set(),
                                        "tables": {}})
        group["senses"].add("positive_unate" if arc["edge"] == arc["output_edge"] else "negative_unate")
        if set(tables) & set(group["tables"]):
            raise CharError(f"{cell.name}: two decks give {arc['pin']} {arc['output_edge']} tables at "
                            f"{label(arc['side'])[1:]}")
        group["tables"].update(tables)
    for (pin, _), group in sorted(groups.items()):
        senses = group.pop("senses")
        group["sense"] = senses.pop() if len(senses) == 1 else "non_unate"
        figures["arcs"].append(group)
    for pin in cell.inputs:
        deck = by_name[f"{pin}_power"]
        entries, charge = pin_tables(cell, corner, deck, runs[deck.label].points, supply)
        for direction in ("rise", "fall"):
            capacitance[pin][direction] += charge[direction]
        figures["pin_power"] += [{"pin": pin, **entry} for entry in entries]
        figures["pins"][pin] = {"direction": "input", **capacitance[pin]}
    figures["pins"][output] = {"direction": "output", "function": table.node}
    return figures
