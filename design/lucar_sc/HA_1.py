"""HA_1: nand = NAND(A, B), xn = OAI21(A, B; nand) = XNOR(A, B) (the XNOR2_1 form), SUM = INV(xn), COUT = INV(nand).
14 transistors; no output drives a gate inside the cell, so each output's delay depends on its own load alone.
Columns e0 e1 e2 | c0 .. c6, the inverter pair before the XNOR2_1 form after a diffusion break:
n: SUM -xn- VGND -nand- COUT | XNOR2_1's n row
p: SUM -xn- VPWR -nand- COUT | XNOR2_1's p row
- COUT's gate pad is the form's nand pad, one pitch left of c0 (pad_dx past e2; same poly, li1 and contact drawn
  twice). COUT's column crosses the middle line in li1 li.3 left of that pad, so this break is wider than the
  form's (difftap.3 alone would put the pad over e2).
- SUM's pad sits on its own gate: on e1 it would come within poly.2 of COUT's gate. e0 cannot cross the middle
  line under it, so SUM goes round the pad's left on an li1 strip li.3/2 from the cell edge, joined to e0's
  contacts at the rail ends.
- xn: met1 on the n band's inner track (the one B takes further right) from c0's n column to an upright array on
  SUM's pad, pulled left to li.3 from SUM's strip. e1's contacts sit at the rail ends, clear of that array's li1;
  its VGND tie lies along the rail toward e2, whose n contact sits at the inner end, clear of the tie.
- COUT lands on the site centre left of e2. A block router's via there takes a min-area met1 patch to one side
  (PATCH), so xn's array (pulled left) and the nand pad's array (moved right as far as met1.2 from xn's array
  on c0 allows) keep PATCH + met1.2 from the landing on both sides; the break gives the rest.
- Pins land under their own met1, which joins the pin (pin_met1): clear of it, B has no landing."""

from lucar.geometry import Rect
from lucar.hooks import sibling

_form = sibling(__file__, "XOR2_1")

PATCH = 3450    # OpenROAD's min-area met1 patch past its via on a bare li1 pin (INC16's route_drc.rpt, either side)


def _pad_half(t):
    """Half the li1 of a gate pad along the middle line (licon.1/2 + li.5)."""
    return t.rule("licon.1") // 2 + t.rule("li.5")


def _m1_half(t):
    """Half the met1 of an upright mcon array across it (ct.1/2 + met1.4)."""
    return t.rule("ct.1") // 2 + t.rule("met1.4")


def _e0(layout):
    """SUM's column: its li1 strip li.3/2 from the cell edge, the pad over e0's gate li.3 past the strip."""
    t = layout.tech
    strip = t.rule("li.3") // 2 + t.rule("li.1")
    return strip + t.rule("li.3") + _pad_half(t) - layout.inst("XLA1").width // 2


def _xn_x(t):
    """xn's upright array on SUM's pad, pulled left: its li1 li.3 right of SUM's strip."""
    return t.rule("li.3") // 2 + t.rule("li.1") + t.rule("li.3") + t.rule("ct.1") // 2


def _nand_dx(layout):
    """The upright array on the nand pad moved right until its met1 keeps met1.2 from xn's array on c0."""
    t = layout.tech
    return layout.inst("XLA1").width - 2 * _m1_half(t) - t.rule("met1.2")


def _cout_break(layout):
    """e2 to c0: COUT's column crosses the middle line li.3 left of the shared nand pad, one pitch left of c0, and
    COUT's landing (the site centre left of e2) keeps PATCH and met1.2 from the nand pad's array."""
    t, P = layout.tech, layout.inst("XLA1").width
    li = P + _pad_half(t) + t.rule("li.3") + t.rule("licon.1") // 2
    p, e2 = t.row["site_width"], _e0(layout) + 2 * P
    land = (e2 - p // 2) // p * p + p // 2
    assert _xn_x(t) + _m1_half(t) + t.rule("met1.2") + PATCH <= land, "xn's array too near COUT's landing"
    m1 = land + PATCH + t.rule("met1.2") + _m1_half(t) - _nand_dx(layout) + P - e2
    return max(li, m1)


def beforePlace(layout):
    layout.place_xspace = [0, _cout_break(layout), 0, 0, _form.BREAK, 0]


def afterPlace(layout):
    _form.form_place(layout, "2", "1")
    back = _e0(layout) - layout.inst("XLA1").x     # the form's shift makes room for the nand pad, which the break holds
    for i in layout.instances:
        i.x += back
    to_pad = _cout_break(layout) - layout.inst("XLA1").width
    for k in "12":
        layout.reshape("XLA" + k, pad="gate", s="outer", d="outer")
        layout.reshape("XLB" + k, pad="right", pad_dx=to_pad, s="none", d="inner" if k == "1" else "full")
    # pins land under their own met1, which joins the pin: clear of it, B has no landing
    layout.landings_clear_own_met1 = False
    layout.pin_met1 = True
    layout.side_ties.update({("XLA1", "D"): "right"})


def beforeRoute(layout):
    t = layout.tech
    _form.form_route(layout, "2", "1", "xn", "nand", pad_dx=_nand_dx(layout))
    _, _, _, o_m1 = _form.tracks(layout, "2")
    pad = layout.inst("XLA1").access("G")[0].centre[0]
    layout.route("xn", "metal1", track=o_m1, array="vertical", terminals=[("XLA1", "G"), ("XMA1", "S")],
                 arrays={("XLA1", "G"): ("vertical", _xn_x(t) - pad)})
    layout.route("COUT", "locali", track=t.row["implant_y"], terminals=[("XLB1", "D"), ("XLB2", "D")])
    # SUM round its pad: a strip li.3/2 from the cell edge, joined to e0's contacts at the rail ends
    n, p = layout.inst("XLA1").access("S")[0], layout.inst("XLA2").access("S")[0]
    x1, w = t.rule("li.3") // 2, t.rule("li.1")
    for r in (Rect("locali", x1, n.y1, x1 + w, p.y2, "SUM"), Rect("locali", x1, n.y1, n.x2, n.y2, "SUM"),
              Rect("locali", x1, p.y1, p.x2, p.y2, "SUM")):
        layout.add_shape(r)
