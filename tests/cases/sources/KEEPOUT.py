"""KEEPOUT layout."""

from avstore.layout import Cell

LENGTH = 0.13


def draw(t):
    cell = Cell("KEEPOUT", sites=3, template=t)

    # place the gate one grid step left of the first legal position
    gate = t.activ_keepout + t.half_span(LENGTH) - t.grid
    cell.nmos("MN0", x=gate, w=0.74, l=LENGTH)
    return cell
