"""DRAW_FAILS layout."""

from avstore.layout import Cell


def draw(t):
    cell = Cell("DRAW_FAILS", sites=3, template=t)

    # place the gate on a template field that does not exist
    cell.nmos("MN0", x=t.gate_column, w=0.74)
    return cell
