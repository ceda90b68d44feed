"""Deck parts read back by ngspice."""

from avstore.char import corners, run
from avstore.char.deck import Deck, control_end, header, vector


def test_signed_vector_read_back(tmp_path):
    values = [-4e-10, -3.8e-10, -0.0, 2e-11, -1e-12, 3e-12]
    corner = corners.get("typ_1p20V_25C")
    lines = header("signed vector", corner, []) + ["R1 a 0 1k", "V1 a 0 1"]
    lines += [".control", "op", vector("values", values), "let count = length(values)",
              "let point = 0", "while point < count", "  let value = values[point]",
              "  echo \"avstore point=$&point value=$&value\"", "  let point = point + 1", "end"]
    lines += control_end()
    deck = Deck("signed", tmp_path, "\n".join(lines) + "\n", len(values), ["point", "value"])
    result = run.run_one(deck)
    read = [point["value"] for point in result.points]
    print(f"written {values}, read {read}")
    assert read == values
