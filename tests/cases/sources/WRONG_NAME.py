"""WRONG_NAME layout."""

from avstore.layout import Cell


def draw(t):
    return Cell("INV_1", sites=1, template=t)
