"""BUF_2 / BUF_4: input inverter (MB, mirrored) and output stage (MA, nf fingers) on one diffusion, sharing
the rail column between them. Columns: n1 -A- rail -n1- X -n1- rail ...
A gate pad may not sit on the shared rail column (its poly would meet the n1 gate beside it, poly.2), so A's pad
is on the outer n1 column, which splits n1's two drains there; n1 therefore runs on met1: a 1x2 array on each
drain of that column and on MA's gate pad at the right end, whose source contacts are at the rail end only
("outer") to leave the last column free for the array. The met1 trunk runs low in the n band over side ties
(VGND columns tied beside themselves along the rail, X's n contacts at the inner end to make room), so that a
router's via1 on A's landing (its pad led along the middle line to the next site centre) or on X's (X climbs
its columns in li1 and joins them along the middle line, led on to the next site centre) keeps met1.2 from it."""
from lucar.row import gate_line_li, side_tie


def beforePlace(layout):
    layout.landings_exact_cost = True       # X lands on its middle-line lead below, not low on its column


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
    dx = layout.box[2] - t.rule("li.3") // 2 - (t.rule("licon.1") // 2 + t.rule("li.5")) - (ma.x + ma.width)
    layout.reshape("XMA1", pad="right", s="outer", d="inner", pad_dx=dx // t.grid * t.grid)
    layout.reshape("XMA2", pad="right", s="outer", pad_dx=dx // t.grid * t.grid)
    # the shared column's tie leans right, away from n1's array on the outer column; the others lean left,
    # inside the cell
    layout.side_ties[("XMA1", "S")] = "left"
    layout.side_ties[("XMB1", "S")] = "right"


def beforeRoute(layout):
    t = layout.tech
    layout.route("X", "locali", track=t.row["implant_y"])
    # X's lead along the middle line to the next site centre: a via1 there keeps met1.2 from n1's met1
    col = layout.inst("XMA1").access("D")[0]
    p, half = t.row["site_width"], t.rule("ct.1") // 2
    layout.add_shape(gate_line_li(t, "X", col.x1, col.centre[0] // p * p + p // 2 + half))
    col = layout.inst("XMB1").access("S")[0]
    tie_top = max(r.y2 for r in side_tie(t, col, "VGND", "left") if r.layer == "metal1")
    layout.route("n1", "metal1", track=tie_top + t.rule("met1.2") + t.rule("met1.1") // 2, array="vertical")
