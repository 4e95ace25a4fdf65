"""BUF_2 / BUF_4: input inverter (MB, mirrored) and output stage (MA, nf fingers) on one diffusion, sharing
the rail column between them. Columns: n1 -A- rail -n1- X -n1- rail ...
A gate pad may not sit on the shared rail column (its poly would meet the n1 gate beside it, poly.2), so A's pad
is on the outer n1 column, which splits n1's two drains there; n1 therefore runs on met1: a 1x2 array on each
drain of that column and on MA's gate pad on the last rail column, whose source contacts are at the rail end
only ("outer") to leave the column free for the array. The met1 trunk runs low in the n band, met1.2 above the
rail ties, so A's landing (its pad led along the middle line to the next site centre) and X's (X climbs its
columns in li1 and joins them along the middle line) keep met1.2 above it."""
from lucar.row import rail_tie


def afterPlace(layout):
    t = layout.tech
    layout.reshape("XMB1", pad="right")
    layout.reshape("XMB2", pad="right")
    for name in ("XMB1", "XMB2"):       # mirrored: drain (n1) on the outer column, source on the shared one
        layout.inst(name).orient = "FN"
    layout.place_group("MB", t.row["edge_margin"], 0)
    layout.abut_right("MA", of="MB")
    # MA's gate pad as far right as its li1 may go (li.3/2 from the edge, a neighbour keeps the other half),
    # which leaves li.3 between it and X's landing on the site centre before it
    ma = layout.inst("XMA1")
    last = ma.x + ma.width
    dx = layout.box[2] - t.rule("li.3") // 2 - (t.rule("licon.1") // 2 + t.rule("li.5")) - last
    for name in ("XMA1", "XMA2"):
        layout.reshape(name, pad="right", s="outer", pad_dx=dx // t.grid * t.grid)


def beforeRoute(layout):
    t = layout.tech
    layout.route("X", "locali", track=t.row["implant_y"])
    tie_top = rail_tie(t, 0, "VGND")[-1].y2
    layout.route("n1", "metal1", track=tie_top + t.rule("met1.2") + t.rule("met1.1") // 2, array="vertical")
