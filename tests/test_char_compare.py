"""Flip-flop comparison bench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from avstore import rules as kit_rules
from avstore.char import CharError, compare, corners, drivers, run

ROOT = Path(__file__).resolve().parents[1]
# port lists only: enough for the decks' timing, never simulated
STUB_BUILD = Path(__file__).resolve().parent / "cases" / "char" / "compare"
CELL = "DFF_TGMS_1"
KIT_CELL = compare.KIT_CELL
TYPICAL = "typ_1p20V_25C"
SOURCE = Path("build/char/typ_1p20V_25C/compare/DFF_TGMS_1/sweep_coarse/sweep.sp")
PS = 1e-12
STEP = 20
BUILD_LIMIT = 600

# setup_figures and hold_figures


def sweep(start, delays):
    """(offset, CLK-to-Q) pairs in seconds from a start and delays in ps, a step apart."""
    return [((start + index * STEP) * PS, None if delay is None else delay * PS)
            for index, delay in enumerate(delays)]


def setup_sweep(boundary=109.9, early=125, late=160):
    # offsets -200 to 40 ps: six points at the reference, then the push-out, then no capture
    return sweep(-200, [100] * 6 + [boundary, early, late] + [None] * 4)


def hold_sweep(boundary=109.9):
    # offsets -100 to 140 ps: five upset points, a slow one, the boundary, then the reference
    return sweep(-100, [None] * 5 + [150, boundary] + [100] * 6)


def expect_failure(function, points, says):
    with pytest.raises(CharError, match=says) as error:
        function(points, SOURCE)
    print(f"error: {error.value}")
    assert str(SOURCE) in str(error.value), f"the error does not name {SOURCE}"


def test_setup_boundary_moves_by_one_step():
    inside = compare.setup_figures(setup_sweep(boundary=109.9), SOURCE)
    past = compare.setup_figures(setup_sweep(boundary=110.1), SOURCE)
    print(f"push-out 9.9 %: setup {inside['setup'] / PS:.1f} ps; 10.1 %: setup {past['setup'] / PS:.1f} ps; "
          f"limit {compare.PUSHOUT:.0%}")
    assert inside["setup"] == pytest.approx(80 * PS)
    assert past["setup"] == pytest.approx(100 * PS)
    assert past["setup"] - inside["setup"] == pytest.approx(STEP * PS)
    assert inside["clock_to_q"] == pytest.approx(100 * PS)
    print(f"least D to Q {inside['data_to_q'] / PS:.1f} ps at {inside['data_to_q_offset'] / PS:.0f} ps, "
          f"expected 185.0 ps at -60 ps")
    assert inside["data_to_q"] == pytest.approx(185 * PS)
    assert inside["data_to_q_offset"] == pytest.approx(-60 * PS)


@pytest.mark.parametrize("early, late, least, offset", [
    (120, 145, 180, -60),
    (125, 140, 180, -40),
], ids=["least-early", "least-late"])
def test_setup_least_data_to_q(early, late, least, offset):
    figures = compare.setup_figures(setup_sweep(early=early, late=late), SOURCE)
    print(f"D to Q {early + 60} ps at -60 ps and {late + 40} ps at -40 ps: least "
          f"{figures['data_to_q'] / PS:.1f} ps at {figures['data_to_q_offset'] / PS:.0f} ps, "
          f"expected {least} ps at {offset} ps")
    assert figures["data_to_q"] == pytest.approx(least * PS)
    assert figures["data_to_q_offset"] == pytest.approx(offset * PS)


SETUP_FAILURES = {
    "least-at-early-end": (sweep(-60, [100, 125, 150, None]), "early end"),
    "not-captured-earliest": ([(setup_sweep()[0][0], None)] + setup_sweep()[1:], "not captured"),
    "captured-latest": (setup_sweep()[:-1] + [(setup_sweep()[-1][0], 150 * PS)], "still captured"),
    "lost-and-found-within-push-out": (sweep(-200, [100, 100, 100, 100, None, 100, 109.9, 125, 160]
                                             + [None] * 4), "lost and found"),
}


@pytest.mark.parametrize("case", sorted(SETUP_FAILURES))
def test_setup_sweep_failures(case):
    points, says = SETUP_FAILURES[case]
    print(f"{case}: " + " ".join("-" if delay is None else f"{delay / PS:g}" for _, delay in points))
    expect_failure(compare.setup_figures, points, says)


def test_setup_lost_and_found_past_push_out():
    points = sweep(-200, [100] * 6 + [None, 150] + [None] * 5)
    print("lost and found past push-out: " + " ".join("-" if delay is None else f"{delay / PS:g}"
                                                      for _, delay in points))
    expect_failure(compare.setup_figures, points, "lost and found")


def test_hold_boundary_moves_by_one_step():
    inside = compare.hold_figures(hold_sweep(boundary=109.9), SOURCE)
    past = compare.hold_figures(hold_sweep(boundary=110.1), SOURCE)
    print(f"push-out 9.9 %: hold {inside['hold'] / PS:.1f} ps; 10.1 %: hold {past['hold'] / PS:.1f} ps; "
          f"limit {compare.PUSHOUT:.0%}")
    assert inside["hold"] == pytest.approx(20 * PS)
    assert past["hold"] == pytest.approx(40 * PS)
    assert past["hold"] - inside["hold"] == pytest.approx(STEP * PS)


HOLD_FAILURES = {
    "held-earliest": ([(hold_sweep()[0][0], 100 * PS)] + hold_sweep()[1:], "is held"),
    "upset-latest": (hold_sweep()[:-1] + [(hold_sweep()[-1][0], None)], "still upsets"),
    "upset-again": (sweep(-100, [None] * 5 + [150, 100, None] + [100] * 5), "upset again"),
    "upset-again-past-push-out": (sweep(-100, [None] * 5 + [150, 100, 130] + [100] * 5), "upset again"),
}


@pytest.mark.parametrize("case", sorted(HOLD_FAILURES))
def test_hold_sweep_failures(case):
    points, says = HOLD_FAILURES[case]
    print(f"{case}: " + " ".join("-" if delay is None else f"{delay / PS:g}" for _, delay in points))
    expect_failure(compare.hold_figures, points, says)


def test_hold_captured_then_upset_then_held():
    points = sweep(-100, [140] + [None] * 4 + [150, 105] + [100] * 6)
    print("captured, upset, held: " + " ".join("-" if delay is None else f"{delay / PS:g}" for _, delay in points))
    expect_failure(compare.hold_figures, points, "held")


# sweep_points, energy_figures and leakage_figure


@pytest.fixture
def typical():
    return corners.get(TYPICAL)


def setup_deck(typical, folder, rising=True):
    return compare.sweep_deck(CELL, typical, STUB_BUILD, "setup", rising, compare.offsets(-40e-12, 0.0, 20e-12),
                              folder)


def points_for(deck, rows):
    return [{"point": float(index), "qend": qend, "tq": tq} for index, (qend, tq) in enumerate(rows)]


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_sweep_points_capture(typical, tmp_path, rising):
    deck = setup_deck(typical, tmp_path, rising)
    clock = deck.timing["clock"]
    final = typical.vdd if rising else 0.0
    other = typical.vdd - final
    # Q within 10 % of VDD of its final level counts as captured
    rows = [(final + (-0.09 if rising else 0.09) * typical.vdd, clock + 100e-12),
            (typical.vdd / 2, 0.0), (other, 0.0)]
    found = compare.sweep_points(deck, points_for(deck, rows), typical.vdd)
    print(f"D {'rising' if rising else 'falling'}: " + ", ".join(
        f"{offset / PS:.0f} ps -> {'-' if delay is None else f'{delay / PS:.1f} ps'}" for offset, delay in found))
    assert [offset for offset, _ in found] == pytest.approx([-40e-12, -20e-12, 0.0])
    assert found[0][1] == pytest.approx(100e-12)
    assert found[1][1] is None and found[2][1] is None


def sweep_points_failure(deck, points, vdd, says):
    with pytest.raises(CharError, match=says) as error:
        compare.sweep_points(deck, points, vdd)
    print(f"error: {error.value}")
    assert str(deck.path) in str(error.value)


def test_sweep_points_out_of_order(typical, tmp_path):
    deck = setup_deck(typical, tmp_path)
    clock = deck.timing["clock"]
    points = points_for(deck, [(typical.vdd, clock + 100e-12)] * 3)
    points[1]["point"], points[2]["point"] = 2.0, 1.0
    print(f"point indices {[point['point'] for point in points]}")
    sweep_points_failure(deck, points, typical.vdd, "in place of 1")


def test_sweep_points_short(typical, tmp_path):
    deck = setup_deck(typical, tmp_path)
    points = points_for(deck, [(typical.vdd, deck.timing["clock"] + 100e-12)] * 2)
    print(f"{len(points)} points for {len(deck.timing['offsets'])} offsets")
    sweep_points_failure(deck, points, typical.vdd, "2 points for 3 offsets")


def test_sweep_points_crossing_at_first_edge(typical, tmp_path):
    deck = setup_deck(typical, tmp_path)
    clock = deck.timing["clock"]
    early = clock - 1.5e-9
    points = points_for(deck, [(typical.vdd, clock + 100e-12), (typical.vdd, early), (0.0, 0.0)])
    print(f"Q crossing {(early - clock) / PS:.0f} ps from the clock edge")
    sweep_points_failure(deck, points, typical.vdd, "before the clock edge")


def test_sweep_points_crossing_before_clock_ramp(typical, tmp_path):
    deck = setup_deck(typical, tmp_path)
    clock = deck.timing["clock"]
    early = clock - compare.RAMP / 2 - 1e-12
    points = points_for(deck, [(typical.vdd, clock + 100e-12), (typical.vdd, early), (0.0, 0.0)])
    print(f"Q crossing {(early - clock) / PS:.1f} ps from the clock's 50 % point; the clock ramp starts at "
          f"{-compare.RAMP / 2 / PS:.1f} ps")
    sweep_points_failure(deck, points, typical.vdd, "before the clock edge")


ENERGY_VALUES = {"supply": 277.8e-15, "clock": 7.7e-15, "data": 0.6e-15, "clock_rise": -2.8e-15, "clock_fall": 2.8e-15}


def test_energy_figures(typical, tmp_path):
    deck = compare.energy_deck(CELL, typical, STUB_BUILD, tmp_path)
    figures = compare.energy_figures(deck, ENERGY_VALUES, typical.vdd)
    print(f"energy {figures['energy'] * 1e15:.3f} fJ, expected {286.1 / 8:.3f} fJ; clock pin "
          f"{figures['clock_capacitance'] * 1e15:.3f} fF, expected {2.8 / 1.2:.3f} fF")
    assert figures["energy"] == pytest.approx(286.1e-15 / 8)
    assert figures["clock_capacitance"] == pytest.approx(2.8e-15 / 1.2)


@pytest.mark.parametrize("key", ["clock_rise", "clock_fall"])
def test_energy_figures_wrong_clock_sign(typical, tmp_path, key):
    deck = compare.energy_deck(CELL, typical, STUB_BUILD, tmp_path)
    values = dict(ENERGY_VALUES, **{key: -ENERGY_VALUES[key]})
    print(f"{key} {values[key]:.3g} C")
    with pytest.raises(CharError, match="wrong sign") as error:
        compare.energy_figures(deck, values, typical.vdd)
    print(f"error: {error.value}")
    assert str(deck.path) in str(error.value)


def leakage_decks(typical, tmp_path):
    return [compare.leakage_deck(CELL, typical, STUB_BUILD, stored, tmp_path / f"leakage_{stored}")
            for stored in (0, 1)]


def test_leakage_figure(typical, tmp_path):
    decks = leakage_decks(typical, tmp_path)
    results = [{"q": 0.001, "supply": 30e-12, "data": 2e-12}, {"q": typical.vdd - 0.001, "supply": 50e-12, "data": 0.0}]
    found = compare.leakage_figure(decks, results, typical.vdd)
    print(f"leakage {found['leakage'] * 1e12:.1f} pW, expected 41.0 pW")
    assert found["leakage"] == pytest.approx(41e-12)


@pytest.mark.parametrize("stored", [0, 1])
def test_leakage_figure_wrong_rail(typical, tmp_path, stored):
    decks = leakage_decks(typical, tmp_path)
    results = [{"q": 0.0, "supply": 30e-12, "data": 0.0}, {"q": typical.vdd, "supply": 50e-12, "data": 0.0}]
    results[stored]["q"] = typical.vdd - results[stored]["q"]
    print(f"stored {stored}: Q at {results[stored]['q']:g} V")
    with pytest.raises(CharError, match="in the operating point") as error:
        compare.leakage_figure(decks, results, typical.vdd)
    print(f"error: {error.value}")
    assert str(decks[stored].path) in str(error.value)


# report


def fabricated_figures():
    """Every figure of two cells at every corner, each value distinct."""
    figures = []
    for corner_index, corner_name in enumerate(corners.load()):
        for cell_index, name in enumerate([KIT_CELL, CELL]):
            entry = {"cell": name, "corner": corner_name}
            for row_index, (_, key, _, scale, _, _) in enumerate(compare.ROWS):
                entry[key] = (10 + row_index + 0.3 * cell_index + 2 * corner_index) / scale
            figures.append(entry)
    return figures


def driver_figures():
    """One value for every figure of the inverter and buffer section, which has tests of its own."""
    return [{"cell": name, "corner": corner_name, **{key: 1.0 / scale for _, key, _, scale, _, _ in drivers.ROWS}}
            for corner_name in corners.load() for name in drivers.cell_names()]


def tables(text):
    """Rows of each corner's list-table in the flip-flop section, keyed by the corner name of its heading."""
    lines = text.splitlines()
    lines = lines[:lines.index(drivers.TITLE)]
    found = {}
    for index in range(len(lines) - 1):
        underline = lines[index + 1]
        if not underline or set(underline) != {"-"} or len(underline) != len(lines[index]):
            continue
        rows = []
        for line in lines[index + 2:]:
            if line.startswith("   * - "):
                rows.append([line[len("   * - "):]])
            elif line.startswith("     - "):
                rows[-1].append(line[len("     - "):])
            elif rows and not line.strip():
                break
        found[lines[index].split()[0]] = rows
    return found


def test_report_holds_every_row():
    figures = fabricated_figures()
    text = compare.report(figures, STUB_BUILD, "abc1234", driver_figures())
    found = tables(text)
    names = list(corners.load())
    print(f"corners in the report: {list(found)}, expected {names}")
    assert list(found) == names
    for corner_index, corner_name in enumerate(names):
        rows = found[corner_name]
        print(f"{corner_name}: {len(rows) - 1} rows of {len(compare.ROWS)}, header {rows[0]}")
        assert rows[0] == ["figure", CELL, KIT_CELL, "run"]
        assert len(rows) == len(compare.ROWS) + 1
        for row, (label, key, unit, scale, form, runs) in zip(rows[1:], compare.ROWS):
            values = [form.format(entry[key] * scale) for name in (CELL, KIT_CELL) for entry in figures
                      if entry["cell"] == name and entry["corner"] == corner_name]
            assert row == [f"{label} ({unit})"] + values + [runs], f"{corner_name} {key}: {row}"

    # check a few values written out by hand
    typical = {row[0]: row[1:3] for row in found[TYPICAL]}
    for label, expected in (("energy per cycle, 25 % data activity (fJ)", ["20.3", "20.0"]),
                            ("setup, D rising (ps)", ["15", "15"]),
                            ("clock pin capacitance (fF)", ["19.30", "19.00"]),
                            ("area (um2)", ["10.30", "10.00"])):
        print(f"{label}: {typical[label]}, expected {expected}")
        assert typical[label] == expected
    assert "abc1234" in text


@pytest.mark.parametrize("case", ["missing-figure", "missing-entry"])
def test_report_missing_figure(case):
    figures = fabricated_figures()
    corner_name = list(corners.load())[-1]
    entry = next(entry for entry in figures if entry["cell"] == KIT_CELL and entry["corner"] == corner_name)
    if case == "missing-figure":
        del entry["hold_fall"]
        key = "hold_fall"
    else:
        figures.remove(entry)
        key = compare.ROWS[0][1]
    with pytest.raises(CharError) as error:
        compare.report(figures, STUB_BUILD, "abc1234", driver_figures())
    print(f"{case}: {error.value}")
    for word in (key, KIT_CELL, corner_name):
        assert word in str(error.value), f"the error does not name {word}"


# energy per cycle against a hand calculation

LOAD_CELL = compare.LOAD_CELL
CLOCK_NODES = ("clkn", "clkp")
DATA_NODES = ("dn", "m1", "m2", "m3", "s1", "s2", "s3", "Q")
LOAD_NODES = tuple(f"load{index}" for index in range(compare.FANOUT))
RAILS = ("VDD", "VSS")
PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
CORNER_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
MODEL_KEYS = ("toxo", "epsroxo", "cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat",
              "pbot", "psti", "pgat", "cfrw", "swjuncap")
VACUUM = 8.854e-12
SUFFIXES = {"u": 1e-6, "p": 1e-12, "f": 1e-15, "n": 1e-9}

# The hand takes every gate at Cox W L over the whole swing, which the channel holds only in
# inversion, and leaves out PSP's outer fringe; the bench's own CLK pin comes to about 0.8 of
# its hand figure. The simulation adds short-circuit current. A doubled or halved energy and a
# swap of clock and data activity all fall outside this band.
ENERGY_BAND = (0.85, 1.6)
PIN_BAND = (0.7, 1.3)
# energy a clock driver spends on the pin: the charge of the rising half times VDD
PIN_ENERGY_SHARE = 0.15


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """A build folder holding the extracted flip-flop and load inverter."""
    folder = tmp_path_factory.mktemp("compare") / "build"
    target = folder / "extracted"
    target.mkdir(parents=True)
    built = ROOT / "build" / "extracted"
    names = (CELL, LOAD_CELL)
    if all((built / f"{name}.spice").is_file() for name in names):
        # copy, so that a rebuild during the run cannot change the netlists under the test
        for name in names:
            shutil.copy(built / f"{name}.spice", target)
        print(f"using {', '.join(str(built / f'{name}.spice') for name in names)}", flush=True)
        return folder

    for tool in ("make", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; it is needed to extract {' and '.join(names)}")
    for command in (["make", "-s", "gds", "lef"],
                    ["signoff", "extract", "signoff/avstore.toml", *names, "--to", str(target),
                     "--out", str(folder / "signoff")]):
        print("running " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, env=kit_rules.tool_env(), capture_output=True, text=True,
                                timeout=BUILD_LIMIT)
        assert result.returncode == 0, f"{command[0]} exited {result.returncode}:\n{result.stdout}{result.stderr}"
    for name in names:
        assert (target / f"{name}.spice").is_file(), f"signoff extract wrote no {target / f'{name}.spice'}"
    return folder


@pytest.fixture(scope="session")
def energy_run(extracted, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = corners.get(TYPICAL)
    deck = compare.energy_deck(CELL, corner, extracted, tmp_path_factory.mktemp("energy"))
    result = run.run_one(deck)
    values = result.points[0]
    print(f"energy run: {result.seconds:.1f} s; over {compare.CYCLES} cycles supply {values['supply'] * 1e15:.2f} fJ, "
          f"clock source {values['clock'] * 1e15:.2f} fJ, data source {values['data'] * 1e15:.2f} fJ", flush=True)
    return values, compare.energy_figures(deck, values, corner.vdd)


def number(text):
    text = text.strip("'")
    scale = SUFFIXES.get(text[-1], 1.0)
    return float(text.rstrip("".join(SUFFIXES))) * scale


def model_parameters(model, section):
    """Gate and junction parameters of one PSP model, with the corner's multipliers applied."""
    text = kit_rules.kit_path(PARAMETERS).read_text()
    block = re.search(rf"^\.model\s+{model}\s.*?(?=^\.model|\Z)", text, re.MULTILINE | re.DOTALL).group(0)
    library = kit_rules.kit_path(CORNER_LIBRARY).read_text()
    corner = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", library, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    multipliers = {match.group(1): float(match.group(2))
                   for match in re.finditer(r"\.param\s+(\w+)\s*=\s*(\S+)", corner.group(1))}
    found = {}
    for key in MODEL_KEYS:
        value = re.search(rf"\b{key}\s*=\s*('[^']*'|\S+)", block).group(1).strip("'")
        # forms in the file: a number, number*multiplier, and number / ng with ng = 1 here
        product = re.fullmatch(r"(\S+?)\s*\*\s*(\w+)", value)
        fringe = re.fullmatch(r"(\S+?)\s*/\s*ng", value)
        if product:
            found[key] = float(product.group(1)) * multipliers[product.group(2)]
        elif fringe:
            found[key] = float(fringe.group(1))
        else:
            found[key] = float(value)
    return found


def junction_mean(zero_bias, built_in, grading, swing):
    """Charge over voltage of a depletion capacitance taken from no bias to a reverse bias of swing."""
    return zero_bias * built_in / ((1 - grading) * swing) * ((1 + swing / built_in) ** (1 - grading) - 1)


def netlist(path, rename):
    devices, capacitors, nets = [], [], set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0].upper().startswith("X"):
            sizes = {key: number(value) for key, _, value in (item.partition("=") for item in fields[6:]) if value}
            drain, gate, source = (rename(net) for net in fields[1:4])
            devices.append({"drain": drain, "gate": gate, "source": source, "model": fields[5], **sizes})
            nets.update((drain, gate, source))
        elif fields[0].upper().startswith("C"):
            capacitors.append((rename(fields[1]), rename(fields[2]), float(fields[3])))
            nets.update((rename(fields[1]), rename(fields[2])))
    return devices, capacitors, nets


@pytest.fixture(scope="session")
def hand(extracted):
    """Capacitance of every switching node and the energy per cycle it costs, by source."""
    corner = corners.get(TYPICAL)
    vdd = corner.vdd
    devices, capacitors, nets = netlist(extracted / "extracted" / f"{CELL}.spice", lambda net: net)
    inside = nets - set(RAILS)
    expected = set(CLOCK_NODES + DATA_NODES) | {"CLK", "D"}
    assert inside == expected, f"{CELL} nets {sorted(inside)}, the hand counts {sorted(expected)}"
    for index, load in enumerate(LOAD_NODES):
        load_devices, load_capacitors, _ = netlist(extracted / "extracted" / f"{LOAD_CELL}.spice",
                                                   lambda net, load=load: {"A": "Q", "Y": load}.get(net, net))
        devices += load_devices
        capacitors += load_capacitors

    # charges per cycle: clock nodes every cycle, data nodes once in CYCLES, since D changes twice
    data_charges = len(compare.DATA_CYCLES) / 2 / compare.CYCLES
    # the loads' outputs are charged from a supply of their own, which the bench does not count
    charges = {**{node: 1.0 for node in CLOCK_NODES + ("CLK",)},
               **{node: data_charges for node in DATA_NODES + ("D",)}}
    sources = {"CLK": "clock", "D": "data"}
    parameters = {name: model_parameters(model, corner.section) for name, model in MODELS.items()}
    for name, values in parameters.items():
        print(f"{MODELS[name]} ({PARAMETERS}, {corner.section}): " +
              ", ".join(f"{key} {values[key]:.5g}" for key in MODEL_KEYS), flush=True)
        assert values["swjuncap"] == 3, f"{MODELS[name]}: swjuncap {values['swjuncap']:g}, the hand assumes 3"

    table = {node: {"wiring": 0.0, "gate": 0.0, "junction": 0.0, "fringe": 0.0} for node in charges}

    # A capacitor between two switching nodes is counted on both, each at its own activity:
    # while one end moves the other rests at a rail, so it costs C V^2 per full cycle of either end.
    for first, second, value in capacitors:
        for node in {first, second}:
            if node in table:
                table[node]["wiring"] += value

    # gates at Cox W L; junctions from ad/pd or as/ps, perimeter split as swjuncap = 3 does
    for device in devices:
        values = parameters[device["model"]]
        if device["gate"] in table:
            table[device["gate"]]["gate"] += values["epsroxo"] * VACUUM / values["toxo"] * device["w"] * device["l"]
            table[device["gate"]]["fringe"] += 2 * values["cfrw"] * device["w"] / 1e-6
        for terminal, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            node = device[terminal]
            if node not in table:
                continue
            parts = ((device[area], "bot"), (device[perimeter] - device["w"], "sti"), (device["w"], "gat"))
            table[node]["junction"] += sum(size * junction_mean(values[f"cjor{part}"], values[f"vbir{part}"],
                                                                values[f"p{part}"], vdd) for size, part in parts)

    energy = {"supply": 0.0, "clock": 0.0, "data": 0.0}
    fringe = 0.0
    for node, parts in table.items():
        capacitance = parts["wiring"] + parts["gate"] + parts["junction"]
        cost = capacitance * vdd ** 2 * charges[node]
        energy[sources.get(node, "supply")] += cost
        fringe += parts["fringe"] * vdd ** 2 * charges[node]
        parts.update(total=capacitance, energy=cost)
        print(f"{node:6s} wiring {parts['wiring'] * 1e15:6.3f} fF, gate {parts['gate'] * 1e15:6.3f} fF, "
              f"junction {parts['junction'] * 1e15:6.3f} fF, total {capacitance * 1e15:6.3f} fF, "
              f"{charges[node]:.3f} charges a cycle from the {sources.get(node, 'supply')}: "
              f"{cost * 1e15:6.3f} fJ", flush=True)
    print(f"hand per cycle: supply {energy['supply'] * 1e15:.2f} fJ, clock source {energy['clock'] * 1e15:.2f} fJ, "
          f"data source {energy['data'] * 1e15:.2f} fJ, total {sum(energy.values()) * 1e15:.2f} fJ; "
          f"outer fringe left out {fringe * 1e15:.2f} fJ", flush=True)

    swapped = sum(parts["total"] * vdd ** 2 * (data_charges if charges[node] == 1.0 else 1.0)
                  for node, parts in table.items())
    return {"table": table, "energy": energy, "total": sum(energy.values()), "swapped": swapped}


def within(ratio, band):
    return band[0] <= ratio <= band[1]


def test_energy_per_cycle_near_hand(hand, energy_run):
    values, figures = energy_run
    checks = [
        ("supply energy per cycle", values["supply"] / compare.CYCLES, hand["energy"]["supply"], "fJ", ENERGY_BAND),
        ("energy per cycle", figures["energy"], hand["total"], "fJ", ENERGY_BAND),
        ("clock pin capacitance", figures["clock_capacitance"], hand["table"]["CLK"]["total"], "fF", PIN_BAND),
    ]
    problems = []
    for label, simulated, estimate, unit, band in checks:
        ratio = simulated / estimate
        print(f"{label}: simulated {simulated * 1e15:.2f} {unit}, hand {estimate * 1e15:.2f} {unit}, "
              f"ratio {ratio:.3f}, limits {band[0]} to {band[1]}")
        if not within(ratio, band):
            problems.append(f"{label} ratio {ratio:.3f}")

    # check that the band sees a doubled or halved energy and swapped activities
    for label, ratio in (("doubled", 2 * figures["energy"] / hand["total"]),
                         ("halved", figures["energy"] / 2 / hand["total"]),
                         ("clock and data activity swapped", figures["energy"] / hand["swapped"])):
        print(f"{label}: ratio {ratio:.3f}, must fall outside {ENERGY_BAND[0]} to {ENERGY_BAND[1]}")
        if within(ratio, ENERGY_BAND):
            problems.append(f"{label} would pass at {ratio:.3f}")
    assert not problems, "; ".join(problems)


def test_clock_source_energy_is_pin_charge(energy_run):
    values, figures = energy_run
    vdd = corners.get(TYPICAL).vdd
    simulated = values["clock"] / compare.CYCLES
    pin = figures["clock_capacitance"] * vdd ** 2
    print(f"clock source energy per cycle {simulated * 1e15:.2f} fJ, pin charge times VDD {pin * 1e15:.2f} fJ, "
          f"limit {PIN_ENERGY_SHARE:.0%}")
    assert abs(simulated - pin) <= PIN_ENERGY_SHARE * pin


# OpenSTA's power from the committed Liberty against the bench

STA_SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design top
create_clock -name clk -period {period} [get_ports CLK]
set_input_transition {slew} [all_inputs]
set_power_activity -input_port D -activity {activity}
report_power -instances [get_cells ff] -digits 6
exit
"""
STA_NETLIST = """module top (CLK, D, Q);
  input CLK, D;
  output Q;
  DFF_TGMS_1 ff (.CLK(CLK), .D(D), .Q(Q));
  INV_1 l0 (.A(Q), .Y());
  INV_1 l1 (.A(Q), .Y());
  INV_1 l2 (.A(Q), .Y());
  INV_1 l3 (.A(Q), .Y());
endmodule
"""
STA_SHARE = 0.15


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss: OpenSTA weighs the CLK pin's when groups (D equal to Q) by "
                          "independent state probabilities, 0.5, where in the bench D differs from Q at only 2 of "
                          "8 rising clock edges, so it reports about a third less power than the bench")
def test_opensta_power_near_bench(energy_run, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    values, _ = energy_run
    (tmp_path / "top.v").write_text(STA_NETLIST)
    activity = len(compare.DATA_CYCLES) / compare.CYCLES
    (tmp_path / "power.tcl").write_text(STA_SCRIPT.format(
        liberty=ROOT / "lib" / f"avstore_{TYPICAL}.lib", netlist=tmp_path / "top.v",
        period=compare.PERIOD * 1e9, slew=compare.EDGE * 1e9, activity=activity))
    result = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "power.tcl")], capture_output=True,
                            text=True, cwd=tmp_path)
    row = re.search(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+ff\s*$", result.stdout, re.MULTILINE)
    if not row:
        pytest.fail(f"no power row for ff in OpenSTA's report:\n{result.stdout}{result.stderr}")
    internal, switching = float(row.group(1)), float(row.group(2))
    reported = internal + switching
    simulated = values["supply"] / compare.CYCLES / compare.PERIOD
    print(f"OpenSTA: internal {internal * 1e6:.2f} uW, switching {switching * 1e6:.2f} uW, "
          f"together {reported * 1e6:.2f} uW; bench supply {simulated * 1e6:.2f} uW; limit {STA_SHARE:.0%}")
    assert abs(reported / simulated - 1) <= STA_SHARE
