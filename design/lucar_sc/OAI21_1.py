"""OAI21_1, Y = !((A1 | A2) & B1), 4 sites: AOI21_1's plan with n and p exchanged (the functions of AOI21_1.py).
n: Y -B1- nm -A1- VGND -A2- nm, p: VPWR -B1- Y -A1- pm -A2- VPWR (pm bare).
nm is the li1 strip in the n band across the VGND column c2 (the nfets 0.65 wide so that c2's contacts at the
rail end keep li.3 from it); Y is the met1 trunk low in the n band from c0 with a stub up c1,
part of pin Y (pin_met1)."""
from lucar.hooks import sibling

_plan = sibling(__file__, "AOI21_1")


def afterPlace(layout):
    _plan.place(layout, s="n")


def beforeRoute(layout):
    _plan.route(layout, "n", "nm")
