

# ---- planted fault (tests/test_drc_gate.py appends this to INV_1's hooks, with GAP_A set above it) ----
# One raw poly rectangle GAP_A angstrom right of XMA1's drain diffusion (net Y, the cell's rightmost diffusion),
# where nothing else is near: poly.4 wants 0.075 um. It finds the edge in the layout, so it stays the same
# fault whatever the generator draws.
from lucar.geometry import Rect

_before_planted = globals().get("afterPaint")


def afterPaint(layout):
    if _before_planted:
        _before_planted(layout)
    drain = max((r for r in layout.all_shapes() if r.layer == "ndiff" and r.net == "Y"), key=lambda r: r.x2)
    y = (drain.y1 + drain.y2) // 2 // 50 * 50
    layout.add_shape(Rect("poly", drain.x2 + GAP_A, y - 2000, drain.x2 + GAP_A + 1500, y + 2000))
