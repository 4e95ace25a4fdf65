"""Probe for FA_1 plan B: a 2x1 mcon on the middle gate's pad, its li1 running up into the p band (0.23 um of
met1 across instead of the 0.65 of a 1x2 array along the middle line). It keeps li.3 only because both
neighbouring p contact columns have their contacts at the rail end on pfets of W 0.61 (tests/cases/fa/tracks.py:
from 0.605 um)."""
from lucar.route.router import cut_array


def beforePlace(layout):
    layout.place_xspace = [0]


def afterPlace(layout):
    for name, pad in (("XMA", "left"), ("XMB", "gate"), ("XMC", "right")):
        for k in "12":
            layout.reshape(name + k, pad=pad)
    layout.reshape("XMA2", d="outer")
    layout.reshape("XMB2", s="outer", d="outer")
    layout.reshape("XMC2", s="outer")


def afterRoute(layout):
    t = layout.tech
    g = layout.inst("XMB1")
    # the array's lower cut on the pad's polycont: its li1 starts at the pad and runs up
    cy = t.row["implant_y"] - t.rule("licon.1") // 2 + t.rule("ct.1") + t.rule("ct.2") // 2
    cuts, li, m1 = cut_array(t, "viali", g.x + g.width // 2, cy, True, "Y")
    for s in (li, *cuts, m1):
        layout.add_shape(s)
