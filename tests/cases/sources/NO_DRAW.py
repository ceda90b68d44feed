"""NO_DRAW layout."""

from avstore.layout import Cell


def layout(t):
    return Cell("NO_DRAW", sites=1, template=t)
