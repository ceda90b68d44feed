"""Flat ngspice memory over a long control loop."""

from pathlib import Path

import pytest

from avstore.char import corners, run
from avstore.char.deck import Deck, control_end, header, number, result_line

CASES = Path(__file__).resolve().parent / "cases" / "char"
TYPICAL = "typ_1p20V_25C"
FIELDS = ["point", "delay", "charge"]
# 2 ns at 1 ps keeps 2000 rows of three vectors per point, about 10 MB over 200 points when kept
STOP = 2e-9
STEP = 1e-12
# Hold the growth to a fixed 2 MB rather than 10 %. The peak is mostly program text and
# model tables, which do not grow with the loop, and 10 % of its 24 MB would allow more.
ALLOWANCE_MB = 2.0
CLEAR_GROWTH_MB = 3 * ALLOWANCE_MB


def loop_deck(folder, points, destroy=True):
    """A control loop in the arc-deck pattern: reset, save, tran, measure, echo, destroy."""
    corner = corners.get(TYPICAL)
    lines = header(f"RC loop of {points} points", corner, [CASES / "rc.spice"])
    lines += [".param rise=10p", f"Vin in 0 PWL(0 0 '{{rise}}' {number(corner.vdd)})", "XDUT in out RC"]
    lines += [".control", "set num_threads=1",
              "let point = 0",
              f"while point < {points}",
              "  let rise_now = 10e-12 + point * 1e-13",
              "  alterparam rise = $&rise_now",
              "  reset",
              "  save v(in) v(out) i(Vin)",
              f"  tran {number(STEP)} {number(STOP)} 0 {number(STEP)}",
              f"  meas tran delay trig v(in) val={number(corner.vdd / 2)} rise=1 "
              f"targ v(out) val={number(corner.vdd / 2)} rise=1",
              f"  meas tran charge integ i(Vin) from=0 to={number(STOP)}",
              "  " + result_line(FIELDS),
              "  destroy all",
              "  let point = point + 1",
              "end"] + control_end()
    text = "\n".join(lines) + "\n"
    if not destroy:
        assert "  destroy all\n" in text
        text = text.replace("  destroy all\n", "")
    name = f"rc{points}" + ("" if destroy else "_kept")
    return Deck(name, Path(folder) / name, text, points, FIELDS)


@pytest.fixture(scope="module")
def peaks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("memory")
    decks = [loop_deck(folder, 20), loop_deck(folder, 200), loop_deck(folder, 200, destroy=False)]
    runs = run.run_all(decks, jobs=2)
    return {deck.name: runs[deck.label] for deck in decks}


def test_points_returned(peaks):
    for name, found in peaks.items():
        delays = [point["delay"] for point in found.points]
        print(f"{name}: {len(found.points)} points, delay {delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps, "
              f"{found.seconds:.2f} s")
        assert [int(point["point"]) for point in found.points] == list(range(len(found.points)))
        # 10 kohm into 10 fF: 69 ps from a fast edge, slower as the edge slows
        assert 65e-12 < delays[0] < 80e-12
        assert delays[-1] > delays[0]


def test_flat_memory(peaks):
    short, long = peaks["rc20"].memory_mb, peaks["rc200"].memory_mb
    print(f"peak with destroy all: 20 points {short:.3f} MB, 200 points {long:.3f} MB, "
          f"growth {long - short:.3f} MB, limit {ALLOWANCE_MB:g} MB")
    assert long - short <= ALLOWANCE_MB


def test_growth_is_visible(peaks):
    long, kept = peaks["rc200"].memory_mb, peaks["rc200_kept"].memory_mb
    print(f"peak at 200 points: with destroy all {long:.3f} MB, without {kept:.3f} MB, "
          f"growth {kept - long:.3f} MB, needed over {CLEAR_GROWTH_MB:g} MB")
    assert kept - long > CLEAR_GROWTH_MB
