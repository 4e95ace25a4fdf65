"""HA_1: the XNOR2_1 form (xn = XNOR(A, B) from nand = NAND(A, B)) with an inverter pair before it, across a
diffusion break: SUM = INV(xn), COUT = INV(nand), so no output drives a gate inside the cell. COUT's gate
contact is the form's nand pad; every pin lands; why the cell is 11 sites; COUT's landing keeps room for a block
router's min-area patch; and damaged copies (the form's break, landings clear of their own met1) fail."""

import pytest

from conftest import needs, with_tap
from test_cell_xor2 import LIB, copy_design
from lucar.errors import LucarError
from lucar.flow import Options, sch2mag
from lucar.pins import landing_met1


def _build(tmp_path, edit=lambda s: s):
    design = copy_design(tmp_path, "HA_1", edit)
    return sch2mag(LIB, "HA_1", Options(design_dir=design, build_dir=with_tap(tmp_path / "b"), check_connectivity=True))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return _build(tmp_path_factory.mktemp("ha1"))


@needs["xschem"]
def test_no_output_drives_a_gate_and_cout_uses_the_form_nand_pad(built):
    lay = built.layout
    gates = {i.name: i.nets["G"] for i in lay.instances}
    assert not {"SUM", "COUT"} & set(gates.values())
    assert gates["XLA1"] == gates["XLA2"] == "xn" and gates["XLB1"] == gates["XLB2"] == "nand"
    assert {i.nets[p] for i in lay.instances if i.name.startswith("XLA") for p in "SD"} == {"SUM", "VGND", "VPWR"}
    assert {i.nets[p] for i in lay.instances if i.name.startswith("XLB") for p in "SD"} == {"COUT", "VGND", "VPWR"}
    pc = lambda i: [s for s in lay.inst(i).view.shapes if s.layer == "polycont"]
    at = lambda i, s: (lay.inst(i).x + s.x1, s.y1, lay.inst(i).x + s.x2, s.y2)
    assert at("XLB1", pc("XLB1")[0]) == at("XMA1", pc("XMA1")[0])      # one nand pad, drawn twice
    assert lay.unreachable_pins == []
    assert lay.box[2] == 11 * lay.tech.row["site_width"]


@needs["xschem"]
def test_ten_sites_are_out_of_reach(built, tech):
    """COUT's column e2 crosses the middle line in li1 (on met1 it would cut xn's trunk from c0 to SUM's pad). The
    nand pad one pitch left of c0 keeps li.3 from it: e2 to c0 is at least P + pad + li.3 + licon.1/2, which with
    every other part at its least (e0 at the edge margin, the form as in XNOR2_1) needs more than 10 sites."""
    r, row, lay = tech.rule, tech.row, built.layout
    P = lay.inst("XLA1").width
    pad = r("licon.1") // 2 + r("li.5")
    least_break = P + pad + r("li.3") + r("licon.1") // 2
    assert least_break > 2 * (r("licon.1") // 2 + r("licon.5a")) + r("difftap.3")    # wider than the form's
    e2, c0, c6 = lay.inst("XLB1").x + P, lay.inst("XMA1").x, lay.inst("XME1").x + P
    assert c0 - e2 >= least_break
    assert row["edge_margin"] + 2 * P + least_break + (c6 - c0) + row["edge_margin"] > 10 * row["site_width"]
    nand_pad = [s for s in lay.all_shapes() if s.net == "nand" and s.layer == "polycont"][0]
    cout_li = [s for s in lay.all_shapes() if s.net == "COUT" and s.layer == "locali"
               and s.y1 < row["implant_y"] < s.y2]
    assert min(nand_pad.x1 - r("li.5") - s.x2 for s in cout_li) >= r("li.3")


@needs["xschem"]
def test_cout_landing_has_room_for_the_routers_patch(built, tech):
    """INC16's router put a min-area met1 patch 0.345 um long on either side of its via on COUT's landing; the
    landing keeps that and met1.2 from every other net's met1 at its height, both sides."""
    from importlib.util import module_from_spec, spec_from_file_location
    from conftest import ROOT
    spec = spec_from_file_location("ha1_hooks", ROOT / "design" / LIB / "HA_1.py")
    hooks = module_from_spec(spec)
    spec.loader.exec_module(hooks)
    lay = built.layout
    land = [p.rect for p in lay.port_shapes if p.name == "COUT" and p.rect.layer == "locali"][0]
    x, y = land.centre
    pads = landing_met1(tech, x, y)
    lo, hi = min(m.y1 for m in pads), max(m.y2 for m in pads)
    others = [s for s in lay.all_shapes() if s.layer == "metal1" and s.net != "COUT" and s.y1 < hi and s.y2 > lo]
    reach = hooks.PATCH + tech.rule("met1.2")
    assert all(s.x2 <= x - reach or s.x1 >= x + reach for s in others)
    assert min(s.x1 for s in others if s.x1 > x) == x + reach     # the break is as wide as this needs


@needs["xschem"]
def test_the_forms_break_puts_the_nand_pad_on_couts_column(tmp_path):
    """With the form's own break (difftap.3) before c0, the shared nand pad lands on COUT's crossing: a short."""
    with pytest.raises(LucarError, match="short"):
        _build(tmp_path, lambda s: s.replace("return max(li, m1)", "return _form.BREAK"))


@needs["xschem"]
def test_landings_clear_of_own_met1_leave_b_none(tmp_path):
    res = _build(tmp_path, lambda s: s.replace("landings_clear_own_met1 = False", "landings_clear_own_met1 = True"))
    assert res.layout.unreachable_pins == ["B"]
