"""Routed block analysis figures."""

import pytest

from avstore import block

OUTPUT = """OpenROAD 26Q2
instances 257
worst slack max 1.3790
worst slack min -0.0040
Group                    Internal    Switching      Leakage        Total
Total                2.0e-04 1.5e-05 5.0e-09 2.179e-04 100.0%
Net clk
 Pin capacitance: 0.035772-0.036059
 Wire capacitance: 0.011642-0.011642
 Total capacitance: 0.047414-0.047702
"""


def test_figures_read_back():
    found = block.parse_analysis(OUTPUT, "case")
    print(found)
    assert found["setup"] == pytest.approx(1.379) and found["hold"] == pytest.approx(-0.004)
    assert found["power"] == pytest.approx(2.179e-4) and found["instances"] == 257
    # the greater end of each range: 36.059 fF of pins and 11.642 fF of wire
    assert found["clock_capacitance"] == pytest.approx(47.701e-15)


def test_clock_power_by_hand():
    capacitance = block.parse_analysis(OUTPUT, "case")["clock_capacitance"]
    power = capacitance * 1.08 ** 2 / 2e-9
    print(f"clock net {capacitance * 1e15:.3f} fF at 1.08 V and 500 MHz: {power * 1e6:.2f} uW")
    assert power == pytest.approx(27.82e-6, rel=1e-3)


@pytest.mark.parametrize("line", ["worst slack min", "Total ", " Pin capacitance", " Wire capacitance", "instances"])
def test_missing_figure_fails(line):
    text = "\n".join(row for row in OUTPUT.splitlines() if not row.startswith(line))
    with pytest.raises(block.BlockError) as error:
        block.parse_analysis(text, "case")
    print(error.value)


def test_garbled_figure_fails():
    with pytest.raises(block.BlockError) as error:
        block.parse_analysis(OUTPUT.replace("worst slack max 1.3790", "worst slack max INF.x"), "case")
    print(error.value)
