"""GRANT_1: nk = !(REQ | HG), KILL = !nk, GNT = !(nk | HG). Columns: INV(nk) NOR2(nk) NOR2(HG) | NOR1(HG) NOR1(REQ).
n: KILL -nk- VGND -nk- GNT -HG- VGND | VGND -HG- nk -REQ- VGND
p: KILL -nk- VPWR -nk- pgnt -HG- GNT | VPWR -HG- pnk -REQ- nk   (pgnt, pnk bare)
The p network has four odd nodes (VPWR, nk, GNT, KILL), so it needs two diffusion strips: the break sits
between the two NORs, where the n side only has VGND. The nk pads meet on the shared rail column, the HG pads
face each other across the break (li1 on the middle line). A NOR output sits one column apart in n and p:
its n drain climbs over the bare series node into the p band and runs across to the p drain. nk reaches
its gate pad on met1 along the inner edge of the n band, above the rail ties; the mcon array on that pad stands
upright (the KILL and GNT li1 columns are one pitch away), over rail contacts kept at the rail end.

Why 7 sites, not hd's 6 (numbers from tech/sky130A.toml): 6 sites leave 2.76 - 2 x 0.26 (edge_margin) = 2.24 um
for contact columns. Five gates on the 0.42 pitch take 2.10 um in one strip, 2.62 um with a diffusion break
(2 x (licon.1/2 + licon.5a) + difftap.3 = 0.52), so 6 sites need a single strip in each band. These 10
devices cannot do that (four odd p nodes, above). A 9-device form can: KILL's pfet feeds GNT's HG pfet
(KILL = GNT whenever HG = 0), n: KILL -nk- VGND -HG- GNT -nk- VGND -HG- nk -REQ- VGND,
p: GNT -HG- KILL -nk- VPWR -HG- y -REQ- nk over the last four columns. But every gate contact is pinned on the
middle line (licon.14 above the n diffusion and licon.9 below the p diffusion leave it one height, y = 1.19 um),
and in that form no two neighbouring gates share a net: flat li1 pads (0.33 wide) on the 0.42 pitch are 0.09
apart (li.3 0.17); upright pads (0.17 wide, li.5 on the ends) fit, but then any li1 column crossing the middle
line on a contact column is 0.04 um from a pad, so KILL, GNT and nk (n drain to p drain in different columns)
need met1 with 0.53 um two-cut mcon arrays (li1 can cross only 0.13 um outside an end contact column). The
layouts tried by hand (not drawn) for its four column orders each came 0.02-0.10 um short of li.3
between those arrays, the pads and the pins' landings. So 6 sites stay open, not disproved; two pad rows
(nfet and pfet at most about 0.48 wide, diffusions moved to the rails) would give the room."""

BREAK = 6000    # difftap.3 between the two p strips needs 5200; the seventh site leaves 6000


def beforePlace(layout):
    layout.place_xspace = [0, 0, BREAK, 0]


def afterPlace(layout):
    for name, pad in (("XMA", "right"), ("XMB", "left"), ("XMC", "right"), ("XMD", "left"), ("XME", "right")):
        for k in "12":
            layout.reshape(name + k, pad=pad)
    for k in "12":      # rail contacts at the rail end: nk's 2x1 mcon array stands on its pad above them
        layout.reshape("XMA" + k, d="outer")
        layout.reshape("XMB" + k, s="outer")
    for a, b in (("XMB2", "XMC2"), ("XMD2", "XME2")):
        layout.reshape(a, d="none")
        layout.reshape(b, s="none")


def beforeRoute(layout):
    row = layout.tech.row
    mid, h = row["implant_y"], row["height"]
    p_run = (mid + h) // 2
    layout.route("KILL", "locali", track=mid, terminals=[("XMA1", "S"), ("XMA2", "S")])
    layout.route("GNT", "locali", track=p_run, terminals=[("XMB1", "D"), ("XMC2", "D")])
    layout.route("nk", "locali", track=p_run, terminals=[("XMD1", "D"), ("XME2", "D")])
    layout.route("HG", "locali", track=mid, terminals=[("XMC1", "G"), ("XMD1", "G")])
    layout.route("nk", "metal1", track=mid - _inner_edge(layout), array="vertical",
                 terminals=[("XMA1", "G"), ("XMD1", "D")])


def _inner_edge(layout):
    """Distance from the middle line to a met1 track at the inner edge of a band: met1.2 below the middle
    line's met1 pads (over 1x2 mcon arrays), which also clears the rail ties."""
    t = layout.tech
    return t.rule("ct.1") // 2 + t.rule("met1.4") + t.rule("met1.2") + t.rule("met1.1") // 2
