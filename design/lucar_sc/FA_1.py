"""FA_1, the 28-transistor mirror full adder in one row: coutb = !maj(A, B, CIN), sumb = the mirror sum stage,
COUT = !coutb, SUM = !sumb. Plan and measurements: tests/cases/fa/NOTES.md (plan B), tests/cases/fa/tracks.py.
Columns (groups MA..MN, n nodes; the p band is the mirror with VPWR and p nodes), runs split by diffusion breaks:
  SUM -MI2- VGND | VGND -MS7(A)- ns5 -MS6(B)- ns4 | ns4 -MS5(CIN)- sumb | sumb -MS1(coutb)- ns3 |
  ns3 -MS4(CIN)- VGND -MS2(A)- ns3 -MS3(B)- VGND | nc2 -MC5(B)- VGND -MC4(A)- nc2 | nc2 -MC3(CIN)- coutb |
  coutb -MC1(A)- nc1 -MC2(B)- VGND | VGND -MI1- COUT
- Facing end columns of one net join across their break in li1 in each band; ns3 and nc2 (3-4 terminals) also
  need an li1 strip at the inner edge of each band over the rail column between their two columns, whose devices
  are wide and whose contacts sit at the rail end, tied beside the column (as in XOR2_1).
- sumb and coutb climb from n to p in li1 at their drain column in MS5 and MC3; SUM and COUT at the cell ends.
- A and B reach met2 trunks along the top and bottom edge from via stacks on their pads, 150 A below the middle
  line so that only the n-band track t1 is lost near them; CIN runs on met1 t3, coutb and sumb on met1 t0 low in
  the n band (side ties on the rail columns below it). Pads with 1x2 arrays need 0.79 um between them, so some
  arrays are shifted off their pad; the CIN pads of MS5/MC3 and the inverters' pads carry 2x1 arrays whose li1
  leaves the middle line up (CIN) or down (coutb, sumb), beside contacts kept at the rail end."""
from lucar.geometry import Rect

# column to column across each gap (0: shared column); the last break puts COUT's column on a site centre
P_BREAKS = [5200, 0, 6800, 5300, 5800, 0, 0, 5200, 0, 5200, 5200, 0, 7700]

# group: (pad, n contacts (s, d), p contacts (s, d)); contacts "full" unless named
SHAPE = {
    "MA": ("right", ("inner", "outer"), ("full", "full")),
    "MB": ("left", ("full", "none"), ("full", "none")),
    "MC": ("right", ("none", "full"), ("none", "full")),
    "MD": ("left", ("full", "full"), ("outer", "full")),
    "ME": ("gate", ("full", "full"), ("full", "full")),
    "MF": ("left", ("inner", "outer"), ("inner", "outer")),
    "MG": ("gate", ("outer", "inner"), ("outer", "inner")),
    "MH": ("right", ("inner", "full"), ("inner", "full")),
    "MI": ("left", ("inner", "outer"), ("inner", "outer")),
    "MJ": ("right", ("outer", "inner"), ("outer", "full")),
    "MK": ("left", ("full", "full"), ("outer", "full")),
    "ML": ("gate", ("full", "none"), ("full", "none")),
    "MM": ("right", ("none", "full"), ("none", "full")),
    "MN": ("left", ("outer", "inner"), ("full", "full")),
}
# MS4's CIN pad moves into the break so that CIN's landing on the site centre there lies on it
PAD_DX = {"MF": -1600}
# rail columns tied beside the column: under met1 t0, or crossed by a strip, or under a pad running down
SIDE_TIES = {("XMA1", "D"): "left", ("XMB1", "S"): "right", ("XMF1", "D"): "left", ("XMF2", "D"): "left",
             ("XMH1", "D"): "left", ("XMI1", "D"): "left", ("XMI2", "D"): "left", ("XMM1", "D"): "left",
             ("XMN1", "S"): "right",
             # the VPWR columns above the side-tied VGND ones keep clear of the same strips
             ("XMA2", "D"): "left", ("XMB2", "S"): "right", ("XMH2", "D"): "left", ("XMM2", "D"): "left",
             ("XMN2", "S"): "right"}


def beforePlace(layout):
    layout.place_xspace = P_BREAKS
    layout.pin_met1 = True      # A and B land under their own met1; it is part of the pin, not an obstruction


def afterPlace(layout):
    for grp, (pad, n, p) in SHAPE.items():
        for k, (s, d) in (("1", n), ("2", p)):
            layout.reshape(f"X{grp}{k}", pad=pad, s=s, d=d, pad_dx=PAD_DX.get(grp, 0))
    layout.side_ties = dict(SIDE_TIES)


def tracks(t):
    """y of the met1 tracks t0 (n band, above the side ties) and t3 (p band, above the pad row), the middle line,
    the via row of the A/B stacks and the met2 trunks (met2.2 clear of the PDN's via stacks on the rails)."""
    r, row = t.rule, t.row
    mid, h = row["implant_y"], row["height"]
    c = t.cuts["viali"]
    side_top = c.space // 2 + c.size + c.top_side                       # side tie met1 top
    t0 = side_top + r("met1.2") + r("met1.1") // 2
    pad_top = mid + c.size // 2 + c.top_side                             # 1x2 mcon met1 on a pad
    t3 = pad_top + r("met1.2") + r("met1.1") // 2
    v = t.cuts["via1"]
    via_y = pad_top - v.size // 2 - v.bottom_side                        # via1 met1 ends with the mcon met1 on top
    m2 = row["rail_via_met2"] // 2 + r("met2.2") + r("met2.1") // 2
    # facing joins at 0.705 um, inside every facing column's li1 (inner contacts on 0.65 um devices start at
    # 0.605 um, full ones on 0.42 um devices end at 0.87 um); the p ones mirrored, except beside an upward pad:
    # there above its li1 (to 1.635 um) by li.3 and half an li.1, rounded up to 1.9 um, inside the outer contacts
    n_join = mid // 2 + 1100
    up_li = mid - r("licon.1") // 2 + 2 * r("ct.1") + r("ct.2")
    p_high = -(-(up_li + r("li.3") + r("li.1") // 2) // 1000) * 1000
    return dict(mid=mid, t0=t0, t3=t3, via_y=via_y, a=h - m2, b=m2,
                n_join=n_join, p_join=h - n_join, p_high=p_high,
                n_strip=mid - (r("licon.1") // 2 + r("li.3") + r("li.1") // 2),
                p_strip=mid + (r("licon.1") // 2 + r("li.3") + r("li.1") // 2))


def beforeRoute(layout):
    y = tracks(layout.tech)
    li = lambda net, track, *terms: layout.route(net, "locali", track=track, terminals=list(terms))
    # climbs across the middle line
    li("SUM", y["mid"], ("XMA1", "S"), ("XMA2", "S"))
    li("sumb", y["mid"], ("XMD1", "D"), ("XMD2", "D"))
    li("coutb", y["mid"], ("XMK1", "D"), ("XMK2", "D"))
    li("COUT", y["mid"], ("XMN1", "D"), ("XMN2", "D"))
    # facing end columns across breaks
    li("ns4", y["n_join"], ("XMC1", "D"), ("XMD1", "S"))
    li("ps4", y["p_high"], ("XMC2", "D"), ("XMD2", "S"))
    li("sumb", y["n_join"], ("XMD1", "D"), ("XME1", "S"))
    li("sumb", y["p_join"], ("XMD2", "D"), ("XME2", "S"))
    li("ns3", y["n_join"], ("XME1", "D"), ("XMF1", "S"))
    li("ps3", y["p_join"], ("XME2", "D"), ("XMF2", "S"))
    li("nc2", y["n_join"], ("XMJ1", "D"), ("XMK1", "S"))
    li("pc2", y["p_high"], ("XMJ2", "D"), ("XMK2", "S"))
    li("coutb", y["n_join"], ("XMK1", "D"), ("XML1", "S"))
    li("coutb", y["p_join"], ("XMK2", "D"), ("XML2", "S"))
    # strips over a rail column
    li("ns3", y["n_strip"], ("XMF1", "S"), ("XMG1", "D"))
    li("ps3", y["p_strip"], ("XMF2", "S"), ("XMG2", "D"))
    li("nc2", y["n_strip"], ("XMI1", "S"), ("XMJ1", "D"))
    li("pc2", y["p_strip"], ("XMI2", "S"), ("XMJ2", "D"))
    # B: the MS3 and MC5 pads face each other across a break
    li("B", y["mid"], ("XMH1", "G"), ("XMI1", "G"))
    # met1: CIN on t3, coutb and sumb on t0
    layout.route("CIN", "metal1", track=y["t3"], terminals=[("XMD1", "G"), ("XMF1", "G"), ("XMK1", "G")],
                 arrays={("XMD1", "G"): "slide", ("XMF1", "G"): "horizontal", ("XMK1", "G"): "slide"})
    layout.route("coutb", "metal1", track=y["t0"], terminals=[("XME1", "G"), ("XMK1", "D"), ("XMN1", "G")],
                 arrays={("XME1", "G"): ("horizontal", -1600), ("XMK1", "D"): "vertical", ("XMN1", "G"): "slide"})
    layout.route("sumb", "metal1", track=y["t0"], terminals=[("XMA1", "G"), ("XMD1", "D")],
                 arrays={("XMA1", "G"): "slide", ("XMD1", "D"): "vertical"})
    # met2: A along the top, B along the bottom
    layout.route("A", "metal2", track=y["a"], via_y=y["via_y"], array="horizontal",
                 terminals=[("XMB1", "G"), ("XMG1", "G"), ("XMJ1", "G"), ("XML1", "G")],
                 arrays={("XMB1", "G"): ("horizontal", 800), ("XMJ1", "G"): ("horizontal", -1600),
                         ("XML1", "G"): ("horizontal", -1600)})
    layout.route("B", "metal2", track=y["b"], via_y=y["via_y"], array="horizontal",
                 terminals=[("XMC1", "G"), ("XMH1", "G"), ("XMM1", "G")],
                 arrays={("XMC1", "G"): ("horizontal", 800), ("XMH1", "G"): ("horizontal", 1600)})
