"""Routed block analysis figures."""

from pathlib import Path

import pytest

from avstore import block

CASES = Path(__file__).resolve().parent / "cases" / "block"
OUTPUT = (CASES / "analysis.log").read_text()
SDC = CASES / "constraint.sdc"
SLOW = "slow_1p08V_125C"


def test_figures_read_back():
    found = block.parse_analysis(OUTPUT, "case")
    print(found)
    assert found["setup"] == pytest.approx(1.379) and found["hold"] == pytest.approx(-0.004)
    assert found["power"] == pytest.approx(2.179e-4) and found["instances"] == 257
    # the greater end of each range: 36.059 fF of pins and 11.642 fF of wire
    assert found["clock_capacitance"] == pytest.approx(47.701e-15)


def test_clock_power_by_hand():
    period = block.clock_period(SDC.read_text(), SDC)
    figures = block.corner_figures(OUTPUT, "case", 1.08, period)
    text = block.report({SLOW: figures}, "0000000", period, figures["instances"])
    row = text.split(f"   * - {SLOW}\n", 1)[1].splitlines()[:4]
    printed = float(row[3].split("-", 1)[1])
    # 47.701 fF x (1.08 V)^2 / 2 ns
    hand = 27.82e-6
    print(f"clock net at 1.08 V and a {period:g} ns period: corner_figures {figures['clock_power'] * 1e6:.3f} uW, "
          f"report {printed:g} uW, by hand {hand * 1e6:.2f} uW")
    assert figures["clock_power"] == pytest.approx(hand, rel=1e-3)
    assert printed == pytest.approx(hand * 1e6, abs=0.05)


@pytest.mark.parametrize("text", ["set clock_period\n", "set clock_period 2.0ns\n", "set period 2.0\n"])
def test_missing_or_garbled_period_fails(text):
    with pytest.raises(block.BlockError, match="clock_period") as error:
        block.clock_period(text, "case.sdc")
    print(error.value)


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
