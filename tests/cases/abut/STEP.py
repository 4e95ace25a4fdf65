"""XMB1 moved left against XMA1, under the two fingers of XMA2 (see STEP.spice)."""


def afterPlace(layout):
    a, b = layout.inst("XMA1"), layout.inst("XMB1")
    b.x = a.x + a.width
