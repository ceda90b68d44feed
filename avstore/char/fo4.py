"""FO4 inverter delay."""

import argparse
import json
import sys
from pathlib import Path

from avstore.char import CharError, budget, corners, run
from avstore.char.characterise import netlist_ports
from avstore.char.combinational import SLEW_HIGH, SLEW_LOW
from avstore.char.deck import Deck, control_end, header, number, result_line

ROOT = Path(__file__).resolve().parents[2]
KIT_CELL = "sg13g2_inv_1"
OWN_CELL = "INV_1"
# net and figure prefix of each chain; the kit's figures keep their names without one
CELLS = {KIT_CELL: "kit", OWN_CELL: "inv_1"}
PORTS = ("Y", "A", "VDD", "VSS")

# chain of three stages, the last under test, each driving four copies of itself
STAGES = 3
FANOUT = 4
FIRST_EDGE = 100e-12
INPUT_RAMP = 50e-12
HALF_PERIOD = 1e-9
MAX_STEP = 1e-12
SETTLE_SHARE = 0.02
# both chains hang on one ramp in one transient a corner
RUNS = 1
EDGE_FIELDS = ["fall", "rise", "fall_slew", "rise_slew", "low", "high"]
FIELDS = [f"{prefix}_{field}" for prefix in CELLS.values() for field in EDGE_FIELDS]


def extract_command(cell):
    return f"signoff extract signoff/avstore.toml {cell}"


def netlist_paths(build):
    return [Path(build) / "extracted" / f"{cell}.spice" for cell in CELLS]


def ports(paths, cell):
    """Port order of one inverter, from whichever netlist holds it."""
    for path in map(Path, paths):
        if path.is_file() and f".subckt {cell.lower()} " in path.read_text().lower():
            found = netlist_ports(path, cell)
            if sorted(found) != sorted(PORTS):
                raise CharError(f"{path}: {cell} has ports {' '.join(found)}, expected {' '.join(PORTS)}")
            return found
    missing = [str(path) for path in map(Path, paths) if not path.is_file()]
    where = f"; {', '.join(missing)} not found" if missing else ""
    raise CharError(f"no netlist holds {cell}{where}; run `{extract_command(cell)}`")


def inverter(cell, name, input_net, output_net, order):
    nets = {"A": input_net, "Y": output_net, "VDD": "VDD", "VSS": "VSS"}
    return f"X{name} {' '.join(nets[port] for port in order)} {cell}"


def loaded_copy(cell, name, input_net, order, levels):
    """A copy of the inverter with four copies of its own as load."""
    output_net = f"{name}_out"
    levels[output_net] = 1 - levels[input_net]
    lines = [inverter(cell, name, input_net, output_net, order)]
    for index in range(FANOUT):
        levels[f"{name}_{index}_out"] = levels[input_net]
        lines.append(inverter(cell, f"{name}_{index}", output_net, f"{name}_{index}_out", order))
    return lines


def chain(cell, prefix, order, levels):
    """Stages PREFIX_chain1 to PREFIX_chainN from the ramp on chain0; stage N drives four loaded copies."""
    lines = []
    for stage in range(1, STAGES + 1):
        source = "chain0" if stage == 1 else f"{prefix}_chain{stage - 1}"
        node = f"{prefix}_chain{stage}"
        levels[node] = 1 - levels[source]
        lines.append(f"* {cell}, stage {stage}")
        lines.append(inverter(cell, f"{prefix}_stage{stage}", source, node, order))
        sides = FANOUT if stage == STAGES else FANOUT - 1
        for index in range(sides):
            lines += loaded_copy(cell, f"{prefix}_side{stage}_{index}", node, order, levels)
    return lines


def deck(corner, netlists, folder):
    """Both chains on one input ramp, rising and then falling, in one transient."""
    orders = {cell: ports(netlists, cell) for cell in CELLS}
    vdd = corner.vdd
    half = vdd / 2
    second = FIRST_EDGE + HALF_PERIOD
    stop = second + HALF_PERIOD

    # the ramp rises, so with three stages the output under test falls first
    first_out, second_out = ("fall", "rise") if STAGES % 2 else ("rise", "fall")
    title = " and ".join(CELLS)
    lines = header(f"FO4 of {title}, {corner.name}", corner, list(dict.fromkeys(map(Path, netlists))))
    lines += [f"Vvdd VDD 0 {number(vdd)}", "Vvss VSS 0 0",
              f"Vin chain0 0 PWL(0 0 {number(FIRST_EDGE)} 0 {number(FIRST_EDGE + INPUT_RAMP)} {number(vdd)} "
              f"{number(second)} {number(vdd)} {number(second + INPUT_RAMP)} 0)"]
    levels = {"chain0": 0}
    for cell, prefix in CELLS.items():
        lines += chain(cell, prefix, orders[cell], levels)

    # start the operating point at the logic levels; without them ngspice falls back on gmin
    # stepping, which the runner refuses
    lines += [f".nodeset v({net})={number(vdd * level)}" for net, level in levels.items() if net != "chain0"]

    saved = " ".join(f"v({prefix}_chain{STAGES - 1}) v({prefix}_chain{STAGES})" for prefix in CELLS.values())
    lines += [".control", "set num_threads=1", f"save {saved}",
              f"tran {number(MAX_STEP)} {number(stop)} 0 {number(MAX_STEP)}"]
    settled = {first_out: second - MAX_STEP, second_out: stop - MAX_STEP}
    for prefix in CELLS.values():
        input_net = f"{prefix}_chain{STAGES - 1}"
        output_net = f"{prefix}_chain{STAGES}"
        for direction, before_edge in settled.items():
            input_edge = "rise" if direction == "fall" else "fall"
            low, high = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if direction == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
            level = "low" if direction == "fall" else "high"
            lines += [
                f"meas tran {prefix}_{direction} trig v({input_net}) val={number(half)} {input_edge}=1 "
                f"targ v({output_net}) val={number(half)} {direction}=1",
                f"meas tran {prefix}_{direction}_slew trig v({output_net}) val={number(low)} {direction}=1 "
                f"targ v({output_net}) val={number(high)} {direction}=1",
                f"meas tran {prefix}_{level} find v({output_net}) at={number(before_edge)}"]
    lines += [result_line(FIELDS)] + control_end()
    return Deck("fo4", folder, "\n".join(lines) + "\n", RUNS, FIELDS)


def figures(corner, values, source, cell=KIT_CELL):
    """FO4 figures of one chain in ps, after checking that its output settled at both rails."""
    prefix = CELLS[cell]
    for field, rail in (("low", 0.0), ("high", corner.vdd)):
        value = values[f"{prefix}_{field}"]
        if abs(value - rail) > SETTLE_SHARE * corner.vdd:
            raise CharError(f"{source}: {cell} stage output at {value:.4g} V before the next edge, "
                            f"not within {SETTLE_SHARE:.0%} of {rail:g} V")
    for field in ("rise", "fall"):
        if values[f"{prefix}_{field}"] <= 0:
            raise CharError(f"{source}: {cell} {field} delay {values[f'{prefix}_{field}']:.4g} s is not positive")
    rise = values[f"{prefix}_rise"] * 1e12
    fall = values[f"{prefix}_fall"] * 1e12
    return {"fo4_ps": (rise + fall) / 2, "rise_ps": rise, "fall_ps": fall,
            "rise_slew_ps": values[f"{prefix}_rise_slew"] * 1e12, "fall_slew_ps": values[f"{prefix}_fall_slew"] * 1e12}


def measure(corner_name, build, netlists=None, stage="characterisation"):
    """FO4 of both inverters at one corner, by cell; the run is counted in stage, the
    characterisation or a bench of signoff run."""
    corner = corners.get(corner_name)
    folder = Path(build) / "char" / corner.name / "fo4"
    bench = deck(corner, netlists or netlist_paths(build), folder)
    bench.label = f"{corner.name}/fo4"
    budget.check(stage, {bench.label: bench.analyses})
    result = run.run_all([bench])[bench.label]
    found = {cell: figures(corner, result.points[0], bench.path, cell) for cell in CELLS}

    # the kit's record stays at the top, with the slews that the study drives a stage with
    record = {"cell": KIT_CELL, "corner": corner.name, **found[KIT_CELL], "seconds": result.seconds,
              OWN_CELL: found[OWN_CELL]}
    (folder / "fo4.json").write_text(json.dumps(record, indent=1) + "\n")
    return {cell: {key: values[key] for key in ("fo4_ps", "rise_ps", "fall_ps")} for cell, values in found.items()}


def figure_lines(found):
    """'name = N' lines for signoff: the kit's figures as they were, INV_1's with its prefix."""
    lines = []
    for cell, values in found.items():
        prefix = "" if cell == KIT_CELL else f"{CELLS[cell]}_"
        lines += [f"{prefix}{key} = {value:.3f}" for key, value in values.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avstore.char.fo4")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder (default: build)")
    parser.add_argument("--netlist", action="append",
                        help=f"netlist holding {' or '.join(CELLS)}, once for each file "
                             f"(default: BUILD/extracted/CELL.spice of each)")
    parser.add_argument("--figures", action="store_true",
                        help="print fo4_ps, rise_ps and fall_ps of each cell as 'name = N' lines for signoff "
                             "(one corner)")
    arguments = parser.parse_args(argv)
    names = arguments.corner or list(corners.load())
    if arguments.figures and len(names) != 1:
        parser.error("--figures takes exactly one --corner")
    try:
        for name in names:
            stage = "bench" if arguments.figures else "characterisation"
            found = measure(name, arguments.build, arguments.netlist, stage)
            if arguments.figures:
                for line in figure_lines(found):
                    print(line, flush=True)
                continue
            for cell, values in found.items():
                print(f"fo4 {name} {cell} = {values['fo4_ps']:.2f} ps", flush=True)
                print(f"  rise {values['rise_ps']:.2f} ps, fall {values['fall_ps']:.2f} ps", flush=True)
    except CharError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
