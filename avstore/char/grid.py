"""Table indices taken from the kit's Liberty."""

import re
from functools import lru_cache

from avstore import rules as kit_rules
from avstore.char import CharError

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"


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


def slews():
    return list(kit_indices()[0])


def loads(drive=1.0):
    return [round(load * drive, 6) for load in kit_indices()[1]]


def constraint_slews():
    return list(kit_indices()[2])
