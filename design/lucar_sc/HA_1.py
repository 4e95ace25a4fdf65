"""HA_1: nand = NAND(A, B), xn = OAI21(A, B; nand) = XNOR(A, B) (the XNOR2_1 form), SUM = INV(xn), COUT = INV(nand).
(draft)"""

from lucar.geometry import Rect
from lucar.hooks import sibling

_form = sibling(__file__, "XOR2_1")


def _pad_half(t):
    """Half the li1 of a gate pad along the middle line (licon.1 + li.5 on each side)."""
    return t.rule("licon.1") // 2 + t.rule("li.5")


def _cout_break(layout):
    """e2 to c0: COUT's column crosses the middle line li.3 left of the shared nand pad, one pitch left of c0."""
    t = layout.tech
    return layout.inst("XLA1").width + _pad_half(t) + t.rule("li.3") + t.rule("licon.1") // 2


def _e0(layout):
    """SUM's first column: its li1 strip li.3/2 from the cell edge, li.3 from the xn pad over e0's gate."""
    t = layout.tech
    strip = t.rule("li.3") // 2 + t.rule("li.1")
    return strip + t.rule("li.3") + _pad_half(t) - layout.inst("XLA1").width // 2


def beforePlace(layout):
    layout.place_xspace = [0, _cout_break(layout), 0, 0, _form.BREAK, 0]


def afterPlace(layout):
    _form.form_place(layout, "2", "1")
    back = _e0(layout) + 100 - layout.inst("XLA1").x
    for i in layout.instances:
        i.x += back
    P = layout.inst("XLA1").width
    for k in "12":
        layout.reshape("XLA" + k, pad="gate", s="outer", d="outer")
        layout.reshape("XLB" + k, pad="right", pad_dx=_cout_break(layout) - P, s="none")
    layout.reshape("XLB1", pad="right", pad_dx=_cout_break(layout) - P, s="none", d="inner")
    layout.landings_clear_own_met1 = False
    layout.pin_met1 = True
    layout.side_ties.update({("XLA1", "D"): "right"})


def beforeRoute(layout):
    t = layout.tech
    mid = t.row["implant_y"]
    _form.form_route(layout, "2", "1", "xn", "nand")
    _, _, _, o_m1 = _form.tracks(layout, "2")
    layout.route("xn", "metal1", track=o_m1, array="vertical", terminals=[("XLA1", "G"), ("XMA1", "S")])
    layout.route("COUT", "locali", track=mid, terminals=[("XLB1", "D"), ("XLB2", "D")])
    n, p = layout.inst("XLA1").access("S")[0], layout.inst("XLA2").access("S")[0]
    x1, w = t.rule("li.3") // 2, t.rule("li.1")
    for r in (Rect("locali", x1, n.y1, x1 + w, p.y2, "SUM"), Rect("locali", x1, n.y1, n.x2, n.y2, "SUM"),
              Rect("locali", x1, p.y1, p.x2, p.y2, "SUM")):
        layout.add_shape(r)
