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
CELL = "sg13g2_inv_1"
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
    """A build folder holding only the extracted kit inverter."""
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH; it is needed to extract " + CELL)
    folder = tmp_path_factory.mktemp("fo4") / "build"
    command = [signoff, "extract", "signoff/avstore.toml", CELL, "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff")]
    print("running " + " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=kit_rules.tool_env(), capture_output=True, text=True,
                            timeout=EXTRACT_LIMIT)
    assert result.returncode == 0, f"signoff extract exited {result.returncode}:\n{result.stdout}{result.stderr}"
    assert fo4.netlist_path(folder).is_file(), f"signoff extract wrote no {fo4.netlist_path(folder)}"
    return folder


@pytest.fixture(scope="session")
def chain(build):
    return {name: fo4.measure(name, build) for name in CORNERS}


def port_order(netlist):
    text = Path(netlist).read_text()
    return re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE).group(1).split()


def ring_deck(corner, netlist, folder):
    """Ring of inverters, each driving the next and three copies that carry four copies each."""
    order = port_order(netlist)
    vdd = corner.vdd
    half = vdd / 2

    def instance(name, input_net, output_net):
        nets = {"A": input_net, "Y": output_net, "VDD": "VDD", "VSS": "VSS"}
        return f"X{name} {' '.join(nets[port] for port in order)} {CELL}"

    lines = header(f"ring of {RING_STAGES} FO4 stages of {CELL}, {corner.name}", corner, [netlist])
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
    deck.label = f"{corner.name}/ring"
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
    loaded = {name: corners.get(name) for name in CORNERS}
    decks = {name: ring_deck(corner, fo4.netlist_path(build), folder / name) for name, corner in loaded.items()}
    runs = run.run_all(list(decks.values()))
    found = {}
    for name, deck in decks.items():
        values = runs[deck.label].points[0]
        period = (values["high"] + values["low"]) * 1e12
        before = (values["high_before"] + values["low_before"]) * 1e12
        print(f"ring {name}: period {period:.2f} ps, cycle before {before:.2f} ps", flush=True)
        assert abs(period - before) < 0.001 * period, \
            f"ring at {name} has not settled: {before:.2f} then {period:.2f} ps"
        found[name] = ring_edges(values)
    return found


def current_deck(corner, netlist, folder):
    """Drain current of each device at full gate drive, with the output held at half the supply."""
    vdd = corner.vdd
    order = port_order(netlist)
    lines = header(f"{CELL} drive currents, {corner.name}", corner, [netlist])
    lines += [f"Vvdd VDD 0 {number(vdd)}", "Vvss VSS 0 0", f"Vhigh high 0 {number(vdd)}",
              f"Vpull pull_out 0 {number(vdd / 2)}", f"Vpush push_out 0 {number(vdd / 2)}"]
    for name, input_net, output_net in (("pull", "high", "pull_out"), ("push", "VSS", "push_out")):
        nets = {"A": input_net, "Y": output_net, "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"X{name} {' '.join(nets[port] for port in order)} {CELL}")
    lines += [".control", "set num_threads=1", "op", "let pull = -i(Vpull)", "let push = i(Vpush)",
              result_line(["pull", "push"])] + control_end()
    deck = Deck("currents", folder, "\n".join(lines) + "\n", 1, ["pull", "push"])
    deck.label = f"{corner.name}/currents"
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
    netlist = fo4.netlist_path(build)
    folder = tmp_path_factory.mktemp("currents")
    loaded = {name: corners.get(name) for name in CORNERS}
    decks = {name: current_deck(corner, netlist, folder / name) for name, corner in loaded.items()}
    runs = run.run_all(list(decks.values()))
    gate, wiring = input_capacitance(netlist)
    load = 4 * (gate + wiring) + output_wiring(netlist)
    print(f"hand: gate {gate * 1e15:.3f} fF, wiring on A {wiring * 1e15:.3f} fF, load {load * 1e15:.2f} fF",
          flush=True)
    found = {}
    for name, corner in loaded.items():
        values = runs[decks[name].label].points[0]
        rise = load * corner.vdd / 2 / values["push"] * 1e12
        fall = load * corner.vdd / 2 / values["pull"] * 1e12
        print(f"hand {name}: pull-down {values['pull'] * 1e6:.1f} uA, pull-up {values['push'] * 1e6:.1f} uA, "
              f"rise {rise:.2f} ps, fall {fall:.2f} ps", flush=True)
        found[name] = {"fo4_ps": (rise + fall) / 2, "rise_ps": rise, "fall_ps": fall}
    return found


def disagreement(measured, reference):
    """Figures of the FO4 bench that stray from the ring's."""
    problems = []
    for key, share in (("fo4_ps", MEAN_SHARE), ("rise_ps", EDGE_SHARE), ("fall_ps", EDGE_SHARE)):
        if abs(measured[key] - reference[key]) > share * reference[key]:
            problems.append(f"{key} {measured[key]:.2f} ps, ring {reference[key]:.2f} ps (limit {share:.1%})")
    return problems


@pytest.mark.parametrize("name", CORNERS)
def test_fo4_agrees_with_ring(name, chain, ring):
    measured = chain[name]
    reference = ring[name]
    for key in ("fo4_ps", "rise_ps", "fall_ps"):
        print(f"{name} {key}: chain {measured[key]:.2f} ps, ring {reference[key]:.2f} ps", flush=True)
    assert not disagreement(measured, reference), f"{name}: " + "; ".join(disagreement(measured, reference))


@pytest.mark.parametrize("name", CORNERS)
def test_fo4_check_sees_swapped_and_halved_figures(name, chain, ring):
    measured = chain[name]
    swapped = {"fo4_ps": measured["fo4_ps"], "rise_ps": measured["fall_ps"], "fall_ps": measured["rise_ps"]}
    halved = {key: value / 2 for key, value in measured.items()}
    assert disagreement(swapped, ring[name]), f"{name}: rise and fall swapped would pass: {swapped}"
    assert disagreement(halved, ring[name]), f"{name}: a halved FO4 would pass: {halved}"


@pytest.mark.parametrize("name", CORNERS)
def test_fo4_near_hand_estimate(name, chain, hand):
    for key in ("fo4_ps", "rise_ps", "fall_ps"):
        ratio = chain[name][key] / hand[name][key]
        print(f"{name} {key}: chain {chain[name][key]:.2f} ps, hand {hand[name][key]:.2f} ps, "
              f"ratio {ratio:.2f}", flush=True)
        assert 1 / HAND_FACTOR <= ratio <= HAND_FACTOR, \
            f"{name}: {key} {chain[name][key]:.2f} ps not within {HAND_FACTOR} x of the hand {hand[name][key]:.2f} ps"


def test_fo4_record_written(build, chain):
    for name in CORNERS:
        path = Path(build) / "char" / name / "fo4" / "fo4.json"
        record = json.loads(path.read_text())
        print(f"{path}: {record['fo4_ps']:.2f} ps", flush=True)
        assert record["corner"] == name
        for key in ("fo4_ps", "rise_ps", "fall_ps"):
            assert record[key] == pytest.approx(chain[name][key])


def test_missing_netlist_names_the_extraction(tmp_path, capsys):
    with pytest.raises(CharError, match=re.escape(f"signoff extract signoff/avstore.toml {CELL}")):
        fo4.measure(CORNERS[0], tmp_path)
    status = fo4.main(["--build", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"signoff extract signoff/avstore.toml {CELL}" in error


GOOD = "avstore fall=6.05e-11 rise=5.94e-11 fall_slew=4.92e-11 rise_slew=5.67e-11 low=1.1e-07 high=1.2"
GARBLED = {
    "field-not-number": GOOD.replace("rise=5.94e-11", "rise=nan?"),
    "field-missing": GOOD.replace(" high=1.2", ""),
    "field-twice": GOOD + " high=1.2",
    "unknown-line": "stage under test is lost\n" + GOOD,
    "failed-measure": "meas tran rise failed!\n" + GOOD,
    "no-result": "",
    "two-results": GOOD + "\n" + GOOD,
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_output_fails(case, build, tmp_path):
    bench = fo4.deck(corners.get(CORNERS[0]), fo4.netlist_path(build), tmp_path)
    peak = "Maximum ngspice program size =   27.60 MB."
    with pytest.raises(run.RunError) as error:
        run.parse(bench, "Circuit: fo4\n" + GARBLED[case] + "\n" + peak + "\n", "", 0)
    print(f"{case}: {error.value}")
    assert str(bench.path) in str(error.value)


def test_clean_output_parses(build, tmp_path):
    bench = fo4.deck(corners.get(CORNERS[0]), fo4.netlist_path(build), tmp_path)
    points, _ = run.parse(bench, GOOD + "\nMaximum ngspice program size =   27.60 MB.\n", "", 0)
    found = fo4.figures(corners.get(CORNERS[0]), points[0], bench.path)
    print(found)
    assert found["rise_ps"] == pytest.approx(59.4)
    assert found["fall_ps"] == pytest.approx(60.5)
    assert found["fo4_ps"] == pytest.approx((59.4 + 60.5) / 2)
