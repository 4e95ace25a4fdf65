"""XOR2_1, X = A ^ B = !((A & B) | nor), nor = !(A | B): AOI21 on NOR2, 10 transistors.
Columns (gate nets): nor B A | A B, a diffusion break between the AOI21 and the NOR2:
n: X -nor- VGND -B- m -A- X | nor -A- VGND -B- nor     (m bare)
p: X -nor- pm -B- VPWR -A- pm | nor -A- pp -B- VPWR    (pp bare)
XNOR2_1 is the same form with the bands exchanged (OAI21 on NAND2); `form_place` / `form_route` draw both,
`s` naming the band of the AOI's series stack ("1" n for XOR, "2" p for XNOR), `o` the other band.
- The output column c0 carries X in both bands straight across the middle line, so the nor pad moves one
  gate pitch past it, into a wider left margin (the eighth site).
- The NOR's A gate reaches over the break to the AOI's A pad at c3; nor crosses the middle line at c4.
- li1 strips along the inner edge of a band: X c0-c3 (s), pm c1-c3 (o), nor c4-c6 (s). Each crosses a rail
  column whose contacts sit at the rail end (the s band's devices are 0.65 wide so that this fits) and whose
  tie lies along the rail beside it: a tie on the column would end 0.03 um too close to the strip.
- nor reaches its pad, and B its two pads, on met1 trunks just inside the side ties' met1 (one per band).
  B's array on the NOR pad slides into the o band, li.3 clear of c6's contact and of the nor strip, so B lands
  at the cell's right end clear of all the cell's met1 (B's own met1 is OBS in the LEF)."""

BREAK = 5200    # difftap.3 (2700) plus the diffusion past each contact column (licon.1/2 + licon.5a)


def beforePlace(layout):
    layout.place_xspace = [0, 0, BREAK, 0]


def afterPlace(layout):
    form_place(layout, "1", "2")


def beforeRoute(layout):
    form_route(layout, "1", "2", "X", "nor")


def form_place(layout, s, o):
    t = layout.tech
    P = layout.inst("XMA1").width       # one gate pitch
    for name, pad, dx in (("XMA", "left", -P), ("XMB", "gate", 0), ("XMC", "right", 0),
                          ("XMD", "left", -BREAK), ("XME", "gate", 0)):
        for k in "12":
            layout.reshape(name + k, pad=pad, pad_dx=dx)
    layout.reshape("XMA" + s, d="outer")
    layout.reshape("XMA" + o, d="inner")
    layout.reshape("XMB" + s, s="outer", d="none")
    layout.reshape("XMB" + o, s="inner", d="outer")
    layout.reshape("XMC" + s, s="none")
    layout.reshape("XMC" + o, s="outer", d="inner")
    layout.reshape("XMD" + s, d="outer")
    layout.reshape("XMD" + o, d="none")
    layout.reshape("XME" + s, s="outer", d="inner")
    layout.reshape("XME" + o, s="none", d="outer")
    # the strips cross the rail columns c1 and c5 (s band) and c2 (o band): their ties lie along the rail beside
    # the column, under contacts kept at the inner end; c6's tie (o band) lies inward, clear of B's array
    layout.landings_clear_own_met1 = True   # B's met1 is OBS in the LEF: its landing must clear it
    layout.side_ties = {("XMA" + s, "D"): "right", ("XMB" + o, "D"): "right", ("XMD" + s, "D"): "right",
                        ("XME" + o, "D"): "left"}
    # the nor pad, one pitch left of c0, keeps li.3 (half of it to the cell edge) with its li1 (licon.1/2 + li.5)
    shift = P + t.rule("licon.1") // 2 + t.rule("li.5") + t.rule("li.3") // 2 - t.row["edge_margin"]
    for i in layout.instances:
        i.x += shift


def tracks(layout, s):
    """(s strip, o strip, s met1 track, o met1 track): li1 strips along the bands' inner edges, met1 trunks just
    inside the side ties' met1, for the form whose AOI/OAI series stack is in band `s`."""
    t = layout.tech
    mid = t.row["implant_y"]
    up = 1 if s == "2" else -1          # direction from the middle line into the s band
    li_off = t.rule("licon.1") // 2 + t.rule("li.3") + t.rule("li.1") // 2   # li1 strip li.3 off the gate line
    c = t.cuts["viali"]
    tie_end = c.space // 2 + c.size + c.top_side        # side tie met1 from the rail line (every tie is a side tie)
    m1_off = mid - tie_end - t.rule("met1.2") - t.rule("met1.1") // 2        # met1 track met1.2 past it
    return mid + up * li_off, mid - up * li_off, mid + up * m1_off, mid - up * m1_off


def form_route(layout, s, o, out, inner, pad_dx=0):
    """`pad_dx` moves the upright array on the inner pad along it (HA_1: away from COUT's landing)."""
    mid = layout.tech.row["implant_y"]
    s_strip, o_strip, s_m1, o_m1 = tracks(layout, s)
    layout.route(out, "locali", track=mid, terminals=[("XMA1", "S"), ("XMA2", "S")])
    layout.route(out, "locali", track=s_strip, terminals=[("XMA" + s, "S"), ("XMC" + s, "D")])
    layout.route("pm", "locali", track=o_strip, terminals=[("XMA" + o, "D"), ("XMC" + o, "D")])
    layout.route(inner, "locali", track=mid, terminals=[("XMD1", "S"), ("XMD2", "S")])
    layout.route(inner, "locali", track=s_strip, terminals=[("XMD" + s, "S"), ("XME" + s, "D")])
    layout.route(inner, "metal1", track=s_m1, array="vertical", terminals=[("XMA1", "G"), ("XMD" + s, "S")],
                 arrays={("XMA1", "G"): ("vertical", pad_dx)} if pad_dx else None)
    # B's array on the NOR pad slides into the o band, li.3 clear of c6's contact and of the strip under it,
    # so B lands past it at the cell's right end, met1.2 clear of all the cell's met1
    layout.route("B", "metal1", track=o_m1, array="vertical", terminals=[("XMB1", "G"), ("XME1", "G")],
                 arrays={("XMB1", "G"): "horizontal", ("XME1", "G"): "slide"})
