"""Garbled and missing layout sources."""

from pathlib import Path

import pytest

from avstore.layout import source

SOURCES = Path(__file__).resolve().parent / "cases" / "sources"
LENGTH = 0.13
SITES = 4

FILES = [
    pytest.param("ABSENT.py", "not found", id="missing-file"),
    pytest.param("SYNTAX_ERROR.py", "does not run", id="syntax-error"),
    pytest.param("NO_DRAW.py", "has no draw(template) function", id="no-draw"),
    pytest.param("WRONG_NAME.py", "draws INV_1, not WRONG_NAME", id="wrong-cell-name"),
    pytest.param("NOT_A_CELL.py", "did not return a Cell", id="not-a-cell"),
    pytest.param("DRAW_FAILS.py", "does not run", id="draw-raises"),
]


@pytest.mark.parametrize("name, cause", FILES)
def test_bad_source_names_file(name, cause, row):
    path = SOURCES / name
    with pytest.raises(source.SourceError) as caught:
        source.load(path, row)
    message = str(caught.value)
    print(f"{name}: {message}")
    assert cause in message, f"{name}: message {message!r} does not say {cause!r}"
    assert name in message, f"{name}: message {message!r} does not name the file"


def test_source_device_in_keepout_names_device(row):
    with pytest.raises(source.SourceError) as caught:
        source.load(SOURCES / "KEEPOUT.py", row)
    message = str(caught.value)
    print(f"KEEPOUT.py: {message}")
    assert "MN0" in message and "keep-out" in message, f"message {message!r} does not name MN0 and the keep-out"


def half_span(rule_table):
    """Gate centre to the Activ end of a contacted diffusion, from the rule table."""
    return LENGTH / 2 + rule_table["Cnt.f"] + rule_table["Cnt.a"] + rule_table["Cnt.c"]


def pitch(rule_table):
    return LENGTH + 2 * rule_table["Cnt.f"] + rule_table["Cnt.a"]


def middle(t):
    return t.width(SITES) / 2


# kind, fingers, gate position, width, passes, cause
DEVICES = {
    "nmos-left-at-limit": (
        "n", 1, lambda t, r: t.activ_keepout + half_span(r), lambda t: 0.74, True, None),
    "nmos-left-past-limit": (
        "n", 1, lambda t, r: t.activ_keepout + half_span(r) - t.grid, lambda t: 0.74, False,
        "Activ enters the side keep-out"),
    "pmos-right-at-limit": (
        "p", 1, lambda t, r: t.width(SITES) - t.activ_keepout - half_span(r), lambda t: 1.12, True, None),
    "pmos-right-past-limit": (
        "p", 1, lambda t, r: t.width(SITES) - t.activ_keepout - half_span(r) + t.grid, lambda t: 1.12,
        False, "Activ enters the side keep-out"),
    "nmos-2-fingers-right-at-limit": (
        "n", 2, lambda t, r: t.width(SITES) - t.activ_keepout - half_span(r) - pitch(r) / 2,
        lambda t: 0.74, True, None),
    "nmos-2-fingers-right-past-limit": (
        "n", 2, lambda t, r: t.width(SITES) - t.activ_keepout - half_span(r) - pitch(r) / 2 + t.grid,
        lambda t: 0.74, False, "Activ enters the side keep-out"),
    "nmos-fills-row": (
        "n", 1, lambda t, r: middle(t), lambda t: t.nmos_top - t.nmos_bottom, True, None),
    "nmos-past-row": (
        "n", 1, lambda t, r: middle(t), lambda t: t.nmos_top - t.nmos_bottom + t.grid, False,
        "wider than the NMOS row"),
    "pmos-fills-row": (
        "p", 1, lambda t, r: middle(t), lambda t: t.pmos_top - t.pmos_bottom, True, None),
    "pmos-past-row": (
        "p", 1, lambda t, r: middle(t), lambda t: t.pmos_top - t.pmos_bottom + t.grid, False,
        "wider than the PMOS row"),
}


@pytest.mark.parametrize("case", list(DEVICES), ids=list(DEVICES))
def test_device_limits(case, row, rule_table):
    kind, fingers, position, size, passes, cause = DEVICES[case]
    x = round(position(row, rule_table), 4)
    w = round(size(row), 4)
    name, row_name = ("MN0", "NMOS") if kind == "n" else ("MP0", "PMOS")
    low, high = (row.nmos_bottom, row.nmos_top) if kind == "n" else (row.pmos_bottom, row.pmos_top)
    cell = source.Cell("PROBE", sites=SITES, template=row)
    place = cell.nmos if kind == "n" else cell.pmos
    limits = (f"keep-out {row.activ_keepout} to {cell.width - row.activ_keepout:.3f} um, "
              f"{row_name} row {low} to {high} um")
    print(f"{case}: {name} x = {x} um, w = {w} um, {fingers} fingers; {limits}")

    if passes:
        device = place(name, x=x, w=w, l=LENGTH, fingers=fingers)
        left, bottom, right, top = device.activ()
        inside = (left >= row.activ_keepout - 1e-6 and right <= cell.width - row.activ_keepout + 1e-6
                  and bottom >= low - 1e-6 and top <= high + 1e-6)
        assert inside, f"{case}: Activ {left}, {bottom} to {right}, {top} um accepted, {limits}"
        return
    with pytest.raises(source.SourceError) as caught:
        place(name, x=x, w=w, l=LENGTH, fingers=fingers)
    message = str(caught.value)
    print(f"{case}: {message}")
    assert name in message and cause in message, \
        f"{case}: message {message!r} does not name {name} and {cause!r}"


def test_channel_rows_follow_the_rules(row, rule_table):
    cell = source.Cell("ROWS", sites=4, template=row)
    lowest = row.nmos_bottom + 0.42 + rule_table["Cnt.e"] + rule_table["Cnt.a"] / 2
    step = rule_table["Cnt.a"] + rule_table["M1.b"]
    found = [cell.channel_row(k) for k in range(3)]
    print(f"channel rows {found}, lowest {lowest:.4f}, step {step:.4f}")
    assert found == pytest.approx([lowest, lowest + step, lowest + 2 * step])


@pytest.mark.parametrize("kind", ["n", "p"])
def test_rail_lane_keeps_metal1_space(kind, row, rule_table):
    cell = source.Cell("LANE", sites=SITES, template=row)
    place = cell.nmos if kind == "n" else cell.pmos
    device = place("M0", x=1.0, w=0.42)
    lane = cell.rail_lane(device)
    _, bottom, _, top = device.activ()
    half = rule_table["Cnt.a"] / 2
    if kind == "n":
        to_rail = lane - half - row.rail_width / 2
        to_contact = bottom + row.contact_enclosure - (lane + half)
    else:
        to_rail = row.row_height - row.rail_width / 2 - (lane + half)
        to_contact = lane - half - (top - row.contact_enclosure)
    print(f"{kind}MOS lane at {lane} um: {to_rail:.3f} um to the rail, {to_contact:.3f} um to the contact, "
          f"M1.b {rule_table['M1.b']} um; Activ {bottom} to {top} um")
    assert to_rail >= rule_table["M1.b"] - 1e-6 and to_contact >= rule_table["M1.b"] - 1e-6


@pytest.mark.parametrize("kind, width", [("n", 0.895), ("p", 1.12)])
def test_rail_lane_refuses_a_full_row_device(kind, width, row):
    cell = source.Cell("LANE", sites=SITES, template=row)
    device = (cell.nmos if kind == "n" else cell.pmos)("M0", x=1.0, w=width)
    with pytest.raises(source.SourceError, match="wider than the") as caught:
        cell.rail_lane(device)
    print(caught.value)
