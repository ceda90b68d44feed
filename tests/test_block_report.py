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
    assert found["setup"] == pytest.approx(0.7842) and found["hold"] == pytest.approx(0.0459)
    assert found["power"] == pytest.approx(2.530317e-4) and found["instances"] == 181
    # the greater end of each range: 3.271 fF of pins and 3.160 fF of wire
    assert found["clock_capacitance"] == pytest.approx(6.431e-15)


def test_clock_tree_read_back():
    found = block.parse_analysis(OUTPUT, "case")
    least, greatest = found["latency"]
    print(f"rising latency {least} to {greatest} ns, skew {found['skew']} ns, tree {found['tree']}")
    # the rise -> rise section, not the fall -> fall one below it (0.2259 to 0.2303 ns)
    assert (least, greatest) == (pytest.approx(0.2169), pytest.approx(0.2213))
    assert found["skew"] == pytest.approx(greatest - least, abs=1e-4)
    assert found["tree"] == {"BUF_2": 4}
    assert found["cells"]["BUF_2"] == (16, pytest.approx(8.064)) and found["cells"]["TAP"][0] == 35


def test_clock_power_by_hand():
    period = block.clock_period(SDC.read_text(), SDC)
    figures = block.corner_figures(OUTPUT, "case", 1.08, period)
    text = block.report({SLOW: figures}, "0000000", period, 65)
    row = text.split(f"   * - {SLOW}\n", 1)[1].splitlines()[:6]
    printed = float(row[5].split("-", 1)[1])
    # 6.431 fF x (1.08 V)^2 / 2 ns
    hand = 3.751e-6
    print(f"clock net at 1.08 V and a {period:g} ns period: corner_figures {figures['clock_power'] * 1e6:.3f} uW, "
          f"report {printed:g} uW, by hand {hand * 1e6:.3f} uW")
    assert figures["clock_power"] == pytest.approx(hand, rel=1e-3)
    assert printed == pytest.approx(hand * 1e6, abs=0.05)


def test_filled_area_by_hand():
    period = block.clock_period(SDC.read_text(), SDC)
    text = block.report({SLOW: block.corner_figures(OUTPUT, "case", 1.08, period)}, "0000000", period, 65)
    line = next(line for line in text.splitlines() if line.startswith("The core is"))
    # every cell but the 84 FILL1: 16 x 8.064 + 4 x 22.5792 + 8 x 48.384 + 8 x 43.5456 + 20 x 4.8384
    # + 2 x 9.6768 + 35 x 4.8384 + 4 x 6.4512 = 1266.0 um2 of 1401.5 um2
    print(line)
    assert "1266.0 um2" in line and "(90.3 %)" in line


@pytest.mark.parametrize("text", ["set clock_period\n", "set clock_period 2.0ns\n", "set period 2.0\n"])
def test_missing_or_garbled_period_fails(text):
    with pytest.raises(block.BlockError, match="clock_period") as error:
        block.clock_period(text, "case.sdc")
    print(error.value)


@pytest.mark.parametrize("text", ["export CORE_UTILISATION = 65\n", "export CORE_UTILIZATION = 65%\n"])
def test_missing_or_garbled_utilisation_fails(text):
    with pytest.raises(block.BlockError, match="CORE_UTILIZATION") as error:
        block.core_utilisation(text, "config.mk")
    print(error.value)


@pytest.mark.parametrize("line", ["worst slack min", "Total ", " Pin capacitance", " Wire capacitance", "instances",
                                  "rise -> rise", "core area", "cell ", "tree "])
def test_missing_figure_fails(line):
    text = "\n".join(row for row in OUTPUT.splitlines() if not row.startswith(line))
    with pytest.raises(block.BlockError) as error:
        block.parse_analysis(text, "case")
    print(error.value)


def test_garbled_figure_fails():
    with pytest.raises(block.BlockError) as error:
        block.parse_analysis(OUTPUT.replace("worst slack max 0.7842", "worst slack max INF.x"), "case")
    print(error.value)


def test_lost_cell_fails():
    with pytest.raises(block.BlockError, match="do not add up") as error:
        block.parse_analysis(OUTPUT.replace("cell INV_4 2 ", "cell INV_4 1 "), "case")
    print(error.value)
