"""CEL2_1's A-to-Q fall delay, from a deck of its own, against the committed Liberty tables."""

from pathlib import Path

import pytest

from avstore.char import corners, deck, grid, verilog
from avstore.char.search import interpolate

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "CEL2_1.spice"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
# a grid point, and the point where the kit's 7 x 7 index read 5.5 % short (Design review, E6)
GRID_POINT = (grid.slews()[1], grid.loads()[1])
BETWEEN = ((0.0966 + 0.174) / 2, (0.001 + 0.0234) / 2)
EDGE_AT = 2e-9


def table_delay(corner, slew, load):
    library = verilog.read(ROOT / "lib" / f"avstore_{corner}.lib")
    cell = verilog.cell_group(library, "CEL2_1", "the Liberty file")
    output = [pin for pin in cell.get_groups("pin") if verilog.text(pin.args[0]) == "Q"][0]
    for timing in output.get_groups("timing"):
        if verilog.text(timing["related_pin"]) == "A" and timing.get_groups("cell_fall"):
            index_1, index_2, values = verilog.table(timing, "cell_fall")
            return interpolate(index_1, index_2, values, slew, load) * 1e-9
    pytest.fail("CEL2_1 has no falling A-to-Q table")


def simulate(own_deck, tmp_path, corner_name, slew, load):
    """A falls with B low and Q stored high, from A and B both high; delay in s."""
    corner = corners.get(corner_name)
    vdd, half = corner.vdd, corner.vdd / 2
    ramp = slew * 1e-9 / 0.6
    lines = deck.header(f"CEL2_1 A falling, {corner_name}", corner, [NETLIST])
    lines += [f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"Vreset RESET_B 0 {vdd}",
              f"Vb B 0 PWL(0 {vdd} 0.1n {vdd} 0.131n 0)",
              f"Va A 0 PWL(0 {vdd} {EDGE_AT:g} {vdd} {EDGE_AT + ramp:g} 0)",
              "XDUT A B RESET_B Q VDD VSS CEL2_1", f"Cload Q 0 {load * 1e-12:g}",
              ".control", "set num_threads=1", "tran 1p 6n 0 1p",
              f"meas tran delay trig v(A) val={half:g} fall=1 targ v(Q) val={half:g} fall=1", ".endc", ".end"]
    measured = own_deck(tmp_path, "between.sp", lines, NETLIST)
    if "delay" not in measured:
        pytest.fail(f"ngspice gave no delay: {measured}")
    return measured["delay"]


@pytest.mark.parametrize("corner", CORNERS)
def test_grid_point_agrees_with_a_deck_of_its_own(own_deck, tmp_path, corner):
    slew, load = GRID_POINT
    simulated, listed = simulate(own_deck, tmp_path, corner, slew, load), table_delay(corner, slew, load)
    print(f"{corner}, slew {slew * 1e3:g} ps, load {load * 1e3:g} fF: deck {simulated * 1e12:.1f} ps, "
          f"table {listed * 1e12:.1f} ps")
    assert simulated == pytest.approx(listed, rel=0.02)


@pytest.mark.parametrize("corner", CORNERS)
def test_between_grid_points_within_five_percent(own_deck, tmp_path, corner):
    slew, load = BETWEEN
    simulated, listed = simulate(own_deck, tmp_path, corner, slew, load), table_delay(corner, slew, load)
    print(f"{corner}, slew {slew * 1e3:g} ps, load {load * 1e3:g} fF: deck {simulated * 1e12:.1f} ps, "
          f"interpolated {listed * 1e12:.1f} ps ({(listed / simulated - 1) * 100:+.1f} %)")
    assert listed == pytest.approx(simulated, rel=0.05)
