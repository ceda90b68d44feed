"""FO4 bench against a ring oscillator and a hand estimate."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from avstore import rules as kit_rules
from avstore.char import CharError, corners, fo4, run
from avstore.char.deck import Deck, control_end, header, number, result_line

ROOT = Path(__file__).resolve().parents[1]
KIT_CELL = fo4.KIT_CELL
OWN_CELL = fo4.OWN_CELL
CELLS = list(fo4.CELLS)
CORNERS = list(corners.load())
EXTRACT_LIMIT = 120

# Both benches simulate the same stage with the same models and a 1 ps step, and differ only
# in what drives it and in the fanout of its own loads, which keeps them within 0.5 %. The
# mean may differ by 2 %, which still fails a halved FO4 by far.
MEAN_SHARE = 0.02
# Rise and fall of this inverter differ by only about 2 %, so each edge must agree with the
# ring to 0.8 %, which fails a swapped pair on both edges with room on either side.
EDGE_SHARE = 0.008
HAND_FACTOR = 1.6

# ring of five FO4 stages, measured on its fourth cycle, with the third as a settling check
RING_STAGES = 5
RING_STOP = 5e-9
RING_STEP = 1e-12
RING_FIELDS = ["high", "low", "high_before", "low_before"]

# oxide thickness toxo of the kit's lv models, sg13g2_moslv_parm.lib
OXIDE = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}
PERMITTIVITY = 3.9 * 8.854e-12


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    """A build folder holding only the extracted inverters of both chains."""
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH; it is needed to extract " + " and ".join(CELLS))
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH; it is needed to draw " + OWN_CELL)
    folder = tmp_path_factory.mktemp("fo4") / "build"
    command = ["make", "-s", "gds", f"CELL={OWN_CELL}"]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=kit_rules.tool_env(), capture_output=True, text=True,
                            timeout=EXTRACT_LIMIT)
    assert result.returncode == 0, f"make exited {result.returncode}:\n{result.stdout}{result.stderr}"
    command = [signoff, "extract", "signoff/avstore.toml", *CELLS, "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff")]
    print("running " + " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=kit_rules.tool_env(), capture_output=True, text=True,
                            timeout=EXTRACT_LIMIT)
    assert result.returncode == 0, f"signoff extract exited {result.returncode}:\n{result.stdout}{result.stderr}"
    for path in fo4.netlist_paths(folder):
        assert path.is_file(), f"signoff extract wrote no {path}"
    return folder


def netlist_of(build, cell):
    return Path(build) / "extracted" / f"{cell}.spice"


@pytest.fixture(scope="session")
def chain(build):
    return {name: fo4.measure(name, build) for name in CORNERS}


def port_order(netlist, cell):
    text = Path(netlist).read_text()
    return re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE).group(1).split()


def ring_deck(cell, corner, netlist, folder):
    """Ring of inverters, each driving the next and three copies that carry four copies each."""
    order = port_order(netlist, cell)
    vdd = corner.vdd
    half = vdd / 2

    def instance(name, input_net, output_net):
        nets = {"A": input_net, "Y": output_net, "VDD": "VDD", "VSS": "VSS"}
        return f"X{name} {' '.join(nets[port] for port in order)} {cell}"

    lines = header(f"ring of {RING_STAGES} FO4 stages of {cell}, {corner.name}", corner, [netlist])
    lines += [f"Vvdd VDD 0 {number(vdd)}", "Vvss VSS 0 0"]
    levels = {}
    for stage in range(RING_STAGES):
        node = f"ring{stage}"
        levels[node] = stage % 2
        lines.append(instance(f"ring{stage}", f"ring{(stage - 1) % RING_STAGES}", node))
        for side in range(3):
            side_node = f"side{stage}_{side}"
            levels[side_node] = 1 - levels[node]
            lines.append(instance(side_node, node, side_node))
            for load in range(4):
                levels[f"{side_node}_{load}"] = levels[node]
                lines.append(instance(f"{side_node}_{load}", side_node, f"{side_node}_{load}"))

    # hold ring0 low at the start so that it rises first, with every other net at its level
    lines.append(".ic v(ring0)=0")
    lines += [f".nodeset v({net})={number(vdd * level)}" for net, level in levels.items() if net != "ring0"]
    lines += [".control", "set num_threads=1", "save v(ring0)",
              f"tran {number(RING_STEP)} {number(RING_STOP)} 0 {number(RING_STEP)}"]
    for suffix, cycle in (("", 4), ("_before", 3)):
        lines += [f"meas tran high{suffix} trig v(ring0) val={number(half)} rise={cycle} "
                  f"targ v(ring0) val={number(half)} fall={cycle}",
                  f"meas tran low{suffix} trig v(ring0) val={number(half)} fall={cycle} "
                  f"targ v(ring0) val={number(half)} rise={cycle + 1}"]
    lines += [result_line(RING_FIELDS)] + control_end()
    deck = Deck("ring", folder, "\n".join(lines) + "\n", 1, RING_FIELDS)
    deck.label = f"{corner.name}/{cell}/ring"
    return deck


def ring_edges(values):
    """Rise and fall delays in ps from the high and low times of one ring node.

    With an odd count N of equal stages, ring0 stays high for (N+1)/2 fall delays and
    (N-1)/2 rise delays, and low for the converse, so high - low = fall - rise and
    high + low = N (rise + fall).
    """
    high = values["high"] * 1e12
    low = values["low"] * 1e12
    mean = (high + low) / (2 * RING_STAGES)
    return {"fo4_ps": mean, "rise_ps": mean - (high - low) / 2, "fall_ps": mean + (high - low) / 2}


@pytest.fixture(scope="session")
def ring(build, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    decks = {(name, cell): ring_deck(cell, corners.get(name), netlist_of(build, cell), folder / name / cell)
             for name in CORNERS for cell in CELLS}
    runs = run.run_all(list(decks.values()))
    found = {name: {} for name in CORNERS}
    for (name, cell), deck in decks.items():
        values = runs[deck.label].points[0]
        period = (values["high"] + values["low"]) * 1e12
        before = (values["high_before"] + values["low_before"]) * 1e12
        print(f"ring {name} {cell}: period {period:.2f} ps, cycle before {before:.2f} ps", flush=True)
        assert abs(period - before) < 0.001 * period, \
            f"ring of {cell} at {name} has not settled: {before:.2f} then {period:.2f} ps"
        found[name][cell] = ring_edges(values)
    return found


def current_deck(cell, corner, netlist, folder):
    """Drain current of each device at full gate drive, with the output held at half the supply."""
    vdd = corner.vdd
    order = port_order(netlist, cell)
    lines = header(f"{cell} drive currents, {corner.name}", corner, [netlist])
    lines += [f"Vvdd VDD 0 {number(vdd)}", "Vvss VSS 0 0", f"Vhigh high 0 {number(vdd)}",
              f"Vpull pull_out 0 {number(vdd / 2)}", f"Vpush push_out 0 {number(vdd / 2)}"]
    for name, input_net, output_net in (("pull", "high", "pull_out"), ("push", "VSS", "push_out")):
        nets = {"A": input_net, "Y": output_net, "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"X{name} {' '.join(nets[port] for port in order)} {cell}")
    lines += [".control", "set num_threads=1", "op", "let pull = -i(Vpull)", "let push = i(Vpush)",
              result_line(["pull", "push"])] + control_end()
    deck = Deck("currents", folder, "\n".join(lines) + "\n", 1, ["pull", "push"])
    deck.label = f"{corner.name}/{cell}/currents"
    return deck


def input_capacitance(netlist):
    """Gate area times oxide capacitance, and wiring on A, from the extracted netlist in F."""
    gate = 0.0
    wiring = 0.0
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].upper().startswith("X") and len(fields) > 5 and fields[2] == "A":
            sizes = dict(item.split("=") for item in fields[6:] if "=" in item)
            width = float(sizes["w"].rstrip("u")) * 1e-6
            length = float(sizes["l"].rstrip("u")) * 1e-6
            gate += PERMITTIVITY / OXIDE[fields[5]] * width * length
        elif fields[0].upper().startswith("C") and "A" in fields[1:3]:
            wiring += float(fields[3])
    return gate, wiring


def output_wiring(netlist):
    return sum(float(fields[3]) for fields in (line.split() for line in Path(netlist).read_text().splitlines())
               if fields and fields[0].upper().startswith("C") and "Y" in fields[1:3])


@pytest.fixture(scope="session")
def hand(build, tmp_path_factory):
    """Each edge as the time to move four inputs and the own output wiring by VDD/2 at the VDD/2 current."""
    folder = tmp_path_factory.mktemp("currents")
    decks = {(name, cell): current_deck(cell, corners.get(name), netlist_of(build, cell), folder / name / cell)
             for name in CORNERS for cell in CELLS}
    runs = run.run_all(list(decks.values()))
    found = {name: {} for name in CORNERS}
    for cell in CELLS:
        netlist = netlist_of(build, cell)
        gate, wiring = input_capacitance(netlist)
        load = 4 * (gate + wiring) + output_wiring(netlist)
        print(f"hand {cell}: gate {gate * 1e15:.3f} fF, wiring on A {wiring * 1e15:.3f} fF, "
              f"load {load * 1e15:.2f} fF", flush=True)
        for name in CORNERS:
            vdd = corners.get(name).vdd
            values = runs[decks[(name, cell)].label].points[0]
            rise = load * vdd / 2 / values["push"] * 1e12
            fall = load * vdd / 2 / values["pull"] * 1e12
            print(f"hand {name} {cell}: pull-down {values['pull'] * 1e6:.1f} uA, pull-up {values['push'] * 1e6:.1f} "
                  f"uA, rise {rise:.2f} ps, fall {fall:.2f} ps", flush=True)
            found[name][cell] = {"fo4_ps": (rise + fall) / 2, "rise_ps": rise, "fall_ps": fall}
    return found


def disagreement(measured, reference):
    """Figures of the FO4 bench that stray from the ring's."""
    problems = []
    for key, share in (("fo4_ps", MEAN_SHARE), ("rise_ps", EDGE_SHARE), ("fall_ps", EDGE_SHARE)):
        if abs(measured[key] - reference[key]) > share * reference[key]:
            problems.append(f"{key} {measured[key]:.2f} ps, ring {reference[key]:.2f} ps (limit {share:.1%})")
    return problems


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("name", CORNERS)
def test_fo4_agrees_with_ring(name, cell, chain, ring):
    measured = chain[name][cell]
    reference = ring[name][cell]
    for key in ("fo4_ps", "rise_ps", "fall_ps"):
        print(f"{name} {cell} {key}: chain {measured[key]:.2f} ps, ring {reference[key]:.2f} ps", flush=True)
    assert not disagreement(measured, reference), f"{name} {cell}: " + "; ".join(disagreement(measured, reference))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("name", CORNERS)
def test_fo4_check_sees_swapped_and_halved_figures(name, cell, chain, ring):
    measured = chain[name][cell]
    swapped = {"fo4_ps": measured["fo4_ps"], "rise_ps": measured["fall_ps"], "fall_ps": measured["rise_ps"]}
    halved = {key: value / 2 for key, value in measured.items()}
    assert disagreement(swapped, ring[name][cell]), f"{name} {cell}: rise and fall swapped would pass: {swapped}"
    assert disagreement(halved, ring[name][cell]), f"{name} {cell}: a halved FO4 would pass: {halved}"


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("name", CORNERS)
def test_fo4_near_hand_estimate(name, cell, chain, hand):
    for key in ("fo4_ps", "rise_ps", "fall_ps"):
        measured = chain[name][cell][key]
        estimate = hand[name][cell][key]
        ratio = measured / estimate
        print(f"{name} {cell} {key}: chain {measured:.2f} ps, hand {estimate:.2f} ps, ratio {ratio:.2f}, "
              f"limits {1 / HAND_FACTOR:.2f} to {HAND_FACTOR}", flush=True)
        assert 1 / HAND_FACTOR <= ratio <= HAND_FACTOR, \
            f"{name}: {cell} {key} {measured:.2f} ps not within {HAND_FACTOR} x of the hand {estimate:.2f} ps"


def test_fo4_record_written(build, chain):
    for name in CORNERS:
        path = Path(build) / "char" / name / "fo4" / "fo4.json"
        record = json.loads(path.read_text())
        print(f"{path}: {KIT_CELL} {record['fo4_ps']:.2f} ps, {OWN_CELL} {record[OWN_CELL]['fo4_ps']:.2f} ps",
              flush=True)
        assert record["corner"] == name
        assert record["cell"] == KIT_CELL
        for key in ("fo4_ps", "rise_ps", "fall_ps"):
            assert record[key] == pytest.approx(chain[name][KIT_CELL][key])
            assert record[OWN_CELL][key] == pytest.approx(chain[name][OWN_CELL][key])


@pytest.mark.parametrize("missing", CELLS)
def test_missing_netlist_names_the_extraction(missing, build, tmp_path, capsys):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in CELLS:
        if cell != missing:
            shutil.copy(netlist_of(build, cell), folder)
    command = f"signoff extract signoff/avstore.toml {missing}"
    with pytest.raises(CharError, match=re.escape(command)):
        fo4.measure(CORNERS[0], tmp_path)
    status = fo4.main(["--build", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert command in error


def test_one_netlist_holding_both_cells(build, tmp_path):
    """signoff run hands the bench one file with every cell it names."""
    joined = tmp_path / "cells.spice"
    joined.write_text("".join(netlist_of(build, cell).read_text() for cell in CELLS))
    bench = fo4.deck(corners.get(CORNERS[0]), [joined], tmp_path / "bench")
    includes = [line for line in bench.text.splitlines() if line.startswith(".include")]
    print("\n".join(includes))
    assert includes == [f".include {joined.resolve()}"]
    for cell in CELLS:
        instances = [line for line in bench.text.splitlines() if line.startswith("X") and line.endswith(f" {cell}")]
        print(f"{cell}: {len(instances)} instances")
        assert len(instances) == fo4.STAGES + (fo4.STAGES * fo4.FANOUT - 2) * (1 + fo4.FANOUT)


@pytest.mark.parametrize("name", CORNERS)
def test_own_inverter_no_slower_than_kit(name, chain):
    own = chain[name][OWN_CELL]
    kit = chain[name][KIT_CELL]
    print(f"{name}: {OWN_CELL} FO4 {own['fo4_ps']:.2f} ps (rise {own['rise_ps']:.2f}, fall {own['fall_ps']:.2f}), "
          f"limit {KIT_CELL}'s {kit['fo4_ps']:.2f} ps (rise {kit['rise_ps']:.2f}, fall {kit['fall_ps']:.2f})",
          flush=True)
    assert own["fo4_ps"] <= kit["fo4_ps"]


def fields(prefix, fall="6.05e-11", rise="5.94e-11"):
    return (f"{prefix}_fall={fall} {prefix}_rise={rise} {prefix}_fall_slew=4.92e-11 {prefix}_rise_slew=5.67e-11 "
            f"{prefix}_low=1.1e-07 {prefix}_high=1.2")


GOOD = "avstore " + fields("kit") + " " + fields("inv_1", fall="6.03e-11", rise="5.93e-11")
GARBLED = {
    "field-not-number": GOOD.replace("kit_rise=5.94e-11", "kit_rise=nan?"),
    "field-missing": GOOD.replace(" inv_1_high=1.2", ""),
    "field-twice": GOOD + " inv_1_high=1.2",
    "cells-in-other-order": "avstore " + fields("inv_1") + " " + fields("kit"),
    "unknown-line": "stage under test is lost\n" + GOOD,
    "failed-measure": "meas tran rise failed!\n" + GOOD,
    "no-result": "",
    "two-results": GOOD + "\n" + GOOD,
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_output_fails(case, build, tmp_path):
    bench = fo4.deck(corners.get(CORNERS[0]), fo4.netlist_paths(build), tmp_path)
    peak = "Maximum ngspice program size =   27.60 MB."
    with pytest.raises(run.RunError) as error:
        run.parse(bench, "Circuit: fo4\n" + GARBLED[case] + "\n" + peak + "\n", "", 0)
    print(f"{case}: {error.value}")
    assert str(bench.path) in str(error.value)


def test_clean_output_parses(build, tmp_path):
    bench = fo4.deck(corners.get(CORNERS[0]), fo4.netlist_paths(build), tmp_path)
    points, _ = run.parse(bench, GOOD + "\nMaximum ngspice program size =   27.60 MB.\n", "", 0)
    found = {cell: fo4.figures(corners.get(CORNERS[0]), points[0], bench.path, cell) for cell in CELLS}
    print(found)
    assert found[KIT_CELL]["rise_ps"] == pytest.approx(59.4)
    assert found[KIT_CELL]["fall_ps"] == pytest.approx(60.5)
    assert found[KIT_CELL]["fo4_ps"] == pytest.approx((59.4 + 60.5) / 2)
    assert found[OWN_CELL]["rise_ps"] == pytest.approx(59.3)
    assert found[OWN_CELL]["fall_ps"] == pytest.approx(60.3)
    lines = fo4.figure_lines({cell: {key: found[cell][key] for key in ("fo4_ps", "rise_ps", "fall_ps")}
                              for cell in CELLS})
    print("\n".join(lines))
    assert lines == ["fo4_ps = 59.950", "rise_ps = 59.400", "fall_ps = 60.500",
                     "inv_1_fo4_ps = 59.800", "inv_1_rise_ps = 59.300", "inv_1_fall_ps = 60.300"]


@pytest.mark.parametrize("cell, rail", [(cell, rail) for cell in CELLS for rail in ("low", "high")])
def test_unsettled_chain_fails(cell, rail, build, tmp_path):
    bench = fo4.deck(corners.get(CORNERS[0]), fo4.netlist_paths(build), tmp_path)
    points, _ = run.parse(bench, GOOD + "\nMaximum ngspice program size =   27.60 MB.\n", "", 0)
    vdd = corners.get(CORNERS[0]).vdd
    field = f"{fo4.CELLS[cell]}_{rail}"
    # just past the 2 % allowance from the rail
    points[0][field] = vdd * (fo4.SETTLE_SHARE + 0.001) if rail == "low" else vdd * (1 - fo4.SETTLE_SHARE - 0.001)
    print(f"{field} = {points[0][field]:.4f} V, allowance {fo4.SETTLE_SHARE:.0%} of {vdd:g} V")
    with pytest.raises(CharError, match=f"{cell} stage output") as error:
        fo4.figures(corners.get(CORNERS[0]), points[0], bench.path, cell)
    print(f"error: {error.value}")
