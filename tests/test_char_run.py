"""ngspice output parsing and run counts."""

import functools
import re
import shutil
from pathlib import Path

import pytest

from avstore.char import __main__ as char_main
from avstore.char import budget, characterise, corners, run
from avstore.char.budget import BudgetError
from avstore.char.deck import Deck
from avstore.char.run import RunError

CASES = Path(__file__).resolve().parent / "cases" / "char"
RECORDED = CASES / "INV_1.A_Y.ngspice.out"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CORNERS = [TYPICAL, SLOW]
NAMES = ["INV_1", "DFF_TGMS_1"]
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


def test_budget_at_and_over_count(budget_file):
    path = budget_file("[characterisation]\nmax_runs = 51\n")
    parts = {f"{TYPICAL}/INV_1": 30, f"{SLOW}/INV_1": 21}
    assert budget.check("characterisation", parts, path=path) == 51
    print(f"{parts}: 51 runs of 51 passed")
    parts[f"{SLOW}/INV_1"] += 1
    with pytest.raises(BudgetError, match="plans 52 ngspice runs, over its count of 51") as error:
        budget.check("characterisation", parts, path=path)
    print(f"{parts}: {error.value}")


@pytest.mark.parametrize("text, says", [
    ("[signoff]\nmax_runs = 51\n", "no max_runs .* for stage characterisation"),
    ("[characterisation]\nmax_runs = \"51\"\n", "no max_runs .* for stage characterisation"),
    ("[characterisation]\nmax_runs = 51.0\n", "no max_runs .* for stage characterisation"),
    ("[characterisation]\nmax_runs = true\n", "no max_runs .* for stage characterisation"),
    ("[characterisation]\nmax_runs = 0\n", "no max_runs .* for stage characterisation"),
    ("[characterisation]\nruns = 51\n", "no max_runs .* for stage characterisation"),
    ("characterisation = 51\n", "no max_runs .* for stage characterisation"),
    ("[characterisation\nmax_runs = 51\n", "not readable"),
    ("[characterisation]\nmax_runs = 51\nmax_runs = 52\n", "not readable"),
    ("", "no max_runs .* for stage characterisation"),
], ids=["other_stage", "text_count", "float_count", "boolean_count", "zero_count", "other_key", "no_table",
        "open_bracket", "twice", "empty"])
def test_budget_file_faults(budget_file, text, says):
    path = budget_file(text)
    with pytest.raises(BudgetError, match=says) as error:
        budget.check("characterisation", {f"{TYPICAL}/INV_1": 1}, path=path)
    print(f"{text.splitlines()}: {error.value}")
    assert str(path) in str(error.value)


def test_budget_file_missing(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(BudgetError, match="not found") as error:
        budget.check("characterisation", {f"{TYPICAL}/INV_1": 1}, path=path)
    print(f"missing file: {error.value}")


def test_unknown_stage_in_the_kit_budget():
    with pytest.raises(BudgetError, match="for stage characterization") as error:
        budget.check("characterization", {f"{TYPICAL}/INV_1": 1})
    print(f"misspelt stage: {error.value}")


@pytest.mark.parametrize("runs", [-1, 1.5, None], ids=["negative", "fraction", "none"])
def test_budget_part_that_is_no_count(budget_file, runs):
    path = budget_file("[characterisation]\nmax_runs = 51\n")
    with pytest.raises(BudgetError, match="not a count") as error:
        budget.check("characterisation", {f"{TYPICAL}/INV_1": 10, f"{SLOW}/INV_1": runs}, path=path)
    print(f"part of {runs!r} runs: {error.value}")


@pytest.fixture
def small_build(tmp_path):
    """A build folder holding only the INV_1 and DFF_TGMS_1 stand-in netlists."""
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copyfile(CASES / "INV_1.spice", build / "extracted" / "INV_1.spice")
    shutil.copyfile(CASES / "sequential" / "DFF_TGMS_1.spice", build / "extracted" / "DFF_TGMS_1.spice")
    return build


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


def planned_alone(names, build):
    """Runs of each cell at each corner, each planned on its own."""
    found = {}
    for corner_name in CORNERS:
        for name in names:
            planned = characterise.plan([name], corners.get(corner_name), build)
            found[f"{corner_name}/{name}"] = sum(characterise.planned_runs(deck) for deck in planned[name][1])
    return found


@pytest.fixture
def shared(small_build):
    """Runs of two cells at two corners, each planned on its own, and FO4's at each corner."""
    alone = {}
    for corner_name in CORNERS:
        for name in NAMES:
            planned = characterise.plan([name], corners.get(corner_name), small_build)
            alone[f"{corner_name}/{name}"] = sum(characterise.planned_runs(deck) for deck in planned[name][1])
    reserved = {f"{corner_name}/fo4": 1 for corner_name in CORNERS}
    total = sum(alone.values()) + sum(reserved.values())
    print(f"planned alone: {alone}, reserved {reserved}, {total} in all")
    assert len(alone) == 4 and min(alone.values()) > 0
    return reserved, total


def characterise_stage(small_build, reserved):
    characterise.characterise(NAMES, CORNERS, small_build, jobs=1, reserved=reserved)


def test_stage_one_run_over_its_count(monkeypatch, small_build, budget_file, shared, tripwire):
    reserved, total = shared
    monkeypatch.setattr(budget, "BUDGET", budget_file(f"[characterisation]\nmax_runs = {total - 1}\n"))
    with pytest.raises(BudgetError, match=f"plans {total} ngspice runs, over its count of {total - 1}") as error:
        characterise_stage(small_build, reserved)
    print(f"count {total - 1}: {error.value}")
    check_no_run(small_build, tripwire)


def test_stage_at_its_count_starts(monkeypatch, small_build, budget_file, shared, tripwire):
    """The sum of the cells and corners planned alone is exactly what the stage needs."""
    reserved, total = shared
    path = budget_file(f"[characterisation]\nmax_runs = {total}\n")
    monkeypatch.setattr(budget, "check", functools.partial(budget.check, path=path))
    with pytest.raises(RuntimeError, match="ngspice run started"):
        characterise_stage(small_build, reserved)
    print(f"count {total}: ngspice runs started for {tripwire}")
    assert tripwire


def test_stage_with_a_garbled_budget_file(monkeypatch, small_build, budget_file, shared, tripwire):
    reserved, _ = shared
    monkeypatch.setattr(budget, "BUDGET", budget_file("[characterisation]\nmax_runs = \n"))
    with pytest.raises(BudgetError, match="not readable") as error:
        characterise_stage(small_build, reserved)
    print(f"garbled file: {error.value}")
    check_no_run(small_build, tripwire)


@pytest.mark.parametrize("argv", [["run", "--corner", SLOW, "INV_1", "TAP"], ["run", "INV_1", "TAP", "--corner", SLOW]],
                         ids=["corner_first", "cells_first"])
def test_run_command_takes_corner_and_cells_in_any_order(monkeypatch, argv):
    called = []
    monkeypatch.setattr(characterise, "characterise", lambda *args, **keywords: called.append((args, keywords)))
    status = char_main.main(argv)
    print(f"{argv}: status {status}, characterise called with {called}")
    assert status == 0
    (names, corner_names, _), keywords = called[0]
    assert (names, corner_names) == (["INV_1", "TAP"], [SLOW])
    assert keywords["reserved"] == {f"{SLOW}/fo4": 1}
