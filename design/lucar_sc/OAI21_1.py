"""OAI21_1, Y = !((A1 | A2) & B1), 5 sites: AOI21_1's plan with n and p exchanged (the functions of AOI21_1.py).
n: Y -B1- nm -A1- VGND -A2- nm, p: Y -B1- VPWR -A1- pm -A2- Y (pm bare).
Y crosses the gate line on c0 and runs in li1 along the p band across the VPWR column c1; nm runs along the
n band across the VGND column c2 (the nfets 0.65 wide so that c2's contacts at the rail end keep li.3 from it)."""

from lucar.hooks import sibling

_plan = sibling(__file__, "AOI21_1")


def afterPlace(layout):
    _plan.place(layout, out="p")


def beforeRoute(layout):
    _plan.route(layout, "p", "nm")
