"""FILL1 layout."""

from avstore.layout import Cell


def draw(t):
    return Cell("FILL1", sites=1, template=t, kind="fill")
