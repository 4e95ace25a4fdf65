"""AOI21_1, Y = !((A1 & A2) | B1). B1's pair, a diffusion break, then A1 and A2 sharing column m/pm:
n: VGND -B1- Y | Y -A1- m -A2- VGND (m bare), p: pm -B1- Y | VPWR -A1- pm -A2- VPWR.
Y fills B1's drain column and joins A1's n drain across the break in li1 inside the n band; pm is the one net
on met1, its trunk low in the p band under the VPWR ties. Gate contacts: B1 on its VGND/pm column, A1 and A2 on
the outer rail columns, so each input's landing is a site clear of pm's mcon arrays; B1's lands one site in
from the left edge, past the pm array on its column (the cell starts with that free site).
OAI21_1 is the same plan with n and p exchanged (OAI21_1.py calls these functions)."""
from lucar.row import band_track, diffusion_break, gate_line_li

SIDE = {"n": -1, "p": +1}


def beforePlace(layout):
    layout.place_xspace = [diffusion_break(layout.tech), 0]


def place(layout, bare: str):
    """Pads (B1 and A1 left, A2 right), the bare series node's contacts off (its band: `bare`), one free site
    on the left."""
    for name, pad in (("XMA", "left"), ("XMB", "left"), ("XMC", "right")):
        for k in "12":
            layout.reshape(name + k, pad=pad)
    k = "1" if bare == "n" else "2"
    layout.reshape("XMB" + k, d="none")
    layout.reshape("XMC" + k, s="none")
    for g in layout.groups():
        layout.move_group(g, layout.tech.row["site_width"], 0)


def route(layout, out_band: str, out: str, inner: str):
    """The output in li1 across the break in `out_band`; the inner node on met1 in the other band."""
    t = layout.tech
    other = "p" if out_band == "n" else "n"
    layout.route(out, "locali", track=band_track(t, "locali", SIDE[out_band]))
    layout.route(inner, "metal1", track=band_track(t, "metal1", SIDE[other]))


def lead_b1(layout):
    """B1's gate pad (centred on its first contact column) runs on along the gate line to the first site centre."""
    t, row = layout.tech, layout.tech.row
    layout.add_shape(gate_line_li(t, "B1", row["site_width"] // 2 - t.rule("licon.1") // 2,
                                  row["edge_margin"] + row["site_width"]))


def afterPlace(layout):
    place(layout, bare="n")


def beforeRoute(layout):
    route(layout, "n", "Y", "pm")


def afterRoute(layout):
    lead_b1(layout)
