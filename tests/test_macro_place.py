"""Leaf cells in a macro schematic are placed by the same group rules as devices, pinned by hand.

Widths and heights come from the built cells' records: FA_1 is 24 sites (24 x 4600 = 110400 A), TAP 2 sites
(9200 A), every row cell 23800 A high. A macro finds its leaf records through the libraries its schematic's
symbols name (`lucar_sc/FA_1.sym`)."""
from __future__ import annotations

import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, needs
from lucar.errors import PlacementError
from lucar.flow import Options, leaf_libraries, sch2mag

FA_W, TAP_W, ROW_H = 110400, 9200, 23800


@pytest.fixture(scope="session")
def leaf_records():
    subprocess.run(["make", "cells"], cwd=ROOT, check=True, capture_output=True, text=True)
    return ROOT / "build" / "lucar_sc"


def macro(tmp_path, leaf_records, cell):
    design, build = tmp_path / "design", tmp_path / "build"
    shutil.copytree(CASES / "macro" / "lucar_mac", design / "lucar_mac")
    (design / "lucar_sc").symlink_to(ROOT / "design" / "lucar_sc")
    (build / "lucar_sc").mkdir(parents=True)
    for rec in leaf_records.glob("*.json"):
        shutil.copy(rec, build / "lucar_sc")
    return sch2mag("lucar_mac", cell, Options(design_dir=design, build_dir=build))


def placed(result):
    return {i.name: (i.x, i.y, i.orient) for i in result.layout.instances}


def test_leaf_libraries_come_from_the_symbols(tmp_path):
    design = tmp_path / "design"
    shutil.copytree(CASES / "macro" / "lucar_mac", design / "lucar_mac")
    sch = design / "lucar_mac" / "RCA2.sch"
    assert leaf_libraries(sch, design, "lucar_mac") == []          # no design/lucar_sc here: not a Lucar library
    (design / "lucar_sc").symlink_to(ROOT / "design" / "lucar_sc")
    assert leaf_libraries(sch, design, "lucar_mac") == ["lucar_sc"]  # devices/*.sym are not cells


@needs["xschem"]
@pytest.mark.tools
def test_one_group_of_row_cells_stacks_with_every_other_row_mirrored(tmp_path, leaf_records):
    r = macro(tmp_path, leaf_records, "RCA2")
    assert placed(r) == {"xfa0": (0, 0, "N"), "xfa1": (0, ROW_H, "FS")}
    mag = r.mag.read_text()
    # FS about the cell's box: the transform puts its origin at the top edge (Magic units of 50 A: 47600 A = 952)
    assert "use FA_1 xfa0\ntransform 1 0 0 0 1 0\n" in mag
    assert "use FA_1 xfa1\ntransform 1 0 0 0 -1 952\n" in mag
    assert r.layout.cell_box() == (0, 0, FA_W, 2 * ROW_H)
    # the mirrored rows share their VPWR rail; the two VGND rails and the carry are not joined by anything yet
    opens = {o.net for o in r.report.opens}
    assert {"C1", "VGND"} <= opens and "VPWR" not in opens and not r.report.shorts


@needs["xschem"]
@pytest.mark.tools
def test_groups_of_leaf_cells_abut_in_a_row(tmp_path, leaf_records):
    r = macro(tmp_path, leaf_records, "RCA2ROW")
    assert placed(r) == {"xa0": (0, 0, "N"), "xb0": (TAP_W, 0, "N"), "xc0": (TAP_W + FA_W, 0, "N")}
    assert r.layout.cell_box() == (0, 0, TAP_W + 2 * FA_W, ROW_H)
    # nothing routes the carry between the tiles yet: the connectivity check reports it open
    assert "open: net C1 in 2 pieces" in r.report.format("RCA2ROW")
    assert {o.net for o in r.report.opens} == {"C1"}   # rails abut across the tap and both tiles
    # xschem's bus ports (A[1:0]:I) give each member its direction
    assert {p: r.layout.pininfo[p] for p in ("A[1]", "A[0]", "CI", "S[0]", "CO")} == {
        "A[1]": "input", "A[0]": "input", "CI": "input", "S[0]": "output", "CO": "output"}


@needs["xschem"]
@pytest.mark.tools
def test_a_macro_without_its_leaf_records_names_the_instance(tmp_path):
    empty = tmp_path / "no_records"
    empty.mkdir()
    with pytest.raises(PlacementError, match=r"RCA2: instance xfa0: 'FA_1'"):
        macro(tmp_path, empty, "RCA2")
    assert not (tmp_path / "build" / "lucar_mac" / "RCA2.mag").exists()
