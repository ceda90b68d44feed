"""A user's RTL through OpenROAD-flow-scripts on the platform alone."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from avstore import rules as kit_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"
DESIGN = "registers"
# cells of the routed database by master, the masters that drive clock nets, and the tie outputs in use
QUERY = """read_db {odb}
set block [ord::get_db_block]
foreach inst [$block getInsts] {{
  puts "cell [[$inst getMaster] getName]"
  foreach iterm [$inst getITerms] {{
    set net [$iterm getNet]
    if {{$net eq "NULL" || ![$iterm isOutputSignal]}} {{
      continue
    }}
    if {{[$net getSigType] eq "CLOCK"}} {{
      puts "clock driver [[$inst getMaster] getName]"
    }}
    puts "output [[$inst getMaster] getName] [[$iterm getMTerm] getName]"
  }}
}}
exit
"""


def run_flow(folder, flow):
    (folder / "config.mk").write_text(
        f"export DESIGN_NAME = {DESIGN}\n"
        "export PLATFORM = avstore\n"
        f"export PLATFORM_DIR = {ROOT / 'platform' / 'avstore'}\n"
        f"export VERILOG_FILES = {CASES / 'registers.v'}\n"
        f"export SDC_FILE = {CASES / 'registers.sdc'}\n"
        "export CORE_UTILIZATION = 30\n")
    environment = kit_rules.tool_env()
    environment["FLOW_HOME"] = str(flow)
    start = time.monotonic()
    result = subprocess.run(["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={folder / 'config.mk'}",
                             f"WORK_HOME={folder / 'work'}", "NUM_CORES=2", "route"],
                            cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "orfs.out").write_text(result.stdout + result.stderr)
    print(f"ORFS synthesis to routing exited {result.returncode} after {time.monotonic() - start:.0f} s")
    return result


def test_rtl_is_synthesised_clocked_and_routed(tmp_path):
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow / "Makefile").is_file() or shutil.which("openroad") is None:
        pytest.fail(f"OpenROAD-flow-scripts is not in {flow} or openroad is not on PATH")
    result = run_flow(tmp_path, flow)
    base = tmp_path / "work" / "results" / "avstore" / DESIGN / "base"
    odb = base / "5_route.odb"
    assert result.returncode == 0 and odb.is_file(), result.stdout[-2000:] + result.stderr[-2000:]

    synthesised = (base / "1_2_yosys.v").read_text()
    mapped = sorted(set(re.findall(r"^\s*(\w+) \S+\s+\($", synthesised, re.MULTILINE)))
    print(f"Yosys mapped the RTL to {mapped}")
    assert {"DFF_TGMS_1", "TIEHL"} <= set(mapped) and set(mapped) & {"INV_1", "INV_4"}

    route_log = (tmp_path / "work" / "logs" / "avstore" / DESIGN / "base" / "5_2_route.log").read_text()
    violations = re.findall(r"Number of violations = (\d+)", route_log)
    print(f"detailed routing violations after each pass: {violations}")
    assert violations and int(violations[-1]) == 0

    script = tmp_path / "query.tcl"
    script.write_text(QUERY.format(odb=odb))
    query = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                           env=kit_rules.tool_env())
    assert query.returncode == 0, query.stdout[-2000:] + query.stderr[-2000:]
    cells = re.findall(r"^cell (\w+)$", query.stdout, re.MULTILINE)
    counts = {name: cells.count(name) for name in sorted(set(cells))}
    drivers = set(re.findall(r"^clock driver (\w+)$", query.stdout, re.MULTILINE))
    outputs = set(re.findall(r"^output (\w+ \w+)$", query.stdout, re.MULTILINE))
    print(f"routed cells {counts}; clock nets driven by {sorted(drivers)}; tie outputs in use "
          f"{sorted(pin for pin in outputs if pin.startswith('TIEHL'))}")
    assert counts.get("DFF_TGMS_1", 0) + counts.get("DFF_IPP_1", 0) == 4
    assert drivers == {"BUF_2"}
    assert {"TIEHL HI", "TIEHL LO"} <= outputs
    assert counts.get("TAP", 0) and counts.get("FILL1", 0)
