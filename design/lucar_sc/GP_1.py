"""GP_1: PN = XNOR(A, B) by the XNOR2_1 form (nand = NAND(A, B), PN = OAI21(A, B; nand)) and GN = NAND(A, B)
by a NAND2 of its own, 14 transistors: no output drives a gate in the cell. Columns c0 .. c6 | e0 e1 e2:
n: XNOR2_1's n row | GN -B- x -A- VGND          (x bare)
p: XNOR2_1's p row | GN -B- VPWR -A- GN
(draft)"""

from lucar.geometry import Rect
from lucar.hooks import sibling
from lucar.route.router import cut_array

_form = sibling(__file__, "XOR2_1")

GAP = 5200      # draft


def beforePlace(layout):
    layout.place_xspace = [0, 0, _form.BREAK, 0, GAP, 0]


def afterPlace(layout):
    _form.form_place(layout, "2", "1")
    P = layout.inst("XMA1").width
    b_pad = layout.inst("XME1").x + P // 2                  # the form's last pad: B, over its gate
    dx = b_pad - (layout.inst("XMF1").x + P // 2)
    for k in "12":
        layout.reshape("XMF" + k, pad="gate", pad_dx=dx, d="none" if k == "1" else "outer")
    layout.reshape("XMG1", pad="gate", s="none")
    layout.reshape("XMG2", pad="gate", s="outer", d="inner")
    layout.side_ties[("XMF2", "D")] = "right"
    layout.landings_clear_own_met1 = False
    layout.pin_met1 = True


def beforeRoute(layout):
    t = layout.tech
    mid = t.row["implant_y"]
    _form.form_route(layout, "2", "1", "PN", "nand")
    s_strip, o_strip, s_m1, o_m1 = _form.tracks(layout, "2")
    layout.route("GN", "locali", track=mid, terminals=[("XMF1", "S"), ("XMF2", "S")])
    layout.route("GN", "locali", track=s_strip, terminals=[("XMF2", "S"), ("XMG2", "D")])
    _a_over_met2(layout)


def _a_over_met2(layout):
    t = layout.tech
    r, row = t.rule, t.row
    mid = row["implant_y"]
    mc, v = t.cuts["viali"], t.cuts["via1"]
    half = mc.size // 2
    xa = layout.inst("XMC1").access("G")[0].centre[0]      # the form's A pad on c3
    xg = layout.inst("XMG1").access("G")[0].centre[0]      # the NAND2's A pad
    shapes = [Rect("viali", xa - half, mid - half, xa + half, mid + half, "A")]
    m1a = Rect("metal1", xa - half - mc.top_end, mid - half - mc.top_side, xa + half + mc.top_end,
               mid + half + mc.top_side, "A")
    cuts, li, m1g = cut_array(t, "viali", xg, mid, False, "A")
    shapes += [m1a, *cuts, li, m1g]
    vlen = (2 * v.size + v.space) // 2 + v.bottom_end       # via1 array met1 half length
    vh = v.size // 2 + v.bottom_side
    yv = m1a.y1 - vh
    xs = []
    for x in (m1a.x1 + vlen, xg):
        vc, b, tp = cut_array(t, "via1", x, yv, False, "A")
        shapes += [*vc, b, tp]
        xs.append(x)
    m2 = row["rail_via_met2"] // 2 + r("met2.2") + r("met2.1") // 2
    h2 = r("met2.1") // 2
    for x in xs:
        shapes.append(Rect("metal2", x - h2, m2 - h2, x + h2, yv, "A"))
    shapes.append(Rect("metal2", xs[0] - h2, m2 - h2, xs[1] + h2, m2 + h2, "A"))
    for s in shapes:
        layout.add_shape(s)
