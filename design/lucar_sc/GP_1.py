"""GP_1: GN = NAND(A, B), PN = OAI21(A, B; GN) = XNOR(A, B). Columns: NAND(B A) | OAI(A B) | OAI(GN).
n: VGND -B- y -A- GN | VGND -A- m -B- VGND | PN -GN- m          (y bare)
p: VPWR -B- GN -A- VPWR | VPWR -A- q -B- PN | PN -GN- VPWR      (q bare)
The n network has four odd nodes, and the two A gates and the two B gates cannot all sit side by side, so the
row breaks twice; the A pads face each other across the first break (li1 on the middle line). A rail column's
tie leaves no li1 track past it in either band, so li1 carries only GN down the bare y column to the NAND's n
drain, PN down its own column and across the second break to the OAI's p drain, and A. met1 carries
 - GN from the NAND's n drain along the middle line to the GN pad on the last column (flat array pulled right,
   li.3 from PN's column and met1.2 from PN's landing);
 - m from the OAI's n drain along the inner edge of the n band to the GN device's drain (flat array pulled right);
 - B from its NAND pad (upright array, that column's rail contacts at the rail ends) along the inner edge of
   the p band to the bare q column, down which li1 reaches its OAI pad over the gate.
GN's met1 on the middle line covers A's li1 there, so the first break is one site wider than difftap.3 needs:
A's pin lands on li1 dropped into the n band in the middle of the break. B and GN land under their own met1,
which joins the pin (pin_met1): B on its NAND pad's column, GN on its n drain below the array, which opens
onto the first break (widened so that no landing is left on GN's left column, walled in on met1)."""
from lucar.geometry import Rect
from lucar.route.router import cut_array

BREAK_A = 9900  # one site more than difftap.3 needs: A's pin lands in the break, below GN's met1 (see above)
BREAK_B = 5200  # difftap.3; with BREAK_A it puts PN's column on a site centre, where its pin lands
PULL = 2000     # flat arrays on the last column: li.3 from PN's column, met1.2 from PN's landing


def beforePlace(layout):
    layout.place_xspace = [0, BREAK_A, 0, BREAK_B]
    layout.pin_met1 = True      # B and GN land under their own met1, which joins the pin (no OBS on it)


def afterPlace(layout):
    for name, pad in (("XMA", "left"), ("XMB", "right"), ("XMC", "left"), ("XMD", "gate"), ("XME", "right")):
        for k in "12":
            layout.reshape(name + k, pad=pad)
    layout.reshape("XMA1", s="outer", d="none")   # rail contacts at the rail ends under B's upright array; y bare
    layout.reshape("XMB1", s="none")
    layout.reshape("XMA2", s="outer")
    layout.reshape("XMC2", d="none")              # q bare
    layout.reshape("XMD2", s="none")


def beforeRoute(layout):
    t = layout.tech
    mid = t.row["implant_y"]
    # met1 at the inner edges of the bands: met1.2 from the middle line's met1 over 1x2 mcon arrays
    m1_in = t.rule("ct.1") // 2 + t.rule("met1.4") + t.rule("met1.2") + t.rule("met1.1") // 2
    gn_n = layout.inst("XMB1").access("D")[0]
    layout.route("GN", "locali", track=gn_n.centre[1], terminals=[("XMA2", "D"), ("XMB1", "D")])
    layout.route("A", "locali", track=mid, terminals=[("XMB1", "G"), ("XMC1", "G")])
    layout.route("PN", "locali", track=mid, terminals=[("XME1", "S"), ("XME2", "S")])
    layout.route("PN", "locali", track=layout.inst("XME2").access("S")[0].centre[1],
                 terminals=[("XMD2", "D"), ("XME2", "S")])
    layout.route("GN", "metal1", track=mid, terminals=[("XMB1", "D"), ("XME1", "G")],
                 arrays={("XME1", "G"): ("horizontal", PULL)})
    layout.route("m", "metal1", track=mid - m1_in, terminals=[("XMC1", "D"), ("XME1", "D")],
                 arrays={("XME1", "D"): ("horizontal", PULL)})
    _b_over_the_top(layout, mid, mid + m1_in)


def afterRoute(layout):
    _gn_column_shut(layout)


def _gn_column_shut(layout):
    """GN's n-drain array widened left to within met1.2 of a router's pad, either way round, on the site centre
    of GN's left column. A landing there is walled in on met1 (VGND tie, B's array and trunk, GN's own met1; the
    block router left GN shorted to B and VGND), so GN lands under the array instead: the array joins the pin
    (pin_met1) and opens onto the first break."""
    t, p = layout.tech, layout.tech.row["site_width"]
    col = layout.inst("XMA2").access("D")[0].centre[0]          # GN's p drain: its li1 runs down this column
    pad = col // p * p + p // 2 + t.rule("ct.1") // 2 + t.rule("met1.4")    # the narrower pad's right edge
    x = layout.inst("XMB1").access("D")[0].centre[0]
    route = next(r for r in layout.routes if r.net == "GN" and any(s.layer == "metal1" for s in r.rects))
    k, m1 = max(((k, s) for k, s in enumerate(route.rects) if s.layer == "metal1" and s.x1 < x < s.x2),
                key=lambda ks: ks[1].height)                    # the upright array on the n drain
    # widened in place: one met1 rect, so the LEF pin (the geometry under its label) holds all of it
    route.rects[k] = Rect("metal1", pad + t.rule("met1.2") - t.grid, m1.y1, m1.x2, m1.y2, "GN")


def _b_over_the_top(layout, mid, track):
    """B: an upright array on the NAND pad, met1 along `track`, an upright array on the bare q column in the p
    band and li1 down that column into the OAI pad over the gate. Drawn: the router joins access shapes, and
    the q column has none."""
    t = layout.tech
    cut = t.cut_between("locali", "metal1")
    half, h = t.rule("li.1") // 2, t.rule("met1.1") // 2
    x0 = layout.inst("XMA1").access("G")[0].centre[0]
    x1 = layout.inst("XMD1").x                                     # the bare q column
    row = t.row    # the p array as high as met1.2 from the VPWR rail allows, like the router's band arrays
    y1 = row["height"] - row["rail_width"] // 2 - t.rule("met1.2") - (2 * cut.size + cut.space) // 2 - cut.top_end
    shapes = []
    for x, y in ((x0, mid), (x1, y1)):
        cuts, li, m1 = cut_array(t, cut.name, x, y, True, "B")
        shapes += [*cuts, li, m1]
    shapes += [Rect("metal1", x0 - half, track - h, x1 + half, track + h, "B"),
               Rect("locali", x1 - half, mid - half, x1 + half, y1, "B")]
    for s in shapes:
        layout.add_shape(s)
