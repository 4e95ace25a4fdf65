"""XOR2_1 / XNOR2_1 and the core options they use: a gate contact moved along the middle line (pad_dx),
per-terminal cut-array orientation (and the "slide" 2x1 array), rail ties lying along the rail beside their
column, and pin landings clear of the pin's own met1. Without the side ties, the li1 strips over the rail columns
break li.3 (the 0.03 um the ties leave), and sch2mag refuses the cell."""
import shutil

import pytest

from conftest import ROOT, needs, with_tap
from lucar.errors import LucarError
from lucar.flow import Options, sch2mag
from lucar.primitives.mosfet import MosSpec, make_mosfet
from lucar.row import rail_tie, side_tie
from lucar.geometry import Rect
from lucar.pins import landing_met1

LIB = "lucar_sc"


def test_pad_dx_moves_the_gate_contact_and_poly_joins_it(tech):
    plain = make_mosfet(MosSpec("n", 6500, 1500, 1, "left"), tech)
    moved = make_mosfet(MosSpec("n", 6500, 1500, 1, "left", pad_dx=-4200), tech)
    pc = lambda v: [s for s in v.shapes if s.layer == "polycont"][0]
    assert pc(moved).x1 == pc(plain).x1 - 4200 and pc(moved).y1 == pc(plain).y1
    assert moved.access["G"][0].centre[0] == plain.access["G"][0].centre[0] - 4200
    gate = [s for s in moved.shapes if s.layer == "poly" and s.height < 5000 and s.width > 2000][0]
    assert gate.x1 <= pc(moved).x1 and gate.x2 >= 2100 + 750      # one poly piece from the contact to the gate
    assert "pad_dx" in moved.params and "pad_dx" not in plain.params
    assert moved.name != plain.name
    with pytest.raises(Exception, match="grid"):
        make_mosfet(MosSpec("n", 6500, 1500, 1, "left", pad_dx=-4225), tech)


@pytest.mark.parametrize("net", ["VGND", "VPWR"])
def test_side_tie_lies_along_the_rail_and_ends_lower_than_rail_tie(tech, net):
    h, col = tech.row["height"], Rect("locali", 10050, 2450, 11750, 5750, net)
    li, *cuts, m1 = side_tie(tech, col, net, "right")
    li0 = rail_tie(tech, col.centre[0], net)[0]
    g = tech.rule("ct.2") // 2
    assert len(cuts) == 2 and cuts[0].y1 == cuts[1].y1 and cuts[1].x1 - cuts[0].x2 == tech.rule("ct.2")
    assert li.x1 == col.x1 and li.height == tech.rule("ct.1")
    if net == "VGND":
        assert li.y1 == g and li.y2 < li0.y2 and m1.y1 == 0
    else:
        assert li.y2 == h - g and li.y1 > li0.y1 and m1.y2 == h
    left = side_tie(tech, col, net, "left")[0]
    assert left.x2 == col.x2


def copy_design(tmp_path, cell, edit=lambda s: s):
    d = tmp_path / "design" / LIB
    d.mkdir(parents=True)
    src = ROOT / "design" / LIB
    for f in ("cells.toml", f"{cell}.sch", f"{cell}.toml", "XOR2_1.py"):
        shutil.copy(src / f, d)
    (d / f"{cell}.py").write_text(edit((src / f"{cell}.py").read_text()))
    return tmp_path / "design"


@needs["xschem"]
def test_b_gets_one_flat_and_one_upright_array(tmp_path):
    res = sch2mag(LIB, "XOR2_1", Options(design_dir=copy_design(tmp_path, "XOR2_1"), build_dir=with_tap(tmp_path / "b"),
                                         check_connectivity=True))
    cuts = [c for r in res.layout.routes if r.net == "B" for c in r.cuts if c.layer == "viali"]
    pairs = [cuts[i:i + 2] for i in range(0, len(cuts), 2)]
    assert sorted(a.y1 == b.y1 for a, b in pairs) == [False, True]       # one 2x1 and one 1x2
    upright = [p for p in pairs if p[0].y1 != p[1].y1][0]
    pad = res.layout.inst("XME1").access("G")[0]
    mid = (upright[0].y1 + upright[1].y2) // 2
    assert mid > pad.centre[1] and upright[0].y1 < pad.y2 and upright[1].y2 > pad.y1    # slid up, still over it
    assert res.layout.unreachable_pins == []
    # every landing keeps met1.2 from all of the cell's met1, its own net's too
    m1 = [s for s in res.layout.all_shapes() if s.layer == "metal1"]
    for p in res.layout.port_shapes:
        if p.use == "signal":
            x, y = p.rect.centre
            assert any(all(max(o.x1 - q.x2, q.x1 - o.x2, o.y1 - q.y2, q.y1 - o.y2) >= 1400 for o in m1)
                       for q in landing_met1(res.layout.tech, x, y)), p.name


@needs["xschem"]
@needs["magic"]
@pytest.mark.parametrize("cell, net", [("XOR2_1", "VGND"), ("XNOR2_1", "VPWR")])
def test_a_tie_on_the_column_breaks_li3(tmp_path, tech, cell, net):
    """The same cell with the li1 of a rail_tie added on c1, under the output strip: li.3 fails, so sch2mag
    refuses the cell (Magic drc(full) between taps) and publishes nothing."""
    hook = ("\nfrom lucar.row import rail_tie as _rail_tie\n"
            "def afterRoute(layout):\n"
            f"    col = layout.inst('XMA1').access('D')[0] if '{net}' == 'VGND' else layout.inst('XMA2').access('D')[0]\n"
            f"    layout.add_shape(_rail_tie(layout.tech, col.centre[0], '{net}')[0])\n")
    design = copy_design(tmp_path, cell, lambda s: s + hook)
    build = with_tap(tmp_path / "b")
    with pytest.raises(LucarError, match=rf"cell {cell}: .*\n.*\(li\.3\) x\d+: first at .* um in {cell}"):
        sch2mag(LIB, cell, Options(design_dir=design, build_dir=build, check_connectivity=True))
    assert not (build / LIB / f"{cell}.mag").exists()


@needs["xschem"]
def test_seven_sites_are_out_of_reach_of_the_form(tmp_path, tech):
    """Why XOR2_1 is 8 sites (hd 7), measured on the primitive and the built cell. Every gate contact sits on the
    middle line, in li1 as wide as licon.1 + 2 li.5. The AOI21's nor gate neighbours the output column c0 in
    both bands (its Euler paths are X-nor-VGND-B-m-A-X / X-nor-pm-B-VPWR-A-pm, or their mirror), so c0 crosses
    the middle line; the nor contact cannot sit on its own gate (c0's li1 is nearer than li.3) nor on c1
    (its poly reaches within poly.2 of B's gate), so it lies past c0, li.3 from c0's li1 and li.3/2 from
    the cell edge. Should the primitive's contact shrink, this fails and a 7-site form may be possible."""
    r, row = tech.rule, tech.row
    v = make_mosfet(MosSpec("n", 6500, 1500, 1, "left"), tech)
    P, pad = v.width, v.access["G"][0]
    poly = [s for s in v.shapes if s.layer == "poly" and s.height < 5000][0]
    # a contact centred on a column between two gates of other nets: its poly comes within poly.2 of theirs
    assert P // 2 - r("poly.1a") // 2 - (pad.centre[0] - poly.x1) < r("poly.2")
    # a contact on a gate: the neighbouring column's li1 (licon.1 wide) comes within li.3 of it
    assert P // 2 - r("licon.1") // 2 - pad.width // 2 < r("li.3")
    c0_min = r("li.3") // 2 + pad.width + r("li.3") + r("licon.1") // 2
    res = sch2mag(LIB, "XOR2_1", Options(design_dir=copy_design(tmp_path, "XOR2_1"), build_dir=with_tap(tmp_path / "b"),
                                         check_connectivity=True))
    lay = res.layout
    c0 = lay.inst("XMA1").x
    assert c0 == c0_min                                         # the form sits at the bound
    right = lay.inst("XME1").x + P                              # the last contact column
    need = right + row["edge_margin"]
    sites = -(-need // row["site_width"])
    assert sites == 8 and need - c0 + row["edge_margin"] <= 7 * row["site_width"]    # the nor contact costs the site
