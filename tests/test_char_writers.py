"""Liberty and Verilog writers, functions and cell descriptions."""

import itertools
import json
import re
from pathlib import Path

import pytest

from avstore.char import CharError, cells, grid, liberty, verilog
from avstore.char.logic import Function

CASES = Path(__file__).resolve().parent / "cases" / "char"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
INPUT_CAPACITANCE = 0.003
CELL = re.compile(r"cell \((\w+)\)")
ASSIGN = re.compile(r"assign (.*);")


def inverter_results(name="INV_1", corner=TYPICAL):
    """Figures of an inverter whose tables are linear in slew and load."""
    slews, loads = grid.slews(), grid.loads(1.0)

    def table(offset):
        return [[offset + 0.2 * slew + 5 * load for load in loads] for slew in slews]
    arc = {"pin": "A", "output": "Y", "state": {}, "sense": "negative_unate",
           "cell_rise": table(0.01), "cell_fall": table(0.008), "rise_transition": table(0.02),
           "fall_transition": table(0.015), "rise_power": table(0.004), "fall_power": table(0.001)}
    points = len(slews) * len(loads)
    return {"cell": name, "corner": corner, "kind": "combinational", "footprint": "inv", "area": 4.8384,
            "drive": 1.0, "arcs": [arc],
            "pins": {"A": {"direction": "input", "rise": [INPUT_CAPACITANCE] * points,
                           "fall": [INPUT_CAPACITANCE] * points},
                     "Y": {"direction": "output", "function": "!A"}},
            "leakage": [{"state": {"A": 0}, "power": 37.5}, {"state": {"A": 1}, "power": 78.5}]}


def write_results(folder, figures):
    path = Path(folder) / f"{figures['cell']}.{figures['corner']}.json"
    path.write_text(json.dumps(figures, indent=1) + "\n")
    return path


def write_liberty(folder, figures):
    path = Path(folder) / f"{figures['cell']}.lib"
    path.write_text(liberty.render(TYPICAL, [write_results(folder, figures)]))
    return path


def expect_failure(call, path, says):
    with pytest.raises(CharError, match=says) as error:
        call()
    print(f"error: {error.value}")
    assert str(path) in str(error.value)


def test_liberty_and_verilog(tmp_path):
    path = write_liberty(tmp_path, inverter_results())
    text = path.read_text()
    print(f"Liberty: {len(text)} characters, cells {CELL.findall(text)}")
    assert "cell (INV_1)" in text
    model = verilog.render("INV_1", path)
    # four INV_1 inputs of 3 fF at the 18.6 ps slew: 0.01 + 0.2 * 0.0186 + 5 * 0.012, and 0.008 + ...
    paths = re.findall(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", model)
    print(f"Verilog: assign {ASSIGN.findall(model)}, delays {paths}, by hand 0.0737 and 0.0717")
    assert "assign Y = ~A;" in model
    assert paths == [("0.0737", "0.0717")]


def test_liberty_missing_results(tmp_path):
    path = tmp_path / "INV_1.json"
    expect_failure(lambda: liberty.render(TYPICAL, [path]), path, "not found")


@pytest.mark.parametrize("cut", [0, 1, 200])
def test_liberty_garbled_results(tmp_path, cut):
    path = write_results(tmp_path, inverter_results())
    path.write_text(path.read_text()[:cut])
    expect_failure(lambda: liberty.render(TYPICAL, [path]), path, "not readable")


def test_liberty_results_of_another_corner(tmp_path):
    good = write_results(tmp_path, inverter_results("INV_1"))
    other = write_results(tmp_path, inverter_results("INV_2", corner=SLOW))
    expect_failure(lambda: liberty.render(TYPICAL, [good, other]), other, f"for corner {SLOW}, not {TYPICAL}")


@pytest.mark.parametrize("share", [0.3, 0.6, 0.95])
def test_verilog_truncated_liberty(tmp_path, share):
    path = write_liberty(tmp_path, inverter_results())
    text = path.read_text()
    path.write_text(text[:int(len(text) * share)])
    print(f"Liberty cut to {share:.0%} of {len(text)} characters")
    expect_failure(lambda: verilog.render("INV_1", path), path, "not readable")


def test_verilog_missing_liberty(tmp_path):
    path = tmp_path / "absent.lib"
    expect_failure(lambda: verilog.render("INV_1", path), path, "not found")


@pytest.mark.parametrize("name", ["INV_2", "INV_1"])
def test_verilog_liberty_without_inverter(tmp_path, name):
    path = write_liberty(tmp_path, inverter_results("INV_2"))
    print(f"Liberty holds {CELL.findall(path.read_text())}, model asked for {name}")
    expect_failure(lambda: verilog.render(name, path), path, "cell INV_1 is not in")


def evaluate_verilog(expression, state):
    """Value of a Verilog expression of ~ & ^ | on single bits; Python ranks them the same way."""
    if not re.fullmatch(r"[\w\s~&|^()]+", expression):
        raise ValueError(f"{expression!r} holds characters Verilog does not read here")
    return eval(expression, {"__builtins__": {}}, dict(state)) & 1


@pytest.mark.parametrize("function, expected", [
    ("!A", "~A"),
    ("A'", "~A"),
    ("!(A&B)", "~(A & B)"),
    ("A*B+C", "(A & B) | C"),
    ("A B", "A & B"),
    ("A !B", "A & ~B"),
    ("A' B'", "~A & ~B"),
    ("A^B", "A ^ B"),
    ("(A B)+(C D)", "(A & B) | (C & D)"),
    ("A'B", "~A & B"),
    ("(A+B)'", "~(A | B)"),
    ("A''", "~~A"),
])
def test_verilog_expression(function, expected):
    expression = verilog.verilog_expression(function)
    parsed = Function(function)
    print(f"{function!r} -> {expression!r}" + (f", expected {expected!r}" if expected else ""))
    if expected:
        assert expression == expected
    for values in itertools.product((0, 1), repeat=len(parsed.inputs)):
        state = dict(zip(parsed.inputs, values))
        assert evaluate_verilog(expression, state) == int(parsed.evaluate(state)), f"at {state}"


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ B", "A + + B", "!", "A'B'C ("])
def test_garbled_function(text):
    with pytest.raises(CharError) as error:
        Function(text)
    print(f"{text!r}: {error.value}")


def test_cell_description():
    cell = cells.load("INV_1")
    print(f"INV_1: inputs {cell.inputs}, outputs {cell.outputs}, Y = {cell.functions['Y'].text}")
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]


@pytest.mark.parametrize("name, pin", [("INV_IN", "A"), ("INV_Z", "Z")])
def test_function_for_a_pin_that_is_not_an_output(name, pin):
    with pytest.raises(CharError, match=f"function given for {pin}, which is not an output") as error:
        cells.load(name, root=CASES)
    print(f"{name}: {error.value}")


def path(source, condition, rise="", fall="", edge=False):
    return {"from": source, "to": "Q", "edge": edge, "ifnone": False, "data": "", "condition": condition,
            "rise": rise, "fall": fall, "value": ""}


@pytest.mark.parametrize("order", ["rise_first", "fall_first"])
def test_ifnone_after_conditional_paths_takes_the_largest_delays(order):
    group = [path("A", "B & RESET_B", rise="0.2475"), path("A", "~B & RESET_B", fall="0.2344"),
             path("A", "B & ~C", rise="0.2510", fall="0.2000")]
    group = group if order == "rise_first" else group[::-1]
    found = verilog.with_ifnone("CEL2_1", group + [path("B", "A", rise="0.1", fall="0.2")])
    print("\n".join(f"{entry['from']} {entry['condition'] or 'ifnone'} {entry['rise']} {entry['fall']}"
                    for entry in found))
    assert [entry["ifnone"] for entry in found] == [False, False, False, True, False, True]
    assert (found[3]["rise"], found[3]["fall"]) == ("0.2510", "0.2344")
    assert found[3]["value"] == "(0.2510, 0.2344)" and found[3]["condition"] == ""
    assert (found[5]["rise"], found[5]["fall"]) == ("0.1000", "0.2000")


def test_ifnone_of_one_edge_gives_it_to_both():
    found = verilog.with_ifnone("CEL2_1", [path("A", "B", rise="0.3"), path("A", "~B", rise="0.2")])
    assert found[-1]["value"] == "(0.3000, 0.3000)"


def test_no_ifnone_beside_an_unconditional_or_edge_path():
    plain = [path("A", "", rise="0.1", fall="0.2"), path("A", "B", rise="0.3", fall="0.4")]
    edge = [path("CLK", "", rise="0.2", fall="0.3", edge=True)]
    assert verilog.with_ifnone("X", plain) == plain
    assert verilog.with_ifnone("DFF", edge) == edge


def test_ifnone_of_paths_without_delays_fails():
    with pytest.raises(CharError, match="paths from A to Q have no delay"):
        verilog.with_ifnone("CEL2_1", [path("A", "B"), path("A", "~B")])
