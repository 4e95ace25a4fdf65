"""XOR2_1, X = A ^ B = !((A & B) | nor), nor = !(A | B): AOI21 on NOR2, 10 transistors.
Columns (gate nets): nor B A | A B, a diffusion break between the AOI21 and the NOR2:
n: X -nor- VGND -B- m -A- X | VGND -A- nor -B- VGND     (m bare)
p: X -nor- pm -B- VPWR -A- pm | nor -A- pp -B- VPWR     (pp bare)
XNOR2_1 is the same form with the bands exchanged (OAI21 on NAND2); `form` draws both, `s` naming the band
of the series stack and its output strip ("1" n for XOR, "2" p for XNOR), `o` the other band.
- The output column c0 carries X in both bands straight across the middle line, so the nor pad moves one
  gate pitch past it, into a wider left margin.
- X joins c0 to c3 in li1 along the inner edge of the s band, over the rail column c1 and the bare m; pm
  joins c1 to c3 the same way in the o band over the rail column c2. Under a strip, the rail column's
  contacts sit at the rail end (so the AOI's n devices are 0.65 wide) and its tie lies along the rail beside
  it: a tie on the column would end 0.03 um too close to the strip.
- The A pads face each other across the break and join on the middle line.
- nor climbs the NOR's middle column into the o band and runs to the o drain at c4.
- nor reaches its pad, and B its two pads, on met1 trunks just inside the rail ties' met1 (one per band), so
  the middle band stays free for the pin landings."""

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
                          ("XMD", "left", 0), ("XME", "right", 0)):
        for k in "12":
            layout.reshape(name + k, pad=pad, pad_dx=dx)
    layout.reshape("XMA" + s, d="outer")
    layout.reshape("XMA" + o, d="inner")
    layout.reshape("XMB" + s, s="outer", d="none")
    layout.reshape("XMB" + o, s="inner", d="outer")
    layout.reshape("XMC" + s, s="none")
    layout.reshape("XMC" + o, s="outer", d="inner")
    # the strips cross the rail columns c1 (s band) and c2 (o band): their ties lie along the rail beside
    # the column, under the pm contacts kept at the inner end
    layout.side_ties = {("XMA" + s, "D"): "right", ("XMB" + o, "D"): "right"}
    layout.reshape("XMD" + o, d="none")
    layout.reshape("XME" + s, d="outer")
    layout.reshape("XME" + o, s="none", d="outer")
    # the nor pad, one pitch left of c0, keeps li.3 (half of it to the cell edge) with its li1 (licon.1/2 + li.5)
    shift = P + t.rule("licon.1") // 2 + t.rule("li.5") + t.rule("li.3") // 2 - t.row["edge_margin"]
    for i in layout.instances:
        i.x += shift


def form_route(layout, s, o, out, inner):
    t, row = layout.tech, layout.tech.row
    mid = row["implant_y"]
    up = 1 if s == "2" else -1          # direction from the middle line into the s band
    li_off = t.rule("licon.1") // 2 + t.rule("li.3") + t.rule("li.1") // 2   # li1 strip li.3 off the gate line
    c = t.cuts["viali"]
    tie_end = c.space // 2 + 2 * c.size + c.space + c.top_side               # rail tie met1, from the rail line
    m1_off = mid - tie_end - t.rule("met1.2") - t.rule("met1.1") // 2        # met1 track met1.2 past it
    layout.route(out, "locali", track=mid, terminals=[("XMA1", "S"), ("XMA2", "S")])
    layout.route(out, "locali", track=mid + up * li_off, terminals=[("XMA" + s, "S"), ("XMC" + s, "D")])
    layout.route("pm", "locali", track=mid - up * li_off, terminals=[("XMA" + o, "D"), ("XMC" + o, "D")])
    layout.route(inner, "locali", track=mid - up * li_off, terminals=[("XMD" + s, "D"), ("XMD" + o, "S")])
    layout.route("A", "locali", track=mid, terminals=[("XMC1", "G"), ("XMD1", "G")])
    layout.route(inner, "metal1", track=mid + up * m1_off, array="vertical",
                 terminals=[("XMA1", "G"), ("XMD" + s, "D")])
    layout.route("B", "metal1", track=mid - up * m1_off, array="vertical",
                 terminals=[("XMB1", "G"), ("XME1", "G")], arrays={("XMB1", "G"): "horizontal"})
