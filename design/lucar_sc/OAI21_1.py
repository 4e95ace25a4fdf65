"""OAI21_1, Y = !((A1 | A2) & B1): AOI21_1's plan with n and p exchanged (the functions of AOI21_1.py).
n: nm -B1- Y | VGND -A1- nm -A2- VGND, p: VPWR -B1- Y | Y -A1- pm -A2- VPWR (pm bare).
Y joins A1's p drain across the break in li1 inside the p band; nm is the one met1 net, low in the n band."""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("lucar_cell_AOI21_1_plan", Path(__file__).with_name("AOI21_1.py"))
_plan = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_plan)
beforePlace = _plan.beforePlace


def afterPlace(layout):
    _plan.place(layout, bare="p")


def beforeRoute(layout):
    _plan.route(layout, "p", "Y", "nm")


def afterRoute(layout):
    _plan.lead_b1(layout)
