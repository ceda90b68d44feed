"""Flip-flop retention and Q glitch benches on stand-in netlists."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from avstore import rules as kit_rules

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STAND_INS = Path(__file__).resolve().parent / "cases" / "benches" / "ff_stand_ins.spice"
VDD = 1.08
FLIPFLOPS = ("DFF_TGMS_1", "DFF_IPP_1")
PORTS = {"INV_1": "A Y VDD VSS", "DFF_TGMS_1": "CLK D Q VDD VSS", "DFF_IPP_1": "CLK D Q VDD VSS"}
FIGURE_PREFIX = {"ff_retention": "retention", "ff_q_glitch": "q_glitch"}
DIRECTIONS = {"toward the other rail": 1, "beyond the rail": -1}

# the four 100 us holds of the retention bench, from D's edge or the clock's to the next edge
HOLDS = {"stored 0, clock high": (7e-9, 100.007e-6), "stored 0, clock low": (100.007e-6, 200.007e-6),
         "stored 1, clock high": (200.009e-6, 300.009e-6), "stored 1, clock low": (300.009e-6, 400.009e-6)}

# the glitch bench: unchanged 0 and unchanged 1, each 19 ns after its capture
FIRST_EDGE = 25e-9
LAST_EDGE = 65e-9
CAPTURE_TO_WINDOW = 19e-9
EDGE_TIME = 31e-12
LIGHT_LOAD = 1e-15
HEAVY_LOAD = 300e-15


class BenchFailed(Exception):
    pass


def run_bench(tmp_path, bench, cells):
    """Run a copy of the bench whose cells are stand-ins, given as {cell: 'subcircuit params'}."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cells = {"INV_1": "stand_in_load", **cells}
    definitions = [f".subckt {name} {PORTS[name]}\nXstand_in {PORTS[name]} {body}\n.ends" for name, body in cells.items()]
    title, rest = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join([title, f".param vdd={VDD:g}", STAND_INS.read_text(), *definitions, rest]))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=kit_rules.tool_env(), timeout=120)


def figures(bench, result):
    """Each flip-flop's figure in mV, or BenchFailed when ngspice failed or a figure is missing."""
    printed = dict(re.findall(r"(?m)^(\w+_mv) = (\S+)$", result.stdout))
    values = {}
    for cell in FLIPFLOPS:
        text = printed.get(f"{FIGURE_PREFIX[bench]}_{cell}_mv", "")
        if re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?", text, re.IGNORECASE):
            values[cell] = float(text)
    output = result.stdout + result.stderr
    errors = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|aborted).*$", output)
    if result.returncode or errors or len(values) != len(FLIPFLOPS):
        raise BenchFailed(f"exit {result.returncode}, figures {values}, errors {errors[:3]}")
    return values


def measures(result):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+) at=", result.stdout)}


def triangle(number, peak, height, width):
    return f"start{number}={peak - width:g} peak{number}={peak:g} end{number}={peak + width:g} height{number}={height:g}"


@pytest.mark.parametrize("early_cell", FLIPFLOPS)
@pytest.mark.parametrize("direction", list(DIRECTIONS))
@pytest.mark.parametrize("droop_mv", [119, 121])
@pytest.mark.parametrize("hold", list(HOLDS))
def test_retention_droop_just_inside_and_past_the_limit(tmp_path, hold, droop_mv, direction, early_cell):
    # One flip-flop droops 5 us into the hold and the other 5 us before its end. Both
    # droops are gone by the end, so a start-minus-end reading would print 0.
    start, end = HOLDS[hold]
    height = DIRECTIONS[direction] * droop_mv / 1000
    late_cell = next(cell for cell in FLIPFLOPS if cell != early_cell)
    result = run_bench(tmp_path, "ff_retention", {
        early_cell: "stand_in_shaped " + triangle(1, start + 5e-6, height, 4e-6),
        late_cell: "stand_in_shaped " + triangle(1, end - 5e-6, height, 4e-6)})
    values = figures("ff_retention", result)
    print(f"{hold}, {droop_mv} mV {direction}: {early_cell} (early) prints {values[early_cell]:.3f} mV, "
          f"{late_cell} (late) {values[late_cell]:.3f} mV, limit 120 mV")
    for cell in FLIPFLOPS:
        assert values[cell] == pytest.approx(droop_mv, abs=1)


def test_retention_leak_against_hand_calculation(tmp_path):
    hold = 100e-6
    capacitance = 0.8e-12
    leaks = {"DFF_TGMS_1": 0.6e-9, "DFF_IPP_1": 0.3e-9}
    result = run_bench(tmp_path, "ff_retention", {
        cell: f"stand_in_leaky leak={leak:g} capacitance={capacitance:g}" for cell, leak in leaks.items()})
    values, measured = figures("ff_retention", result), measures(result)
    for cell, leak in leaks.items():
        expected = leak * hold / capacitance * 1000
        print(f"{cell}: dV = I t / C = {leak * 1e9:g} nA x 100 us / {capacitance * 1e12:g} pF = {expected:.2f} mV, "
              f"bench prints {values[cell]:.3f} mV")
        assert values[cell] == pytest.approx(expected, rel=0.02)

        # the stand-in leaks only while the clock is low, once for each stored value
        prefix = "tgms" if cell == "DFF_TGMS_1" else "ipp"
        for stored in ("zero", "one"):
            value = measured[f"{prefix}_{stored}_low"] * 1000
            print(f"  stored {stored}, clock low: {value:.3f} mV against {expected:.2f} mV")
            assert value == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("direction", list(DIRECTIONS))
@pytest.mark.parametrize("first_mv, last_mv", [(121, 60), (60, 121), (119, 60), (60, 119)])
def test_glitch_largest_edge_is_picked(tmp_path, first_mv, last_mv, direction):
    # DFF_IPP_1 gets the glitches in the opposite order, so both orders run at once.
    # The 300 fF load smooths each glitch through the stand-in's 100 ohm output, so
    # only the 1 fF reading reaches the full height.
    sign = DIRECTIONS[direction] / 1000
    first, last = FIRST_EDGE + 100e-12, LAST_EDGE + 100e-12
    forward = f"{triangle(1, first, sign * first_mv, 100e-12)} {triangle(2, last, sign * last_mv, 100e-12)}"
    backward = f"{triangle(1, first, sign * last_mv, 100e-12)} {triangle(2, last, sign * first_mv, 100e-12)}"
    result = run_bench(tmp_path, "ff_q_glitch", {"DFF_TGMS_1": f"stand_in_shaped {forward}",
                                                 "DFF_IPP_1": f"stand_in_shaped {backward}"})
    values = figures("ff_q_glitch", result)
    largest = max(first_mv, last_mv)
    print(f"glitches {direction}, {first_mv} then {last_mv} mV: DFF_TGMS_1 prints {values['DFF_TGMS_1']:.3f} mV; "
          f"{last_mv} then {first_mv} mV: DFF_IPP_1 prints {values['DFF_IPP_1']:.3f} mV; limit 120 mV")
    for cell in FLIPFLOPS:
        assert values[cell] == pytest.approx(largest, abs=1)


def test_glitch_heavy_load_reading_is_picked(tmp_path):
    # Q settles through a resistor, so the heavy load is still settling when the window
    # of the unchanged 1 opens and the light load is long settled. The bench's 1 ns
    # step reads these tails up to 2.5 % low (a 1 ps step agrees within 0.5 %), so 5 %
    # is allowed; a lost heavy reading would print about 0.
    resistances = {"DFF_TGMS_1": 22e3, "DFF_IPP_1": 30e3}
    values = figures("ff_q_glitch", run_bench(tmp_path, "ff_q_glitch", {
        cell: f"stand_in_slow resistance={resistance:g}" for cell, resistance in resistances.items()}))
    for cell, resistance in resistances.items():
        expected = VDD * math.exp(-CAPTURE_TO_WINDOW / (resistance * HEAVY_LOAD)) * 1000
        print(f"{cell}, heavy load through {resistance / 1e3:g} kohm, 1 ns before the unchanged 1: "
              f"V exp(-t / RC) = {expected:.2f} mV, bench prints {values[cell]:.3f} mV")
        assert values[cell] == pytest.approx(expected, rel=0.05)


def test_glitch_coupling_against_hand_calculation(tmp_path):
    resistance, coupling = 3e3, 3e-15
    result = run_bench(tmp_path, "ff_q_glitch", {"DFF_TGMS_1": f"stand_in_coupled resistance={resistance:g} coupling={coupling:g}",
                                                 "DFF_IPP_1": "stand_in_shaped"})
    values, measured = figures("ff_q_glitch", result), measures(result)

    # A ramp of EDGE_TIME into R and Cc, with the load on Q, peaks at the end of the ramp.
    # The bench's own step reads the 12 ps light node up to 1 % high (a 0.1 ps step agrees
    # within 0.01 %), so 2 % is allowed, far inside a factor of 2.
    expected = {}
    for load_name, load in (("light", LIGHT_LOAD), ("heavy", HEAVY_LOAD)):
        ratio = EDGE_TIME / (resistance * (coupling + load))
        expected[load_name] = VDD * coupling / (coupling + load) * (1 - math.exp(-ratio)) / ratio * 1000
        for stored in ("zero", "one"):
            value = measured[f"tgms_{load_name}_{stored}"] * 1000
            print(f"{load_name} load, stored {stored}: V Cc / (Cc + CL) (1 - exp(-x)) / x = {expected[load_name]:.2f} mV, "
                  f"bench measures {value:.3f} mV")
            assert value == pytest.approx(expected[load_name], rel=0.02)
    print(f"DFF_TGMS_1 figure {values['DFF_TGMS_1']:.3f} mV, the light load's {expected['light']:.2f} mV")
    assert values["DFF_TGMS_1"] == pytest.approx(expected["light"], rel=0.02)


@pytest.mark.parametrize("bench, fail_at", [("ff_retention", 150e-6), ("ff_q_glitch", 50e-9)])
def test_failed_run_prints_no_figure(tmp_path, bench, fail_at):
    result = run_bench(tmp_path, bench, {cell: f"stand_in_failing fail_at={fail_at:g}" for cell in FLIPFLOPS})
    printed = re.findall(r"(?m)^\w+_mv = .*$", result.stdout)
    print(f"{bench} with a transient that stops at {fail_at:g} s: exit {result.returncode}, figure lines {printed}")
    assert not printed
    with pytest.raises(BenchFailed):
        figures(bench, result)
