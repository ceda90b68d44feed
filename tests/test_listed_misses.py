"""Listed misses that cannot run."""

import ast
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MISSES = [
    ("test_char_compare.py", "test_opensta_power_near_bench"),
    ("test_char_statetable.py", "test_reset_pulse_width_is_listed"),
]
# the comparison bench's energy run needs the flip-flop and its load, and nothing else of build/
KEPT_NETLISTS = ("DFF_TGMS_1", "INV_1")
KEPT_TOOLS = ("ngspice",)
# the reset pulse width miss is run at both corners
CASES = 3


def test_listed_miss_that_cannot_run_fails(tmp_path):
    # copy the tests beside the package, without sta, the Liberty files or CEL2_1's netlist
    root = tmp_path / "root"
    (root / "tests").mkdir(parents=True)
    (root / "avstore").symlink_to(ROOT / "avstore")
    (root / "tests" / "cases").symlink_to(ROOT / "tests" / "cases")
    for name in ["conftest.py", *sorted({name for name, _ in MISSES})]:
        shutil.copy(ROOT / "tests" / name, root / "tests" / name)
    (root / "build" / "extracted").mkdir(parents=True)
    for name in KEPT_NETLISTS:
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist} not built; run make extract")
        (root / "build" / "extracted" / netlist.name).symlink_to(netlist)
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in KEPT_TOOLS:
        found = shutil.which(name)
        if found is None:
            pytest.fail(f"{name} is not on PATH")
        (tools / name).symlink_to(found)

    # run the listed misses alone and read each case's outcome
    report = tmp_path / "report.xml"
    nodes = [f"tests/{name}::{test}" for name, test in MISSES]
    print("running " + " ".join(nodes), flush=True)
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           f"--junitxml={report}", *nodes], cwd=root, capture_output=True, text=True,
                          env={**os.environ, "PATH": str(tools)}, timeout=300)
    if not report.is_file():
        pytest.fail(f"pytest wrote no report, exit {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    outcomes = {}
    for case in ElementTree.parse(report).iter("testcase"):
        ends = [child for child in case if child.tag in ("failure", "error", "skipped")]
        outcome = ends[0].tag if ends else "passed"
        if outcome == "skipped" and ends[0].get("type") == "pytest.xfail":
            outcome = "xfailed"
        message = (ends[0].get("message") or "").splitlines()[0][-120:] if ends else ""
        outcomes[f"{case.get('classname')}.{case.get('name')}"] = outcome
        print(f"{case.get('name')}: {outcome} {message}")
    print(f"pytest exit {done.returncode}: {len(outcomes)} cases, {CASES} expected, every one a failure")
    assert len(outcomes) == CASES and set(outcomes.values()) == {"failure"}, done.stdout[-3000:]


def test_every_listed_miss_names_its_exception():
    found = {}
    for path in sorted((ROOT / "tests").glob("test_*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Call) and ast.unparse(node.func) == "pytest.mark.xfail":
                keywords = {keyword.arg: ast.unparse(keyword.value) for keyword in node.keywords}
                found[f"{path.name} line {node.lineno}"] = keywords
    for place, keywords in found.items():
        print(f"{place}: strict {keywords.get('strict')}, raises {keywords.get('raises')}")
    wrong = [place for place, keywords in found.items()
             if keywords.get("strict") != "True" or keywords.get("raises") != "AssertionError"]
    assert found and not wrong, f"xfail without strict=True and raises=AssertionError: {wrong}"
