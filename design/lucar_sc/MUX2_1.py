"""MUX2_1, X = S ? A1 : A0: SN = !S, Y = !((A1 & S) | (A0 & SN)), X = !Y.
Columns A1 S S | SN A0 | Y. The S inverter sits inside the AOI22: its n device in column C and the AOI's
S n device in column B share VGND, its p device and the AOI's S p device share VPWR, so
n: Y -A1- na1 -S- VGND -S- SN | VGND -SN- na0 -A0- Y | VGND -Y- X  (na1, na0 bare)
p: VPWR -A1- pm -S- VPWR -S- SN | pm -SN- Y -A0- pm | VPWR -Y- X.
A contiguous run fits at most three gate pads of different nets (li1 pads 0.50 um apart on a 0.42 pitch),
so diffusion breaks follow SN (column C) and pm (column E). The two S pads meet on the shared rail column;
SN crosses the first break along the middle line to its pad; X climbs the last column in li1.
Pin access: A1, S and A0 land on their pads on the middle line, so the met1 keeps out of the middle band
round them, far enough for a block router's via1 pad stacked on the landing's mcon (0.26 um tall, more than
the mcon pad Lucar's pin finder checks; met1 nearer than 0.14 um to it left the detailed router with spacing
faults it could not clear):
- Y and pm run on met1 trunks just inside the met1 of side ties, low in the n band and high in the p band;
  the VGND/VPWR columns they pass are tied beside the column, their neighbours' drain contacts at the inner
  end to keep li.3 from the ties.
- The arrays under A1 (Y's n drain) and over A0 (pm's last column) are short ones (met1.5 on the sides),
  whose met1 stays 0.06 um further from the middle line.
- Y's right part (its p drain and the A0 n drain, joined in li1 across the bare na0 column) reaches the trunk
  by a 1x2 array on that li1 strip rather than on the A0 n drain under the landing.
Y then joins the output stage's gate (pad on the outer rail column) up a short array on its pad."""

from lucar.route.router import cut_array

BREAK = 5500    # difftap.3 needs 5200; two breaks fill the ninth site
Y_STRIP = 6000  # Y's li1 strip across the bare na0 column, low in the n band: a 1x2 mcon array fits on it


def beforePlace(layout):
    layout.place_xspace = [0, 0, BREAK, 0, BREAK]


def afterPlace(layout):
    for name, pad in (("XMA", "left"), ("XMB", "right"), ("XMC", "left"), ("XMD", "left"), ("XME", "right"),
                      ("XMF", "left")):
        for k in "12":
            layout.reshape(name + k, pad=pad)
    layout.reshape("XMA1", d="none", pad="left")
    layout.reshape("XMB1", s="none", pad="right")
    layout.reshape("XMD1", d="none", pad="left")
    layout.reshape("XME1", s="none", pad="right")
    # rail-net columns tied beside the column (one side for both bands), so the met1 trunks pass over their
    # ties; the drains they reach toward keep their contacts at the inner end, li.3 clear of the ties
    # (side ties apply to the named terminal's rail only, so each band's rail terminal is named)
    layout.side_ties = {("XMB1", "D"): "right", ("XMD1", "S"): "right", ("XMF1", "S"): "right",
                        ("XMB2", "D"): "right", ("XMC2", "S"): "right", ("XMF2", "S"): "right"}
    layout.reshape("XMC2", d="inner")
    for k in "12":
        layout.reshape("XMF" + k, s="outer", d="inner", pad="left")


def beforeRoute(layout):
    t = layout.tech
    mid = t.row["implant_y"]
    for net in ("X", "SN", "S"):
        layout.route(net, "locali", track=mid)
    layout.route("Y", "locali", track=Y_STRIP, terminals=[("XMD2", "D"), ("XME1", "D")])
    # met1 trunks just inside the side ties' met1, as far from the landings on the middle line as they go;
    # short arrays on the columns under and over the A1 and A0 landings
    lo, hi = _side_tie_tracks(t)
    layout.route("Y", "metal1", track=lo, array="short", terminals=[("XMA1", "S"), ("XMF1", "G")])
    # pm's first column sits between a VPWR tie and a side tie, met1.2 from a plain array's met1 only
    layout.route("pm", "metal1", track=hi, array="short",
                 arrays={("XMA2", "D"): "vertical", ("XMB2", "S"): "vertical"})


def afterRoute(layout):
    """Y's right part reaches the trunk by a 1x2 array on its li1 strip (raw: the strip is a route, not an
    access); the array's met1 overlaps the trunk below it."""
    t = layout.tech
    e = layout.inst("XME1")
    x = e.x + e.width // 2      # between the na0 column and the A0 n drain: the strip is as long as the array
    cuts, li, m1 = cut_array(t, "viali", x, Y_STRIP, False, "Y")
    for r in (li, *cuts, m1):
        layout.add_shape(r)


def _side_tie_tracks(tech):
    """(n, p) met1 trunk heights met1.2 inside the met1 of side ties (a row of cuts half of ct.2 off the rail)."""
    c, h = tech.cuts["viali"], tech.row["height"]
    off = c.space // 2 + c.size + c.top_side + tech.rule("met1.2") + tech.rule("met1.1") // 2
    return off, h - off
