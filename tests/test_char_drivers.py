"""Inverter and buffer comparison bench."""

import shutil
import subprocess
from pathlib import Path

import pytest

from avstore import rules as kit_rules
from avstore.char import CharError, budget, compare, corners, drivers, run
from avstore.char.characterise import netlist_ports
from avstore.char.deck import Deck, control_end, header, number, result_line

ROOT = Path(__file__).resolve().parents[1]
CORNERS = list(corners.load())
TYPICAL = "typ_1p20V_25C"
RAILS = ("VDD", "VSS")
BUILD_LIMIT = 600
SOURCE = Path("build/char/typ_1p20V_25C/compare/INV_4/load_4/load_4.sp")

# BUF_2's delay against its two stages simulated apart. The first stage drives a capacitor
# equal to the charge that the second stage's input takes over an edge, and the second stage
# is driven by a straight ramp of the first stage's 20-80 % slew. Both stand-ins move a little
# charge later than the joined cell does, so the sum comes out up to 5 % slower than the cell;
# the band fails a doubled or a halved delay on every edge.
STAGE_SUM_BAND = (0.94, 1.02)
# BUF_2 in a deck of the test's own on the same netlist: the same circuit, so within 0.5 %.
# Into 4 INV_1 its edges differ by 6 to 7 %, so a swapped pair fails there. Into 16 they
# differ by only 1.2 % at the typical corner and 0.3 % at the slow one.
OWN_DECK_BAND = (0.995, 1.005)
# INV_4 into 16 INV_1 against INV_1 into 4: the same devices four times over and the same
# load per device. INV_4's drains share their diffusions and its output wiring is 0.5 fF
# less than four INV_1's, so it comes out 2 to 3 % faster. Its edges differ by 10 %, so a
# swapped pair fails.
SCALED_BAND = (0.95, 1.01)
# INV_4's input capacitance against four INV_1 inputs, corrected by the difference in A's
# wiring, which the two cells draw differently; the devices are the same, so within 1 %.
CAPACITANCE_BAND = (0.99, 1.01)

FIRST_EDGE = 100e-12
HALF_PERIOD = 1e-9
MAX_STEP = 1e-12
OWN_FIELDS = ["delay_first", "delay_second", "slew_first", "slew_second", "charge_first", "charge_second",
              "level_first", "level_second"]


def judge(label, measured, reference, band, unit="ps"):
    """A problem when measured / reference falls outside band, else None."""
    scale = {"ps": 1e12, "fF": 1e15}[unit]
    ratio = measured / reference
    inside = band[0] <= ratio <= band[1]
    print(f"{label}: {measured * scale:.3f} {unit} against {reference * scale:.3f} {unit}, ratio {ratio:.4f}, "
          f"limits {band[0]} to {band[1]}{'' if inside else ', outside'}", flush=True)
    return None if inside else f"{label} ratio {ratio:.4f}"


# judge at its limits

@pytest.mark.parametrize("name, band, unit", [("stage sum", STAGE_SUM_BAND, "ps"), ("own deck", OWN_DECK_BAND, "ps"),
                                              ("scaled", SCALED_BAND, "ps"), ("capacitance", CAPACITANCE_BAND, "fF")])
def test_judge_at_each_limit(name, band, unit):
    reference = {"ps": 100e-12, "fF": 10e-15}[unit]
    for ratio, passes in ((band[0] + 1e-4, True), (band[0] - 1e-4, False),
                          (band[1] - 1e-4, True), (band[1] + 1e-4, False)):
        problem = judge(f"{name} at {ratio:.4f}", ratio * reference, reference, band, unit)
        assert (problem is None) == passes, f"{name}: ratio {ratio:.4f} {'failed' if passes else 'passed'}"


# figures from fabricated run values

@pytest.fixture
def typical():
    return corners.get(TYPICAL)


def stub_deck(path=SOURCE):
    return type("StubDeck", (), {"path": path})()


def values(vdd, first_level, second_level, charge=3e-15):
    return {"delay_first": 30e-12, "delay_second": 40e-12, "charge_first": -charge * vdd,
            "charge_second": charge * vdd, "level_first": first_level, "level_second": second_level}


@pytest.mark.parametrize("name, first, second", [("INV_4", "fall", "rise"), ("sg13g2_inv_4", "fall", "rise"),
                                                 ("BUF_2", "rise", "fall"), ("sg13g2_buf_2", "rise", "fall")])
def test_edge_figures_name_the_output_edge(typical, name, first, second):
    vdd = typical.vdd
    levels = {"rise": vdd, "fall": 0.0}
    found = drivers.edge_figures(name, typical, stub_deck(), values(vdd, levels[first], levels[second]))
    print(f"{name}: A rising gives {first} {found[f'delay_{first}'] * 1e12:.1f} ps, A falling gives "
          f"{second} {found[f'delay_{second}'] * 1e12:.1f} ps; expected 30.0 and 40.0 ps")
    assert found[f"delay_{first}"] == pytest.approx(30e-12)
    assert found[f"delay_{second}"] == pytest.approx(40e-12)
    assert found["input_capacitance_rise"] == pytest.approx(3e-15)
    assert found["input_capacitance_fall"] == pytest.approx(3e-15)


@pytest.mark.parametrize("name", ["INV_4", "BUF_2"])
@pytest.mark.parametrize("window", ["first", "second"])
def test_unsettled_output_fails(typical, name, window):
    vdd = typical.vdd
    first, second = drivers.edges(name)
    levels = {"first": vdd if first == "rise" else 0.0, "second": vdd if second == "rise" else 0.0}
    share = drivers.SETTLE_SHARE
    for excess, fails in ((-0.001, False), (0.001, True)):
        moved = dict(levels)
        away = (share + excess) * vdd
        moved[window] = levels[window] - away if levels[window] else away
        print(f"{name}: output {moved[window]:.4f} V at the end of the {window} window, "
              f"allowance {share:.0%} of {vdd:g} V")
        if not fails:
            drivers.edge_figures(name, typical, stub_deck(), values(vdd, moved["first"], moved["second"]))
            continue
        with pytest.raises(CharError, match="at the end of the") as error:
            drivers.edge_figures(name, typical, stub_deck(), values(vdd, moved["first"], moved["second"]))
        print(f"error: {error.value}")
        assert str(SOURCE) in str(error.value)


@pytest.mark.parametrize("edge", ["charge_first", "charge_second"])
def test_wrong_charge_sign_fails(typical, edge):
    vdd = typical.vdd
    given = values(vdd, 0.0, vdd)
    given[edge] = -given[edge]
    print(f"{edge} = {given[edge]:.3g} C")
    with pytest.raises(CharError, match="wrong sign") as error:
        drivers.edge_figures("INV_4", typical, stub_deck(), given)
    print(f"error: {error.value}")


def test_unknown_cell_and_ports_fail():
    for name, order, says in (("NAND2_1", ["A", "Y", "VDD", "VSS"], "not a cell"),
                              ("INV_4", ["A", "B", "Y", "VDD", "VSS"], "expected A, one output"),
                              ("INV_4", ["IN", "Y", "VDD", "VSS"], "expected A, one output")):
        with pytest.raises(CharError, match=says) as error:
            drivers.output_port(name, order)
        print(f"{name} {' '.join(order)}: {error.value}")


# report

def fabricated_figures():
    """Every figure of the four cells at every corner, each value distinct."""
    figures = []
    for corner_index, corner_name in enumerate(corners.load()):
        for cell_index, name in enumerate(drivers.cell_names()):
            entry = {"cell": name, "corner": corner_name}
            for row_index, (_, key, _, scale, _, _) in enumerate(drivers.ROWS):
                entry[key] = (10 + row_index + 0.3 * cell_index + 2 * corner_index) / scale
            figures.append(entry)
    return figures


def sections(text):
    """Rows of each list-table, keyed by the section and the corner of its headings."""
    lines = text.splitlines()
    found = {}
    section = None
    for index in range(len(lines) - 1):
        underline = lines[index + 1]
        if not underline or len(underline) != len(lines[index]) or set(underline) not in ({"="}, {"-"}):
            continue
        if index > 0 and lines[index - 1] == underline:
            continue
        if set(underline) == {"="}:
            section = lines[index]
            continue
        rows = []
        for line in lines[index + 2:]:
            if line.startswith("   * - "):
                rows.append([line[len("   * - "):]])
            elif line.startswith("     - "):
                rows[-1].append(line[len("     - "):])
            elif rows and not line.strip():
                break
        found[(section, lines[index].split()[0])] = rows
    return found


def test_section_holds_every_row():
    figures = fabricated_figures()
    lines = drivers.section(figures, "abc1234")
    text = "\n".join(lines)
    found = sections(text)
    names = list(corners.load())
    print(f"tables: {list(found)}")
    assert list(found) == [(drivers.TITLE, name) for name in names]
    for corner_name in names:
        rows = found[(drivers.TITLE, corner_name)]
        print(f"{corner_name}: header {rows[0]}, {len(rows) - 1} rows of {len(drivers.ROWS)}")
        assert rows[0] == ["figure", *drivers.cell_names(), "run"]
        assert len(rows) == len(drivers.ROWS) + 1
        for row, (label, key, unit, scale, form, runs) in zip(rows[1:], drivers.ROWS):
            expected = [form.format(entry[key] * scale) for name in drivers.cell_names() for entry in figures
                        if entry["cell"] == name and entry["corner"] == corner_name]
            assert row == [f"{label} ({unit})", *expected, runs], f"{corner_name} {key}: {row}"

    # a few values written out by hand: row 1 of cell 1 (sg13g2_inv_4) and row 5 of cell 2 (BUF_2)
    typical = {row[0]: row[1:5] for row in found[(drivers.TITLE, TYPICAL)]}
    for label, column, expected in (("delay into 4 INV_1, output rising (ps)", 1, "11.3"),
                                    ("input capacitance, mean of A rising and falling (fF)", 2, "15.60")):
        print(f"{label}, {drivers.cell_names()[column]}: {typical[label][column]}, expected {expected}")
        assert typical[label][column] == expected
    assert "from commit abc1234" in text
    assert "``make compare``" in text


@pytest.mark.parametrize("case", ["missing-figure", "missing-entry"])
def test_section_missing_figure(case):
    figures = fabricated_figures()
    corner_name = CORNERS[-1]
    entry = next(entry for entry in figures if entry["cell"] == "sg13g2_buf_2" and entry["corner"] == corner_name)
    if case == "missing-figure":
        del entry["leakage"]
        key = "leakage"
    else:
        figures.remove(entry)
        key = drivers.ROWS[0][1]
    with pytest.raises(CharError) as error:
        drivers.section(figures, "abc1234")
    print(f"{case}: {error.value}")
    for word in (key, "sg13g2_buf_2", corner_name):
        assert word in str(error.value), f"the error does not name {word}"


def flipflop_figures():
    figures = []
    for corner_name in corners.load():
        for name in ("DFF_TGMS_1", compare.KIT_CELL):
            figures.append({"cell": name, "corner": corner_name,
                            **{key: 1.0 / scale for _, key, _, scale, _, _ in compare.ROWS}})
    return figures


def test_report_holds_both_sections():
    text = compare.report(flipflop_figures(), Path("build"), "abc1234", fabricated_figures())
    found = sections(text)
    expected = [(title, name) for title in (compare.FLIPFLOP_TITLE, drivers.TITLE) for name in CORNERS]
    print(f"tables: {list(found)}")
    assert list(found) == expected
    assert text.startswith(".. Generated by avstore.char.compare")
    assert text.count("from commit abc1234") == 2


@pytest.mark.parametrize("empty", ["flip-flops", "drivers"])
def test_report_without_a_section_fails(empty):
    flipflops = [] if empty == "flip-flops" else flipflop_figures()
    driver_figures = [] if empty == "drivers" else fabricated_figures()
    with pytest.raises(CharError, match="no figures") as error:
        compare.report(flipflops, Path("build"), "abc1234", driver_figures)
    print(f"no {empty}: {error.value}")


def test_report_needs_both_benches(capsys):
    with pytest.raises(SystemExit):
        compare.main(["DFF_TGMS_1", "--report", "unused.rst"])
    error = capsys.readouterr().err
    print(error)
    assert "--report needs the flip-flops and --drivers" in error


def test_budget_covers_the_bench():
    planned = len(drivers.cell_names()) * len(CORNERS) * drivers.RUNS
    limit = budget.count(drivers.STAGE)
    print(f"{drivers.STAGE}: {planned} runs planned for every cell at every corner, count {limit}")
    assert planned <= limit


# second simulations

@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """A build folder holding the extracted INV_4, BUF_2 and INV_1."""
    folder = tmp_path_factory.mktemp("drivers") / "build"
    target = folder / "extracted"
    target.mkdir(parents=True)
    built = ROOT / "build" / "extracted"
    names = ("INV_4", "BUF_2", drivers.LOAD_CELL)
    if all((built / f"{name}.spice").is_file() for name in names):
        # copy, so that a rebuild during the run cannot change the netlists under the test
        for name in names:
            shutil.copy(built / f"{name}.spice", target)
        print(f"using {', '.join(str(built / f'{name}.spice') for name in names)}", flush=True)
        return folder

    for tool in ("make", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; it is needed to extract {' and '.join(names)}")
    for command in (["make", "-s", "gds"],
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
def bench(extracted):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    found = drivers.measure(["INV_4", "BUF_2"], CORNERS, extracted)
    return {(entry["cell"], entry["corner"]): entry for entry in found}


def elements(path):
    """Devices and capacitors of an extracted netlist, as lists of fields."""
    devices, capacitors = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0].upper().startswith("X"):
            devices.append(fields)
        elif fields[0].upper().startswith("C"):
            capacitors.append(fields)
    return devices, capacitors


def split_stages(path, folder):
    """BUF_2's two inverters as subcircuits of their own, BUF_2_FIRST (A, mid) and BUF_2_SECOND (mid, X)."""
    devices, capacitors = elements(path)
    first = [device for device in devices if device[2] == "A"]
    middle = {net for device in first for net in (device[1], device[3])} - set(RAILS)
    assert len(middle) == 1, f"BUF_2's first stage drives {sorted(middle)}, one net expected"
    middle = middle.pop()
    second = [device for device in devices if device[2] == middle]
    assert len(first) + len(second) == len(devices), "BUF_2 holds devices that neither stage takes"
    first_nets = {"A", middle, *RAILS}
    second_nets = {middle, "X", *RAILS}
    first_capacitors, second_capacitors, left = [], [], []
    for capacitor in capacitors:
        ends = set(capacitor[1:3])
        if ends <= set(RAILS):
            continue
        if "X" in ends and ends <= second_nets:
            second_capacitors.append(capacitor)
        elif ends <= first_nets:
            first_capacitors.append(capacitor)
        else:
            left.append(capacitor)
    left_out = sum(float(capacitor[3]) for capacitor in left)
    print(f"BUF_2 split at {middle}: {len(first)} and {len(second)} devices, {len(first_capacitors)} and "
          f"{len(second_capacitors)} capacitors; left out {' '.join(capacitor[0] for capacitor in left)} "
          f"({left_out * 1e15:.4f} fF, limit 0.01 fF)", flush=True)
    assert left_out < 0.01e-15

    def subckt(name, ports, parts):
        return [f".subckt {name} {' '.join(ports)}"] + [" ".join(part) for part in parts] + [f".ends {name}"]

    path = Path(folder) / "buf_2_stages.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(subckt("BUF_2_FIRST", ["A", middle, *RAILS], first + first_capacitors)
                              + subckt("BUF_2_SECOND", [middle, "X", *RAILS], second + second_capacitors)) + "\n")
    return path


def own_deck(corner, title, netlists, subckt, inverting, ramps, fanout, capacitor, load, folder, high_first=False):
    """One circuit between in and out, in driven by two straight ramps, out on fanout INV_1 and a capacitor."""
    vdd = corner.vdd
    half = vdd / 2
    second = FIRST_EDGE + HALF_PERIOD
    stop = second + HALF_PERIOD
    start, end = (vdd, 0.0) if high_first else (0.0, vdd)
    lines = header(title, corner, list(dict.fromkeys(map(Path, [*netlists, load]))))
    lines += [f"Vvdd VDD 0 {number(vdd)}", f"Vload load_vdd 0 {number(vdd)}", "Vvss VSS 0 0",
              f"Vin in 0 PWL(0 {number(start)} {number(FIRST_EDGE)} {number(start)} "
              f"{number(FIRST_EDGE + ramps[0])} {number(end)} {number(second)} {number(end)} "
              f"{number(second + ramps[1])} {number(start)})",
              f"XUNDER in out VDD VSS {subckt}"]
    load_order = netlist_ports(load, drivers.LOAD_CELL)
    for index in range(fanout):
        nets = {"A": "out", "Y": f"load{index}", "VDD": "load_vdd", "VSS": "VSS"}
        lines.append(f"XL{index} {' '.join(nets[port] for port in load_order)} {drivers.LOAD_CELL}")
    if capacitor:
        lines.append(f"Cstage out 0 {number(capacitor)}")
    out_start = (start == 0.0) == inverting
    lines.append(f".nodeset v(out)={number(vdd if out_start else 0.0)}")

    input_edges = ("fall", "rise") if high_first else ("rise", "fall")
    output_edges = tuple({"rise": "fall", "fall": "rise"}[edge] for edge in input_edges) if inverting else input_edges
    lines += [".control", "set num_threads=1", "save v(in) v(out) i(Vin)",
              f"tran {number(MAX_STEP)} {number(stop)} 0 {number(MAX_STEP)}"]
    for label, input_edge, output_edge, begin, finish in (("first", input_edges[0], output_edges[0], 0.0, second),
                                                          ("second", input_edges[1], output_edges[1], second, stop)):
        low, high = (0.2 * vdd, 0.8 * vdd) if output_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines += [f"meas tran delay_{label} trig v(in) val={number(half)} {input_edge}=1 "
                  f"targ v(out) val={number(half)} {output_edge}=1",
                  f"meas tran slew_{label} trig v(out) val={number(low)} {output_edge}=1 "
                  f"targ v(out) val={number(high)} {output_edge}=1",
                  f"meas tran charge_{label} integ i(Vin) from={number(begin)} to={number(finish)}",
                  f"meas tran level_{label} find v(out) at={number(finish - MAX_STEP)}"]
    lines += [result_line(OWN_FIELDS)] + control_end()
    deck = Deck(title.split(",")[0].replace(" ", "_"), folder, "\n".join(lines) + "\n", 1, OWN_FIELDS)
    deck.label = str(folder)
    deck.output_edges = output_edges
    return deck


def settled(deck, values, vdd):
    for label, edge in zip(("first", "second"), deck.output_edges):
        rail = vdd if edge == "rise" else 0.0
        assert abs(values[f"level_{label}"] - rail) < 0.02 * vdd, \
            f"{deck.path}: out at {values[f'level_{label}']:.4g} V after the {label} edge, not at {rail:g} V"
    return {f"delay_{edge}": values[f"delay_{label}"] for label, edge in zip(("first", "second"), deck.output_edges)} \
        | {f"slew_{edge}": values[f"slew_{label}"] for label, edge in zip(("first", "second"), deck.output_edges)}


@pytest.fixture(scope="session")
def reference(extracted, tmp_path_factory):
    """BUF_2's stages apart, BUF_2 and INV_1 in the test's own decks, at every corner."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("reference")
    netlists = Path(extracted) / "extracted"
    load = netlists / f"{drivers.LOAD_CELL}.spice"
    stages = split_stages(netlists / "BUF_2.spice", folder)
    ramp = drivers.EDGE / 0.6
    found = {}

    # the second stage's input charge, BUF_2 whole, and INV_1 into four of its own
    first_round = {}
    for name in CORNERS:
        corner = corners.get(name)
        first_round[(name, "charge")] = own_deck(corner, f"BUF_2 second stage input, {name}", [stages],
                                                 "BUF_2_SECOND", True, (ramp, ramp), 16, 0, load,
                                                 folder / name / "second_charge")
        for fanout in drivers.LOADS:
            first_round[(name, f"buf_2_{fanout}")] = own_deck(
                corner, f"BUF_2 into {fanout}, {name}", [netlists / "BUF_2.spice"], "BUF_2", False, (ramp, ramp),
                fanout, 0, load, folder / name / f"buf_2_{fanout}")
        first_round[(name, "inv_1")] = own_deck(corner, f"INV_1 into 4, {name}", [load], "INV_1", True,
                                                (ramp, ramp), 4, 0, load, folder / name / "inv_1")
    runs = run.run_all(list(first_round.values()))
    values = {key: runs[deck.label].points[0] for key, deck in first_round.items()}

    # the first stage into the second stage's input capacitance
    first_stage = {}
    for name in CORNERS:
        corner = corners.get(name)
        charge = values[(name, "charge")]
        capacitance = (-charge["charge_first"] + charge["charge_second"]) / 2 / corner.vdd
        found[(name, "second_input")] = capacitance
        first_stage[name] = own_deck(corner, f"BUF_2 first stage, {name}", [stages], "BUF_2_FIRST", True,
                                     (ramp, ramp), 0, capacitance, load, folder / name / "first")
    runs = run.run_all(list(first_stage.values()))
    for name, deck in first_stage.items():
        found[(name, "first")] = settled(deck, runs[deck.label].points[0], corners.get(name).vdd)

    # the second stage from ramps of the first stage's slews; A rising makes the middle net fall
    second_stage = {}
    for name in CORNERS:
        corner = corners.get(name)
        first = found[(name, "first")]
        ramps = (first["slew_fall"] / 0.6, first["slew_rise"] / 0.6)
        for fanout in drivers.LOADS:
            second_stage[(name, fanout)] = own_deck(corner, f"BUF_2 second stage into {fanout}, {name}", [stages],
                                                    "BUF_2_SECOND", True, ramps, fanout, 0, load,
                                                    folder / name / f"second_{fanout}", high_first=True)
    runs = run.run_all(list(second_stage.values()))
    for (name, fanout), deck in second_stage.items():
        found[(name, "second", fanout)] = settled(deck, runs[deck.label].points[0], corners.get(name).vdd)

    for (name, kind), deck in first_round.items():
        found[(name, kind)] = settled(deck, values[(name, kind)], corners.get(name).vdd) | \
            {"charge_first": values[(name, kind)]["charge_first"], "charge_second": values[(name, kind)]["charge_second"]}
    return found


@pytest.mark.parametrize("fanout", drivers.LOADS)
@pytest.mark.parametrize("name", CORNERS)
def test_buf_2_delay_near_its_stages_apart(name, fanout, bench, reference):
    measured = bench[("BUF_2", name)]
    first = reference[(name, "first")]
    second = reference[(name, "second", fanout)]
    print(f"{name}: second stage input {reference[(name, 'second_input')] * 1e15:.3f} fF; first stage fall "
          f"{first['delay_fall'] * 1e12:.2f} ps, rise {first['delay_rise'] * 1e12:.2f} ps, slews "
          f"{first['slew_fall'] * 1e12:.2f} and {first['slew_rise'] * 1e12:.2f} ps; second stage into {fanout} "
          f"rise {second['delay_rise'] * 1e12:.2f} ps, fall {second['delay_fall'] * 1e12:.2f} ps", flush=True)
    sums = {"rise": first["delay_fall"] + second["delay_rise"], "fall": first["delay_rise"] + second["delay_fall"]}
    problems = [judge(f"{name} BUF_2 into {fanout}, X {edge}, bench against stage sum",
                      measured[f"delay_{edge}_{fanout}"], sums[edge], STAGE_SUM_BAND) for edge in sums]

    # check that the band sees a doubled and a halved delay on every edge
    for edge in sums:
        for factor in (2, 0.5):
            if judge(f"{name} X {edge} times {factor}", factor * measured[f"delay_{edge}_{fanout}"], sums[edge],
                     STAGE_SUM_BAND) is None:
                problems.append(f"X {edge} times {factor} would pass")
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("fanout", drivers.LOADS)
@pytest.mark.parametrize("name", CORNERS)
def test_buf_2_delay_matches_own_deck(name, fanout, bench, reference):
    measured = bench[("BUF_2", name)]
    own = reference[(name, f"buf_2_{fanout}")]
    problems = [judge(f"{name} BUF_2 into {fanout}, X {edge}, bench against own deck",
                      measured[f"delay_{edge}_{fanout}"], own[f"delay_{edge}"], OWN_DECK_BAND)
                for edge in ("rise", "fall")]
    problems = [problem for problem in problems if problem]

    # into 4 loads the edges differ enough for the band to see them swapped
    if fanout == 4:
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            if judge(f"{name} X {edge} given as {other}", measured[f"delay_{other}_{fanout}"], own[f"delay_{edge}"],
                     OWN_DECK_BAND) is None:
                problems.append(f"X {edge} swapped with {other} would pass")
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("name", CORNERS)
def test_inv_4_delay_near_inv_1_scaled(name, bench, reference):
    measured = bench[("INV_4", name)]
    inverter = reference[(name, "inv_1")]
    problems = [judge(f"{name} INV_4 into 16, Y {edge}, against INV_1 into 4", measured[f"delay_{edge}_16"],
                      inverter[f"delay_{edge}"], SCALED_BAND) for edge in ("rise", "fall")]
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        if judge(f"{name} Y {edge} given as {other}", measured[f"delay_{other}_16"], inverter[f"delay_{edge}"],
                 SCALED_BAND) is None:
            problems.append(f"Y {edge} swapped with {other} would pass")
    for factor in (2, 0.5):
        if judge(f"{name} Y rise times {factor}", factor * measured["delay_rise_16"], inverter["delay_rise"],
                 SCALED_BAND) is None:
            problems.append(f"Y rise times {factor} would pass")
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)


def input_wiring(path):
    """Wiring capacitance that A's source charges over an edge: to a rail once, to the output twice."""
    total = 0.0
    for capacitor in elements(path)[1]:
        ends = capacitor[1:3]
        if "A" not in ends:
            continue
        other = ends[1] if ends[0] == "A" else ends[0]
        total += float(capacitor[3]) * (1 if other in RAILS else 2)
    return total


@pytest.mark.parametrize("name", CORNERS)
def test_inv_4_input_capacitance_near_four_inv_1(name, extracted, bench, reference):
    vdd = corners.get(name).vdd
    inverter = reference[(name, "inv_1")]
    single = (-inverter["charge_first"] + inverter["charge_second"]) / 2 / vdd
    netlists = Path(extracted) / "extracted"
    own_wiring = input_wiring(netlists / "INV_4.spice")
    single_wiring = input_wiring(netlists / f"{drivers.LOAD_CELL}.spice")
    expected = 4 * single + own_wiring - 4 * single_wiring
    measured = bench[("INV_4", name)]["input_capacitance"]
    print(f"{name}: INV_1 input {single * 1e15:.3f} fF with wiring {single_wiring * 1e15:.3f} fF; INV_4 wiring "
          f"{own_wiring * 1e15:.3f} fF; expected {expected * 1e15:.3f} fF, bench {measured * 1e15:.3f} fF", flush=True)
    problems = [judge(f"{name} INV_4 input capacitance", measured, expected, CAPACITANCE_BAND, "fF")]
    for factor in (2, 0.5):
        if judge(f"{name} times {factor}", factor * measured, expected, CAPACITANCE_BAND, "fF") is None:
            problems.append(f"times {factor} would pass")
    problems = [problem for problem in problems if problem]
    assert not problems, "; ".join(problems)
