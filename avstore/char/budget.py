"""Run counts of each characterisation step."""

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


def check(step, corner, runs, path=None):
    """Stop a step before it starts when it plans more ngspice runs than its budget."""
    path = Path(path or BUDGET)
    table = limits(path)
    entry = table.get(step)
    if not isinstance(entry, dict) or not isinstance(entry.get("max_runs"), int):
        raise BudgetError(f"run budget {path} has no max_runs for step {step}")
    if runs > entry["max_runs"]:
        raise BudgetError(f"step {step} at {corner} plans {runs} ngspice runs, "
                          f"over its budget of {entry['max_runs']} ({path})")
    print(f"char: {step} at {corner}: {runs} runs of {entry['max_runs']} allowed", flush=True)
    return runs
