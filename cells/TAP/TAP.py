"""TAP layout."""

from avstore.layout import Cell


def draw(t):
    cell = Cell("TAP", sites=t.tap_sites, template=t, kind="tap")
    width = cell.width
    height = t.row_height
    rail = t.rail_width / 2
    reach = t.contact / 2 + t.endcap
    centre = width / 2
    half = t.strap / 2

    # substrate tie and its implant under VSS
    left, bottom, right, top = t.substrate_tie
    middle = (bottom + top) / 2
    cell.activ(left, bottom, right, top)
    cell.implant(*t.substrate_psd)
    cell.contact(centre, middle)
    cell.metal1(centre - half, -rail, centre + half, middle + reach)

    # well tie under VDD, in a window of the row's pSD band
    left, bottom, right, top = t.well_tie
    middle = (bottom + top) / 2
    cell.activ(left, bottom, right, top)
    cell.contact(centre, middle)
    cell.metal1(centre - half, middle - reach, centre + half, height + rail)
    window_left, window_bottom, window_right, _ = t.tap_window
    cell.implant(0, t.psd_bottom, window_left, t.psd_top)
    cell.implant(window_right, t.psd_bottom, width, t.psd_top)
    cell.implant(window_left, t.psd_bottom, window_right, window_bottom)
    return cell
