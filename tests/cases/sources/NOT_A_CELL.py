"""NOT_A_CELL layout."""


def draw(t):
    return {"name": "NOT_A_CELL", "sites": 1}
