"""SYNTAX_ERROR layout."""

from avstore.layout import Cell


def draw(t)
    return Cell("SYNTAX_ERROR", sites=1, template=t)
