"""MAJ3I_1, Y = !maj(A, B, C), the mirror carry stage. Columns: C | B A A | B (two diffusion breaks).
n: npar -C- Y | Y -B- nser -A- VGND -A- npar | npar -B- VGND (nser bare); p the mirror (VPWR, pser, ppar).
npar / ppar join the first and the shared A/B column on met1 at the inner edge of their band, above the
rail ties; B joins its two pads on met1 along the middle line. Every input also needs a met1 landing on a
site centre, so no pad sits on a column with an mcon array or under another net's met1 trunk:
- Y climbs between the bands in the middle of the first break, which leaves Y's drain column free for C's
  pad; C lands there, between the npar and ppar trunks, on the second site centre.
- The first break is wide enough for the climb to keep li.3 from the pads on both sides of it, and puts the
  bare nser column on a site centre: A's pad, shared on the rail column, reaches along the middle line and
  down over that column to a landing in the n band, under the npar trunk and clear of the rail ties (the
  n rail column has its contact at the rail end for that).
- B's first pad is on the first Y column of the middle strip; its met1 array stays clear of C's landing. B's
  landing is on that pad, under its own met1, so the trunk is part of pin B (pin_met1) for a block router."""
from lucar.geometry import Rect

BREAK = 5300        # difftap.3 between strips needs 5200
# column to column across the first break: the climb keeps li.3 from the C and B pads either side
# (2 x (licon.1/2 + li.5 + li.3 + li.1/2) = 6700), and 0.97 um puts the nser column two columns on,
# at 2.07 um, on a site centre (C's column is at 0.68 um)
Y_BREAK = 9700


def beforePlace(layout):
    layout.place_xspace = [Y_BREAK, 0, 0, BREAK]
    layout.pin_met1 = True      # B lands under its own trunk: the trunk is part of pin B, not an obstruction


def afterPlace(layout):
    for name, pad in (("XMA", "right"), ("XMB", "left"), ("XMC", "right"), ("XMD", "left"), ("XME", "gate")):
        for k in "12":
            layout.reshape(name + k, pad=pad)
    for k in "12":
        layout.reshape("XMB" + k, d="none")
        layout.reshape("XMC" + k, s="none")
    layout.reshape("XMC1", d="outer")   # the shared n rail column: contact at the rail end, A's tail passes above
    layout.reshape("XMD1", s="outer")


def beforeRoute(layout):
    row = layout.tech.row
    mid, h = row["implant_y"], row["height"]
    edge = _inner_edge(layout)
    for k, y, net in (("1", mid // 2, "npar"), ("2", (mid + h) // 2, "ppar")):
        layout.route("Y", "locali", track=y, terminals=[("XMA" + k, "D"), ("XMB" + k, "S")])
        layout.route(net, "locali", track=y, terminals=[("XMD" + k, "D"), ("XME" + k, "S")])
        layout.route(net, "metal1", track=mid - edge if k == "1" else mid + edge, array="vertical",
                     terminals=[("XMA" + k, "S"), ("XMD" + k, "D")])
    layout.route("B", "metal1", track=mid, terminals=[("XMB1", "G"), ("XME1", "G")])


def afterRoute(layout):
    """Raw li1 where a route request draws nothing: Y's climb, and A's tail towards its landing."""
    t = layout.tech
    row, w, gap, half = t.row, t.rule("li.1"), t.rule("li.3"), t.rule("licon.1") // 2
    mid, h = row["implant_y"], row["height"]
    c = t.cuts["viali"]
    b = layout.inst("XMB1")
    b_left, b_right = b.x - (2 * c.size + c.space) // 2, b.x + (2 * c.size + c.space) // 2   # B's array li1
    c_right = layout.inst("XMA1").x + layout.inst("XMA1").width + half + t.rule("li.5")          # C's pad li1
    x = (c_right + b_left) // 2 // t.grid * t.grid      # Y climbs between the bands, midway between the two
    layout.add_shape(Rect("locali", x - w // 2, mid // 2 - w // 2, x + w // 2, (mid + h) // 2 + w // 2, "Y"))
    # A's tail hangs from its pad li.3 clear of B's array li1 and ends li.3 above the n rail column's li1; a
    # foot li.3 below B's array and li.3 left of the rail column reaches over to the site centre on the bare
    # nser column, from which the pin finder drops straight to A's landing (the step between tail and foot
    # keeps li.1 across its corners: 0.15 um across, 0.09 um down)
    rail = layout.inst("XMD1").x
    rail_li = [r for rt in layout.routes if rt.net == "VGND" for r in rt.rects
               if r.layer == "locali" and r.x1 <= rail <= r.x2]
    rail_top, rail_left = max(r.y2 for r in rail_li), min(r.x1 for r in rail_li)
    site = row["site_width"]
    centre = layout.inst("XMC1").x // site * site + site // 2
    foot_top = mid - half - gap
    layout.add_shape(Rect("locali", b_right + gap, rail_top + gap, b_right + gap + w, mid + half, "A"))
    layout.add_shape(Rect("locali", b_right + gap, mid - half, rail, mid + half, "A"))    # to the A pad
    layout.add_shape(Rect("locali", centre - w // 2, foot_top - w, rail_left - gap, foot_top, "A"))


def _inner_edge(layout):
    """Distance from the middle line to a met1 track at the inner edge of a band: met1.2 from the middle
    line's met1 pads (over 1x2 mcon arrays), which also clears the rail ties."""
    t = layout.tech
    return t.rule("ct.1") // 2 + t.rule("met1.4") + t.rule("met1.2") + t.rule("met1.1") // 2
