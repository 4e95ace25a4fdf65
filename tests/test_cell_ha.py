"""HA_1: the XOR2_1 form with a NOR2 (COUT = NOR(SUM, nor)) before it, across a diffusion break.
Its nor gate contact is the form's nor pad, and B's array on the form's NOR pad moves left (B_DX) so that B
keeps a landing at the cell's last site centre; without the move B has none."""
import pytest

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
def test_without_moving_b_array_b_has_no_landing(tmp_path):
    res = _build(tmp_path, lambda s: s.replace("B_DX = -300", "B_DX = 0"))
    assert res.layout.unreachable_pins == ["B"]
