"""C-element hold and reset benches on stand-in netlists."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from avstore import rules as kit_rules
from avstore.char import budget

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STAND_INS = Path(__file__).resolve().parent / "cases" / "benches" / "cel2_stand_ins.spice"
VDD = 1.08
PORTS = {"INV_1": "A Y VDD VSS", "CEL2_1": "A B RESET_B Q VDD VSS"}
FIGURE = {"cel2_hold": "cel2_hold_mv", "cel2_reset": "cel2_reset_ps"}
DIRECTIONS = {"toward the other rail": 1, "beyond the rail": -1}

# the two 200 us holds, from the edge where the inputs part to the next edge; a pulse
# of the disagreeing input splits each into two 100 us halves
HOLDS = {"stored 1": (7e-9, 200.009e-6), "stored 0": (200.011e-6, 400.013e-6)}

# the reset bench: RESET_B falls from VDD to 0 in 31 ps, and Q carries four INV_1 inputs
EDGE_TIME = 31e-12
LOADS = 4
LOAD_CAPACITANCE = 2e-15


class BenchFailed(Exception):
    pass


def run_bench(tmp_path, bench, body, edits=()):
    """Run a copy of the bench with a stand-in CEL2_1 given as 'subcircuit params'; edits are (old, new) pairs."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cells = {"INV_1": "stand_in_load", "CEL2_1": body}
    definitions = [f".subckt {name} {PORTS[name]}\nXstand_in {PORTS[name]} {text}\n.ends" for name, text in cells.items()]
    title, rest = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    for old, new in edits:
        assert old in rest, f"{bench}.sp no longer holds {old!r}"
        rest = rest.replace(old, new)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join([title, f".param vdd={VDD:g}", STAND_INS.read_text(), *definitions, rest]))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=kit_rules.tool_env(), timeout=120)


def figure(bench, result):
    """The bench's one figure, or BenchFailed when ngspice failed or the figure is missing."""
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    text = printed.get(FIGURE[bench], "")
    output = result.stdout + result.stderr
    errors = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|aborted|failed).*$", output)
    if result.returncode or errors or not re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?", text, re.IGNORECASE):
        raise BenchFailed(f"exit {result.returncode}, {FIGURE[bench]} {text!r}, errors {errors[:3]}")
    return float(text)


def measures(result):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+) at=", result.stdout)}


def triangle(number, peak, height, width):
    return f"start{number}={peak - width:g} peak{number}={peak:g} end{number}={peak + width:g} height{number}={height:g}"


def droop_peak(hold, position):
    start, end = HOLDS[hold]
    return start + 5e-6 if position == "early" else end - 5e-6


@pytest.mark.parametrize("position", ["early", "late"])
@pytest.mark.parametrize("direction", list(DIRECTIONS))
@pytest.mark.parametrize("first_mv, last_mv", [(121, 60), (60, 121), (119, 60), (60, 119)])
def test_hold_droop_largest_and_past_the_limit(tmp_path, first_mv, last_mv, direction, position):
    # Each droop lasts 8 us and is gone 1 us or more before its hold ends, so a
    # start-minus-end reading would print about 0.
    sign = DIRECTIONS[direction] / 1000
    shapes = (triangle(1, droop_peak("stored 1", position), sign * first_mv, 4e-6) + " "
              + triangle(2, droop_peak("stored 0", position), sign * last_mv, 4e-6))
    result = run_bench(tmp_path, "cel2_hold", f"stand_in_shaped {shapes}")
    value, measured = figure("cel2_hold", result), measures(result)
    largest = max(first_mv, last_mv)
    print(f"droops {direction}, {position} in each hold, {first_mv} mV with 1 stored then {last_mv} mV with 0 stored: "
          f"holds read {measured['one_held'] * 1000:.3f} and {measured['zero_held'] * 1000:.3f} mV, "
          f"bench prints {value:.3f} mV, limit 120 mV")
    assert measured["one_held"] * 1000 == pytest.approx(first_mv, abs=1)
    assert measured["zero_held"] * 1000 == pytest.approx(last_mv, abs=1)
    assert value == pytest.approx(largest, abs=1)


@pytest.mark.parametrize("lead_a, lead_b", [(1.0, 0.5), (0.5, 1.0)])
def test_hold_droop_of_either_cell_is_picked(tmp_path, lead_a, lead_b):
    # The bench's first cell holds with A high and B low, its swapped twin with B high
    # and A low, so the stand-in droops 121 mV in one and 60.5 mV in the other.
    shapes = (triangle(1, droop_peak("stored 1", "early"), 0.121, 4e-6) + " "
              + triangle(2, droop_peak("stored 0", "late"), 0.121, 4e-6))
    result = run_bench(tmp_path, "cel2_hold", f"stand_in_sided {shapes} lead_a={lead_a:g} lead_b={lead_b:g}")
    value, measured = figure("cel2_hold", result), measures(result)
    print(f"A leading scaled {lead_a:g}, B leading {lead_b:g}: first cell reads "
          f"{measured['one_held'] * 1000:.3f} and {measured['zero_held'] * 1000:.3f} mV, swapped cell "
          f"{measured['swap_one_held'] * 1000:.3f} and {measured['swap_zero_held'] * 1000:.3f} mV, "
          f"bench prints {value:.3f} mV")
    for name, scale in (("one_held", lead_a), ("zero_held", lead_a), ("swap_one_held", lead_b),
                        ("swap_zero_held", lead_b)):
        assert measured[name] * 1000 == pytest.approx(121 * scale, abs=1)
    assert value == pytest.approx(121, abs=1)


def test_hold_start_minus_end_reading_fails(tmp_path):
    # Replace the bench's largest distance with the distance between the ends of
    # each hold, and check that the late droop test above would catch it.
    start_minus_end = [
        ("meas tran one_held max from_vdd from=7n to=200.009u",
         "meas tran one_start find v(q) at=7n\nmeas tran one_end find v(q) at=200.009u\n"
         "let one_held = abs(one_end - one_start)"),
        ("meas tran zero_held max from_vss from=200.011u to=400.013u",
         "meas tran zero_start find v(q) at=200.011u\nmeas tran zero_end find v(q) at=400.013u\n"
         "let zero_held = abs(zero_end - zero_start)"),
        ("meas tran swap_one_held max swap_from_vdd from=7n to=200.009u",
         "meas tran swap_one_start find v(q_swap) at=7n\nmeas tran swap_one_end find v(q_swap) at=200.009u\n"
         "let swap_one_held = abs(swap_one_end - swap_one_start)"),
        ("meas tran swap_zero_held max swap_from_vss from=200.011u to=400.013u",
         "meas tran swap_zero_start find v(q_swap) at=200.011u\nmeas tran swap_zero_end find v(q_swap) at=400.013u\n"
         "let swap_zero_held = abs(swap_zero_end - swap_zero_start)")]
    shapes = (triangle(1, droop_peak("stored 1", "late"), 0.121, 4e-6) + " "
              + triangle(2, droop_peak("stored 0", "late"), 0.060, 4e-6))
    value = figure("cel2_hold", run_bench(tmp_path, "cel2_hold", f"stand_in_shaped {shapes}", start_minus_end))
    print(f"start minus end, droops of 121 and 60 mV gone before the ends: reads {value:.3f} mV, "
          f"expected 0, 121 mV under the true bench's figure")
    assert value == pytest.approx(0, abs=1)


def test_hold_leak_against_hand_calculation(tmp_path):
    # Q floats only while the inputs disagree, and the mid-hold pulse restores it,
    # so each hold leaks for 100 us twice; a bench whose pulse split the 100 us
    # would read half as much.
    leak, capacitance = 0.6e-9, 0.5e-12
    result = run_bench(tmp_path, "cel2_hold", f"stand_in_leaky leak={leak:g} capacitance={capacitance:g}")
    value, measured = figure("cel2_hold", result), measures(result)
    floating = 100e-6
    expected = leak * floating / (capacitance + LOAD_CAPACITANCE) * 1000
    print(f"dV = I t / C = {leak * 1e9:g} nA x 100 us / ({capacitance * 1e15:g} + 2) fF = {expected:.2f} mV, "
          f"bench prints {value:.3f} mV")
    for name in ("one_held", "zero_held", "swap_one_held", "swap_zero_held"):
        print(f"  {name}: {measured[name] * 1000:.3f} mV")
        assert measured[name] * 1000 == pytest.approx(expected, rel=0.02)
    assert value == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("target_ps", [999, 1001])
def test_reset_time_just_inside_and_past_the_limit(tmp_path, target_ps):
    # The stand-in's Q is RESET_B delayed, so Q reaches a tenth of VDD 0.4 of the
    # ramp after RESET_B passes half of VDD, on top of the delay.
    delay = target_ps * 1e-12 - 0.4 * EDGE_TIME
    value = figure("cel2_reset", run_bench(tmp_path, "cel2_reset", f"stand_in_delayed delay={delay:g}"))
    print(f"Q a tenth of VDD {target_ps} ps after RESET_B at half: bench prints {value:.3f} ps, limit 1000 ps")
    assert value == pytest.approx(target_ps, abs=1)


def reset_discharge(tmp_path, sense=1, edits=()):
    resistance, capacitance = 25e3, 8e-15
    total = capacitance + LOADS * LOAD_CAPACITANCE
    expected = math.log(10) * resistance * total * 1e12
    result = run_bench(tmp_path, "cel2_reset", f"stand_in_discharged resistance={resistance:g} "
                                               f"capacitance={capacitance:g} sense={sense}", edits)
    print(f"t = ln 10 R C = 2.303 x {resistance / 1e3:g} kohm x ({capacitance * 1e15:g} + {LOADS} x 2) fF "
          f"= {expected:.2f} ps")
    return expected, result


def test_reset_discharge_against_hand_calculation(tmp_path):
    expected, result = reset_discharge(tmp_path)
    value = figure("cel2_reset", result)
    print(f"  bench prints {value:.3f} ps")
    assert value == pytest.approx(expected, rel=0.02)


# RESET_B rises again 1.5 ns after it falls, so that a cell or a measure on the
# wrong edge still prints a figure, 1.5 ns off the true one
RESET_RETURN = ("PWL(0 {vdd} 1n {vdd} 1.031n 0)", "PWL(0 {vdd} 1n {vdd} 1.031n 0 2.5n 0 2.531n {vdd})")
EDGE_DISTANCE_PS = 1500


@pytest.mark.parametrize("case, sense, edits, shift", [
    ("both on the falling edge", 1, [], 0),
    ("stand-in on the rising edge", -1, [], 1),
    ("measure on the rising edge", 1, [("val=$&half fall=1", "val=$&half rise=1")], -1),
], ids=["true", "stand-in-rising", "measure-rising"])
def test_reset_swapped_edge_is_off_by_the_edge_distance(tmp_path, case, sense, edits, shift):
    expected, result = reset_discharge(tmp_path, sense=sense, edits=[RESET_RETURN, *edits])
    value = figure("cel2_reset", result)
    wrong = expected + shift * EDGE_DISTANCE_PS
    print(f"  {case}: bench prints {value:.3f} ps, expected {wrong:.2f} ps "
          f"({shift * EDGE_DISTANCE_PS:+d} ps from the true figure)")
    assert value == pytest.approx(wrong, abs=0.02 * expected)


@pytest.mark.parametrize("bench, fail_at", [("cel2_hold", 300e-6), ("cel2_reset", 3e-9)])
def test_failed_run_prints_no_figure(tmp_path, bench, fail_at):
    result = run_bench(tmp_path, bench, f"stand_in_failing fail_at={fail_at:g}")
    printed = re.findall(r"(?m)^\w+_(?:mv|ps) = .*$", result.stdout)
    print(f"{bench} with a transient that stops at {fail_at:g} s: exit {result.returncode}, figure lines {printed}")
    assert not printed
    with pytest.raises(BenchFailed):
        figure(bench, result)


@pytest.mark.parametrize("bench", list(FIGURE))
def test_bench_runs_within_budget(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    analyses = len(re.findall(r"(?im)^\s*\.?tran\b", text))
    print(f"{bench}.sp runs {analyses} transient analyses")
    assert analyses >= 1
    budget.check("bench", {f"{bench} at each corner": analyses})
