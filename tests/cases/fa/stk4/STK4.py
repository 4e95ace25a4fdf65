"""Experiment for FA_1 (see ../NOTES.md, plan A, 4.): a run of four gates with bare inner columns, each gate pad
carrying a 2x1 mcon array and a 2x1 via1 straight into one band on the gate's x (a, b into the n band, c, d into
the p band). Adjacent pads break poly.2 and li.3, which is what it measures."""
from lucar.geometry import Rect
from lucar.route.router import cut_array

DIRS = {"XMA": -1, "XMB": -1, "XMC": 1, "XMD": 1}    # -1 into the n band, +1 into the p band


def afterPlace(layout):
    for g in "BC":
        for k in "12":
            layout.reshape(f"XM{g}{k}", s="none", d="none")
    for k in "12":
        layout.reshape(f"XMA{k}", s="outer", d="none")
        layout.reshape(f"XMD{k}", s="none", d="outer")
    layout.side_ties = {("XMD1", "D"): "left", ("XMD2", "D"): "left"}


def afterRoute(layout):
    t = layout.tech
    mid = t.row["implant_y"]
    half_pad = t.rule("licon.1") // 2
    c = t.cuts["viali"]
    span = 2 * c.size + c.space
    for name, d in DIRS.items():
        i = layout.inst(name + "1")
        gx = i.x + i.width // 2
        net = i.nets["G"]
        far = mid - d * half_pad       # the pad li1 edge away from the band
        cy = far + d * span // 2
        cuts, li, m1 = cut_array(t, "viali", gx, cy, True, net)
        vcuts, v1, m2 = cut_array(t, "via1", gx, cy, True, net)
        for r in [li, *cuts, *vcuts, m2]:
            layout.add_shape(r)
        layout.add_shape(Rect("metal1", min(m1.x1, v1.x1), min(m1.y1, v1.y1), max(m1.x2, v1.x2), max(m1.y2, v1.y2), net))
