"""XNOR2_1, Y = !(A ^ B) = !((A | B) & nand), nand = !(A & B): OAI21 on NAND2, 10 transistors.
The XOR2_1 form with the bands exchanged (see XOR2_1.py):
n: Y -nand- pm -B- VGND -A- pm | nand -A- nn -B- VGND     (nn bare)
p: Y -nand- VPWR -B- m -A- Y | nand -A- VPWR -B- nand     (m bare)"""

from lucar.hooks import sibling

_form = sibling(__file__, "XOR2_1")


def beforePlace(layout):
    _form.beforePlace(layout)


def afterPlace(layout):
    _form.form_place(layout, "2", "1")


def beforeRoute(layout):
    _form.form_route(layout, "2", "1", "Y", "nand")
