"""Pin access of row cells: every signal pin gets a site-centre landing a block router can reach from met1,
or the cell is recorded with the pins that have none."""
import json
import shutil

import pytest

from conftest import ROOT, needs, with_tap
from lucar.flow import Options, sch2mag
from lucar.errors import LucarError
from lucar.pins import landing_met1

pytestmark = needs["xschem"]
LIB = "lucar_sc"


def copy_design(tmp_path, cell, extra_hook=""):
    d = tmp_path / "design" / LIB
    d.mkdir(parents=True)
    src = ROOT / "design" / LIB
    shutil.copy(src / f"{cell}.sch", d)
    shutil.copy(src / "cells.toml", d)
    (d / f"{cell}.py").write_text((src / f"{cell}.py").read_text() + extra_hook)
    return tmp_path / "design"


def test_landings_sit_on_site_centres_clear_of_other_met1(tmp_path, tech):
    res = sch2mag(LIB, "INV_1", Options(design_dir=copy_design(tmp_path, "INV_1"), build_dir=with_tap(tmp_path / "b")))
    rec = json.loads(res.record.read_text())
    assert rec["unreachable_pins"] == []
    m1 = [s for s in res.layout.all_shapes() if s.layer == "metal1"]
    for p in res.layout.port_shapes:
        if p.use != "signal":
            continue
        x = (p.rect.x1 + p.rect.x2) // 2
        assert (x - 2300) % 4600 == 0 and p.rect.width == p.rect.height == 1700     # an mcon on a site centre
        y = (p.rect.y1 + p.rect.y2) // 2
        pads = landing_met1(tech, x, y)
        assert any(all(min(max(o.x1 - q.x2, q.x1 - o.x2, 0), 10**9) >= 1400 or
                       max(o.y1 - q.y2, q.y1 - o.y2, 0) >= 1400 for o in m1 if o.net != p.name) for q in pads)


def test_met1_over_a_pin_is_reported_unreachable(tmp_path):
    # a VGND met1 strap across the whole middle band (met1.2 from the cell's met1 above and below) leaves no
    # landing for A
    hook = ("\nfrom lucar.geometry import Rect\n"
            "def afterRoute(layout):\n"
            "    layout.add_shape(Rect('metal1', 0, 8000, layout.box[2], 15800, 'VGND'))\n")
    res = sch2mag(LIB, "INV_1", Options(design_dir=copy_design(tmp_path, "INV_1", hook),
                                        build_dir=with_tap(tmp_path / "b")))
    assert "A" in json.loads(res.record.read_text())["unreachable_pins"]


def test_l_path_first_leg_inside_a_wide_pad():
    """A landing below and past a gate pad's end: the default L's drop hangs half off the pad, which leaves an
    li.1 neck (0.094 um) between the two inner corners; `inside` keeps the drop within the pad's extent."""
    from lucar.geometry import Rect
    from lucar.pins import _paths
    pad = Rect("locali", 7750, 11050, 11050, 12750, "A1")
    land = Rect("locali", 10650, 4050, 12350, 5750, "A1")
    drop = _paths(pad, land, 850)[0][0]
    assert drop.x2 > pad.x2 and drop.y2 == pad.y1          # half off the pad, meeting it only along its edge
    drop = _paths(pad, land, 850, inside=True)[0][0]
    assert pad.x1 <= drop.x1 and drop.x2 <= pad.x2


def test_aoi21_oai21_four_sites_every_input_on_the_gate_line_y_met1_in_pin(tmp_path):
    """AOI21_1 / OAI21_1 in 4 sites (hd 4) with every pin landed; with exact landing costs each input lands
    across the gate-contact line. Y, the one signal met1, lands under it and that met1 is part of pin Y
    (pin_met1), so the LEF gives a block router no Y obstruction beside Y's landing."""
    for cell in ("AOI21_1", "OAI21_1"):
        design = copy_design(tmp_path / cell, cell)
        shutil.copy(ROOT / "design" / LIB / "AOI21_1.py", design / LIB) if cell == "OAI21_1" else None
        res = sch2mag(LIB, cell, Options(design_dir=design, build_dir=with_tap(tmp_path / cell / "b")))
        rec = json.loads(res.record.read_text())
        assert rec["unreachable_pins"] == [] and rec["box"][2] == 4 * 4600
        m1 = {s.net for s in res.layout.all_shapes() if s.layer == "metal1"}
        assert m1 == {"VGND", "VPWR", "Y"}
        y_pin_m1 = [p.rect for p in res.layout.port_shapes if p.name == "Y" and p.rect.layer == "metal1"]
        y_m1 = [s for s in res.layout.all_shapes() if s.layer == "metal1" and s.net == "Y"]
        assert y_pin_m1 and all(any(r.x1 <= s.x1 and s.x2 <= r.x2 and r.y1 <= s.y1 and s.y2 <= r.y2
                                    for r in y_pin_m1) for s in y_m1), cell
        for p in res.layout.port_shapes:
            if p.name in ("A1", "A2", "B1"):
                assert p.rect.y1 < 11900 < p.rect.y2, (cell, p.name, p.rect)


_MET2 = '''

def afterRoute(layout):
    from lucar.geometry import Rect
    layout.add_shape(Rect("metal2", 2000, {y1}, 11000, {y2}, "A"))
'''


def test_signal_met2_keeps_clear_of_the_rail_vias(tmp_path, tech):
    """The power grid puts a via stack on the rails wherever a strap crosses the row, so a cell's signal met2
    keeps met2.2 from its met2 (FA_1's A/B trunks first sat 0.07 um from the rails and met the grid in a block).
    A trunk just outside that band builds; one 5 nm inside it is refused, naming the cell and net."""
    half = tech.row["rail_via_met2"] // 2 + tech.rule("met2.2")
    w = tech.rule("met2.1")
    ok = _MET2.format(y1=half, y2=half + w)
    sch2mag(LIB, "INV_1", Options(design_dir=copy_design(tmp_path / "ok", "INV_1", ok),
                                  build_dir=with_tap(tmp_path / "b1")))
    for y1 in (half - 50, tech.row["height"] - half - w + 50):
        bad = _MET2.format(y1=y1, y2=y1 + w)
        d = copy_design(tmp_path / f"bad{y1}", "INV_1", bad)
        with pytest.raises(LucarError, match=r"INV_1: met2 of net A .* rail vias"):
            sch2mag(LIB, "INV_1", Options(design_dir=d, build_dir=with_tap(tmp_path / f"b{y1}")))
        assert not (tmp_path / f"b{y1}" / LIB / "INV_1.mag").exists()
