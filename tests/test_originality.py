"""The KLayout XOR of diffusion, poly and met1 finds no Lucar cell equal to a kit cell, and finds a kit cell
copied under a Lucar name, moved or flipped; a one-grid change of a copy makes it differ."""
import subprocess

import klayout.db as kdb
import pytest

from conftest import ROOT
from lucar.checks import originality

LIB = "lucar_sc"
GDS_DIR = ROOT / "build" / LIB / "gds"
KIT_CELL = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def kit():
    return originality.signatures(originality.kit_gds())


@pytest.fixture(scope="module")
def ours():
    subprocess.run(["make", "gds"], cwd=ROOT, check=True, capture_output=True)
    files = sorted(GDS_DIR.glob("*.gds"))
    assert files
    return [s for g in files for s in originality.signatures(g, [g.stem])]


def kit_copy(tmp_path, name: str, trans: kdb.Trans, nudge_poly: int = 0):
    """The kit cell flattened into a new GDS under a Lucar name, transformed; optionally one poly shape moved."""
    src = kdb.Layout()
    src.read(str(originality.kit_gds()))
    out = kdb.Layout()
    out.dbu = src.dbu
    top = out.create_cell(name)
    cell = src.cell(KIT_CELL)
    poly = originality.gds_layers()[1]
    for li in src.layer_indexes():
        info = src.get_info(li)
        region = kdb.Region(cell.begin_shapes_rec(li)).transformed(trans)
        if nudge_poly and (info.layer, info.datatype) == poly:
            first = next(iter(region.each()))
            region = (region - kdb.Region(first)) + kdb.Region(first.moved(nudge_poly, 0))
        top.shapes(out.layer(info)).insert(region)
    path = tmp_path / f"{name}.gds"
    out.write(str(path))
    return originality.signatures(path, [name])


def test_no_lucar_cell_equals_a_kit_cell(ours, kit):
    assert len(kit) > 400
    findings = originality.compare(ours, kit)
    assert len(findings) == len(ours)
    assert all(f.ok for f in findings), [(f.cell, f.equal_to) for f in findings if not f.ok]


@pytest.mark.parametrize("trans,orientation", [
    (kdb.Trans(0, False, 0, 0), "R0"),
    (kdb.Trans(0, False, 12345, -678), "R0"),
    (kdb.Trans(kdb.Vector(40, 0)) * kdb.Trans.M90, "MY"),
    (kdb.Trans.R180, "R180"),
])
def test_a_renamed_kit_cell_is_caught(tmp_path, kit, trans, orientation):
    copy = kit_copy(tmp_path, "NAND2_1", trans)
    [f] = originality.compare(copy, kit)
    assert not f.ok
    assert f.cell == "NAND2_1"
    assert f"{KIT_CELL} {orientation}" in f.equal_to, f.equal_to


def test_a_copy_with_one_poly_shape_moved_by_5nm_differs(tmp_path, kit):
    copy = kit_copy(tmp_path, "NAND2_1", kdb.Trans.R0, nudge_poly=5)
    [f] = originality.compare(copy, kit)
    assert not any(e.startswith(KIT_CELL + " ") for e in f.equal_to)


def test_command_fails_on_a_copy(tmp_path):
    kit_copy(tmp_path, "NAND2_1", kdb.Trans.R0)
    assert originality.main([str(tmp_path / "NAND2_1.gds"), "--json", str(tmp_path / "x.json")]) == 1
    assert '"ok": false' in (tmp_path / "x.json").read_text()
