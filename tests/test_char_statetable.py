"""Statetable cells: the table reader, decks on a stand-in, Liberty and Verilog."""

import json
import math
import random
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from avstore import rules as kit_rules
from avstore.char import CharError, cells, characterise, datasheet, grid, liberty, statetable, verilog
from avstore.char.search import interpolate

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "char"
TYPICAL = "typ_1p20V_25C"
INPUTS = ["A", "B", "RESET_B"]
ROWS = ["- - L : - : L", "H H H : - : H", "L L H : - : L", "H L H : - : N", "L H H : - : N"]
# the stand-in's output resistor and input capacitors
RESISTANCE = 2e3
CAPACITANCE = {"A": 3e-15, "B": 2e-15, "RESET_B": 1e-15}
# The stand-in's step sources switch on the time points of a 5 ps maximum step, which puts up to
# 3 ps on each delay whatever the load, so the hand point has the fastest slew and a 133 fF load,
# where R C is 266 ps.
ROW, COLUMN = 0, 6


def c_element(rows=ROWS, inputs=INPUTS, node="IQ"):
    return statetable.Statetable("CEL2_1", inputs, node, rows)


def test_arcs_of_the_c_element():
    table = c_element()
    arcs = {pin: [(statetable.label(side)[1:], edge, out, state) for side, edge, out, state in table.arcs(pin)]
            for pin in INPUTS}
    print(f"arcs: {arcs}")
    assert arcs["A"] == [("B0_RESET_B1", "fall", "fall", 1), ("B1_RESET_B1", "rise", "rise", 0)]
    assert arcs["B"] == [("A0_RESET_B1", "fall", "fall", 1), ("A1_RESET_B1", "rise", "rise", 0)]
    assert arcs["RESET_B"] == [("A0_B1", "fall", "fall", 1), ("A1_B0", "fall", "fall", 1),
                               ("A1_B1", "rise", "rise", 0), ("A1_B1", "fall", "fall", 1)]


def test_states_and_holding_inputs():
    table = c_element()
    states = table.states()
    print(f"{len(states)} stable states; A moves with Q held at {table.passive('A')}")
    # RESET_B low and A = B leave one state each, A unequal to B with RESET_B high two
    assert len(states) == 10
    assert table.passive("A") == [({"B": 0, "RESET_B": 0}, 0), ({"B": 0, "RESET_B": 1}, 0),
                                  ({"B": 1, "RESET_B": 0}, 0), ({"B": 1, "RESET_B": 1}, 1)]
    assert table.passive("RESET_B") == [({"A": 0, "B": 0}, 0), ({"A": 0, "B": 1}, 0), ({"A": 1, "B": 0}, 0)]


@pytest.mark.parametrize("levels, state", c_element().states())
def test_every_walk_reaches_its_state(levels, state):
    table = c_element()
    walk = table.path(levels, state)
    start = walk[0]
    forced = table.stable(start)
    node = forced[0]
    assert len(forced) == 1 and table.next(start, 1 - node) == node, f"walk starts at {start}, not forced"
    for before, after in zip(walk, walk[1:]):
        assert sum(before[pin] != after[pin] for pin in INPUTS) == 1, f"{before} to {after} moves two inputs"
        node = table.next(after, node)
    print(f"{levels} with IQ = {state}: {len(walk) - 1} steps from {start}")
    assert walk[-1] == levels and node == state


GARBLED = {
    "a row short of an input": (["- L : - : L"] + ROWS[1:], "a row is 3 input levels"),
    "a row without its node": (["- - L : L"] + ROWS[1:], "a row is 3 input levels"),
    "an edge symbol": (["- - F : - : L"] + ROWS[1:], "symbol 'F'"),
    "a vector with no row": (ROWS[:-1], "has no row"),
    "rows that disagree": (ROWS + ["H L H : - : H"], "disagree"),
    "a node that never rests": (ROWS[:3] + ["H L H : L : H", "H L H : H : L", "L H H : - : N"], "no stable state"),
    "no rows": ([], "needs a list of rows"),
    "one string for all rows": (", ".join(ROWS), "needs a list of rows"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails_with_the_cell_named(case):
    rows, says = GARBLED[case]
    with pytest.raises(CharError, match=says) as error:
        c_element(rows)
    print(f"{case}: {error.value}")
    assert "CEL2_1" in str(error.value)


def test_node_that_is_an_input_fails():
    with pytest.raises(CharError, match="CEL2_1: statetable node 'A'"):
        c_element(node="A")


def test_cell_description_reads_the_table():
    cell = cells.load("CEL2_1")
    print(f"CEL2_1: inputs {cell.inputs}, outputs {cell.outputs}, walks of at most {cell.steps} steps")
    assert cell.kind == "statetable" and cell.statetable.liberty_rows() == ROWS
    assert cell.steps == 1


def test_cell_description_with_a_function_fails(tmp_path):
    folder = tmp_path / "cells" / "CEL2_1"
    shutil.copytree(ROOT / "cells" / "CEL2_1", folder)
    path = folder / "CEL2_1.toml"
    path.write_text(path.read_text().replace('Q = "IQ"', 'Q = "A&B"'))
    with pytest.raises(CharError, match="whose function is the node") as error:
        cells.load("CEL2_1", tmp_path)
    print(error.value)


# decks run on the stand-in

@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """Characterise the stand-in as if it were the extracted CEL2_1 at the typical corner."""
    build = tmp_path_factory.mktemp("statetable")
    (build / "extracted").mkdir()
    (build / "views").mkdir()
    shutil.copyfile(CASES / "statetable" / "CEL2_1.spice", build / "extracted" / "CEL2_1.spice")
    (build / "views" / "CEL2_1.lef").write_text("MACRO CEL2_1\n  SIZE 7.2 BY 3.36 ;\nEND CEL2_1\n")
    written = characterise.characterise(["CEL2_1"], [TYPICAL], build, jobs=2)
    return json.loads(Path(written[0]).read_text()), build


def test_stand_in_delays_against_hand_calculation(stand_in):
    figures, _ = stand_in
    load = grid.loads(1.0)[COLUMN] * 1e-12
    tau = RESISTANCE * load
    delay, slew = math.log(2) * tau * 1e9, math.log(4) * tau * 1e9
    print(f"point ({ROW}, {COLUMN}): R C = {tau * 1e12:.2f} ps, ln 2 R C = {delay * 1e3:.2f} ps, "
          f"ln 4 R C = {slew * 1e3:.2f} ps")
    for arc in figures["arcs"]:
        for name, rows in arc["tables"].items():
            if name.startswith("cell_") or name.endswith("_transition"):
                expected = delay if name.startswith("cell_") else slew
                value = rows[ROW][COLUMN]
                print(f"  {arc['pin']} when {liberty.state_when(arc['state'])}: {name} {value * 1e3:.2f} ps")
                # the state node adds 0.07 ps and the step reads within 1 %
                assert value == pytest.approx(expected, rel=0.02)
    assert len(figures["arcs"]) == 7


def test_stand_in_capacitance_and_when_groups(stand_in):
    figures, _ = stand_in
    for pin, farads in CAPACITANCE.items():
        data = figures["pins"][pin]
        values = data["rise"] + data["fall"]
        print(f"{pin}: {len(values)} edges from {min(values) * 1e3:.4f} to {max(values) * 1e3:.4f} fF, "
              f"by hand {farads * 1e15:g} fF")
        # The 5 ps maximum step reads the charge of the 31 ps ramp up to 1.6 % low, where a 0.2 ps step
        # reads it within 0.1 %; the slower ramps read within 0.3 %.
        assert min(values) == pytest.approx(farads * 1e12, rel=0.02)
        assert max(values) == pytest.approx(farads * 1e12, rel=0.02)
        assert sum(values) / len(values) == pytest.approx(farads * 1e12, rel=0.005)
    whens = sorted(liberty.state_when(entry["state"]) for entry in figures["pin_power"] if entry["pin"] == "A")
    print(f"A power when {whens}")
    assert whens == ["!B&!Q&!RESET_B", "!B&!Q&RESET_B", "B&!Q&!RESET_B", "B&Q&RESET_B"]


def test_stand_in_liberty_and_model(stand_in, tmp_path):
    figures, build = stand_in
    inverter_path = tmp_path / "INV_1.json"
    inverter_path.write_text(json.dumps(inverter_results()))
    library = tmp_path / "typ.lib"
    library.write_text(liberty.render(TYPICAL, [build / "char" / TYPICAL / "CEL2_1" / "results.json",
                                                inverter_path]))
    text = library.read_text()
    assert 'statetable ("A B RESET_B", "IQ")' in text
    model = verilog.render("CEL2_1", library)
    print(model)
    assert "if (B & RESET_B) (A => Q) = " in model
    assert "if (A & B) (RESET_B => Q) = (" in model
    simulate_model(model, tmp_path)


def simulate_model(model, folder):
    """Run the model through a fixed random walk of its inputs and compare Q with the table."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    table = c_element()
    generator = random.Random(7)
    levels = {pin: 0 for pin in INPUTS}
    state = table.next(levels, 0)
    expected = [state]
    steps = []
    for _ in range(200):
        pin = generator.choice(INPUTS)
        levels[pin] = 1 - levels[pin]
        state = table.next(levels, state)
        expected.append(state)
        steps.append(f"    {pin} = {levels[pin]}; #5; $display(\"Q %b\", Q);")
    lines = ["`timescale 1ns/1ps", "module bench;", "  reg A = 0, B = 0, RESET_B = 0;", "  wire Q;",
             "  CEL2_1 dut (.Q(Q), .A(A), .B(B), .RESET_B(RESET_B));", "  initial begin",
             "    #5; $display(\"Q %b\", Q);", *steps, "    $finish;", "  end", "endmodule"]
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "model.v"], cwd=folder, check=True)
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, check=True)
    seen = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("Q ")]
    print(f"model through {len(steps)} input moves: {sum(a == b for a, b in zip(seen, expected))} of "
          f"{len(expected)} levels agree with the table")
    assert seen == expected


def inverter_results():
    """INV_1 figures, which the Verilog writer reads for its reference load of four inputs."""
    slews, loads = grid.slews(), grid.loads(1.0)
    flat = [[0.05 for _ in loads] for _ in slews]
    points = len(slews) * len(loads)
    return {"cell": "INV_1", "corner": TYPICAL, "kind": "combinational", "footprint": "inv", "area": 1.6128,
            "drive": 1.0, "pins": {"A": {"direction": "input", "rise": [0.003] * points, "fall": [0.003] * points},
                                   "Y": {"direction": "output", "function": "!A"}},
            "arcs": [{"pin": "A", "output": "Y", "state": {}, "sense": "negative_unate",
                      **{name: flat for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                 "rise_power", "fall_power")}}],
            "leakage": [{"state": {"A": 0}, "power": 40.0}, {"state": {"A": 1}, "power": 80.0}]}


def statetable_results():
    """Figures of a C-element whose tables are linear in slew and load."""
    slews, loads = grid.slews(), grid.loads(1.0)

    def table(offset):
        return [[offset + 0.2 * slew + 5 * load for load in loads] for slew in slews]
    arcs = [{"pin": "A", "output": "Q", "state": {"B": 1, "RESET_B": 1}, "sense": "positive_unate",
             "tables": {"cell_rise": table(0.1), "rise_transition": table(0.02), "rise_power": table(0.004)}},
            {"pin": "RESET_B", "output": "Q", "state": {"A": 1, "B": 1}, "sense": "positive_unate",
             "tables": {"cell_rise": table(0.08), "rise_transition": table(0.02), "rise_power": table(0.004),
                        "cell_fall": table(0.05), "fall_transition": table(0.015), "fall_power": table(0.002)}}]
    points = len(slews) * len(loads)
    pins = {pin: {"direction": "input", "rise": [0.003] * points, "fall": [0.003] * points} for pin in INPUTS}
    pins["Q"] = {"direction": "output", "function": "IQ"}
    return {"cell": "CEL2_1", "corner": TYPICAL, "kind": "statetable", "footprint": "cel2", "area": 7.2,
            "drive": 1.0, "arcs": arcs, "pins": pins, "pin_power": [],
            "statetable": {"inputs": list(INPUTS), "node": "IQ", "rows": list(ROWS)},
            "leakage": [{"state": {"A": 0, "B": 0, "RESET_B": 0, "Q": 0}, "power": 150.0}]}


def test_liberty_of_a_statetable_cell(tmp_path):
    path = tmp_path / "CEL2_1.json"
    path.write_text(json.dumps(statetable_results()))
    text = liberty.render(TYPICAL, [path])
    print(text[text.index("cell (CEL2_1)"):][:900])
    assert "statetable (\"A B RESET_B\", \"IQ\")" in text
    assert 'when : "B&RESET_B";' in text and 'sdf_cond : "B & RESET_B";' in text
    # the A arc has its rising tables only
    group = text[text.index('related_pin : "A";'):text.index('related_pin : "RESET_B";')]
    assert "cell_rise" in group and "cell_fall" not in group


@pytest.mark.parametrize("garble, says", [
    (lambda table: table["rows"].__setitem__(1, "H H : - : H"), "a row is 3 input levels"),
    (lambda table: table["rows"].__setitem__(1, "H H H : - : Z"), "symbol 'Z'"),
    (lambda table: table["rows"].pop(), "has no row"),
    (lambda table: table.__setitem__("node", "B"), "statetable node 'B'"),
    (lambda table: table.pop("rows"), "needs a list of rows"),
])
def test_liberty_garbled_statetable_fails_with_the_cell_named(tmp_path, garble, says):
    figures = statetable_results()
    garble(figures["statetable"])
    path = tmp_path / "CEL2_1.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(CharError, match=says) as error:
        liberty.render(TYPICAL, [path])
    print(error.value)
    assert "CEL2_1" in str(error.value)


def test_liberty_statetable_missing_fails(tmp_path):
    figures = statetable_results()
    del figures["statetable"]
    path = tmp_path / "CEL2_1.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(CharError, match="CEL2_1: no statetable") as error:
        liberty.render(TYPICAL, [path])
    print(error.value)


def test_liberty_function_other_than_the_node_fails(tmp_path):
    figures = statetable_results()
    figures["pins"]["Q"]["function"] = "A&B"
    path = tmp_path / "CEL2_1.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(CharError, match="not the statetable node IQ") as error:
        liberty.render(TYPICAL, [path])
    print(error.value)


def statetable_group(text):
    library = parse_liberty(text)
    cell = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "CEL2_1"][0]
    return cell.get_groups("statetable")[0]


def test_datasheet_lists_the_table(tmp_path):
    path = tmp_path / "CEL2_1.json"
    path.write_text(json.dumps(statetable_results()))
    lines = datasheet.statetable_rows("CEL2_1", statetable_group(liberty.render(TYPICAL, [path])))
    for kind, line in lines:
        print(f"{kind}: {line}")
    assert [line.split() for _, line in lines] == [["A", "B", "RESET_B", "IQ", "IQ+"]] + [
        row.replace(":", " ").split() for row in ROWS]


def test_datasheet_garbled_table_fails_with_the_cell_named(tmp_path):
    path = tmp_path / "CEL2_1.json"
    path.write_text(json.dumps(statetable_results()))
    text = liberty.render(TYPICAL, [path]).replace("H H H : - : H", "H H : - : H")
    with pytest.raises(datasheet.DatasheetError, match="CEL2_1: statetable row 'H H : - : H'") as error:
        datasheet.statetable_rows("CEL2_1", statetable_group(text))
    print(error.value)


def write_library(folder):
    """A typical Liberty file of the made-up C-element and inverter."""
    paths = []
    for figures in (statetable_results(), inverter_results()):
        paths.append(folder / f"{figures['cell']}.json")
        paths[-1].write_text(json.dumps(figures))
    library = folder / "avstore.lib"
    library.write_text(liberty.render(TYPICAL, paths))
    return library


def test_abc_maps_a_design_beside_the_statetable_cell(tmp_path):
    # ABC reads an output's function as a formula over pins, so a node name there stops it
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    library = write_library(tmp_path)
    kit = kit_rules.kit_path("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    (tmp_path / "top.v").write_text("module top(input a, b, c, output y); assign y = ~(a & b) | c; endmodule\n")
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog top.v; synth -top top; abc -liberty {kit} "
                           f"-liberty {library}; stat"], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout[-600:] + done.stderr[-600:])
    assert done.returncode == 0 and "ERROR" not in done.stdout + done.stderr
    assert 'internal_node : "IQ";' in library.read_text()


def test_model_makes_an_unsettled_state_unknown(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    library = write_library(tmp_path)
    (tmp_path / "model.v").write_text(verilog.render("CEL2_1", library))
    # stored 1, RESET_B unknown; stored 0, A unknown with B high; RESET_B low rules out A
    cases = [("A = 1; B = 1; RESET_B = 1; #5; B = 0; #5; RESET_B = 1'bx;", "x"),
             ("RESET_B = 1; B = 1; #5; A = 1'bx;", "x"),
             ("RESET_B = 1; A = 1; B = 1; #5; RESET_B = 0; #5; A = 1'bx;", "0")]
    for number, (steps, expected) in enumerate(cases):
        (tmp_path / "bench.v").write_text(
            "`timescale 1ns/1ps\nmodule bench;\n  reg A = 0, B = 0, RESET_B = 0;\n  wire Q;\n"
            "  CEL2_1 dut (.Q(Q), .A(A), .B(B), .RESET_B(RESET_B));\n"
            f"  initial begin\n    #5; {steps} #5; $display(\"Q %b\", Q); $finish;\n  end\nendmodule\n")
        subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "model.v"], cwd=tmp_path, check=True)
        done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
        print(f"case {number}: {steps} -> {done.stdout.strip()}, expected Q {expected}")
        assert f"Q {expected}" in done.stdout


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss: RESET_B has no min_pulse_width in the Liberty files, and a low pulse "
                          "of 80 ps plus its ramps leaves Q high at the slow corner with A high and "
                          "B low (Design review, Review of the CEL2_1 changes, X3)")
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_reset_pulse_width_is_listed(corner):
    library = verilog.read(ROOT / "lib" / f"avstore_{corner}.lib")
    cell = verilog.cell_group(library, "CEL2_1", "the Liberty file")
    reset = [pin for pin in cell.get_groups("pin") if verilog.text(pin.args[0]) == "RESET_B"][0]
    kinds = [verilog.text(timing["timing_type"]) for timing in reset.get_groups("timing")]
    print(f"{corner}: RESET_B timing groups {kinds}")
    assert "min_pulse_width" in kinds


def least_rise_delay(path):
    """The least Q rise delay in ns over CEL2_1's timing groups, read as the Verilog writer reads them."""
    library = verilog.read(path)
    load = verilog.reference_point(library, path)
    cell = verilog.cell_group(library, "CEL2_1", path)
    output = [pin for pin in cell.get_groups("pin") if verilog.text(pin.args[0]) == "Q"][0]
    found = []
    for timing in output.get_groups("timing"):
        if timing.get_groups("cell_rise"):
            index_1, index_2, values = verilog.table(timing, "cell_rise")
            found.append(interpolate(index_1, index_2, values, index_1[0], load))
    if not found:
        pytest.fail(f"CEL2_1 in {path} has no cell_rise table")
    return min(found)


def test_shipped_model_delays_q_when_every_input_rises_at_once(tmp_path):
    """The shipped model, with specify paths in force, steps A, B and RESET_B from 0 to 1 together."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    try:
        least = least_rise_delay(ROOT / "lib" / "avstore_typ_1p20V_25C.lib")
    except CharError as error:
        pytest.fail(str(error))
    (tmp_path / "bench.v").write_text(
        "`timescale 1ns/1ps\nmodule bench;\n  reg A = 0, B = 0, RESET_B = 0;\n  wire Q;\n  realtime step;\n"
        "  CEL2_1 dut (.Q(Q), .A(A), .B(B), .RESET_B(RESET_B));\n"
        "  initial begin\n    #5; step = $realtime; {A, B, RESET_B} = 3'b111;\n"
        "    #5; $display(\"Q %b\", Q); $finish;\n  end\n"
        "  always @(posedge Q) $display(\"rise %0.4f\", $realtime - step);\nendmodule\n")
    done = subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v",
                           str(ROOT / "cells" / "CEL2_1" / "CEL2_1.v")], cwd=tmp_path, capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"iverilog exited {done.returncode}: {done.stderr[-1500:]}")
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    rise = [float(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("rise ")]
    if done.returncode or "Q 1" not in done.stdout or len(rise) != 1:
        pytest.fail(f"vvp exited {done.returncode}, Q did not rise once:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    print(f"Q rises {rise[0] * 1e3:.1f} ps after A, B and RESET_B rise together; the least Q rise delay in "
          f"Liberty at the model's reference point is {least * 1e3:.1f} ps")
    assert rise[0] >= least - 0.0005
