"""DFF_TGMS_1's low clock pulse of its Liberty width, in a deck of its own, storing either value."""

from pathlib import Path

import pytest

from avstore.char import CharError, corners, deck, verilog

ROOT = Path(__file__).resolve().parents[1]
NAME = "DFF_TGMS_1"
NETLIST = ROOT / "build" / "extracted" / f"{NAME}.spice"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
SLEW = 0.0186e-9
LOAD = 1e-15
# the clock stores the old value at CLK_RISE, D moves 1.5 ns before the clock falls, and the
# reference pulse is wide enough for any value of the table
CLK_RISE = 1e-9
DATA_MOVES = 2e-9
CLK_FALLS = 3.5e-9
WIDE = 1.5e-9
SETTLE = 2e-9
PUSHOUT = 0.10


def listed_width(corner_name):
    """The low pulse width in s that the committed Liberty file gives at the smallest clock slew."""
    path = ROOT / "lib" / f"avstore_{corner_name}.lib"
    try:
        cell = verilog.cell_group(verilog.read(path), NAME, path)
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if timing["timing_type"] is not None and verilog.text(timing["timing_type"]) == "min_pulse_width":
                    return verilog.constraint_value(timing, "fall_constraint", NAME, path) * 1e-9
    except CharError as error:
        pytest.fail(str(error))
    pytest.fail(f"{NAME} has no min_pulse_width group in {path}")


def low_pulse(own_deck, tmp_path, corner_name, width, stored):
    """Q's last level and its delay from the clock's rising 50 % point after a low pulse of width at 50 %."""
    corner = corners.get(corner_name)
    vdd, half = corner.vdd, corner.vdd / 2
    ramp = SLEW / 0.6
    if width < ramp:
        pytest.fail(f"a {width * 1e12:.1f} ps pulse is narrower than its {ramp * 1e12:.1f} ps ramps")
    old, new = vdd * (1 - stored), vdd * stored
    fall_middle = CLK_FALLS + ramp / 2
    rise_start = fall_middle + width - ramp / 2
    stop = rise_start + ramp + SETTLE
    clock = (f"PWL(0 0 {CLK_RISE:g} 0 {CLK_RISE + ramp:g} {vdd} {CLK_FALLS:g} {vdd} {CLK_FALLS + ramp:g} 0 "
             f"{rise_start:g} 0 {rise_start + ramp:g} {vdd})")
    data = f"PWL(0 {old} {DATA_MOVES:g} {old} {DATA_MOVES + ramp:g} {new})"
    edge = "rise" if stored else "fall"
    lines = deck.header(f"{NAME} low clock pulse storing a {stored}, {corner_name}", corner, [NETLIST])
    lines += [f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"Vclk CLK 0 {clock}", f"Vd D 0 {data}",
              f"XDUT CLK D Q VDD VSS {NAME}", f"Cload Q 0 {LOAD:g}",
              ".control", "set num_threads=1", f"tran 1p {stop:g} 0 10p",
              f"meas tran delay trig v(CLK) val={half:g} td={rise_start:g} rise=1 "
              f"targ v(Q) val={half:g} td={rise_start:g} {edge}=1",
              f"meas tran last find v(Q) at={stop - 1e-12:g}", ".endc", ".end"]
    measured = own_deck(tmp_path / f"pulse_{stored}_{round(width * 1e12)}", "pulse.sp", lines, NETLIST)
    if "last" not in measured:
        pytest.fail(f"ngspice gave no level of Q: {measured}")
    return measured["last"], measured.get("delay")


def stores(own_deck, tmp_path, corner_name, stored):
    """Whether a low pulse of the Liberty width stores the value, by the project's definition of a pulse width."""
    corner = corners.get(corner_name)
    width = listed_width(corner_name)
    level, reference = low_pulse(own_deck, tmp_path, corner_name, WIDE, stored)
    if reference is None or abs(level - corner.vdd * stored) > 0.1 * corner.vdd:
        pytest.fail(f"the {WIDE * 1e9:g} ns reference pulse did not store a {stored}: Q at {level:.3f} V")
    level, delay = low_pulse(own_deck, tmp_path, corner_name, width, stored)
    print(f"{NAME} {corner_name}: low pulse of {width * 1e12:.1f} ps storing a {stored}: Q ends at {level:.3f} V, "
          f"CLK to Q {'none' if delay is None else f'{delay * 1e12:.1f} ps'} against {reference * 1e12:.1f} ps "
          f"with a {WIDE * 1e9:g} ns pulse, {PUSHOUT:.0%} allowed")
    right = abs(level - corner.vdd * stored) <= 0.1 * corner.vdd
    return right and delay is not None and delay <= (1 + PUSHOUT) * reference


@pytest.mark.parametrize("corner_name", CORNERS)
def test_low_pulse_of_liberty_width_stores_a_one(own_deck, tmp_path, corner_name):
    assert stores(own_deck, tmp_path, corner_name, 1)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_low_pulse_of_liberty_width_stores_a_zero(own_deck, tmp_path, corner_name):
    assert stores(own_deck, tmp_path, corner_name, 0)
