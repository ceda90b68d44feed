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
CELL = "sg13g2_inv_1"
PORTS = ("Y", "A", "VDD", "VSS")
EXTRACT = f"signoff extract signoff/avstore.toml {CELL}"

# chain of three stages, the last under test, each driving four copies of itself
STAGES = 3
FANOUT = 4
FIRST_EDGE = 100e-12
INPUT_RAMP = 50e-12
HALF_PERIOD = 1e-9
MAX_STEP = 1e-12
SETTLE_SHARE = 0.02
# one transient a corner
RUNS = 1
FIELDS = ["fall", "rise", "fall_slew", "rise_slew", "low", "high"]


def netlist_path(build):
    return Path(build) / "extracted" / f"{CELL}.spice"


def ports(path):
    """Port order of the extracted inverter."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"extracted netlist {path} not found; run `{EXTRACT}`")
    found = netlist_ports(path, CELL)
    if sorted(found) != sorted(PORTS):
        raise CharError(f"{path}: {CELL} has ports {' '.join(found)}, expected {' '.join(PORTS)}")
    return found


def inverter(name, input_net, output_net, order):
    nets = {"A": input_net, "Y": output_net, "VDD": "VDD", "VSS": "VSS"}
    return f"X{name} {' '.join(nets[port] for port in order)} {CELL}"


def loaded_copy(name, input_net, order, levels):
    """A copy of the inverter with four copies of its own as load."""
    output_net = f"{name}_out"
    levels[output_net] = 1 - levels[input_net]
    lines = [inverter(name, input_net, output_net, order)]
    for index in range(FANOUT):
        levels[f"{name}_{index}_out"] = levels[input_net]
        lines.append(inverter(f"{name}_{index}", output_net, f"{name}_{index}_out", order))
    return lines


def chain(order, levels):
    """Stages chain1 to chainN from the ramp on chain0; stage N drives four loaded copies."""
    lines = []
    for stage in range(1, STAGES + 1):
        levels[f"chain{stage}"] = 1 - levels[f"chain{stage - 1}"]
        lines.append(f"* stage {stage}")
        lines.append(inverter(f"stage{stage}", f"chain{stage - 1}", f"chain{stage}", order))
        sides = FANOUT if stage == STAGES else FANOUT - 1
        for index in range(sides):
            lines += loaded_copy(f"side{stage}_{index}", f"chain{stage}", order, levels)
    return lines


def deck(corner, netlist, folder):
    order = ports(netlist)
    vdd = corner.vdd
    half = vdd / 2
    second = FIRST_EDGE + HALF_PERIOD
    stop = second + HALF_PERIOD
    input_net = f"chain{STAGES - 1}"
    output_net = f"chain{STAGES}"

    # the ramp rises, so with three stages the output under test falls first
    first_out, second_out = ("fall", "rise") if STAGES % 2 else ("rise", "fall")
    lines = header(f"FO4 of {CELL}, {corner.name}", corner, [netlist])
    lines += [f"Vvdd VDD 0 {number(vdd)}", "Vvss VSS 0 0",
              f"Vin chain0 0 PWL(0 0 {number(FIRST_EDGE)} 0 {number(FIRST_EDGE + INPUT_RAMP)} {number(vdd)} "
              f"{number(second)} {number(vdd)} {number(second + INPUT_RAMP)} 0)"]
    levels = {"chain0": 0}
    lines += chain(order, levels)

    # start the operating point at the logic levels; without them ngspice falls back on gmin
    # stepping, which the runner refuses
    lines += [f".nodeset v({net})={number(vdd * level)}" for net, level in levels.items() if net != "chain0"]

    settled = {first_out: second - MAX_STEP, second_out: stop - MAX_STEP}
    lines += [".control", "set num_threads=1", f"save v({input_net}) v({output_net})",
              f"tran {number(MAX_STEP)} {number(stop)} 0 {number(MAX_STEP)}"]
    for direction, before_edge in settled.items():
        input_edge = "rise" if direction == "fall" else "fall"
        low, high = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if direction == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
        level = "low" if direction == "fall" else "high"
        lines += [
            f"meas tran {direction} trig v({input_net}) val={number(half)} {input_edge}=1 "
            f"targ v({output_net}) val={number(half)} {direction}=1",
            f"meas tran {direction}_slew trig v({output_net}) val={number(low)} {direction}=1 "
            f"targ v({output_net}) val={number(high)} {direction}=1",
            f"meas tran {level} find v({output_net}) at={number(before_edge)}"]
    lines += [result_line(FIELDS)] + control_end()
    return Deck("fo4", folder, "\n".join(lines) + "\n", RUNS, FIELDS)


def figures(corner, values, source):
    """FO4 figures in ps from one run, after checking that the output settled at both rails."""
    for field, rail in (("low", 0.0), ("high", corner.vdd)):
        if abs(values[field] - rail) > SETTLE_SHARE * corner.vdd:
            raise CharError(f"{source}: stage output at {values[field]:.4g} V before the next edge, "
                            f"not within {SETTLE_SHARE:.0%} of {rail:g} V")
    for field in ("rise", "fall"):
        if values[field] <= 0:
            raise CharError(f"{source}: {field} delay {values[field]:.4g} s is not positive")
    rise = values["rise"] * 1e12
    fall = values["fall"] * 1e12
    return {"fo4_ps": (rise + fall) / 2, "rise_ps": rise, "fall_ps": fall,
            "rise_slew_ps": values["rise_slew"] * 1e12, "fall_slew_ps": values["fall_slew"] * 1e12}


def measure(corner_name, build, netlist=None, stage="characterisation"):
    """FO4 at one corner, its run counted in stage: the characterisation, or a bench of signoff run."""
    corner = corners.get(corner_name)
    folder = Path(build) / "char" / corner.name / "fo4"
    bench = deck(corner, netlist or netlist_path(build), folder)
    bench.label = f"{corner.name}/fo4"
    budget.check(stage, {bench.label: bench.analyses})
    result = run.run_all([bench])[bench.label]
    found = figures(corner, result.points[0], bench.path)

    # record the slews too, for the studies that drive a stage with a ramp
    record = {"cell": CELL, "corner": corner.name, **found, "seconds": result.seconds}
    (folder / "fo4.json").write_text(json.dumps(record, indent=1) + "\n")
    return {key: found[key] for key in ("fo4_ps", "rise_ps", "fall_ps")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avstore.char.fo4")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder (default: build)")
    parser.add_argument("--netlist", help=f"extracted {CELL} (default: BUILD/extracted/{CELL}.spice)")
    parser.add_argument("--figures", action="store_true",
                        help="print fo4_ps, rise_ps and fall_ps as 'name = N' lines for signoff (one corner)")
    arguments = parser.parse_args(argv)
    names = arguments.corner or list(corners.load())
    if arguments.figures and len(names) != 1:
        parser.error("--figures takes exactly one --corner")
    try:
        for name in names:
            stage = "bench" if arguments.figures else "characterisation"
            found = measure(name, arguments.build, arguments.netlist, stage)
            if arguments.figures:
                for key, value in found.items():
                    print(f"{key} = {value:.3f}", flush=True)
            else:
                print(f"fo4 {name} = {found['fo4_ps']:.2f} ps", flush=True)
                print(f"  rise {found['rise_ps']:.2f} ps, fall {found['fall_ps']:.2f} ps", flush=True)
    except CharError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
