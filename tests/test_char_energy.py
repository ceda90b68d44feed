"""INV_1 internal energy against an independent deck."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from avstore import rules as kit_rules
from avstore.char import characterise, grid

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
# the grid point nearest 100 ps and 23 fF
ROW, COLUMN = 2, 4
SLEW = grid.slews()[ROW] * 1e-9
LOAD = grid.loads()[COLUMN] * 1e-12
# straight ramp whose 20-80 % time is the slew
RAMP = SLEW / 0.6
RISE_AT = 100e-12
FALL_AT = 1.6e-9
STOP = 3.2e-9
STEP = 1e-12


def tool(argv, cwd, env=None):
    print("run: " + " ".join(str(arg) for arg in argv), flush=True)
    done = subprocess.run([str(arg) for arg in argv], cwd=cwd, env=env or kit_rules.tool_env(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, f"{argv[0]} failed ({done.returncode}):\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return done


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """A build folder with INV_1's GDS, committed LEF and extracted netlist."""
    root = tmp_path_factory.mktemp("energy")
    build = root / "build"

    # draw the GDS into the temporary build
    env = kit_rules.tool_env()
    env["AVSTORE_BUILD"] = str(build)
    tool([sys.executable, "-m", "avstore.layout", "gds", "INV_1"], ROOT, env)

    # extract from a root that shares the configuration and cells but holds this build
    for name in ("signoff", "cells", "benches"):
        os.symlink(ROOT / name, root / name)
    tool(["signoff", "extract", "signoff/avstore.toml", "INV_1", "-j", "1",
          "--to", build / "extracted", "--out", root / "extract"], root)

    (build / "views").mkdir(parents=True)
    shutil.copyfile(ROOT / "cells" / "INV_1" / "INV_1.lef", build / "views" / "INV_1.lef")
    return build


@pytest.fixture(scope="module")
def engine(build):
    written = characterise.characterise(["INV_1"], [TYPICAL], build, jobs=2)
    figures = json.loads(Path(written[0]).read_text())
    arc = figures["arcs"][0]
    slews, loads = grid.slews(), grid.loads(1.0)
    print(f"engine point ({ROW}, {COLUMN}): slew {slews[ROW]} ns, load {loads[COLUMN]} pF")
    assert slews[ROW] * 1e-9 == pytest.approx(SLEW)
    assert loads[COLUMN] * 1e-12 == pytest.approx(LOAD)
    return {"rise": arc["rise_power"][ROW][COLUMN] * 1e-12, "fall": arc["fall_power"][ROW][COLUMN] * 1e-12,
            "leakage": figures["leakage"]}


def independent_deck(netlist):
    models = kit_rules.kit_path("libs.tech/ngspice/models/cornerMOSlv.lib")
    return f"""INV_1 supply energy at one table point
.lib {models} mos_tt
.include {netlist}
.temp 25
vsupply vdd 0 {VDD}
vground vss 0 0
vdrive a 0 PWL(0 0 {RISE_AT} 0 {RISE_AT + RAMP} {VDD} {FALL_AT} {VDD} {FALL_AT + RAMP} 0)
xinverter a y vdd vss INV_1
cload y 0 {LOAD}
.control
set num_threads=1
tran {STEP} {STOP} 0 {STEP}
wrdata supply.txt i(vsupply) v(y)
dc vdrive 0 {VDD} {VDD}
wrdata leakage.txt i(vsupply) i(vdrive)
.endc
.end
"""


@pytest.fixture(scope="module")
def independent(build):
    folder = build / "independent"
    folder.mkdir()
    shutil.copyfile(kit_rules.kit_path("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / "energy.sp").write_text(independent_deck(build / "extracted" / "INV_1.spice"))
    tool(["ngspice", "-b", "energy.sp"], folder)
    table = np.loadtxt(folder / "supply.txt")
    time, current, output = table[:, 0], table[:, 1], table[:, 3]
    static = np.loadtxt(folder / "leakage.txt")
    supply_leakage = {0: -static[0, 1] * VDD, 1: -static[1, 1] * VDD}
    input_leakage = {0: 0.0, 1: -static[1, 3] * VDD}
    print(f"independent leakage: A low {supply_leakage[0] * 1e12:.2f} pW from VDD, A high "
          f"{supply_leakage[1] * 1e12:.2f} pW from VDD and {input_leakage[1] * 1e12:.2f} pW from A")

    # integrate the supply over each window, less the supply's own leakage in the state after the edge
    found = {"supply_leakage": supply_leakage, "input_leakage": input_leakage}
    for direction, start, end, after in (("fall", RISE_AT / 2, FALL_AT, 1), ("rise", FALL_AT, STOP, 0)):
        inside = (time >= start) & (time <= end)
        supplied = -np.trapezoid(current[inside], time[inside]) * VDD
        leaking = supply_leakage[after]
        load_energy = LOAD * VDD * VDD if direction == "rise" else 0.0
        found[direction] = {"supplied": supplied, "leakage": leaking, "window": end - start,
                            "internal": supplied - leaking * (end - start) - load_energy,
                            "level": output[inside][-1]}
        print(f"independent {direction}: supplied {supplied * 1e15:.4f} fJ, leakage {leaking * 1e12:.2f} pW "
              f"over {(end - start) * 1e12:.0f} ps, load {load_energy * 1e15:.4f} fJ, "
              f"internal {found[direction]['internal'] * 1e15:.4f} fJ, output ends at {output[inside][-1]:.4f} V")
    return found


def test_output_settles(independent):
    print(f"output after its fall {independent['fall']['level']:.4f} V, after its rise "
          f"{independent['rise']['level']:.4f} V, limit 0.024 V from the rail")
    assert abs(independent["fall"]["level"]) < 0.024
    assert abs(independent["rise"]["level"] - VDD) < 0.024


def test_sum_of_edges(engine, independent):
    mine = independent["rise"]["internal"] + independent["fall"]["internal"]
    theirs = engine["rise"] + engine["fall"]
    print(f"rise_power + fall_power: engine {theirs * 1e15:.4f} fJ, independent {mine * 1e15:.4f} fJ, "
          f"difference {abs(theirs - mine) / abs(mine):.2%}, limit 5 %")
    assert theirs == pytest.approx(mine, rel=0.05)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_each_edge(engine, independent, direction):
    # the fall edge is near zero, so each edge is held to 5 % of the pair's sum
    total = abs(independent["rise"]["internal"] + independent["fall"]["internal"])
    mine, theirs = independent[direction]["internal"], engine[direction]
    print(f"{direction}_power: engine {theirs * 1e15:.4f} fJ, independent {mine * 1e15:.4f} fJ, "
          f"difference {abs(theirs - mine) * 1e15:.4f} fJ, limit {0.05 * total * 1e15:.4f} fJ")
    assert abs(theirs - mine) <= 0.05 * total


def test_hand_estimate(build, independent):
    # sum the extracted capacitors that touch Y, and add the load
    wiring = 0.0
    for line in (build / "extracted" / "INV_1.spice").read_text().splitlines():
        fields = line.split()
        if fields and re.match(r"C", fields[0], re.IGNORECASE) and "Y" in fields[1:3]:
            wiring += float(fields[3])
    estimate = (wiring + LOAD) * VDD * VDD
    supplied = independent["rise"]["supplied"]
    print(f"hand estimate: ({wiring * 1e15:.4f} fF wiring + {LOAD * 1e15:g} fF load) x VDD^2 = "
          f"{estimate * 1e15:.4f} fJ, rising-edge supply {supplied * 1e15:.4f} fJ, "
          f"ratio {supplied / estimate:.3f}, limits 1/1.6 to 1.6")
    assert wiring > 0
    assert estimate / 1.6 <= supplied <= estimate * 1.6


def test_leakage(engine, independent):
    for entry in engine["leakage"]:
        level = entry["state"]["A"]
        mine = (independent["supply_leakage"][level] + independent["input_leakage"][level]) * 1e12
        print(f"leakage at A={level}: engine {entry['power']:.3f} pW, independent {mine:.3f} pW, limit 1 %")
        assert entry["power"] == pytest.approx(mine, rel=0.01)
