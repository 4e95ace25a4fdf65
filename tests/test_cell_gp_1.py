"""GP_1: PN by the XNOR2_1 form (its nand internal), GN by a NAND2 of its own after a diffusion break, whose B
gate contact is the form's last pad. No output net is a gate in the cell: a Liberty arc's delay then follows
its own output's load only. Why 11 sites: the width of each one-row arrangement of the form and a NAND2."""
import pytest

from conftest import needs, with_tap
from test_case_ha1_sumload import bench
from test_cell_xor2 import LIB, copy_design
from lucar.flow import Options, sch2mag
from lucar.row import diffusion_break, rail_via_clashes

pytestmark = needs["xschem"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("gp1")
    return sch2mag(LIB, "GP_1", Options(design_dir=copy_design(tmp, "GP_1"), build_dir=with_tap(tmp / "b"),
                                        check_connectivity=True)).layout


def test_no_output_net_is_a_gate(built):
    outs = sorted(n for n, d in built.pininfo.items() if d == "output")
    assert outs == ["GN", "PN"]
    assert len(built.instances) == 14
    assert [i.name for i in built.instances if i.nets["G"] in outs] == []
    drives = lambda net: sorted(f"{i.name}.{p}" for i in built.instances for p in i.pins_on(net))
    assert drives("GN") == ["XMF1.S", "XMF2.S", "XMG2.D"]            # the NAND2's drains only
    assert drives("PN") == ["XMA1.S", "XMA2.S", "XMC2.D"]            # the form's output, as XNOR2_1's Y
    assert sorted(i.name for i in built.instances if i.nets["G"] == "nand") == ["XMA1", "XMA2"]


def test_every_pin_lands_and_the_cell_is_11_sites(built):
    assert built.unreachable_pins == []
    assert built.box[2] == 11 * built.tech.row["site_width"]
    assert rail_via_clashes(built) == []     # A's met2 trunk keeps met2.2 from the rails' via-stack pads


def test_b_of_the_nand2_is_the_forms_last_pad(built):
    pc = lambda i: [s for s in built.inst(i).view.shapes if s.layer == "polycont"]
    at = lambda i, s: (built.inst(i).x + s.x1, s.y1, built.inst(i).x + s.x2, s.y2)
    assert at("XMF1", pc("XMF1")[0]) == at("XME1", pc("XME1")[0])
    assert not [q for q in built.route_requests for t in q.terminals if t in (("XMF1", "G"), ("XMF2", "G"))]


def test_ten_sites_hold_no_arrangement(built):
    """The form alone ends where XNOR2_1's does (its first column c0 at the bound test_cell_xor2 measures). No end
    column of the form (c0 PN/PN, c3 pm/PN, c4 nand/nand, c6 VGND/nand) carries a NAND2 end column's nets (n
    VGND or GN, p VPWR or GN) in both bands, so the NAND2 is a run of its own, a diffusion break from the form.
    - after the form (built): c6 + break + 2 pitches + edge margin;
    - before it: the NAND2's second gate pad lies at least 1.5 pitches past its first column (its poly keeps
      poly.2 from the first gate), the form's nand pad a pad width and li.3 further, c0 one pitch past that;
    - inside the form's break: two breaks and 2 pitches where there was one break, as long as after it."""
    t, row, r = built.tech, built.tech.row, built.tech.rule
    P, brk, edge, site = built.inst("XMA1").width, diffusion_break(t), row["edge_margin"], row["site_width"]
    assert (P, brk, edge) == (4200, 5200, 2600)
    c0, c6 = built.inst("XMA1").x, built.inst("XME1").x + P
    assert c6 - c0 == 5 * P + brk and c6 + edge == 35500                    # XNOR2_1's 8 sites hold the form
    assert built.inst("XMF1").x == c6 + brk
    after = built.inst("XMG1").x + P + edge
    pad_poly = r("licon.1") // 2 + r("licon.8")
    second_pad = edge + P // 2 + int(built.inst("XMF1").view.params["l"]) // 2 + r("poly.2") + pad_poly
    assert second_pad - edge == 3 * P // 2
    nand_pad = second_pad + r("licon.1") + 2 * r("li.5") + r("li.3")
    before = nand_pad + P + (c6 - c0) + edge
    inside = c6 + edge + brk + 2 * P
    assert (after, before, inside) == (49100, 46900, 49100)
    assert min(after, before, inside) > 10 * site and max(after, inside) <= 11 * site


@needs["magic"]
@needs["ngspice"]
def test_pn_delay_does_not_follow_gn_load(tmp_path):
    """On the R+C extraction of the shipped GDS, at tt: two copies of the cell, PN at 60 fF on both, GN unloaded
    on one and at 60 fF on the other; A steps up and down with B = 1, so PN follows A while GN switches the other
    way. PN's delays agree within 1 % (the case c-ha1-cout-sumload's bench). With PN = OAI21(A, B; GN), which
    waited for GN, a bench like it gave PN fall 0.53 / 1.66 ns and rise 0.87 / 1.52 ns, GN unloaded / at 60 fF."""
    unloaded, loaded = bench(tmp_path, "GP_1", {"B": 1}, "A", "PN", [{"PN": 0.060, "GN": 0.0},
                                                                    {"PN": 0.060, "GN": 0.060}], 0.1)
    for e in ("rise", "fall"):
        assert unloaded[e] > 0 and abs(loaded[e] - unloaded[e]) <= 0.01 * unloaded[e], (unloaded, loaded)
