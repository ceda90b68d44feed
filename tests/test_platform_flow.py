"""A user's netlist through OpenROAD-flow-scripts on the platform alone."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from avstore import rules as kit_rules

ROOT = Path(__file__).resolve().parents[1]
NETLIST = """module two_stage (clk, din, dout);
  input clk, din;
  output dout;
  wire d, q;
  INV_1 first (.A(din), .Y(d));
  DFF_TGMS_1 stage (.CLK(clk), .D(d), .Q(q));
  INV_1 last (.A(q), .Y(dout));
endmodule
"""
SDC = "create_clock -name clk -period 2.0 [get_ports clk]\n"


def test_netlist_reaches_clock_tree_stage(tmp_path):
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow / "Makefile").is_file() or shutil.which("openroad") is None:
        pytest.fail(f"OpenROAD-flow-scripts is not in {flow} or openroad is not on PATH")
    (tmp_path / "two_stage.v").write_text(NETLIST)
    (tmp_path / "two_stage.sdc").write_text(SDC)
    (tmp_path / "config.mk").write_text(
        "export DESIGN_NAME = two_stage\n"
        "export PLATFORM = avstore\n"
        f"export PLATFORM_DIR = {ROOT / 'platform' / 'avstore'}\n"
        f"export VERILOG_FILES = {tmp_path / 'two_stage.v'}\n"
        f"export SYNTH_NETLIST_FILES = {tmp_path / 'two_stage.v'}\n"
        f"export SDC_FILE = {tmp_path / 'two_stage.sdc'}\n"
        "export CORE_UTILIZATION = 15\n")
    environment = kit_rules.tool_env()
    environment["FLOW_HOME"] = str(flow)
    result = subprocess.run(["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={tmp_path / 'config.mk'}",
                             f"WORK_HOME={tmp_path / 'work'}", "NUM_CORES=1", "cts"],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    (tmp_path / "orfs.out").write_text(result.stdout + result.stderr)
    odb = tmp_path / "work" / "results" / "avstore" / "two_stage" / "base" / "4_cts.odb"
    print(f"ORFS exited {result.returncode}; {odb.name} written: {odb.is_file()}")
    assert result.returncode == 0 and odb.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
