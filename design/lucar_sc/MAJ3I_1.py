"""MAJ3I_1, Y = !maj(A, B, C), the mirror carry stage. Columns: C | B A A | B (two diffusion breaks).
n: npar -C- Y | Y -B- nser -A- VGND -A- npar | npar -B- VGND (nser bare); p the mirror (VPWR, pser, ppar).
A contiguous run of columns holds at most three gate pads of different nets (0.48 um apart on a 0.42 pitch),
so C stands alone: its pad on the outer column leaves its drain column free for Y, which climbs there in li1
and crosses the first break in each band. The A pads meet on the shared rail column. The second break moves
the last B pad far enough from npar / ppar's mcon arrays for B to join on met1 along the middle line; npar
and ppar cross the second break in li1 and the rail column on met1 at the inner edge of their band, above
the rail ties."""

BREAK = 5300    # difftap.3 between strips needs 5200; two breaks fill the eighth site


def beforePlace(layout):
    layout.place_xspace = [BREAK, 0, 0, BREAK]


def afterPlace(layout):
    for name, pad in (("XMA", "left"), ("XMB", "gate"), ("XMC", "right"), ("XMD", "left"), ("XME", "gate")):
        for k in "12":
            layout.reshape(name + k, pad=pad)
    for k in "12":
        layout.reshape("XMB" + k, d="none")
        layout.reshape("XMC" + k, s="none")


def beforeRoute(layout):
    row = layout.tech.row
    mid, h = row["implant_y"], row["height"]
    edge = _inner_edge(layout)
    layout.route("Y", "locali", track=mid, terminals=[("XMA1", "D"), ("XMA2", "D")])
    for k, y, net in (("1", mid // 2, "npar"), ("2", (mid + h) // 2, "ppar")):
        layout.route("Y", "locali", track=y, terminals=[("XMA" + k, "D"), ("XMB" + k, "S")])
        layout.route(net, "locali", track=y, terminals=[("XMD" + k, "D"), ("XME" + k, "S")])
        layout.route(net, "metal1", track=mid - edge if k == "1" else mid + edge, array="vertical",
                     terminals=[("XMA" + k, "S"), ("XMD" + k, "D")])
    layout.route("B", "metal1", track=mid, terminals=[("XMB1", "G"), ("XME1", "G")])


def _inner_edge(layout):
    """Distance from the middle line to a met1 track at the inner edge of a band: met1.2 from the middle
    line's met1 pads (over 1x2 mcon arrays), which also clears the rail ties."""
    t = layout.tech
    return t.rule("ct.1") // 2 + t.rule("met1.4") + t.rule("met1.2") + t.rule("met1.1") // 2
