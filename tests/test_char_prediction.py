"""Bracket prediction of the constraint searches."""

from avstore.char import sequential


def test_plane_is_predicted_exactly():
    positions = sequential.snake(4, 4)
    found = sequential.neighbours(positions)
    table = {(row, column): 5.0 + 2.0 * row - 3.0 * column for row in range(4) for column in range(4)}
    predicted = 0
    for order, (position, known) in enumerate(zip(positions, found)):
        if known is None:
            continue
        above, beside, diagonal = (positions[index] for index in known)
        assert max(known) < order, f"point {position} predicted from a later point"
        guess = table[above] + table[beside] - table[diagonal]
        assert guess == table[position], f"{position}: {guess} against {table[position]}"
        predicted += 1
    print(f"{predicted} of {len(positions)} points predicted from three earlier neighbours")
    assert predicted == 9


def test_row_starts_are_not_predicted():
    positions = sequential.snake(4, 4)
    found = sequential.neighbours(positions)
    starts = [position for position, known in zip(positions, found) if known is None]
    print(f"points searched around the point before: {starts}")
    assert starts == [(0, 0), (0, 1), (0, 2), (0, 3), (1, 3), (2, 0), (3, 3)]
