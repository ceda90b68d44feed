"""Kit paths, rule table and tool environment."""

from pathlib import Path

import pytest

from avstore import rules as kit_rules
from avstore import template as row_template
from avstore.layout import magic, source

ROOT = Path(__file__).resolve().parents[1]
RULES = Path(__file__).resolve().parent / "cases" / "rules"
KIT = "ihp-sg13g2"
TABLE = "sg13g2_tech_default.json"


def pdk_root_empty(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "")


def pdk_root_unset(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)


def pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def kit_without_table(monkeypatch, tmp_path):
    (tmp_path / KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


KIT_CASES = {
    "kit-nokit": ({"kit": "nokit"}, None, ["nokit", "PDK_ROOT"]),
    "pdk-root-empty": ({}, pdk_root_empty, ["PDK_ROOT", KIT]),
    "pdk-root-unset": ({}, pdk_root_unset, ["PDK_ROOT", KIT]),
    "pdk-root-without-kit": ({}, pdk_root_without_kit, [KIT, "PDK_ROOT"]),
    "kit-without-rule-table": ({}, kit_without_table, [KIT, TABLE]),
}

TABLE_CASES = [
    pytest.param("absent.json", ["absent.json", "not found"], id="missing-file"),
    pytest.param("garbled.json", ["garbled.json", "not readable", "line 4"], id="garbled-json"),
    pytest.param("no_drc_rules.json", ["no_drc_rules.json", "no drc_rules table"], id="no-drc-rules"),
    pytest.param("drc_rules_list.json", ["drc_rules_list.json", "no drc_rules table"],
                 id="drc-rules-not-a-table"),
]


@pytest.mark.parametrize("case", list(KIT_CASES), ids=list(KIT_CASES))
def test_rule_reader_names_missing_kit(case, monkeypatch, tmp_path):
    arguments, setup, causes = KIT_CASES[case]
    if setup:
        setup(monkeypatch, tmp_path)
    with pytest.raises(kit_rules.KitError) as caught:
        kit_rules.load(**arguments)
    message = str(caught.value)
    print(f"{case}: {message}")
    for cause in causes:
        assert cause in message, f"{case}: message {message!r} does not name {cause!r}"


@pytest.mark.parametrize("name, causes", TABLE_CASES)
def test_rule_reader_names_bad_table(name, causes):
    with pytest.raises(kit_rules.KitError) as caught:
        kit_rules.load(path=RULES / name)
    message = str(caught.value)
    print(f"{name}: {message}")
    for cause in causes:
        assert cause in message, f"{name}: message {message!r} does not name {cause!r}"


def test_missing_rule_is_named():
    table = kit_rules.load(path=RULES / "small.json")
    assert table["M1.a"] == 0.16, f"M1.a reads {table['M1.a']}, the table holds 0.16"
    with pytest.raises(kit_rules.KitError, match=r"rule M1\.b is not in .*small\.json"):
        table["M1.b"]


def test_rule_that_is_not_a_number_is_named():
    table = kit_rules.load(path=RULES / "text_value.json")
    with pytest.raises(kit_rules.KitError, match=r"rule M1\.b in .*text_value\.json is not a number"):
        table["M1.b"]


def test_template_names_missing_rule(tech_lef):
    table = kit_rules.load(path=RULES / "small.json")
    with pytest.raises(kit_rules.KitError, match=r"rule V1\.a is not in .*small\.json"):
        row_template.build(table, tech_lef)


def test_template_stops_without_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit_rules.KitError, match="PDK_ROOT"):
        row_template.build()


@pytest.mark.parametrize("pdk", ["nokit", ""], ids=["PDK-nokit", "PDK-empty"])
def test_tool_env_names_the_kit(pdk, monkeypatch):
    monkeypatch.setenv("PDK", pdk)
    env = kit_rules.tool_env()
    print(f"PDK={pdk!r}: tool_env PDK={env['PDK']} PDK_ROOT={env['PDK_ROOT']}")
    assert env["PDK"] == KIT, f"tool_env gives PDK={env['PDK']}, not {KIT}"
    assert (Path(env["PDK_ROOT"]) / KIT).is_dir(), f"tool_env PDK_ROOT {env['PDK_ROOT']} holds no {KIT}"
    assert env["OMP_NUM_THREADS"] == "1", f"tool_env OMP_NUM_THREADS={env['OMP_NUM_THREADS']}"


def test_tool_env_refuses_nokit():
    with pytest.raises(kit_rules.KitError, match="nokit"):
        kit_rules.tool_env(kit="nokit")


def test_magic_runs_with_the_kit(monkeypatch, tmp_path, row):
    cell = source.load(ROOT / "cells" / "INV_1" / "INV_1.py", row)
    monkeypatch.setenv("PDK", "nokit")
    seen = {}

    # stand in for Magic and keep the environment it was given
    def run(command, **options):
        seen.update(options["env"])
        raise RuntimeError("stand-in for magic")

    monkeypatch.setattr(magic.subprocess, "run", run)
    with pytest.raises(RuntimeError, match="stand-in"):
        magic.generate(cell.devices, tmp_path)
    assert seen.get("PDK") == KIT, f"Magic started with PDK={seen.get('PDK')}, not {KIT}"


def test_magic_stops_without_kit(monkeypatch, tmp_path, row):
    cell = source.load(ROOT / "cells" / "INV_1" / "INV_1.py", row)
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit_rules.KitError, match="PDK_ROOT"):
        magic.generate(cell.devices, tmp_path)
