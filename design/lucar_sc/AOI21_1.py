"""AOI21_1, Y = !((A1 & A2) | B1). B1's pair, a diffusion break, then A1 and A2 sharing column m/pm:
n: VGND -B1- Y | Y -A1- m -A2- VGND (m bare), p: pm -B1- Y | VPWR -A1- pm -A2- VPWR.
Y fills B1's drain column and joins A1's n drain across the break in li1 inside the n band; pm is the one net
on met1, its trunk low in the p band under the VPWR ties. Gate contacts: B1 on its VGND/pm column, A1 and A2 on
the outer rail columns, so each input's landing is a site clear of pm's mcon arrays; B1's lands one site in
from the left edge, past the pm array on its column (the cell starts with that free site)."""
from lucar.geometry import Rect


def _break(t):
    """Contact column to the diffusion's end on each side of the break (licon.1/2 + licon.5a), difftap.3 between."""
    return 2 * (t.rule("licon.1") // 2 + t.rule("licon.5a")) + t.rule("difftap.3")


def beforePlace(layout):
    layout.place_xspace = [_break(layout.tech), 0]


def afterPlace(layout):
    for name, pad in (("XMA", "left"), ("XMB", "left"), ("XMC", "right")):
        for k in "12":
            layout.reshape(name + k, pad=pad)
    layout.reshape("XMB1", d="none")
    layout.reshape("XMC1", s="none")
    for g in layout.groups():
        layout.move_group(g, layout.tech.row["site_width"], 0)


def afterRoute(layout):
    # B1's gate-contact li1 runs on along the middle line to the first site centre, its landing
    t, row = layout.tech, layout.tech.row
    half = t.rule("licon.1") // 2
    pad_x = row["edge_margin"] + row["site_width"]      # B1's pad is centred on its first contact column
    layout.add_shape(Rect("locali", row["site_width"] // 2 - half, row["implant_y"] - half, pad_x,
                          row["implant_y"] + half, "B1"))


def beforeRoute(layout):
    t = layout.tech
    mid = t.row["implant_y"]
    # Y: in the n band, li.3 below the gate-contact line's li1
    layout.route("Y", "locali", track=mid - t.rule("licon.1") // 2 - t.rule("li.3") - t.rule("li.1") // 2)
    # pm: met1 in the p band above a landing pad on the gate-contact line (mcon + met1.4) by met1.2
    pad = t.rule("ct.1") // 2 + t.rule("met1.4")
    layout.route("pm", "metal1", track=mid + pad + t.rule("met1.2") + t.rule("met1.1") // 2)
