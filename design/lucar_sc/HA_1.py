"""HA_1: SUM = A ^ B by the XOR2_1 form (nor = NOR(A, B), SUM = AOI21(A, B; nor)), COUT = NOR(SUM, nor) =
(A | B) & !(A ^ B) = A & B. 14 transistors. Columns e0 e1 e2 | c0 .. c6, the NOR2 before the XOR2_1 form
after a diffusion break (the form's first column holds SUM in both bands):
n: VGND -SUM- COUT -nor- VGND | XOR2_1's n row
p: VPWR -SUM- pq -nor- COUT   | XOR2_1's p row      (pq bare)
- The NOR2's nor gate pad is the form's nor pad, one pitch left of c0 and pad_dx past e2 (same poly, li1 and
  contact drawn twice), so nor needs no route of its own. e2's contacts sit at the rail ends, clear of the
  li1 down to nor's met1 array there; its VGND tie lies along the rail toward e1.
- SUM reaches its pad at e0 from c0's p column on a met1 trunk along the p band's inner track (the one B
  takes further right), down an upright array on the pad; e0's rail contacts sit at the rail ends, clear of
  the array's li1, with their ties along the rails toward e1.
- COUT: li1 from e1's n drain up the bare e1 p column (li.3 between the two gate pads on the middle line),
  along a strip li.3 below the VPWR tie to e2's p drain.
- Pins land under their own met1, which joins the pin (pin_met1): SUM on its array's li1 at e0, B on its flat
  array at c1."""

from lucar.hooks import sibling

_form = sibling(__file__, "XOR2_1")


def beforePlace(layout):
    layout.place_xspace = [0, _form.BREAK, 0, 0, _form.BREAK, 0]


def afterPlace(layout):
    e0 = layout.inst("XLA1").x
    _form.form_place(layout, "1", "2")
    back = e0 - layout.inst("XLA1").x       # the form's shift makes room for the nor pad, which the break holds
    for i in layout.instances:
        i.x += back
    P = layout.inst("XLA1").width
    for k in "12":
        layout.reshape("XLA" + k, pad="left", s="outer")
        layout.reshape("XLB" + k, pad="right", pad_dx=_form.BREAK - P, d="outer")   # onto the form's nor pad
    layout.reshape("XLA1", d="inner")
    layout.reshape("XLA2", d="none")
    layout.reshape("XLB1", s="inner")
    layout.reshape("XLB2", s="none")
    # pins land under their own met1, which joins the pin: clear of it, SUM's only landing is in c3's column
    # under A's (a router cannot use both at once) and B's is at the last site centre, 0.03 um too near its array
    layout.landings_clear_own_met1 = False
    layout.pin_met1 = True
    layout.side_ties.update({("XLA1", "S"): "right", ("XLA2", "S"): "right", ("XLB1", "D"): "left"})


def beforeRoute(layout):
    t = layout.tech
    _form.form_route(layout, "1", "2", "SUM", "nor")
    _, _, _, o_m1 = _form.tracks(layout, "1")
    c = t.cuts["viali"]
    # COUT strip li.3 below the side VPWR tie's li1 (a row of cuts ending half of ct.2 from the rail line)
    tie_li = t.row["height"] - c.space // 2 - c.size
    layout.route("COUT", "locali", track=tie_li - t.rule("li.3") - t.rule("li.1") // 2,
                 terminals=[("XLA1", "D"), ("XLB2", "D")])
    layout.route("SUM", "metal1", track=o_m1, array="vertical", terminals=[("XLA1", "G"), ("XMA2", "S")])
