"""The study's bench and setup sweep, one ngspice session per corner."""

from avstore.char.deck import Deck, control_end, header, number, result_line, vector

PERIOD = 1e-9
# clock edges at the clock driver's input: edge 0 stores the first 0, edges 1 to 4 make the
# transitions 0-0, 0-1, 1-1 and 1-0
FIRST_EDGE = 0.5e-9
EDGES = 5
STOP = FIRST_EDGE + EDGES * PERIOD + 0.5e-9
MAX_STEP = 5e-12
COARSE_STEP = 20e-12
COARSE_LIMIT = 16
FINE_OFFSETS = (-15e-12, -10e-12, -5e-12, 5e-12, 10e-12, 15e-12)
# the capacitance run: D rises with the clock low, the clock rises, D rises again with it high
PROBE_EDGE = 40e-12
PROBE = {"d_low": 0.3e-9, "d_back": 0.8e-9, "clock": 1.3e-9, "d_high": 1.8e-9, "stop": 2.4e-9}
PROBE_WINDOW = 0.4e-9
# a level is right when it lies within this share of VDD of its rail
LEVEL_SHARE = 0.1
# the data driver and the interface load are inverters of INV_1's ratio
NMOS_SHARE = 0.74 / (0.74 + 1.12)
DATA_DRIVER_UM = 2 * (0.74 + 1.12)
LENGTH = "0.13u"
SENTINEL = -1.0

MEASURES = (["c_d_low", "c_d_high", "c_clock", "c_load"]
            + [f"t_clock{edge}" for edge in range(EDGES)]
            + ["t_data_rise", "t_data_fall", "t_q_rise", "t_q_fall"]
            + [f"level{edge}" for edge in range(1, EDGES)]
            + ["q_max1", "q_min1", "q_max3", "q_min3"]
            + [f"{supply}{edge}" for supply in ("cell", "clock", "data") for edge in range(1, EDGES)])
FIELDS = (["point", "status", "steps", "lost", "first_lost", "lead", "clock_um"]
          + [name for name in MEASURES])


def inverter(name, nmos_um, pmos_um):
    """A subcircuit inverter whose widths are parameter expressions in um."""
    return [f".subckt {name} in out vdd vss",
            f"Xn out in vss vss sg13_lv_nmos w={{({nmos_um}) * 1u}} l={LENGTH}",
            f"Xp out in vdd vdd sg13_lv_pmos w={{({pmos_um}) * 1u}} l={LENGTH}",
            ".ends"]


def clock_input(vdd, ramp):
    """The clock driver's input: it falls at each edge, so CLK rises, and rises half a period later."""
    points = [(0.0, vdd)]
    for edge in range(EDGES):
        start = FIRST_EDGE + edge * PERIOD
        points += [(start, vdd), (start + ramp, 0.0), (start + PERIOD / 2, 0.0), (start + PERIOD / 2 + ramp, vdd)]
    return "PWL(" + " ".join(f"{number(time)} {number(level)}" for time, level in points) + ")"


def data_input(vdd, ramp):
    """The data driver's input, high while D is low: D rises before edge 2 and falls before edge 4."""
    rise_at, fall_at = FIRST_EDGE + 2 * PERIOD, FIRST_EDGE + 4 * PERIOD
    return (f"PWL(0 {number(vdd)} '{number(rise_at)} - lead' {number(vdd)} '{number(rise_at)} - lead + {number(ramp)}' 0 "
            f"'{number(fall_at)} - lead' 0 '{number(fall_at)} - lead + {number(ramp)}' {number(vdd)})")


def probe_input(vdd, ramp, *edges):
    """A source that starts low and moves at each time of edges, up first."""
    points, level = [(0.0, 0.0)], 0.0
    for time in edges:
        points += [(time, level), (time + ramp, vdd - level)]
        level = vdd - level
    return "PWL(" + " ".join(f"{number(time)} {number(value)}" for time, value in points) + ")"


def circuit(corner, topologies, ramp):
    """Bench lines: supplies, drivers, probes and one .if block for each topology."""
    vdd = corner.vdd
    lines = [*inverter("study_data_driver", f"{DATA_DRIVER_UM * NMOS_SHARE:.4f}",
                       f"{DATA_DRIVER_UM * (1 - NMOS_SHARE):.4f}"),
             *inverter("study_clock_driver", f"clock_um * {NMOS_SHARE:.4f}", f"clock_um * {1 - NMOS_SHARE:.4f}"),
             *inverter("study_load", f"load_um * {NMOS_SHARE:.4f}", f"load_um * {1 - NMOS_SHARE:.4f}"),
             f"Vcell vdd_cell 0 {number(vdd)}", f"Vclock vdd_clock 0 {number(vdd)}",
             f"Vdata vdd_data 0 {number(vdd)}", f"Vload vdd_load 0 {number(vdd)}", "Vss vss 0 0",
             # the load inverters drive a copy of themselves, as in a chain
             "Xload q q_next vdd_load vss study_load", "Xload_next q_next q_far vdd_load vss study_load",
             ".if (mode == 0)",
             f"Vd_probe d 0 {probe_input(vdd, PROBE_EDGE, PROBE['d_low'], PROBE['d_back'], PROBE['d_high'])}",
             f"Vclock_probe clk 0 {probe_input(vdd, PROBE_EDGE, PROBE['clock'])}",
             f"Vload_probe load_in 0 {probe_input(vdd, PROBE_EDGE, PROBE['d_low'])}",
             "Xload_probe load_in load_out vdd_load vss study_load",
             "Xload_probe_next load_out load_far vdd_load vss study_load",
             ".else",
             f"Vdata_in data_in 0 {data_input(vdd, ramp)}",
             "Xdata data_in d vdd_data vss study_data_driver",
             f"Vclock_in clock_in 0 {clock_input(vdd, ramp)}",
             "Xclock clock_in clk vdd_clock vss study_clock_driver",
             ".endif"]
    for index, topology in enumerate(topologies, 1):
        lines += [f".if (topology == {index})", f"XDUT clk d q vdd_cell vss {topology.subckt}", ".endif"]
    return lines


def measured(name, line):
    """A measure whose failure leaves the sentinel, so no value from an earlier run survives."""
    return [f"let {name} = {number(SENTINEL)}", line]


def keep(names, prefix):
    """Carry measures out of the transient's plot as text, which destroy all leaves alone."""
    return [f"set {prefix}{name} = \"$&{name}\"" for name in names]


def restore(names, prefix):
    return [f"let {name} = ${prefix}{name}" for name in names]


def probe_run(vdd):
    """The capacitance run: D at each clock level, the clock pin and one load, as charge over swing."""
    windows = {"c_d_low": ("Vd_probe", PROBE["d_low"]), "c_clock": ("Vclock_probe", PROBE["clock"]),
               "c_load": ("Vload_probe", PROBE["d_low"]), "c_d_high": ("Vd_probe", PROBE["d_high"])}
    lines = ["alterparam mode = 0", "reset",
             "save i(Vd_probe) i(Vclock_probe) i(Vload_probe)",
             f"tran 1p {number(PROBE['stop'])} 0 {number(MAX_STEP)}"]
    for name, (source, start) in windows.items():
        lines += measured(name, f"meas tran {name} integ i({source}) from={number(start - 0.05e-9)} "
                                f"to={number(start + PROBE_WINDOW)}")
    # charge over swing, and a failed measure keeps its sentinel rather than becoming a capacitance
    lines += [f"let {name} = ({name} eq {number(SENTINEL)}) * {number(SENTINEL)} - ({name} ne {number(SENTINEL)}) * "
              f"{name} / {number(vdd)}" for name in ("c_d_low", "c_d_high", "c_clock", "c_load")]
    lines += keep(("c_d_low", "c_d_high", "c_clock", "c_load"), "probe_")
    lines += ["destroy all"] + restore(("c_d_low", "c_d_high", "c_clock", "c_load"), "probe_")
    return lines


def bench_run(vdd, inverted_name):
    """One transient at the lead in the vector lead_now, with every measure of the point."""
    half = vdd / 2
    lines = ["alterparam lead = $&lead_now", "reset",
             "save v(clk) v(d) v(q) i(Vcell) i(Vclock) i(Vdata)",
             f"tran 1p {number(STOP)} 0 {number(MAX_STEP)}"]
    for edge in range(EDGES):
        lines += measured(f"t_clock{edge}", f"meas tran t_clock{edge} when v(clk)={number(half)} rise={edge + 1}")
    lines += measured("t_data_rise", f"meas tran t_data_rise when v(d)={number(half)} rise=1")
    lines += measured("t_data_fall", f"meas tran t_data_fall when v(d)={number(half)} fall=1")
    # Q follows D, or its complement without an input inverter; each edge is looked for after the data edge
    lines += [f"if {inverted_name} eq 0",
              *["  " + line for line in measured("t_q_rise", f"meas tran t_q_rise when v(q)={number(half)} "
                                                              f"rise=1 td=$&t_data_rise")],
              *["  " + line for line in measured("t_q_fall", f"meas tran t_q_fall when v(q)={number(half)} "
                                                              f"fall=1 td=$&t_data_fall")],
              "else",
              *["  " + line for line in measured("t_q_rise", f"meas tran t_q_rise when v(q)={number(half)} "
                                                              f"fall=1 td=$&t_data_rise")],
              *["  " + line for line in measured("t_q_fall", f"meas tran t_q_fall when v(q)={number(half)} "
                                                              f"rise=1 td=$&t_data_fall")],
              "end"]
    # the setup time is the lead of D over CLK at the pins, and each cycle runs from one edge less it
    lines += ["let setup_now = t_clock2 - t_data_rise", "let back = abs(setup_now)"]
    for edge in range(1, EDGES):
        lines += [f"let start{edge} = t_clock{edge} - back", f"let end{edge} = start{edge} + {number(PERIOD)}",
                  f"let settled{edge} = t_clock{edge} + {number(PERIOD)} - 10e-12"]
        lines += measured(f"level{edge}", f"meas tran level{edge} find v(q) at=$&settled{edge}")
        for supply, source in (("cell", "Vcell"), ("clock", "Vclock"), ("data", "Vdata")):
            lines += measured(f"{supply}{edge}", f"meas tran {supply}{edge} integ i({source}) "
                                                 f"from=$&start{edge} to=$&end{edge}")
    # Q holds from its own clock edge to the next, because with a negative setup the cycle's energy
    # window opens before the clock edge, while the last transition's tail may still be on Q
    for edge in (1, 3):
        lines += measured(f"q_max{edge}", f"meas tran q_max{edge} max v(q) from=$&t_clock{edge} to=$&settled{edge}")
        lines += measured(f"q_min{edge}", f"meas tran q_min{edge} min v(q) from=$&t_clock{edge} to=$&settled{edge}")
    names = [name for name in MEASURES if not name.startswith("c_")]
    lines += keep(names, "run_") + ["destroy all"] + restore(names, "run_")

    # a run captures when both data edges reach Q within their cycle and Q ends each at its level
    high, low = f"(1 - {inverted_name})", inverted_name
    lines += ["let captured = (t_q_rise gt 0) and (t_q_fall gt 0) and (t_data_rise gt 0) and (t_data_fall gt 0)",
              f"let captured = captured and (abs(level2 - {number(vdd)} * {high}) lt {number(LEVEL_SHARE * vdd)})",
              f"let captured = captured and (abs(level4 - {number(vdd)} * {low}) lt {number(LEVEL_SHARE * vdd)})",
              "let delay_rise = t_q_rise - t_data_rise", "let delay_fall = t_q_fall - t_data_fall",
              "let delay_now = delay_rise + (delay_fall - delay_rise) * (delay_fall gt delay_rise)"]
    return lines, names


def session_deck(corner, topologies, points, leads, ramp, folder, netlists):
    """Every point of one corner in one control loop.

    points is a list of dicts with 'topology' (index from 1), 'params' (every study parameter by
    name), 'load_um' and 'inverted' (0 or 1); leads gives each point's first data lead in s.
    """
    vdd = corner.vdd
    names = sorted({name for point in points for name in point["params"]})
    defaults = {}
    for point in points:
        for name, value in point["params"].items():
            defaults.setdefault(name, value)
    lines = header(f"Study bench, {corner.name}", corner, netlists)
    lines.append(".param mode=1 topology=1 lead=100e-12 clock_um=1 load_um=2 "
                 + " ".join(f"{name}={number(value)}" for name, value in sorted(defaults.items())))
    lines += circuit(corner, topologies, ramp)

    vectors = {"topology_of": [point["topology"] for point in points],
               "load_of": [point["load_um"] for point in points],
               "inverted_of": [point["inverted"] for point in points],
               "lead_of": list(leads)}
    vectors.update({f"p_{name}": [point["params"].get(name, defaults[name]) for point in points] for name in names})
    run_lines, kept = bench_run(vdd, "inverted")
    # every step, coarse or fine, is counted and moves the latest lead tried
    trial = run_lines + ["let steps = steps + 1", "if lead_now lt latest", "  let latest = lead_now", "end"]
    best = [f"set best_{name} = \"{number(SENTINEL)}\"" for name in kept]
    copy = [f"set best_{name} = \"$&{name}\"" for name in kept]

    lines += [".control", "set num_threads=1", f"let coarse_limit = {COARSE_LIMIT}",
              vector("fine_offsets", list(FINE_OFFSETS))]
    # a one-value vector is read as a scalar that cannot be indexed, so each gets a spare end
    lines += [vector(name, values + [values[-1]]) for name, values in vectors.items()]
    lines += ["let point = 0", f"while point lt {len(points)}",
              "  let value = topology_of[point]", "  alterparam topology = $&value",
              "  let value = load_of[point]", "  alterparam load_um = $&value",
              "  let inverted = inverted_of[point]"]
    for name in names:
        lines += [f"  let value = p_{name}[point]", f"  alterparam {name} = $&value"]
    lines += ["  " + line for line in probe_run(vdd)]
    # FO2: the clock driver's input is half the clock pin's load, in widths of the load's inverter
    lines += ["  let clock_now = c_clock / 2 / (c_load / load_of[point])",
              "  alterparam clock_um = $&clock_now", "  alterparam mode = 1",
              "  let steps = 0", "  let lost = 0", "  let first_lost = 0", "  let best_delay = 1",
              "  let best_lead = 0", "  let best_step = -1", "  let step = 0", "  let going = 1",
              "  let start_lead = lead_of[point]", "  let latest = start_lead"]
    lines += ["  " + line for line in best]

    # coarse steps, from the earliest lead, until the delay rises again or capture is lost
    lines += ["  while going",
              f"    let lead_now = start_lead - {number(COARSE_STEP)} * step"]
    lines += ["    " + line for line in trial]
    lines += ["    if captured",
              "      if delay_now lt best_delay",
              "        let best_delay = delay_now", "        let best_lead = lead_now", "        let best_step = step",
              *["        " + line for line in copy],
              "      else",
              "        let going = 0",
              "      end",
              "    else",
              "      let lost = lost + 1",
              "      if first_lost eq 0",
              "        let first_lost = lead_now",
              "      end",
              "      let going = 0",
              "    end",
              "    let step = step + 1",
              "    if step ge coarse_limit",
              "      let going = 0",
              "    end",
              "  end"]

    # fine steps around the least delay, unless it lies at the window's early end
    lines += ["  let centre = best_lead",
              "  if best_step gt 0",
              "    let fine = 0",
              f"    while fine lt {len(FINE_OFFSETS)}",
              "      let lead_now = centre + fine_offsets[fine]"]
    lines += ["      " + line for line in trial]
    lines += ["      if captured",
              "        if delay_now lt best_delay",
              "          let best_delay = delay_now", "          let best_lead = lead_now",
              *["          " + line for line in copy],
              "        end",
              "      else",
              "        let lost = lost + 1",
              "      end",
              "      let fine = fine + 1",
              "    end",
              "  end"]
    lines += ["  let status = 0",
              "  if best_step eq 0",
              "    let status = 2",
              "  end",
              "  if best_step lt 0",
              "    let status = 1",
              "  end",
              # a least at the latest lead run has no later step that closes the bracket
              "  if best_step gt 0",
              "    if best_lead le latest",
              "      let status = 3",
              "    end",
              "  end",
              "  let lead = best_lead", "  let clock_um = clock_now"]
    lines += ["  " + line for line in restore(kept, "best_")]
    lines += ["  " + result_line(FIELDS), "  let point = point + 1", "end"] + control_end()
    deck = Deck(f"study_{corner.name}", folder, "\n".join(lines) + "\n", len(points), FIELDS)
    deck.may_fail = set(MEASURES)
    deck.runs = len(points) * (1 + COARSE_LIMIT + len(FINE_OFFSETS))
    return deck

