"""The TAP and FILL1 supply bench on stand-in netlists."""

import re
import subprocess
from pathlib import Path

import pytest

from avstore import rules as kit_rules

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "no_logic.sp"
VDD = 1.2


def run_bench(tmp_path, tap_ohms, fill_ohms):
    """The bench with {vdd} set and stand-in cells that leak through one resistor each."""
    cells = [f".subckt TAP VDD VSS\nR1 VDD VSS {tap_ohms:g}\n.ends",
             f".subckt FILL1 VDD VSS\nR1 VDD VSS {fill_ohms:g}\n.ends"]
    text = BENCH.read_text().replace("{vdd}", f"{VDD:g}")
    title, rest = text.split("\n", 1)
    deck = tmp_path / "no_logic.sp"
    deck.write_text(title + "\n" + "\n".join(cells) + "\n" + rest)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=kit_rules.tool_env())
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE))
    if result.returncode or set(figures) != {"tap_supply_pa", "fill1_supply_pa"}:
        pytest.fail(f"bench run failed ({result.returncode}): {result.stdout[-500:]} {result.stderr[-500:]}")
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("current_pa", [0.99, 1.01])
def test_current_just_inside_and_past_the_limit(tmp_path, current_pa):
    ohms = VDD / (current_pa * 1e-12)
    figures = run_bench(tmp_path, ohms, ohms * 3)
    print(f"TAP leaking {current_pa} pA: bench prints {figures}, limit 1 pA")
    assert figures["tap_supply_pa"] == pytest.approx(current_pa, rel=1e-3)
    assert figures["fill1_supply_pa"] == pytest.approx(current_pa / 3, rel=1e-3)


def test_each_figure_belongs_to_its_cell(tmp_path):
    figures = run_bench(tmp_path, 1e20, VDD / 5e-12)
    print(f"only FILL1 leaks 5 pA: {figures}")
    assert figures["tap_supply_pa"] < 1e-6
    assert figures["fill1_supply_pa"] == pytest.approx(5, rel=1e-3)
