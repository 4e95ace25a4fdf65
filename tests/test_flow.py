"""sch2mag end to end: files written atomically, record round trip, Magic reads the .mag back."""
import json
import subprocess

import pytest

from conftest import CASES, needs
from lucar.checks.kit import magic_argv, tool_env
from lucar.cli import main
from lucar.errors import GeometryError, LucarError, PlacementError
from lucar.geometry import Rect
from lucar.flow import Options, sch2mag
from lucar.writers.mag import mag_text
from lucar.writers.record import layout_from_record, read_record, record_text

pytestmark = needs["xschem"]
DESIGN = CASES / "design"


def build(tmp_path, cell="inv", **kw):
    return sch2mag("T", cell, Options(design_dir=DESIGN, build_dir=tmp_path, **kw))


def test_sch2mag_writes_mag_and_record(tmp_path):
    res = build(tmp_path)
    assert res.mag == tmp_path / "T" / "inv.mag" and res.mag.exists() and res.record.exists()
    rec = json.loads(res.record.read_text())
    assert rec["schema"] == "lucar-record/1"
    assert {i["name"]: (i["x"], i["y"], i["group"]) for i in rec["instances"]} == \
        {"XM1": (0, 0, "M"), "XM2": (0, 11900, "M")}
    assert [r["net"] for r in rec["routes"]] == ["Y"]
    assert [c[0] for c in rec["routes"][0]["cuts"]] == ["viali"] * 4      # two 2x1 arrays
    assert {p["name"]: p["direction"] for p in rec["ports"]}["A"] == "input"
    assert not [p for p in tmp_path.rglob("*.tmp")]


def test_record_round_trip_is_identical(tmp_path, tech):
    res = build(tmp_path)
    text = res.record.read_text()
    restored = read_record(res.record, tech)
    assert record_text(restored) == text
    assert mag_text(restored) == res.mag.read_text()
    again = layout_from_record(json.loads(record_text(restored)), tech)
    assert record_text(again) == text


def test_off_grid_geometry_is_refused_with_cell_and_place(tmp_path, tech):
    res = build(tmp_path)
    lay = read_record(res.record, tech)
    lay.add_shape(Rect("metal1", 0, 0, 1425, 1400, "Y"))
    with pytest.raises(GeometryError, match=r"cell inv: metal1 Y rect at 0.1425 um is off the 50 A grid"):
        mag_text(lay)


@needs["magic"]
def test_magic_loads_the_mag_and_reads_back_its_box(tmp_path):
    res = build(tmp_path)
    script = tmp_path / "load.tcl"
    script.write_text("load inv\nputs \"FIXED [property FIXED_BBOX]\"\nselect top cell\n"
                      "puts \"BOX [box values]\"\nquit -noprompt\n")
    out = subprocess.run(magic_argv(script), cwd=res.mag.parent, env=tool_env(),
                         capture_output=True, text=True, timeout=120).stdout
    rec = json.loads(res.record.read_text())
    x1, y1, x2, y2 = (v // 50 for v in rec["box"])
    assert f"FIXED {x1} {y1} {x2} {y2}" in out
    assert "BOX " in out and "not found" not in out.lower()


def test_planted_short_is_reported_and_nothing_written(tmp_path):
    (tmp_path / "design" / "T").mkdir(parents=True)
    for f in ("inv.sch",):
        (tmp_path / "design" / "T" / f).write_text((DESIGN / "T" / f).read_text())
    # a raw li1 bar across the gate pad (A) and the drain column (Y) of the nfet
    (tmp_path / "design" / "T" / "inv.py").write_text(
        "from lucar.geometry import Rect\n"
        "def afterPlace(layout):\n    layout.reshape('XM1', pad='left')\n    layout.reshape('XM2', pad='left')\n"
        "def beforeRoute(layout):\n    layout.route('Y', 'metal1')\n"
        "def afterRoute(layout):\n    layout.add_shape(Rect('locali', 1000, 9000, 4000, 11500))\n")
    with pytest.raises(LucarError, match=r"inv: short between A and Y on locali"):
        sch2mag("T", "inv", Options(design_dir=tmp_path / "design", build_dir=tmp_path / "build"))
    assert not (tmp_path / "build" / "T" / "inv.mag").exists()
    assert not (tmp_path / "build" / "T" / "inv.json").exists()


def test_planted_open_fails_with_check_connectivity(tmp_path):
    (tmp_path / "design" / "T").mkdir(parents=True)
    (tmp_path / "design" / "T" / "inv.sch").write_text((DESIGN / "T" / "inv.sch").read_text())
    # no hook file: Y is not routed, so the n and p drains are two islands of Y
    opts = Options(design_dir=tmp_path / "design", build_dir=tmp_path / "build")
    res = sch2mag("T", "inv", opts)
    assert [o.net for o in res.report.opens] == ["Y"] and len(res.report.opens[0].islands) == 2
    with pytest.raises(LucarError, match="open: net Y in 2 pieces"):
        sch2mag("T", "inv", Options(design_dir=tmp_path / "design", build_dir=tmp_path / "b2",
                                    check_connectivity=True))


def test_missing_primitive_names_cell_and_instance(tmp_path):
    d = tmp_path / "design" / "T"
    d.mkdir(parents=True)
    (d / "bad.sch").write_text((DESIGN / "T" / "inv.sch").read_text()
                               .replace("model=nfet_01v8", "model=nfet_g5v0d10v5"))
    with pytest.raises(PlacementError, match=r"cell bad: instance XM1: 'sky130_fd_pr__nfet_g5v0d10v5' is neither"):
        sch2mag("T", "bad", Options(design_dir=tmp_path / "design", build_dir=tmp_path / "build"))


def test_cli_reports_errors_cleanly(tmp_path, capsys):
    assert main(["sch2mag", "T", "nosuch", "--design", str(DESIGN), "--build", str(tmp_path)]) == 1
    assert "schematic" in capsys.readouterr().err
    assert main(["sch2mag", "T", "inv", "--design", str(DESIGN), "--build", str(tmp_path)]) == 0


def test_route_in_parts_joins_only_the_terminals_asked(tmp_path):
    (tmp_path / "design" / "T").mkdir(parents=True)
    (tmp_path / "design" / "T" / "inv.sch").write_text((DESIGN / "T" / "inv.sch").read_text())
    (tmp_path / "design" / "T" / "inv.py").write_text(
        "def afterPlace(layout):\n    layout.reshape('XM1', pad='left')\n    layout.reshape('XM2', pad='left')\n"
        "def beforeRoute(layout):\n    layout.route('Y', 'locali', terminals=[('XM1', 'D')])\n")
    res = sch2mag("T", "inv", Options(design_dir=tmp_path / "design", build_dir=tmp_path / "build"))
    assert [o.net for o in res.report.opens] == ["Y"]       # one terminal alone joins nothing
    (tmp_path / "design" / "T" / "inv.py").write_text(
        "def beforeRoute(layout):\n    layout.route('Y', 'locali', terminals=[('XM1', 'A')])\n")
    with pytest.raises(LucarError, match=r"XM1.A is not on this net"):
        sch2mag("T", "inv", Options(design_dir=tmp_path / "design", build_dir=tmp_path / "b2"))


def test_metal2_trunk_joins_met1_landings_through_via1_pairs(tmp_path, tech):
    d = tmp_path / "design" / "T"
    d.mkdir(parents=True)
    (d / "inv.sch").write_text((DESIGN / "T" / "inv.sch").read_text())
    (d / "inv.py").write_text((DESIGN / "T" / "inv.py").read_text().replace(
        "layout.route(\"Y\", \"metal1\")", "layout.route(\"Y\", \"metal2\", track=11900, via_y=8000)"))
    res = sch2mag("T", "inv", Options(design_dir=tmp_path / "design", build_dir=tmp_path / "build",
                                      check_connectivity=True))
    route = res.layout.routes[0]
    vias = [c for c in route.cuts if c.layer == "via1"]
    assert len(vias) == 4 and {c.y1 for c in vias} == {8000 - 750}            # two 1x2 arrays at via_y
    m2 = [r for r in route.rects if r.layer == "metal2"]
    assert any(r.y1 <= 8000 and r.y2 >= 11900 and r.width == 1400 for r in m2)    # a stub to the trunk
    assert "via1" in res.mag.read_text() and "metal2" in res.mag.read_text()
