"""AOI21_1, Y = !((A1 & A2) | B1), 4 sites. Columns c0..c3, gates B1, A1, A2 (one Euler path of both networks):
n: VGND -B1- Y -A1- m -A2- VGND (m bare), p: Y -B1- pm -A1- VPWR -A2- pm.
- pm: an li1 strip in the p band (c1-c3) crossing the VPWR column c2, whose contacts sit at the rail end and
  whose tie lies along the rail beside it, as in XOR2_1.
- Y (c0 p, c1 n): the one signal met1, a trunk at the p band's outer array height from c0 to c1 and a stub down
  c1; no li1 crosses the gate-contact line, so the pads sit left (c0), on the gate (A1) and right (c3).
- Landings: B1 at the first site centre, just under the line (c0's n contacts at the rail end make room) and
  clear of c0's array above; A1 on its pad led right to the third site centre, clear of the c1 stub; A2 on its
  pad at the fourth. The devices sit `shift` right of the edge margin so that A1's landing keeps li.3 from A2's
  pad on c3; the cell stays 4 sites (hd a21oi_1: 4).
- Y lands under its own met1 (c0's array), and that met1 is part of pin Y (pin_met1): as an obstruction beside
  the landing it left OpenROAD met1 spacing faults; as pin it routes clean in `make block`.
OAI21_1 is the same plan with n and p exchanged (OAI21_1.py calls these functions)."""
from lucar.row import band_track

SIDE = {"n": -1, "p": +1}


def place(layout, s: str):
    """`s`: the band ("n" / "p") of the parallel pair's common node strip and the output trunk."""
    t, row = layout.tech, layout.tech.row
    k_s, k_o = ("1", "2") if s == "n" else ("2", "1")
    for name, pad in (("XMA", "left"), ("XMB", "gate"), ("XMC", "right")):
        for k in "12":
            layout.reshape(name + k, pad=pad)
    layout.reshape("XMA" + k_o, s="outer")      # B1's rail column in the o band: room for its landing
    layout.reshape("XMB" + k_o, d="none")       # the series node is bare
    layout.reshape("XMC" + k_o, s="none")
    layout.reshape("XMB" + k_s, d="outer")      # the rail column c2 under the strip
    layout.reshape("XMC" + k_s, s="outer", d="inner")  # c3 keeps its contacts at the strip, clear of c2's tie
    layout.side_ties = {("XMB" + k_s, "D"): "right"}
    layout.landings_exact_cost = True       # the landings nearest their pads, not the lowest ones
    layout.pin_met1 = True      # Y lands under its own met1, which is then part of pin Y, not an obstruction
    # A1's landing on the third site centre, li.3 from A2's pad li1 on c3 (licon.1/2 + li.5 round its contact)
    P = layout.inst("XMA1").width
    c3 = 5 * row["site_width"] // 2 + t.rule("ct.1") // 2 + t.rule("li.3") + t.rule("licon.1") // 2 + t.rule("li.5")
    shift = c3 - 3 * P - row["edge_margin"]
    for i in layout.instances:
        i.x += shift


def route(layout, s: str, inner: str):
    """The inner node in li1 along the s band; Y on met1 at the s band's outer array height (the router puts
    column arrays at the outer end: met1.2 from the rail, see router._in_band)."""
    t, row = layout.tech, layout.tech.row
    c = t.cuts["viali"]
    arr_half = (2 * c.size + c.space) // 2 + c.top_end
    outer = row["rail_width"] // 2 + t.rule("met1.2") + arr_half
    track = row["height"] - outer if s == "p" else outer
    layout.route(inner, "locali", track=band_track(t, "locali", SIDE[s]))
    layout.route("Y", "metal1", track=track, array="vertical")


def afterPlace(layout):
    place(layout, s="p")


def beforeRoute(layout):
    route(layout, "p", "pm")
