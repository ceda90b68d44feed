"""avstore row template."""

import math
import re
from dataclasses import dataclass

from avstore import rules as kit_rules

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SITE_NAME = "avstore_site"
TRACKS = 8

# NWell edge above the cell's bottom. It is the one free choice of the
# row: it splits the height between the NMOS and PMOS rows, and every
# device bound below follows from it and the rule table. At 1.475 um the
# PMOS row holds the 1.12 um device of a unit inverter.
NWELL_EDGE = 1.475


def snap_down(value, grid):
    return math.floor(value / grid + 1e-6) * grid


def snap_up(value, grid):
    return math.ceil(value / grid - 1e-6) * grid


def lef_pitch(text, layer):
    match = re.search(r"LAYER\s+%s\b(.*?)END\s+%s\b" % (layer, layer), text, re.S)
    if not match:
        raise kit_rules.KitError(f"technology LEF has no layer {layer}")
    pitch = re.search(r"\bPITCH\s+([0-9.]+)", match.group(1))
    if not pitch:
        raise kit_rules.KitError(f"technology LEF gives no PITCH for {layer}")
    return float(pitch.group(1))


@dataclass(frozen=True)
class Template:
    grid: float
    track_pitch: float
    site_width: float
    row_height: float
    pad: float
    rail_width: float
    nwell_bottom: float
    nwell_overhang: float
    psd_bottom: float
    psd_top: float
    psd_gap: float
    substrate_tie: tuple
    substrate_psd: tuple
    well_tie: tuple
    tap_window: tuple
    activ_keepout: float
    poly_keepout: float
    metal1_keepout: float
    nmos_bottom: float
    nmos_top: float
    pmos_bottom: float
    pmos_top: float
    contact: float
    contact_gap: float
    contact_enclosure: float
    via1: float
    flare_gap: float
    poly_contact_gap: float
    metal2_keepout: float
    poly_pad: float
    endcap: float
    contacted_pitch: float
    stacked_pitch: float
    tap_sites: int
    tap_distance: float
    latchup: float

    @property
    def tap_width(self):
        return self.width(self.tap_sites)

    def track(self, k):
        """Metal1 track k, k = 0 (VSS) to 8 (VDD)."""
        return round(k * self.track_pitch, 4)

    def column(self, i):
        """Metal2 track i, the centre of site i."""
        return round(self.site_width / 2 + i * self.site_width, 4)

    def width(self, sites):
        return round(sites * self.site_width, 4)

    @property
    def strap(self):
        """Metal1 width over a contact column, with end caps on both sides."""
        return round(self.contact + 2 * self.endcap, 4)

    @property
    def flare_width(self):
        """Activ height at a narrow device's contacts: a contact with its enclosure."""
        return round(self.contact + 2 * self.contact_enclosure, 4)

    def half_span(self, length):
        """Gate centre to the end of a contacted diffusion."""
        return round(length / 2 + self.contact_gap + self.contact + self.contact_enclosure, 4)


def build(rules=None, tech_lef_text=None):
    if rules is None:
        rules = kit_rules.load()
    if tech_lef_text is None:
        tech_lef_text = kit_rules.kit_path(TECH_LEF).read_text()
    grid = rules["grid"]

    # tracks and site
    track_pitch = lef_pitch(tech_lef_text, "Metal1")
    site_width = lef_pitch(tech_lef_text, "Metal2")
    row_height = round(TRACKS * track_pitch, 4)
    pad = round(rules["V1.a"] + 2 * rules["V1.c"], 4)
    if pad + rules["M1.b"] > track_pitch:
        raise kit_rules.KitError("Via1 pads on adjacent Metal1 tracks break M1.b")

    # rails: a Via1 pad on track 1 or 7 keeps M1.b from the rail, with one grid step to spare
    rail_half = snap_down(track_pitch - pad / 2 - rules["M1.b"] - grid, grid)
    rail_width = round(2 * rail_half, 4)

    # pSD keeps half of pSD.b from every edge it does not share with its own row,
    # so implants of two rows never meet at a corner
    psd_gap = round(rules["pSD.b"] / 2, 4)
    psd_top = round(row_height - psd_gap, 4)

    # TAP: substrate tie inside its implant under VSS; well tie under VDD in a
    # window of the pSD band, whose arms on either side are at least pSD.a wide
    tie_size = round(rules["Cnt.a"] + 2 * rules["Cnt.c"], 4)
    window_margin = rules["pSD.d1"]
    tap_sites = math.ceil((max(tie_size, rules["Act.d"] / tie_size) + 2 * (window_margin + rules["pSD.a"])) / site_width - 1e-6)
    tap_width = round(tap_sites * site_width, 4)
    psd_width = tap_width - 2 * psd_gap
    psd_height = max(tie_size + 2 * rules["pSD.c1"], snap_up(rules["pSD.k"] / psd_width, grid))
    substrate_psd = (psd_gap, psd_gap, round(tap_width - psd_gap, 4), round(psd_gap + psd_height, 4))
    inset = round(psd_gap + rules["pSD.c1"], 4)
    substrate_tie = (inset, inset, round(tap_width - inset, 4), round(inset + tie_size, 4))
    tie_gap = rules["Act.b"] / 2
    tie_length = max(tie_size, snap_up(rules["Act.d"] / tie_size, 2 * grid))
    well_tie = (round((tap_width - tie_length) / 2, 4), round(row_height - tie_gap - tie_size, 4),
                round((tap_width + tie_length) / 2, 4), round(row_height - tie_gap, 4))
    tap_window = (round(well_tie[0] - window_margin, 4), round(well_tie[1] - window_margin, 4),
                  round(well_tie[2] + window_margin, 4), psd_top)
    nwell_overhang = round(rules["NW.e"] - tie_gap, 4)
    if well_tie[0] < rules["NW.e"]:
        raise kit_rules.KitError("TAP well tie is closer to the row end than NW.e")

    # device rows
    nmos_bottom = max(rules["pSD.j"] - psd_gap, rules["pSD.d"] - psd_gap,
                      rules["Gat.b"] / 2 + rules["Gat.c"])
    nmos_top = round(NWELL_EDGE - rules["NW.d"], 4)
    pmos_bottom = round(NWELL_EDGE + rules["NW.c"], 4)
    pmos_top = round(min(psd_top - rules["pSD.i"], row_height - nmos_bottom), 4)
    psd_bottom = round(pmos_bottom - rules["pSD.i"], 4)
    if psd_bottom - nmos_top < rules["pSD.j"]:
        raise kit_rules.KitError("NWell edge leaves pSD too close to the NMOS row (pSD.j)")
    if 2 * NWELL_EDGE < rules["NW.b1"]:
        raise kit_rules.KitError("PWell across the VSS rail is narrower than NW.b1")

    # poly pitches
    contacted_pitch = round(rules["Gat.a"] + 2 * rules["Cnt.f"] + rules["Cnt.a"], 4)
    stacked_pitch = round(rules["Gat.a"] + rules["Gat.b"], 4)

    # tap distance: OpenROAD's -distance d, with d plus a TAP inside LU.b
    latchup = min(rules["LU.a"], rules["LU.b"])
    tap_distance = round(
        math.floor((latchup - tap_width) / site_width + 1e-6) * site_width, 4)

    template = Template(
        grid=grid,
        track_pitch=track_pitch,
        site_width=site_width,
        row_height=row_height,
        pad=pad,
        rail_width=rail_width,
        nwell_bottom=NWELL_EDGE,
        nwell_overhang=nwell_overhang,
        psd_bottom=psd_bottom,
        psd_top=psd_top,
        psd_gap=psd_gap,
        substrate_tie=substrate_tie,
        substrate_psd=substrate_psd,
        well_tie=well_tie,
        tap_window=tap_window,
        activ_keepout=rules["Act.b"] / 2,
        poly_keepout=rules["Gat.b"] / 2,
        metal1_keepout=rules["M1.b"] / 2,
        nmos_bottom=nmos_bottom,
        nmos_top=nmos_top,
        pmos_bottom=pmos_bottom,
        pmos_top=pmos_top,
        contact=rules["Cnt.a"],
        contact_gap=rules["Cnt.f"],
        contact_enclosure=rules["Cnt.c"],
        via1=rules["V1.a"],
        # the kit's generator flares the diffusion of a narrow device to hold its contact,
        # and keeps the flare Gat.d from the gate
        flare_gap=rules["Gat.d"],
        poly_contact_gap=rules["Cnt.e"],
        # the power grid lands a Via1 pad on each rail where a strap crosses it, so in-cell
        # Metal2 keeps Mn.b from a pad of V1.a with a V1.c1 end cap on the rail's centre line
        metal2_keepout=round(rules["V1.a"] / 2 + rules["V1.c1"] + rules["Mn.b"], 4),
        poly_pad=round(rules["Cnt.a"] + 2 * rules["Cnt.d"], 4),
        endcap=rules["M1.c1"],
        contacted_pitch=contacted_pitch,
        stacked_pitch=stacked_pitch,
        tap_sites=tap_sites,
        tap_distance=tap_distance,
        latchup=latchup,
    )
    check_rails(template)
    return template


def check_rails(template):
    """Metal1 space in um from a Via1 pad on track 1 to VSS and on the track below VDD to VDD.

    Stops when either is less than M1.b.
    """
    pad, rail = template.pad / 2, template.rail_width / 2
    spaces = {"VSS": round(template.track(1) - pad - rail, 4),
              "VDD": round(template.row_height - rail - template.track(TRACKS - 1) - pad, 4)}
    limit = round(2 * template.metal1_keepout, 4)
    close = [f"{space} um beside {name}" for name, space in spaces.items() if space < limit]
    if close:
        raise kit_rules.KitError(f"the {template.rail_width} um rails leave a Via1 pad on the next track "
                                 f"{' and '.join(close)}, less than M1.b ({limit} um)")
    return spaces


_cached = None


def get():
    global _cached
    if _cached is None:
        _cached = build()
    return _cached
