"""BUF_2 / BUF_4: input stage (MB) on the left, a diffusion break, then the output stage (MA, nf fingers).
Columns: VGND/VPWR -A- n1 | break | rail -n1- X -n1- rail ...; A's gate contact sits on the outer rail column,
MA's on its first rail column, facing MB's drain. So n1 joins drain and gate in li1 along the middle line and
X climbs its columns in li1: no met1 inside the cell but the rail ties, which leaves every landing and a
router's via above it clear."""
from lucar.row import diffusion_break


def beforePlace(layout):
    # the default placement (MA, then MB) with the break between sets the cell's width; afterPlace swaps them
    layout.place_xspace = [diffusion_break(layout.tech)]


def afterPlace(layout):
    for name in ("XMA1", "XMA2", "XMB1", "XMB2"):
        layout.reshape(name, pad="left")
    layout.place_group("MB", layout.tech.row["edge_margin"], 0)
    layout.abut_right("MA", of="MB", space=diffusion_break(layout.tech))


def beforeRoute(layout):
    mid = layout.tech.row["implant_y"]
    layout.route("X", "locali", track=mid)
    layout.route("n1", "locali", track=mid)
