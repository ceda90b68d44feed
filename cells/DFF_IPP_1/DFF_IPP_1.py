"""DFF_IPP_1 layout."""

from avstore.layout import Cell

LENGTH = 0.13
SITES = 30


def draw(t):
    cell = Cell("DFF_IPP_1", sites=SITES, template=t)
    pitch = t.contacted_pitch
    separate = 2 * pitch
    wide = t.strap / 2
    narrow = t.contact / 2
    cap = t.endcap
    space = 2 * t.metal1_keepout
    height = t.row_height
    via = t.via1
    half_metal2 = 0.1

    # set the channel rows
    row_a, row_b, row_c, row_d, row_e = (cell.channel_row(k) for k in range(5))
    low = round(t.metal2_keepout + via / 2 + cap, 4)

    # lift rows B to E over the evaluation stack, whose contacts reach 1.04 um
    # Row B rises less to stay M1.b below the D pin. The rows step back down one at a
    # time, 0.32 um apart, between the stack and the keeper inverter.
    lift = 0.08
    lift_b = 0.05
    overlap = 0.15

    # A contact beside a strap sits 0.185 um off its gate to keep M1.b to the strap.
    offset = 0.185

    row, strap, gate = cell.row, cell.strap, cell.gate

    def wire(x, y1, y2):
        strap(x, y1, y2, narrow)

    def stepped(x1, x2, y, rise, drop):
        """Row lifted by rise from x1, back on its own height from drop."""
        row(x1, drop + overlap, y + rise)
        row(drop, x2, y)

    def stub(x, y1, y2):
        cell.poly(x - LENGTH / 2, y1, x + LENGTH / 2, y2)

    def contact(x, y, column=None):
        """Poly contact on a lane, joined to its gate column when set off to one side."""
        cell.poly_contact(x, y)
        cell.metal1(x - narrow - cap, y - narrow, x + narrow + cap, y + narrow)
        if column is not None and abs(column - x) > 1e-6:
            half = t.poly_pad / 2
            cell.poly(min(x, column) - LENGTH / 2, y - half, max(x, column) + LENGTH / 2, y + half)

    def rail(x, device):
        if device.kind == "n":
            strap(x, 0, device.y_centre)
        else:
            strap(x, device.y_centre, height)

    def landing(x, y):
        cell.metal1(x - t.pad / 2, y - via / 2 - cap, x + t.pad / 2, y + via / 2 + cap)
        cell.via1(x, y)

    def link(x, y1, y2):
        """Metal2 from one Via1 to another above it, each with its Metal1 landing."""
        landing(x, y1)
        landing(x, y2)
        cell.metal2(x - half_metal2, y1 - via / 2 - cap, x + half_metal2, y2 + via / 2 + cap)

    # place the gate columns
    # A 0.15 um device has flared diffusion ends, so its neighbours sit a little farther off.
    flare = t.flare_width
    flared_pitch = round(LENGTH + 2 * t.flare_gap + flare, 4)
    beside_flared = round(t.half_span(LENGTH) + 2 * t.activ_keepout + LENGTH / 2 + t.flare_gap + flare, 4)
    clkb_gate = round(t.column(0) + t.pad / 2 + space + narrow + pitch / 2, 4)
    clki_gate = round(clkb_gate + pitch, 4)
    clki_top_gate = round(clkb_gate + separate, 4)
    # The D pin sits over the window stack, one M1.b clear of the window contact set off to its right.
    ewin_shift = round(t.poly_pad / 2 - LENGTH / 2, 4)
    ewin_gate = round(t.column(5) + t.pad / 2 + space + wide - ewin_shift, 4)
    ed_gate = round(ewin_gate - pitch, 4)
    eclk_gate = round(ewin_gate + pitch, 4)
    ksn_gate = round(eclk_gate + beside_flared, 4)
    kclk_gate = round(ksn_gate + flared_pitch, 4)
    snb_gate = round(kclk_gate + beside_flared, 4)
    ck1a_gate = round(snb_gate + separate, 4)
    ck1b_gate = round(ck1a_gate + pitch, 4)
    r_gate = round(ck1b_gate + separate, 4)
    ck3_gate = round(r_gate + separate, 4)
    latch_gate = round(ck3_gate + separate, 4)
    kx_gate = round(latch_gate + beside_flared, 4)
    xb_gate = round(kx_gate + beside_flared, 4)
    q_gate = round(xb_gate + separate, 4)

    # local clock inverters
    mn_clkb = cell.nmos("MN_CLKB", x=clkb_gate, w=0.42)
    mp_clkb = cell.pmos("MP_CLKB", x=clkb_gate, w=0.64)
    mn_clki = cell.nmos("MN_CLKI", x=clki_gate, w=0.42)
    mp_clki = cell.pmos("MP_CLKI", x=clki_top_gate, w=0.84)

    # first stage: the window stack and the precharge
    mn_ed = cell.nmos("MN_ED", x=ed_gate, w=0.84)
    mn_ewin = cell.nmos("MN_EWIN", x=ewin_gate, w=0.84)
    mn_eclk = cell.nmos("MN_ECLK", x=eclk_gate, w=0.84)
    mp_pre = cell.pmos("MP_PRE", x=eclk_gate, w=0.64)

    # sn keeper
    mn_ksn = cell.nmos("MN_KSN", x=ksn_gate, w=0.15)
    mp_ksn = cell.pmos("MP_KSN", x=ksn_gate, w=0.15)
    mn_kclk = cell.nmos("MN_KCLK", x=kclk_gate, w=0.15)
    mn_snb = cell.nmos("MN_SNB", x=snb_gate, w=0.3)
    mp_snb = cell.pmos("MP_SNB", x=snb_gate, w=0.42)

    # pulse generator
    mn_ck1a = cell.nmos("MN_CK1A", x=ck1a_gate, w=0.3)
    mp_ck1a = cell.pmos("MP_CK1A", x=ck1a_gate, w=0.42)
    mn_ck1b = cell.nmos("MN_CK1B", x=ck1b_gate, w=0.3)
    mp_ck1b = cell.pmos("MP_CK1B", x=ck1b_gate, w=0.42)
    mn_r = cell.nmos("MN_R", x=r_gate, w=0.42)
    mp_r = cell.pmos("MP_R", x=r_gate, w=0.84)
    mn_ck3 = cell.nmos("MN_CK3", x=ck3_gate, w=0.3)
    mp_ck3 = cell.pmos("MP_CK3", x=ck3_gate, w=0.42)

    # push-pull latch
    mn_reset = cell.nmos("MN_RESET", x=latch_gate, w=0.5)
    mp_set = cell.pmos("MP_SET", x=latch_gate, w=0.64)
    mn_kx = cell.nmos("MN_KX", x=kx_gate, w=0.15)
    mp_kx = cell.pmos("MP_KX", x=kx_gate, w=0.15)
    mn_xb = cell.nmos("MN_XB", x=xb_gate, w=0.3)
    mp_xb = cell.pmos("MP_XB", x=xb_gate, w=0.42)

    # output buffer
    mn_q = cell.nmos("MN_Q", x=q_gate, w=0.74)
    mp_q = cell.pmos("MP_Q", x=q_gate, w=1.12)

    # join the gate columns that carry one net across the well edge
    for n, p in [(mn_clkb, mp_clkb), (mn_eclk, mp_pre), (mn_ksn, mp_ksn), (mn_snb, mp_snb),
                 (mn_ck1a, mp_ck1a), (mn_ck1b, mp_ck1b), (mn_r, mp_r), (mn_ck3, mp_ck3), (mn_kx, mp_kx),
                 (mn_xb, mp_xb), (mn_q, mp_q)]:
        gate(n, p)

    # tie sources to the rails
    left, right = 0, -1
    for device, side in [(mn_clkb, right), (mp_clkb, right), (mp_clki, right),
                         (mn_ed, left), (mp_pre, left), (mp_ksn, right), (mn_kclk, right),
                         (mn_snb, left), (mp_snb, left), (mp_ck1a, right), (mn_ck1b, right),
                         (mn_r, left), (mp_r, left), (mn_ck3, left), (mp_ck3, left),
                         (mn_reset, left), (mp_set, left), (mn_kx, right), (mp_kx, right),
                         (mn_xb, left), (mp_xb, left), (mn_q, left), (mp_q, left)]:
        rail(device.diffusions()[side], device)

    # take CLK to the first inverter in poly
    clk_x = cell.pin_on_column("CLK", 0, 3, 4)
    # the contact sits one end cap above the pin's lower end for M1.c1
    clk_y = round(t.track(3) + cap, 4)
    half_pad = t.poly_pad / 2
    cell.poly_contact(clk_x, clk_y)
    cell.poly(clk_x, clk_y - half_pad, clkb_gate + LENGTH / 2, clk_y - half_pad + LENGTH)

    # join the clkb drains and take row C to the second inverter's gate
    clkb_x = mn_clkb.diffusions()[0]
    wire(clkb_x, mn_clkb.y_centre, mp_clkb.y_centre)
    row(clkb_x - narrow, clki_gate, row_c)
    contact(clki_gate, row_c)

    # jog the second inverter's gate over to its PMOS
    jog = round(row_c + half_pad, 4)
    stub(clki_gate, mn_clki.y_top, jog)
    cell.poly(clki_gate - LENGTH / 2, jog - LENGTH, clki_top_gate + LENGTH / 2, jog)
    stub(clki_top_gate, jog - LENGTH, mp_clki.y_bottom)

    # join clki in Metal2, since the clkb contact leaves no room for a strap
    clki_x = mn_clki.diffusions()[1]
    link(clki_x, low, mp_clki.y_centre)
    wire(clki_x, mn_clki.y_centre, row_b)

    # run clki along row B to the precharge, the keeper foot and the NAND
    sn_x = mn_eclk.diffusions()[1]
    drops = [round(sn_x + 0.45 + k * 0.32, 4) for k in range(4)]
    rise = round(clki_x + narrow, 4)
    row(clki_x - narrow, rise + overlap, row_b)
    stepped(rise, ck1a_gate + narrow + cap, row_b, lift_b, drops[0])
    # set the clki pad off to the right, one Gat.b from the window pad, and lift it for Cnt.e
    contact(round(eclk_gate + ewin_shift, 4), row_b + lift, eclk_gate)
    stub(kclk_gate, mn_kclk.y_top, row_b)
    contact(kclk_gate, row_b)
    contact(ck1a_gate, row_b)

    # join sn across the well in Metal2 and in each row to the keeper
    ksn_sn = mn_ksn.diffusions()[0]
    link(sn_x, low, mp_pre.y_centre)
    cell.metal1(sn_x - wide, t.nmos_bottom + t.contact_enclosure, ksn_sn + wide, mn_ksn.y_centre + narrow)
    cell.metal1(sn_x - wide, mp_ksn.y_centre - narrow, ksn_sn + wide, mp_ksn.y_centre + narrow)

    # carry sn on row D to the keeper inverter and the NAND, then on row B past the pulse stage
    wire(sn_x, mp_pre.y_bottom + t.contact_enclosure, row_d + lift)
    stepped(sn_x - narrow, ck1b_gate, row_d, lift, drops[2])
    contact(snb_gate, row_d)
    contact(ck1b_gate, row_d)
    contact(ck1b_gate, row_b)
    jog_x = round(latch_gate - offset - 0.165, 4)
    row(ck1b_gate, jog_x + narrow, row_b)
    wire(jog_x, row_b - narrow, row_c + narrow)
    set_pad = round(latch_gate - offset, 4)
    row(jog_x - narrow, set_pad, row_c)
    stub(latch_gate, row_c, mp_set.y_bottom)
    contact(set_pad, row_c, latch_gate)

    # give the stack nodes enough Metal1 area
    cell.metal1(ksn_sn + wide + space, 0.32, mn_kclk.diffusions()[1] - wide - space, 0.52)
    c1_x = mn_ck1a.diffusions()[1]
    c1_bottom = t.nmos_bottom + t.contact_enclosure
    cell.metal1(c1_x - 0.18, c1_bottom, c1_x + 0.18, c1_bottom + 0.28)

    # feed snb back to the keeper gate through its poly, row A below and row E above
    snb_x = mn_snb.diffusions()[1]
    wire(snb_x, mn_snb.y_centre, row_a)
    row(ksn_gate, snb_x + narrow, row_a)
    contact(ksn_gate, row_a)
    wire(snb_x, mp_snb.y_centre, row_e)
    stepped(ksn_gate, snb_x + narrow, row_e, lift, drops[3])
    contact(ksn_gate, row_e + lift)

    # join ck1 in Metal2 and along row E in the PMOS row, and take row A to R
    ck1_x = mn_ck1a.diffusions()[0]
    ck1_far = mp_ck1b.diffusions()[1]
    link(ck1_x, low, mp_ck1a.y_centre)
    wire(ck1_x, mp_ck1a.y_centre, row_e)
    wire(ck1_far, mp_ck1b.y_centre, row_e)
    row(ck1_x - narrow, ck1_far + narrow, row_e)
    wire(ck1_x, mn_ck1a.y_centre, row_a)
    r_pad = round(r_gate - offset, 4)
    row(ck1_x - narrow, r_pad, row_a)
    contact(r_pad, row_a, r_gate)

    # join r in Metal2 and take row A to CK3, then poly on to RESET
    r_x = mn_r.diffusions()[1]
    link(r_x, low, mp_r.y_centre)
    wire(r_x, mn_r.y_centre, row_a)
    ck3_pad = round(ck3_gate - offset, 4)
    row(r_x - narrow, ck3_pad, row_a)
    contact(ck3_pad, row_a, ck3_gate)
    bar = round(mn_reset.y_top + t.flare_gap, 4)
    cell.poly(ck3_gate, bar, latch_gate + LENGTH / 2, bar + LENGTH)
    stub(latch_gate, mn_reset.y_top, bar + LENGTH)

    # join ck3 in Metal2 and carry it on row C back to the window gate
    ck3_x = mn_ck3.diffusions()[1]
    link(ck3_x, low, mp_ck3.y_centre)
    cell.metal1(ck3_x - 0.2, t.nmos_bottom + t.contact_enclosure, ck3_x + 0.2, low + via / 2 + cap)
    wire(ck3_x, mp_ck3.y_centre, row_c)
    ewin_pad = round(ewin_gate + ewin_shift, 4)
    stepped(ewin_pad, ck3_x + narrow, row_c, lift, drops[1])
    stub(ewin_gate, mn_ewin.y_top, row_c + lift)
    contact(ewin_pad, row_c + lift, ewin_gate)

    # take D down to its gate in poly, its pad one Gat.b above the window pad
    d_x = cell.pin_on_column("D", 5, 4, 6)
    d_y = round(row_c + lift + t.poly_pad + 2 * t.poly_keepout, 4)
    cell.poly_contact(d_x, d_y)
    stub(ed_gate, mn_ed.y_top, d_y - half_pad + LENGTH)
    cell.poly(ed_gate - LENGTH / 2, d_y - half_pad, d_x, d_y - half_pad + LENGTH)

    # strap x and join the keeper drains in each row
    x_x = mn_reset.diffusions()[1]
    kx_x = mn_kx.diffusions()[0]
    strap(x_x, mn_reset.y_centre, mp_set.y_centre)
    cell.metal1(x_x - wide, mn_kx.y_centre - narrow, kx_x + wide, mn_kx.y_centre + narrow)
    cell.metal1(x_x - wide, mp_kx.y_centre - narrow, kx_x + wide, mp_kx.y_centre + narrow)

    # take x on row B to the XB gate
    xb_pad = round(xb_gate - offset, 4)
    row(x_x, xb_pad, row_b)
    contact(xb_pad, row_b, xb_gate)

    # strap xb, feed it back on row D and forward on row B
    xb_x = mn_xb.diffusions()[1]
    strap(xb_x, mn_xb.y_centre, mp_xb.y_centre, narrow)
    row(kx_gate, xb_x, row_d)
    contact(kx_gate, row_d)
    q_pad = round(q_gate - offset, 4)
    row(xb_x, q_pad, row_b)
    contact(q_pad, row_b, q_gate)

    # strap Q to its pin
    q_x = mn_q.diffusions()[1]
    strap(q_x, mn_q.y_centre, mp_q.y_centre)
    cell.pin_on_column("Q", SITES - 1, 1, 7)
    return cell
