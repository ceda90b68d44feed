"""Run counts of each stage."""

import tomllib
from pathlib import Path

from avstore.char import CharError

BUDGET = Path(__file__).resolve().parent / "budget.toml"


class BudgetError(CharError):
    pass


def limits(path=None):
    path = Path(path or BUDGET)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BudgetError(f"run budget {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"run budget {path} is not readable: {error}") from None
    return table


def count(stage, path=None):
    """The most ngspice runs that a stage may plan."""
    path = Path(path or BUDGET)
    entry = limits(path).get(stage)
    limit = entry.get("max_runs") if isinstance(entry, dict) else None
    if type(limit) is not int or limit < 1:
        raise BudgetError(f"run budget {path} has no max_runs of one run or more for stage {stage}")
    return limit


def check(stage, parts, path=None):
    """Stop a stage before its first ngspice run when its parts together plan more runs than its count.

    parts maps a label, such as a cell at a corner, to the runs that it plans. Returns the total.
    """
    path = Path(path or BUDGET)
    limit = count(stage, path)
    if not parts:
        raise BudgetError(f"stage {stage} was checked with no parts")
    for label, runs in parts.items():
        if type(runs) is not int or runs < 0:
            raise BudgetError(f"stage {stage}: {label} plans {runs!r} runs, not a count")
    total = sum(parts.values())
    for label, runs in parts.items():
        print(f"budget: {stage}: {label} plans {runs}", flush=True)
    if total > limit:
        largest = ", ".join(f"{label} {runs}" for label, runs in sorted(parts.items(), key=lambda item: -item[1])[:3])
        raise BudgetError(f"stage {stage} plans {total} ngspice runs, over its count of {limit} in {path} "
                          f"(largest: {largest})")
    print(f"budget: {stage}: {total} runs planned of {limit} allowed, {limit - total} left", flush=True)
    return total
