"""Table indices, spanning the kit's Liberty ranges."""

import re
from functools import lru_cache

from avstore import rules as kit_rules
from avstore.char import CharError

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
# Geometric indices from the kit's least to its greatest slew and load. The kit's own load
# index jumps from 1 fF to 23.4 fF, where bilinear interpolation read INV_1 up to 14 % fast. With
# eight points each, make centres finds every table cell's centre within 5 % or 2 ps but one of
# INV_4 at each corner, in the widest slew interval.
SLEW_POINTS = 8
LOAD_POINTS = 8
DIGITS = 4


def template_indices(text, name):
    match = re.search(rf"(?:lu_table_template|power_lut_template)\s*\(\s*{re.escape(name)}\s*\)\s*\{{(.*?)\}}",
                      text, re.DOTALL)
    if not match:
        raise CharError(f"the kit's Liberty has no table template {name}")
    indices = {}
    for key, values in re.findall(r"(index_\d)\s*\(\s*\"([^\"]*)\"\s*\)", match.group(1)):
        try:
            indices[key] = [float(value) for value in values.split(",")]
        except ValueError:
            raise CharError(f"table template {name} has an unreadable {key}: {values!r}") from None
    return indices


@lru_cache(maxsize=1)
def kit_indices():
    """Slew index in ns and drive-1 load index in pF of the kit's delay tables."""
    text = kit_rules.kit_path(KIT_LIBERTY).read_text()
    delay = template_indices(text, DELAY_TEMPLATE)
    constraint = template_indices(text, CONSTRAINT_TEMPLATE)
    if "index_1" not in delay or "index_2" not in delay or "index_1" not in constraint:
        raise CharError(f"table templates {DELAY_TEMPLATE} and {CONSTRAINT_TEMPLATE} lack an index")
    return tuple(delay["index_1"]), tuple(delay["index_2"]), tuple(constraint["index_1"])


def geometric(first, last, count):
    """count values from first to last in a constant ratio, the inner ones to DIGITS significant digits."""
    if count < 2 or not 0 < first < last:
        raise CharError(f"no geometric index of {count} points from {first:g} to {last:g}")
    ratio = (last / first) ** (1 / (count - 1))
    inner = [float(f"{first * ratio ** step:.{DIGITS}g}") for step in range(1, count - 1)]
    return [first] + inner + [last]


def slews():
    kit = kit_indices()[0]
    return geometric(kit[0], kit[-1], SLEW_POINTS)


def loads(drive=1.0):
    """Load index in pF: from the least load a pin can see, the kit's first, to the kit's last times the drive."""
    kit = kit_indices()[1]
    return geometric(kit[0], round(kit[-1] * drive, 6), LOAD_POINTS)


def constraint_slews():
    return list(kit_indices()[2])
