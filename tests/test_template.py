"""Row template derivation."""

import re

import pytest

from avstore import rules as kit_rules
from avstore import template as row_template

# row template figures
EXPECTED = {
    "track-pitch": ("track_pitch", 0.42),
    "row-height": ("row_height", 3.36),
    "site-width": ("site_width", 0.48),
    "rail-width": ("rail_width", 0.26),
    "via1-pad": ("pad", 0.21),
    "contacted-poly-pitch": ("contacted_pitch", 0.51),
    "stacked-poly-pitch": ("stacked_pitch", 0.31),
    "nwell-overhang": ("nwell_overhang", 0.135),
}

# rule, value at the limit from the kit's template, cause named when one grid step past
LIMITS = {
    "NW.b1": (lambda t: 2 * t.nwell_bottom, "NW.b1"),
    "pSD.j": (lambda t: t.psd_bottom - t.nmos_top, "pSD.j"),
    "M1.b": (lambda t: t.track_pitch - t.pad, "M1.b"),
    "NW.e": (lambda t: t.well_tie[0], "NW.e"),
}


def changed(table, rule, value):
    values = dict(table.values)
    values[rule.replace(".", "_")] = value
    return kit_rules.Rules(values, f"{table.source} with {rule} = {value}")


@pytest.mark.parametrize("item", list(EXPECTED), ids=list(EXPECTED))
def test_template_figures(item, row):
    field, expected = EXPECTED[item]
    value = getattr(row, field)
    print(f"{item}: {value} um, expected {expected} um")
    assert value == pytest.approx(expected, abs=1e-9), f"{item}: template {value} um, expected {expected} um"


def test_cached_template_is_the_kit_template(row):
    assert row_template.get() == row, "template.get() differs from build() on the kit's rule table"


@pytest.mark.parametrize("steps", [0, 1], ids=["at-limit", "one-step-past"])
@pytest.mark.parametrize("rule", list(LIMITS), ids=list(LIMITS))
def test_rule_past_limit_stops_template(rule, steps, row, rule_table, tech_lef):
    limit, cause = LIMITS[rule]
    value = round(limit(row) + steps * row.grid, 4)
    table = changed(rule_table, rule, value)
    print(f"{rule} = {value} um (kit {rule_table[rule]} um, limit {round(limit(row), 4)} um)")
    if steps == 0:
        row_template.build(table, tech_lef)
        return
    with pytest.raises(kit_rules.KitError) as caught:
        row_template.build(table, tech_lef)
    message = str(caught.value)
    print(f"{rule}: {message}")
    assert cause in message, f"{rule} = {value} um: message {message!r} does not name {cause}"


@pytest.mark.parametrize("layer, cause", [("Metal1", "no PITCH for Metal1"), ("Metal2", "no layer Metal2")],
                         ids=["metal1-without-pitch", "no-metal2"])
def test_tech_lef_without_pitch_stops_template(layer, cause, rule_table, tech_lef):
    if layer == "Metal1":
        broken = re.sub(r"(LAYER\s+Metal1\b.*?)\bPITCH\b[^;]*;", r"\1", tech_lef, count=1, flags=re.S)
    else:
        broken = re.sub(r"\bMetal2\b", "MetalX", tech_lef)
    assert broken != tech_lef, f"{layer} not found in the technology LEF"
    with pytest.raises(kit_rules.KitError) as caught:
        row_template.build(rule_table, broken)
    message = str(caught.value)
    print(f"{layer}: {message}")
    assert cause in message, f"message {message!r} does not say {cause!r}"
