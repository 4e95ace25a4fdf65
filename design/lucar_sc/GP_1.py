"""GP_1: PN = !(A ^ B) by the XNOR2_1 form (nand = NAND(A, B), PN = OAI21(A, B; nand)) and GN = NAND(A, B) by
a NAND2 of its own, 14 transistors: no output drives a gate in the cell, so each output's delay follows its own
load only. Columns c0 .. c6 (the form, see XOR2_1.py) | e0 e1 e2 (the GN NAND2), a diffusion break between:
n: PN -nand- pm -B- VGND -A- pm | nand -A- nn -B- VGND | GN -B- x -A- VGND       (nn, x bare)
p: PN -nand- VPWR -B- m -A- PN  | nand -A- VPWR -B- nand | GN -B- VPWR -A- GN    (m bare)
- The NAND2's B gate contact is the form's last pad (XME's, over its gate), drawn twice: its poly runs along
  the middle line across the break, so B needs no route of its own (as HA_1's nor pad).
- GN climbs the middle line at e0 in li1 and runs along the p band's inner strip to e2; e1's VPWR contact sits
  at the rail end, tied beside the column toward e2, whose p contact sits at the inner end.
- A: the form's A pad on c3 is walled in on li1 (PN's and pm's strips above and below it, B's array and c4's
  column either side: 0.46 um of li1 for a 0.53 um 2-cut array) and holds one mcon. On met1 nand's trunk and
  B's bound the way above and below, and nand's array on c4 (p band) and B's on XME's pad (n band) leave a
  0.40 um gap to climb through where a met1 leg needs 0.42 um (met1.1 + 2 met1.2). So A's mcon with a 1x2
  via1 array under it, and a 2x1 mcon array with a via1 array under the NAND2's A pad, join on a met2 trunk
  along the bottom edge, met2.2 from the rail's via-stack pad (row.rail_via_met2).
- Pins land under their own met1, which joins the pin (pin_met1): A on its c3 pad, B on the XMB pad."""

from lucar.geometry import Rect
from lucar.hooks import sibling
from lucar.route.router import cut_array

_form = sibling(__file__, "XOR2_1")


def beforePlace(layout):
    layout.place_xspace = [0, 0, _form.BREAK, 0, _form.BREAK, 0]


def afterPlace(layout):
    _form.form_place(layout, "2", "1")
    dx = layout.inst("XME1").x - layout.inst("XMF1").x      # XMF's B contact onto the form's last pad
    for k in "12":
        layout.reshape("XMF" + k, pad="gate", pad_dx=dx, d="none" if k == "1" else "outer")
    layout.reshape("XMG1", pad="gate", s="none")
    layout.reshape("XMG2", pad="gate", s="outer", d="inner")
    layout.side_ties[("XMF2", "D")] = "right"      # e1's VPWR tie toward e2, under GN's strip
    # A's mcon and B's array sit on their pads, where the pins land: their met1 joins the pin
    layout.landings_clear_own_met1 = False
    layout.pin_met1 = True


def beforeRoute(layout):
    mid = layout.tech.row["implant_y"]
    _form.form_route(layout, "2", "1", "PN", "nand")
    s_strip, _, _, _ = _form.tracks(layout, "2")
    layout.route("GN", "locali", track=mid, terminals=[("XMF1", "S"), ("XMF2", "S")])
    layout.route("GN", "locali", track=s_strip, terminals=[("XMF2", "S"), ("XMG2", "D")])
    _a_over_met2(layout)


def _a_over_met2(layout):
    """A: one mcon on the form's c3 pad, its met1 (met1.5 along x, met1.4 along y) and below it a 1x2 via1
    array whose met1 starts at the same x; a 2x1 mcon array on the NAND2's A pad with a via1 array below it;
    met2 stubs down from both via1 arrays to a trunk met2.2 above the rail's via-stack pad. Drawn: the router
    gives every access a 2-cut array, for which the c3 pad has no room."""
    t = layout.tech
    r, row = t.rule, t.row
    mid = row["implant_y"]
    mc, v = t.cuts["viali"], t.cuts["via1"]
    half = mc.size // 2
    xa = layout.inst("XMC1").access("G")[0].centre[0]      # the form's A pad, c3
    xg = layout.inst("XMG1").access("G")[0].centre[0]      # the NAND2's A pad, over its gate
    m1a = Rect("metal1", xa - half - mc.top_end, mid - half - mc.top_side, xa + half + mc.top_end,
               mid + half + mc.top_side, "A")
    shapes = [Rect("viali", xa - half, mid - half, xa + half, mid + half, "A"), m1a]
    cuts, li, m1g = cut_array(t, mc.name, xg, mid, False, "A")
    shapes += [*cuts, li, m1g]
    v_half = (2 * v.size + v.space) // 2 + v.bottom_end     # a 1x2 via1 array's met1, half its length
    yv = m1a.y1 - v.size // 2 - v.bottom_side               # its met1 meets the mcon met1 from below
    xs = (m1a.x1 + v_half, xg)
    for x in xs:
        vc, m1, m2 = cut_array(t, v.name, x, yv, False, "A")
        shapes += [*vc, m1, m2]
    h = r("met2.1") // 2
    trunk = row["rail_via_met2"] // 2 + r("met2.2") + h
    shapes += [Rect("metal2", x - h, trunk - h, x + h, yv, "A") for x in xs]
    shapes.append(Rect("metal2", xs[0] - h, trunk - h, xs[1] + h, trunk + h, "A"))
    for s in shapes:
        layout.add_shape(s)
