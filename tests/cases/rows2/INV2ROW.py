"""Two INV_1 layouts, the second group in the upper row (group break after the first)."""


def beforePlace(layout):
    layout.place_groupbreak = [0]


def afterPlace(layout):
    for name in ("XMA1", "XMA2", "XMB1", "XMB2"):
        layout.reshape(name, pad="left")


def beforeRoute(layout):
    layout.route("Y", "locali")
    layout.route("Z", "locali", track=2 * layout.tech.row["height"] - layout.tech.row["implant_y"])
