"""HA_1: the XOR2_1 form with a NOR2 (COUT = NOR(SUM, nor)) before it, across a diffusion break.
Its nor gate contact is the form's nor pad. Its pins land under their own met1 (pin_met1): kept clear of it,
as in XOR2_1, B has no landing and SUM's sits in A's site column, where a block router cannot use both."""

from conftest import needs
from test_cell_xor2 import LIB, copy_design
from lucar.flow import Options, sch2mag


def _build(tmp_path, edit=lambda s: s):
    design = copy_design(tmp_path, "HA_1", edit)
    return sch2mag(LIB, "HA_1", Options(design_dir=design, build_dir=tmp_path / "b", check_connectivity=True))


@needs["xschem"]
def test_nor2_gate_contact_is_the_form_nor_pad_and_every_pin_lands(tmp_path):
    res = _build(tmp_path)
    pc = lambda i: [s for s in res.layout.inst(i).view.shapes if s.layer == "polycont"]
    at = lambda i, s: (res.layout.inst(i).x + s.x1, s.y1, res.layout.inst(i).x + s.x2, s.y2)
    assert at("XLB1", pc("XLB1")[0]) == at("XMA1", pc("XMA1")[0])
    assert res.layout.unreachable_pins == []
    assert res.layout.box[2] == 10 * res.layout.tech.row["site_width"]


@needs["xschem"]
def test_landings_clear_of_own_met1_leave_b_none_and_sum_under_a(tmp_path):
    res = _build(tmp_path, lambda s: s.replace("landings_clear_own_met1 = False", "landings_clear_own_met1 = True"))
    assert res.layout.unreachable_pins == ["B"]
    x = {p.name: p.rect.centre[0] for p in res.layout.port_shapes if p.rect.layer == "locali"}
    assert x["SUM"] == x["A"]
