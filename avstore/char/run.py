"""ngspice runs in a pool."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from avstore import rules as kit_rules
from avstore.char import CharError
from avstore.char.deck import RESULT

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KNOWN = [re.compile(pattern) for pattern in (
    r"",
    r"Note: No compatibility mode selected!",
    r"Circuit: .*",
    r"Reset re-loads circuit .*",
    rf"Doing analysis at TEMP = {NUMBER} and TNOM = {NUMBER}",
    r"Using SPARSE 1\.3 as Direct Linear Solver",
    r"No\. of Data Rows : \d+",
    rf"Reference value : +{NUMBER}",
    r"Note: Simulation executed from \.control section ?",
    rf"\w+ += +{NUMBER}(?: +(?:targ|trig|from|to|at)= +{NUMBER})*",
    rf"(?:Total DRAM available|DRAM currently available|Current ngspice program size|"
    rf"Shared ngspice pages|Text \(code\) pages|Library pages) = +{NUMBER} MB\.",
    rf"Stack = +{NUMBER} bytes\.",
)]
# a failed measure that a deck lists in may_fail leaves its sentinel, and the deck judges it
MEASURE_FAILED = re.compile(r"meas tran (\w+) .* failed!")
MEASURE_ERROR = re.compile(r"Error: measure +(\w+) +\S.*")
GMIN_START = "Note: Starting dynamic gmin stepping"
GMIN_DONE = "Note: Dynamic gmin stepping completed"
PEAK = re.compile(rf"Maximum ngspice program size = +({NUMBER}) MB\.")
FAILURE = re.compile(r"failed!|error|timestep too small|singular matrix|no convergence|"
                     r"not converge|gmin stepping|source stepping", re.IGNORECASE)


class RunError(CharError):
    pass


@dataclass
class Run:
    deck: object
    points: list
    memory_mb: float
    seconds: float


def parse(deck, stdout, stderr, status):
    """Points from one run's output; any unknown or failing line fails the deck."""
    where = f"deck {deck.path}"
    may_fail = getattr(deck, "may_fail", set())
    if status != 0:
        raise RunError(f"{where}: ngspice exited with status {status}")
    # a bistable cell's operating point may need gmin stepping; only a completed one is accepted
    stepping = 0
    for line in stderr.splitlines():
        text = line.strip()
        if text == GMIN_START and stepping == 0:
            stepping = 1
        elif text == GMIN_DONE and stepping == 1:
            stepping = 0
        elif _listed_failure(MEASURE_ERROR, text, may_fail):
            continue
        elif text:
            raise RunError(f"{where}: ngspice wrote to stderr: {text}")
    if stepping:
        raise RunError(f"{where}: gmin stepping did not complete")
    points = []
    peak = None
    for number, line in enumerate(stdout.splitlines(), 1):
        text = line.strip()
        if _listed_failure(MEASURE_FAILED, text, may_fail):
            continue
        if FAILURE.search(text):
            raise RunError(f"{where}: line {number}: {text}")
        size = PEAK.fullmatch(text)
        if size:
            peak = float(size.group(1))
        elif text.startswith(RESULT + " ") or text == RESULT:
            points.append(_point(where, number, text, deck.fields))
        elif not any(pattern.fullmatch(text) for pattern in KNOWN):
            raise RunError(f"{where}: line {number} not understood: {text}")
    if len(points) != deck.analyses:
        raise RunError(f"{where}: {len(points)} points returned, {deck.analyses} expected")
    if peak is None:
        raise RunError(f"{where}: ngspice did not report its program size")
    return points, peak


def _listed_failure(pattern, text, may_fail):
    found = pattern.fullmatch(text)
    return bool(found) and found.group(1) in may_fail


def _point(where, number, text, fields):
    values = {}
    for item in text.split()[1:]:
        key, separator, value = item.partition("=")
        if not separator or key in values:
            raise RunError(f"{where}: line {number}: garbled result {item!r}")
        try:
            values[key] = float(value)
        except ValueError:
            raise RunError(f"{where}: line {number}: {key} is not a number: {value!r}") from None
    if list(values) != list(fields):
        raise RunError(f"{where}: line {number}: fields {list(values)}, expected {list(fields)}")
    return values


def run_one(deck):
    path = deck.write()
    stdout_path = deck.folder / "ngspice.out"
    stderr_path = deck.folder / "ngspice.err"
    with open(stdout_path, "w") as stdout, open(stderr_path, "w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=deck.folder, stdout=stdout,
                                   stderr=stderr, stdin=subprocess.DEVNULL, env=kit_rules.tool_env())
        _, wait_status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(wait_status)
    points, peak = parse(deck, stdout_path.read_text(errors="replace"),
                   stderr_path.read_text(errors="replace"), process.returncode)
    return Run(deck, points, peak, usage.ru_utime + usage.ru_stime)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_all(decks, jobs=None):
    """Run every deck, as many at once as there are cores; the first failure stops the step."""
    if not decks:
        return {}
    names = [deck.label for deck in decks]
    if len(set(str(deck.folder) for deck in decks)) != len(decks):
        raise RunError("two decks share a run folder: " + ", ".join(names))
    pool = ThreadPoolExecutor(max_workers=jobs or workers())
    try:
        futures = {deck.label: pool.submit(run_one, deck) for deck in decks}
        runs = {}
        for name, future in futures.items():
            run = future.result()
            runs[name] = run
            print(f"char: {name}: {len(run.points)} points, {run.seconds:.1f} s, "
                  f"{run.memory_mb:.1f} MB", flush=True)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return runs
