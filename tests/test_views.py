"""Build folder and committed views."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["FILL1", "INV_1", "TAP"]
RUN_LIMIT = 120
SKIPPED = {".git", ".venv", "__pycache__", ".pytest_cache"}


def snapshot():
    """Size and modification time of every file in the work tree."""
    files = {}
    for folder, subfolders, names in os.walk(ROOT):
        subfolders[:] = [name for name in subfolders if name not in SKIPPED]
        for name in names:
            path = Path(folder) / name
            files[path] = (path.stat().st_size, path.stat().st_mtime_ns)
    return files


def run_step(step, env):
    result = subprocess.run([sys.executable, "-m", "avstore.layout", step], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=RUN_LIMIT)
    print(f"{step}: exit {result.returncode}\n{result.stdout}{result.stderr}")
    assert result.returncode == 0, \
        f"python -m avstore.layout {step} exited {result.returncode}:\n{result.stdout}{result.stderr}"
    return result.stdout


def test_lef_step_writes_only_the_build_folder(tmp_path):
    build = tmp_path / "build"
    home = tmp_path / "home"
    home.mkdir()
    env = dict(os.environ, AVSTORE_BUILD=str(build), HOME=str(home), PDK="nokit",
               PYTHONDONTWRITEBYTECODE="1")

    # record the committed views and the whole work tree
    views = [ROOT / "cells" / name / f"{name}.lef" for name in CELLS] + [ROOT / "lef" / "avstore.lef"]
    missing = [str(path) for path in views if not path.is_file()]
    assert not missing, f"committed views missing before the run: {missing}"
    before = {path: path.read_bytes() for path in views}
    tree = snapshot()

    # run the gds step, then the lef step
    output = run_step("gds", env) + run_step("lef", env)
    for name in CELLS:
        assert f"lef: {name}" in output, f"lef step did not report {name}:\n{output}"

    # check the committed views byte for byte
    changed = [str(path.relative_to(ROOT)) for path in views if path.read_bytes() != before[path]]
    assert not changed, f"the lef step wrote over committed views {changed}"

    # check the new files are under the build folder
    built = [build / "gds" / f"{name}.gds" for name in CELLS]
    built += [build / "views" / f"{name}.lef" for name in CELLS]
    built.append(build / "views" / "avstore.lef")
    missing = [str(path) for path in built if not path.is_file()]
    assert not missing, f"not written under {build}: {missing}"

    # check that nothing else in the tree was written, its own build folder included
    after = snapshot()
    touched = sorted(str(path.relative_to(ROOT)) for path in set(tree) | set(after)
                     if tree.get(path) != after.get(path))
    assert not touched, f"the build wrote into the work tree: {touched}"
