"""AOI21_1, Y = !((A1 & A2) | B1), 5 sites (hd a21oi_1: 4), no signal met1. Columns c0..c3, gates B1, A1, A2:
n: Y -B1- VGND -A1- m -A2- Y (m bare), p: Y -B1- pm -A1- VPWR -A2- pm.
- Y: c0 straight across the gate line, an li1 strip in the n band (c0-c3) across the VGND column c1.
- pm: an li1 strip in the p band (c1-c3) across the VPWR column c2.
  Each strip's rail column has its contacts at the rail end and its tie along the rail beside it, as in XOR2_1
  (the nfets 0.65 wide so that this fits); c3's contacts in the strip's band sit at the strip, clear of that tie.
- B1's pad moves one gate pitch left of c0, past Y's column, into the wider left margin (the fifth site).
A 4-site form (Y on met1 from c0 to a stub down c1) gave every pin a landing, but OpenROAD left met1 spacing
violations at Y's landing beside its stub and a rail tie; with no signal met1 every landing is open.
OAI21_1 is the same plan with n and p exchanged (OAI21_1.py calls these functions)."""
from lucar.row import band_track

SIDE = {"n": -1, "p": +1}
K = {"n": "1", "p": "2"}


def place(layout, out: str):
    """`out`: the band ("n" / "p") of the output strip; the parallel pair's node strip is in the other."""
    t, row = layout.tech, layout.tech.row
    ko, ki = K[out], K["p" if out == "n" else "n"]
    P = layout.inst("XMA1").width       # one gate pitch
    for name, pad, dx in (("XMA", "left", -P), ("XMB", "gate", 0), ("XMC", "right", 0)):
        for k in "12":
            layout.reshape(name + k, pad=pad, pad_dx=dx)
    layout.reshape("XMA" + ko, d="outer")            # c1: rail column under the output strip
    layout.reshape("XMB" + ko, s="outer", d="none")  # c2: the series node, bare
    layout.reshape("XMC" + ko, s="none")
    layout.reshape("XMB" + ki, d="outer")            # c2: rail column under the inner strip
    layout.reshape("XMC" + ki, s="outer", d="inner")
    layout.side_ties = {("XMA" + ko, "D"): "right", ("XMB" + ki, "D"): "right"}
    layout.landings_exact_cost = True       # the landings nearest their pads, not the lowest ones
    # B1's pad one pitch left of c0 keeps li.3 (half of it to the cell edge) with its li1 (licon.1/2 + li.5)
    shift = P + t.rule("licon.1") // 2 + t.rule("li.5") + t.rule("li.3") // 2 - row["edge_margin"]
    for i in layout.instances:
        i.x += shift


def route(layout, out: str, inner: str):
    t, mid = layout.tech, layout.tech.row["implant_y"]
    ko = K[out]
    layout.route("Y", "locali", track=mid, terminals=[("XMA1", "S"), ("XMA2", "S")])
    layout.route("Y", "locali", track=band_track(t, "locali", SIDE[out]),
                 terminals=[("XMA" + ko, "S"), ("XMC" + ko, "D")])
    layout.route(inner, "locali", track=band_track(t, "locali", -SIDE[out]))


def afterPlace(layout):
    place(layout, out="n")


def beforeRoute(layout):
    route(layout, "n", "pm")
