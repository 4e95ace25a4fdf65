"""LEF views: regenerated equals committed, row fit, pins on layout, OpenROAD reads and places them."""
import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import requires

from lucar.views import lef as L

ROOT = Path(__file__).resolve().parent.parent
LIB = "lucar_sc"
BUILD = ROOT / "build"
VIEWS = ROOT / "views" / "lef"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TLEF = FLOW_HOME / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"

needs_magic = requires("magic")
needs_openroad = requires("openroad")       # the ORFS sky130hd platform's tech LEF is read as it is: missing fails


@pytest.fixture(scope="session")
def built():
    subprocess.run(["make", "--no-print-directory", "cells"], cwd=ROOT, check=True, capture_output=True)
    return BUILD / LIB


@pytest.fixture(scope="session")
def fresh(built, tech):
    """The library LEF regenerated now from build/ by Magic (not the committed one)."""
    cells = L.row_cells(LIB)
    with ThreadPoolExecutor(4) as ex:
        texts = list(ex.map(lambda c: L.magic_lef(built / f"{c}.mag", cells[c], tech), sorted(cells)))
    return L.merge(texts)


def _block(text, cell):
    return L.macro_blocks(text)[cell]


def _replace_block(text, cell, new):
    return text.replace(_block(text, cell), new)


def _signal_cell(macros):
    """A cell with a signal pin, chosen from the library (no cell names hard-coded)."""
    return next(m for _, m in sorted(macros.items()) if any(p.use == "SIGNAL" for p in m.pins.values()))


@needs_magic
def test_committed_equals_regenerated(fresh, tech):
    assert (VIEWS / f"{LIB}.lef").read_text() == fresh, "views/lef is stale: run `make lef`"
    assert (VIEWS / f"{LIB}_site.lef").read_text() == L.site_lef(tech)
    assert "SIZE 0.46 BY 2.38 ;" in L.site_lef(tech)
    # regeneration is deterministic: Magic run twice gives the same text
    cell = sorted(L.row_cells(LIB))[0]
    again = L.magic_lef(BUILD / LIB / f"{cell}.mag", L.row_cells(LIB)[cell], tech)
    assert L.macro_blocks(again)[cell] == _block(fresh, cell)


def _pin_layers(cell: str) -> dict[str, set[str]]:
    """Each signal pin's layers in the cell's placement record (build/<lib>/<cell>.json), in LEF names: the
    landing's li1, plus met1 where the cell's hooks set pin_met1 and the landing meets the net's trunk."""
    ports = json.loads((BUILD / LIB / f"{cell}.json").read_text())["ports"]
    lef_name = {"locali": "li1", "metal1": "met1"}
    out: dict[str, set[str]] = {}
    for p in ports:
        if p["use"] == "signal":
            out.setdefault(p["name"], set()).add(lef_name[p["rect"][0]])
    return out


@needs_magic
def test_every_cell_and_class(fresh):
    macros = L.parse_lef(fresh)
    cells = L.row_cells(LIB)
    assert sorted(macros) == sorted(cells) == list(L.macro_blocks(fresh))
    for name, c in cells.items():
        m = macros[name]
        assert m.cls == L.lef_class(c) and m.site == "lucar_site" and m.symmetry == "X Y"
        for p in ("VPWR", "VGND"):
            pin = m.pins[p]
            assert pin.shape == "ABUTMENT" and pin.use == ("POWER" if p == "VPWR" else "GROUND")
            assert any(r.layer == "met1" for r in pin.rects)
        if c.kind != "tap":
            assert {r.layer for r in m.pins["VPB"].rects} == {"nwell"}
            assert {r.layer for r in m.pins["VNB"].rects} == {"pwell"}
        layers = _pin_layers(name)
        for p in m.pins.values():
            if p.use == "SIGNAL":   # the LEF pin is the recorded port: li1, met1 only where pin_met1 joined it
                assert {r.layer for r in p.rects} == layers[p.name], (name, p.name)
                assert "li1" in layers[p.name], (name, p.name)
    kinds = {c.kind: L.lef_class(c) for c in cells.values()}
    assert kinds.get("tap") == "CORE WELLTAP" and kinds.get("fill") == "CORE SPACER"
    assert {L.lef_class(c) for c in cells.values() if c.kind == "tie"} <= {"CORE TIEHIGH", "CORE TIELOW"}


@needs_magic
def test_row_fit_whole_sites_and_site_centres(fresh, tech):
    macros = L.parse_lef(fresh)
    for m in macros.values():
        assert L.row_problems(m, tech) == [], m.name
        assert m.size[0] % 4600 == 0 and m.size[1] == 23800
    # damaged copies: a width off the site grid, and a signal pin moved off every site centre
    m = _signal_cell(macros)
    block = _block(fresh, m.name)
    w = m.size[0] / 1e4
    wide = L.parse_lef(block.replace(f"SIZE {w:.3f} BY", f"SIZE {w + 0.1:.3f} BY"))[m.name]
    assert any("whole sites" in p for p in L.row_problems(wide, tech))
    pin = next(p for p in m.pins.values() if p.use == "SIGNAL")
    moved = L.parse_lef(block)[m.name]
    moved.pins[pin.name].rects = [L.Rect("li1", 0, r.y1, 1000, r.y2) for r in pin.rects]
    assert any(pin.name in p and "site centre" in p for p in L.row_problems(moved, tech))


def _shift_first_pin_rect(block, pin, dx_um):
    """Move the first RECT of one pin by dx_um (the damaged copy)."""
    start = block.index(f"  PIN {pin}\n")
    m = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(block, start)
    x1, y1, x2, y2 = (float(v) for v in m.groups())
    new = f"RECT {x1 + dx_um:.3f} {y1:.3f} {x2 + dx_um:.3f} {y2:.3f} ;"
    return block[:m.start()] + new + block[m.end():]


@needs_magic
def test_lef_pins_cover_layout(fresh, tech, tmp_path):
    good = tmp_path / "good.lef"
    good.write_text(fresh)
    for cell in L.row_cells(LIB):
        assert L.lef_pins_cover_layout(good, BUILD / LIB / f"{cell}.mag", tech) == [], cell
    macros = L.parse_lef(fresh)
    m = _signal_cell(macros)
    for pin in sorted(p.name for p in m.pins.values() if p.use == "SIGNAL"):
        bad = tmp_path / f"bad_{pin}.lef"
        bad.write_text(_replace_block(fresh, m.name, _shift_first_pin_rect(_block(fresh, m.name), pin, 0.5)))
        problems = L.lef_pins_cover_layout(bad, BUILD / LIB / f"{m.name}.mag", tech)
        assert problems and all(f"{m.name}.{pin}" in p for p in problems), problems
    # a power rail moved up by 0.5 um is caught as well
    bad = tmp_path / "bad_rail.lef"
    rail = _block(fresh, m.name).replace("RECT 0.000 -0.170", "RECT 0.000 0.330", 1).replace(
        f"{m.size[0] / 1e4:.3f} 0.170 ;", f"{m.size[0] / 1e4:.3f} 0.670 ;", 1)
    assert rail != _block(fresh, m.name)
    bad.write_text(_replace_block(fresh, m.name, rail))
    assert any(".VGND" in p for p in L.lef_pins_cover_layout(bad, BUILD / LIB / f"{m.name}.mag", tech))


CHAIN_V = """module chain(output y);
  wire hi, n1, n2, n3;
  TIEHI t0(.HI(hi));
  INV_1 u1(.A(hi), .Y(n1));
  INV_2 u2(.A(n1), .Y(n2));
  INV_1 u3(.A(n2), .Y(n3));
  INV_2 u4(.A(n3), .Y(y));
endmodule
"""


def _openroad(tmp: Path, lefs: list[Path]) -> tuple[int, str]:
    (tmp / "chain.v").write_text(CHAIN_V)
    script = "\n".join([
        *(f"read_lef {p}" for p in (TLEF, *lefs)),
        "read_verilog chain.v", "link_design chain",
        "initialize_floorplan -site lucar_site -die_area {0 0 12.88 11.9} -core_area {1.84 2.38 11.04 9.52}",
        f"source {FLOW_HOME}/platforms/sky130hd/make_tracks.tcl",
        "puts \"ROWS [llength [[ord::get_db_block] getRows]]\"",
        "place_pins -hor_layers met3 -ver_layers met2",
        "global_placement -skip_initial_place -density 0.6",
        "detailed_placement", "check_placement -verbose",
        "foreach i [[ord::get_db_block] getInsts] { puts \"INST [$i getName] [[$i getMaster] getName] "
        "[$i getLocation] [$i getPlacementStatus]\" }",
        "puts LUCAR_OK", ""])
    (tmp / "fp.tcl").write_text(script)
    p = subprocess.run(["openroad", "-no_init", "-exit", "fp.tcl"], cwd=tmp, capture_output=True, text=True,
                       timeout=300)
    return p.returncode, p.stdout + p.stderr


@needs_openroad
def test_openroad_places_chain(tmp_path, tech):
    site, cells = VIEWS / f"{LIB}_site.lef", VIEWS / f"{LIB}.lef"
    rc, out = _openroad(tmp_path, [site, cells])
    assert rc == 0 and "LUCAR_OK" in out, out[-3000:]
    assert not re.search(r"\[(WARNING|ERROR) (ODB|DPL|IFP)", out), out[-3000:]
    assert re.search(r"^ROWS 3$", out, re.M), out[-3000:]
    insts = re.findall(r"^INST (\S+) (\S+) (\d+) (\d+) (\S+)$", out, re.M)
    assert sorted(i[0] for i in insts) == ["t0", "u1", "u2", "u3", "u4"]
    for name, master, x, y, status in insts:
        assert status == "PLACED"
        assert (int(x) - 1840) % 460 == 0 and (int(y) - 2380) % 2380 == 0, (name, x, y)   # dbu = nm
        assert 1840 <= int(x) and 2380 <= int(y) < 9520
    # the same run fails without our site, and the old Magic header draws an ODB warning
    rc, out = _openroad(tmp_path, [cells])
    assert rc != 0 and "LUCAR_OK" not in out and "lucar_site" in out
    old = tmp_path / "magic_header.lef"
    old.write_text(cells.read_text().replace("VERSION 5.7 ;\n", "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n", 1))
    rc, out = _openroad(tmp_path, [site, old])
    assert re.search(r"\[WARNING ODB", out)


@needs_magic
def test_in_cell_met2_is_written_as_met2_obs(tmp_path):
    """A met2 trunk inside a cell (router metal2 option) must reach the LEF as OBS, or a block router would
    route met2 through it."""
    from lucar.flow import Options, sch2mag
    from lucar.row import RowCell
    from lucar.tech import load_tech
    from lucar.geometry import Rect
    design = ROOT / "tests" / "cases" / "design"
    d = tmp_path / "design" / "T"
    d.mkdir(parents=True)
    (d / "inv.sch").write_text((design / "T" / "inv.sch").read_text())
    (d / "inv.py").write_text((design / "T" / "inv.py").read_text().replace(
        "layout.route(\"Y\", \"metal1\")", "layout.route(\"Y\", \"metal2\", track=11900, via_y=8000)"))
    res = sch2mag("T", "inv", Options(design_dir=tmp_path / "design", build_dir=tmp_path / "build"))
    trunk = [r for r in res.layout.routes[0].rects if r.layer == "metal2"]
    m = L.parse_lef(L.magic_lef(res.mag, RowCell("inv"), load_tech()))["inv"]
    obs = [r for r in m.obs if r.layer == "met2"]
    # LEF coordinates start at the cell's lower-left corner, and Magic clips OBS to the cell box
    x1, _, x2, _ = res.layout.cell_box()
    trunk = [Rect(r.layer, max(r.x1, x1), r.y1, min(r.x2, x2), r.y2) for r in trunk if r.x2 > x1 and r.x1 < x2]
    size = lambda rs: (max(r.x2 for r in rs) - min(r.x1 for r in rs), max(r.y2 for r in rs) - min(r.y1 for r in rs))
    assert obs and size(obs) == size(trunk)
