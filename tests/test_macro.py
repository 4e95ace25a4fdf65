"""The macros of design/lucar_mac (ripple-carry adders RCA16/RCA32 of FA_1, incrementers INC16/INC32 of HA_1,
priority arbiters ARB16/ARB32 of GRANT_1): tiles placed by Lucar's group rules, routed by OpenROAD on that
placement, and checked on the merged GDS by both DRC decks and by netgen LVS against the xschem netlist. A copy of the routed adder with
one carry-chain tile missing must fail LVS."""
from __future__ import annotations

import re
import subprocess

import pytest

from conftest import ROOT, needs
from gds_lvs_case import gds_lvs
from lucar import macro

LIB, CELL = "lucar_mac", "RCA16"
BUILD = ROOT / "build"
ROW_H, FA_W, TAP_W = 23800, 110400, 9200
# tile width in sites of 4600 A: FA_1 24, HA_1 11, GRANT_1 7; the bits are the name's number, one tile row each
TILE_W = {"RCA": 110400, "INC": 50600, "ARB": 32200}
MACROS = {f"{kind}{bits}": w for bits in (16, 32) for kind, w in TILE_W.items()}

pytestmark = [pytest.mark.tools, *(needs[t] for t in ("xschem", "openroad", "magic", "netgen", "klayout"))]


@pytest.fixture(scope="module")
def runs(routed_macros):
    return routed_macros


@pytest.fixture(scope="module")
def routed(runs):
    return runs[CELL]


@pytest.mark.parametrize("cell", MACROS)
def test_macro_routes_and_passes_drc_and_lvs(runs, cell):
    rec, _ = runs[cell]
    d = rec["details"]
    assert rec["ok"], rec["summary"]
    assert d["route"]["drc"] == 0 and d["merge_errors"] == 0
    assert d["drc"] == {"magic": 0, "klayout": 0}
    assert d["lvs"]["final"] == "Circuits match uniquely."
    # the core is Lucar's placement: a tile row a bit beside a column of taps
    assert d["core_um"] == [(MACROS[cell] + TAP_W) / 1e4, int(cell[3:]) * ROW_H / 1e4]


@pytest.mark.parametrize("cell", MACROS)
def test_case_gds_lvs_merged_gds_matches_island_by_island(runs, cell, tmp_path):
    """Case c-fa1-gds-lvs on the macro's merged GDS (tests/gds_lvs_case.py, no Lucar code): flat, extract unique."""
    _, out = runs[cell]
    r = gds_lvs(out / f"{cell}.gds", cell, BUILD / LIB / "netlist" / f"{cell}.spice", tmp_path)
    assert r.split == [] and r.match and r.devices[0] == r.devices[1], r
    if cell == "RCA16":
        assert r.nets == (259, 259), r


def test_merged_gds_with_fa1_via1_gone_fails_lvs(routed, tmp_path):
    """RCA16's merged GDS with the via1 cuts of its FA_1 cell (not the router's) removed: A and B of every
    tile split into islands joined only by labels; the flat extract-unique LVS fails, Lucar's and the case's."""
    import klayout.db as kdb
    _, out = routed
    ly = kdb.Layout()
    ly.read(str(out / f"{CELL}.gds"))
    fa = ly.cell("FA_1").shapes(ly.find_layer(68, 44))
    assert not fa.is_empty()
    fa.clear()
    bad = tmp_path / f"{CELL}.gds"
    ly.write(str(bad))
    schematic = BUILD / LIB / "netlist" / f"{CELL}.spice"
    r = gds_lvs(bad, CELL, schematic, tmp_path / "case")
    assert not r.match and r.nets[0] > r.nets[1] == 259 and any("_uq" in n for n in r.split), r
    assert not macro.macro_lvs(bad, schematic, CELL, tmp_path / "lvs")["ok"]


def test_rca16_placement_follows_the_group_rules(routed):
    _, out = routed
    place = (out / "place.tcl").read_text()
    # bit k in row k, mirrored on odd rows; the taps' group ("tap[") sorts after "fa[" so it is the right column
    for k in (0, 1, 15):
        orient = "MX" if k % 2 else "R0"
        assert re.search(rf"-name xfa_{k} -location \[list \[expr {{\$ox \+ 0\.0000}}\] "
                         rf"\[expr {{\$oy \+ {k * ROW_H / 1e4:.4f}}}\]\] -orientation {orient} ", place)
        assert f"-name xtap_{k} -location [list [expr {{$ox + {FA_W / 1e4:.4f}}}]" in place


def test_a_missing_carry_tile_fails_lvs(routed, tmp_path):
    rec, out = routed
    d = rec["details"]
    text = (out / f"{CELL}.def").read_text()
    tile = re.compile(r"^\s*- xfa_7 FA_1 .*?;\n", re.M | re.S)
    assert len(tile.findall(text)) == 1
    n = int(re.search(r"^COMPONENTS (\d+) ;", text, re.M).group(1))
    damaged = tmp_path / f"{CELL}.def"
    damaged.write_text(re.sub(r"^COMPONENTS \d+ ;", f"COMPONENTS {n - 1} ;", tile.sub("", text), flags=re.M))
    leaf_build = BUILD / "lucar_sc"
    schematic = BUILD / LIB / "netlist" / f"{CELL}.spice"
    bad = macro.check_routed(CELL, damaged, d["cells"], leaf_build, schematic, tmp_path, drc=False)
    assert bad["merge_errors"] == 0 and not bad["lvs"]["ok"], bad["lvs"]
    # the good copy passes the same check in the same run
    good = tmp_path / "good"
    good.mkdir()
    assert macro.check_routed(CELL, out / f"{CELL}.def", d["cells"], leaf_build, schematic, good,
                              drc=False)["lvs"]["ok"]


def test_verilog_of_the_placed_macro_has_buses_and_no_power():
    from lucar.flow import Options, sch2mag
    subprocess.run(["make", "-s", "cells"], cwd=ROOT, check=True, capture_output=True)
    v = macro.verilog(sch2mag(LIB, CELL, Options(design_dir=ROOT / "design", build_dir=BUILD)).layout)
    assert v.startswith("module RCA16 (A, B, CI, S, CO);")
    assert "  input [15:0] A;" in v and "  output [15:0] S;" in v and "  wire [15:1] c;" in v
    assert "  FA_1 xfa_0 (.A(A[0]), .B(B[0]), .CIN(CI), .SUM(S[0]), .COUT(c[1]));" in v
    assert "  TAP xtap_3 ();" in v and "VPWR" not in v


@needs["yosys"]
@pytest.mark.parametrize("cell", MACROS)
def test_macro_schematic_is_its_reference_function(cell):
    """Yosys proves the placed leaf instances equal design/lucar_mac/<CELL>_ref.v; a copy with one connection moved
    (a bit's first input wired to its neighbour's net) fails the proof."""
    from lucar.checks.equiv import check_equivalence
    from lucar.flow import Options, sch2mag
    subprocess.run(["make", "-s", "cells"], cwd=ROOT, check=True, capture_output=True)
    v = macro.verilog(sch2mag(LIB, cell, Options(design_dir=ROOT / "design", build_dir=BUILD)).layout)
    ref, models = ROOT / "design" / LIB / f"{cell}_ref.v", ROOT / "views" / "verilog" / "lucar_sc.v"
    assert check_equivalence(cell, v, ref, models).proved
    bad = re.sub(r"\[3\]\)", "[4])", v, count=1)
    assert bad != v
    assert not check_equivalence(cell, bad, ref, models).proved


@needs["yosys"]
def test_hd_synthesis_of_the_reference_uses_hd_cells_only():
    from lucar.hd_reference import synthesize
    hd = synthesize(ROOT / "design" / LIB / "ARB16_ref.v", "ARB16")
    assert hd["cells"] == sum(hd["by_cell"].values()) > 16
    assert all(c.startswith("sky130_fd_sc_hd__") and "lpflow" not in c for c in hd["by_cell"])
    assert 100 < hd["area_um2"] < 400
