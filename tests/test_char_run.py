"""ngspice output parsing and run counts."""

import functools
import re
import shutil
from pathlib import Path

import pytest

from avstore.char import budget, characterise, corners, run
from avstore.char.budget import BudgetError
from avstore.char.deck import Deck
from avstore.char.run import RunError

CASES = Path(__file__).resolve().parent / "cases" / "char"
RECORDED = CASES / "INV_1.A_Y.ngspice.out"
TYPICAL = "typ_1p20V_25C"
FIELDS = ["point"] + [f"{name}{edge}" for edge in (1, 2)
                      for name in ("delay", "slew", "charge", "input", "level")]
FIRST_RESULT = "avstore point=0 "
SECOND_RESULT = "avstore point=1 "


@pytest.fixture
def deck(tmp_path):
    return Deck("INV_1.A_Y", tmp_path / "A_Y", "", 2, FIELDS)


@pytest.fixture
def recorded():
    # drop the title line, which says the file is a recording
    return RECORDED.read_text().split("\n", 1)[1]


def replace_line(text, start, new):
    lines = text.split("\n")
    found = [number for number, line in enumerate(lines) if line.lstrip().startswith(start)]
    assert found, f"no line starts with {start!r}"
    lines[found[0]] = new(lines[found[0]])
    return "\n".join(lines)


def expect_failure(deck, stdout, stderr="", status=0, says=None):
    with pytest.raises(RunError, match=says) as error:
        run.parse(deck, stdout, stderr, status)
    print(f"error: {error.value}")
    assert str(deck.path) in str(error.value)


def test_recorded_output(deck, recorded):
    points, peak = run.parse(deck, recorded, "", 0)
    print(f"recorded output: {len(points)} points of 2, peak {peak} MB")
    assert [point["point"] for point in points] == [0.0, 1.0]
    assert list(points[0]) == FIELDS
    assert points[0]["delay1"] == pytest.approx(1.84412e-11)
    assert points[1]["charge2"] == pytest.approx(-3.17172e-14)
    assert peak == pytest.approx(23.605)


def test_missing_output(deck):
    expect_failure(deck, "", says="0 points returned, 2 expected")


@pytest.mark.parametrize("change, says", [
    (lambda line: re.sub(r"delay1=\S+", "delay1=1.8O4E-11", line), "not a number"),
    (lambda line: re.sub(r"delay1=\S+", "delay1=", line), "not a number"),
    (lambda line: re.sub(r" slew1=\S+", "", line), "fields"),
    (lambda line: line + " leak1=1e-12", "fields"),
    (lambda line: line.replace(" slew1=", " delay1=1e-11 slew1="), "garbled"),
    (lambda line: line.replace("slew1=", "slew1 "), "garbled"),
], ids=["letter", "empty", "missing", "extra", "duplicated", "no_equals"])
def test_garbled_result_line(deck, recorded, change, says):
    text = replace_line(recorded, FIRST_RESULT, change)
    expect_failure(deck, text, says=says)


def test_unknown_line(deck, recorded):
    text = replace_line(recorded, "Using SPARSE", lambda line: line + "\nWarning: vsrc VA: breakpoint moved")
    expect_failure(deck, text, says="not understood")


def test_failed_measure(deck, recorded):
    # ngspice prints the whole measure with failed! after it, and an empty value follows
    text = replace_line(recorded, "delay1 ", lambda line: " meas tran delay1 trig v(A) val=0.6 rise=1 "
                        "targ v(Y) val=0.6 fall=1 failed!")
    expect_failure(deck, text, says="failed!")


def test_stderr_text(deck, recorded):
    expect_failure(deck, recorded, stderr="\nError: &delay1: no such variable.\n", says="stderr")


def test_completed_gmin_stepping(deck, recorded):
    stderr = f"{run.GMIN_START}\n{run.GMIN_DONE}\n{run.GMIN_START}\n{run.GMIN_DONE}\n"
    points, _ = run.parse(deck, recorded, stderr, 0)
    print(f"two completed gmin steppings: {len(points)} points")
    assert len(points) == 2


@pytest.mark.parametrize("stderr", [
    f"{run.GMIN_START}\n",
    f"{run.GMIN_DONE}\n",
    f"{run.GMIN_START}\n{run.GMIN_START}\n{run.GMIN_DONE}\n",
    f"{run.GMIN_START}\nNote: Starting source stepping\n",
])
def test_unfinished_gmin_stepping(deck, recorded, stderr):
    expect_failure(deck, recorded, stderr=stderr)


def test_nonzero_status(deck, recorded):
    expect_failure(deck, recorded, status=1, says="status 1")


def test_one_result_fewer(deck, recorded):
    text = replace_line(recorded, SECOND_RESULT, lambda line: "")
    expect_failure(deck, text, says="1 points returned, 2 expected")


def test_missing_program_size(deck, recorded):
    text = replace_line(recorded, "Maximum ngspice program size", lambda line: "")
    expect_failure(deck, text, says="program size")


@pytest.fixture
def budget_file(tmp_path):
    def write(text):
        path = tmp_path / "budget.toml"
        path.write_text(text)
        return path
    return write


def test_budget_at_and_over_limit(budget_file):
    path = budget_file("[combinational]\nmax_runs = 51\n")
    assert budget.check("combinational", TYPICAL, 51, path=path) == 51
    print("51 runs of 51: passed")
    with pytest.raises(BudgetError, match="plans 52 ngspice runs, over its budget of 51") as error:
        budget.check("combinational", TYPICAL, 52, path=path)
    print(f"52 runs of 51: {error.value}")


@pytest.mark.parametrize("text, says", [
    ("[sequential]\nmax_runs = 51\n", "no max_runs for step combinational"),
    ("[combinational]\nmax_runs = \"51\"\n", "no max_runs for step combinational"),
    ("[combinational]\nruns = 51\n", "no max_runs for step combinational"),
    ("[combinational\nmax_runs = 51\n", "not readable"),
    ("[combinational]\nmax_runs = 51\nmax_runs = 52\n", "not readable"),
], ids=["other_step", "text_count", "other_key", "open_bracket", "twice"])
def test_budget_file_faults(budget_file, text, says):
    path = budget_file(text)
    with pytest.raises(BudgetError, match=says) as error:
        budget.check("combinational", TYPICAL, 1, path=path)
    print(f"{text.splitlines()}: {error.value}")
    assert str(path) in str(error.value)


def test_budget_file_missing(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(BudgetError, match="not found") as error:
        budget.check("combinational", TYPICAL, 1, path=path)
    print(f"missing file: {error.value}")


def test_kit_budget_has_combinational():
    limit = budget.limits()["combinational"]["max_runs"]
    print(f"budget.toml: combinational max_runs = {limit}")
    assert isinstance(limit, int) and limit > 0


@pytest.fixture
def small_build(tmp_path):
    """A build folder holding only the INV_1 stand-in netlist."""
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copyfile(CASES / "INV_1.spice", build / "extracted" / "INV_1.spice")
    return build


@pytest.fixture
def tight_budget(small_build, budget_file):
    corner = corners.get(TYPICAL)
    planned = characterise.plan(["INV_1"], corner, small_build)
    runs = sum(deck.analyses for _, decks in planned.values() for deck in decks)
    print(f"INV_1 plans {runs} runs; the budget allows {runs - 1}")
    return budget_file(f"[combinational]\nmax_runs = {runs - 1}\n")


@pytest.fixture
def tripwire(monkeypatch):
    """Record every deck handed to ngspice, and stop it there."""
    started = []

    def refuse(deck):
        started.append(deck.label)
        raise RuntimeError(f"ngspice run started for {deck.label}")
    monkeypatch.setattr(run, "run_one", refuse)
    return started


def check_no_run(small_build, started):
    written = sorted(str(path.relative_to(small_build)) for path in small_build.rglob("*"))
    print(f"ngspice runs started: {started}; build holds {written}")
    assert not started
    assert not (small_build / "char").exists()


def test_characterise_over_budget_patched_path(monkeypatch, small_build, tight_budget, tripwire):
    monkeypatch.setattr(budget, "BUDGET", tight_budget)
    with pytest.raises(BudgetError, match="over its budget") as error:
        characterise.characterise(["INV_1"], TYPICAL, small_build, jobs=1)
    print(f"characterise: {error.value}")
    check_no_run(small_build, tripwire)


def test_characterise_over_budget(monkeypatch, small_build, tight_budget, tripwire):
    monkeypatch.setattr(budget, "check", functools.partial(budget.check, path=tight_budget))
    with pytest.raises(BudgetError, match="over its budget") as error:
        characterise.characterise(["INV_1"], TYPICAL, small_build, jobs=1)
    print(f"characterise: {error.value}")
    check_no_run(small_build, tripwire)
