"""xschem symbols of the leaf cells: committed equal regenerated, pin order equal to each cell's .subckt, and a
macro schematic of two FA_1 instances netlists to instance lines in that order; damaged symbols are caught."""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

import pytest

from conftest import CASES, ROOT, needs
from lucar.checks.pex import read_subckt
from lucar.errors import SchematicError
from lucar.schematic import symbol
from lucar.schematic.xschem import netlist_schematic

LIB = "lucar_sc"
DESIGN = ROOT / "design"
CELLS = sorted(p.stem for p in (DESIGN / LIB).glob("*.sch"))


@pytest.fixture(scope="session")
def leaf_netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("leaf_netlists")
    return {c: read_subckt(netlist_schematic(DESIGN / LIB / f"{c}.sch", out), c)[0] for c in CELLS}


def macro_design(tmp_path: Path, sym_dir: Path = DESIGN / LIB) -> Path:
    """design/<lucar_mac>/RCA2.sch beside a design/lucar_sc holding the leaf schematics and symbols of sym_dir."""
    design = tmp_path / "design"
    (design / "lucar_mac").mkdir(parents=True)
    (design / "lucar_mac" / "RCA2.sch").write_text((CASES / "macro" / "lucar_mac" / "RCA2.sch").read_text())
    (design / LIB).symlink_to(sym_dir)
    return design / "lucar_mac" / "RCA2.sch"


def test_every_schematic_has_a_symbol():
    assert CELLS and all((DESIGN / LIB / f"{c}.sym").is_file() for c in CELLS)


@needs["xschem"]
@pytest.mark.tools
def test_committed_symbols_equal_regenerated():
    assert symbol.main([LIB, "--design", str(DESIGN), "--check"]) == 0



@needs["xschem"]
@pytest.mark.tools
@pytest.mark.parametrize("folder", ["tmp", "tmp.schx"])
def test_a_scratch_path_holding_sch_is_refused_not_lost(tmp_path, monkeypatch, folder):
    """xschem's make_sym.awk cuts the schematic's path at its first '.sch' to name the symbol: the scratch copy
    lies where no folder holds '.sch' (a random folder name starting 'sch' once lost INV_1's symbol in CI), and a
    temporary folder that does is refused by name, not reported as 'xschem made no symbol'."""
    where = tmp_path / folder
    where.mkdir()
    monkeypatch.setenv("TMPDIR", str(where))
    monkeypatch.setattr(tempfile, "tempdir", None)          # tempfile reads TMPDIR again
    sch = DESIGN / LIB / "INV_1.sch"
    if ".sch" in folder:
        with pytest.raises(SchematicError, match=r"INV_1\.sch: xschem would write its symbol outside the scratch "
                                                 r"copy .*tmp\.schx.*'\.sch' in its name"):
            symbol.make_symbol(sch)
    else:
        assert symbol.make_symbol(sch) == (DESIGN / LIB / "INV_1.sym").read_text()
    assert not list(tmp_path.rglob("*.sym")), "nothing left outside the scratch copy"

@needs["xschem"]
@pytest.mark.tools
def test_symbol_check_catches_an_edited_symbol(tmp_path):
    (tmp_path / LIB).mkdir()
    for c in ("INV_1", "NAND2_1"):
        for ext in (".sch", ".sym"):
            (tmp_path / LIB / f"{c}{ext}").write_text((DESIGN / LIB / f"{c}{ext}").read_text())
    sym = tmp_path / LIB / "NAND2_1.sym"
    sym.write_text(sym.read_text().replace("{name=A dir=in}", "{name=@ dir=in}").replace(
        "{name=B dir=in}", "{name=A dir=in}").replace("{name=@ dir=in}", "{name=B dir=in}"))
    assert symbol.main([LIB, "--design", str(tmp_path), "--check", "--cell", "INV_1"]) == 0
    assert symbol.main([LIB, "--design", str(tmp_path), "--check", "--cell", "NAND2_1"]) == 1


@needs["xschem"]
@pytest.mark.tools
@pytest.mark.parametrize("cell", CELLS)
def test_symbol_pins_in_subckt_order(leaf_netlists, cell):
    pins = symbol.pins((DESIGN / LIB / f"{cell}.sym").read_text())
    assert [p for p, _ in pins] == leaf_netlists[cell]
    assert {d for p, d in pins if p in ("VPWR", "VGND", "VPB", "VNB")} == {"inout"}


def instance_lines(netlist: Path) -> list[list[str]]:
    return [ln.split() for ln in netlist.read_text().splitlines() if re.match(r"x\S+ ", ln)]


@needs["xschem"]
@pytest.mark.tools
def test_macro_schematic_instantiates_leaf_cells(tmp_path, leaf_netlists):
    net = netlist_schematic(macro_design(tmp_path), tmp_path / "out")
    lines = instance_lines(net)
    assert lines == [["xfa0", "A[0]", "B[0]", "CI", "S[0]", "C1", "VPWR", "VGND", "VPB", "VNB", "FA_1"],
                     ["xfa1", "A[1]", "B[1]", "C1", "S[1]", "CO", "VPWR", "VGND", "VPB", "VNB", "FA_1"]]
    assert read_subckt(net, "FA_1")[0] == leaf_netlists["FA_1"]   # the leaf comes along, with its own ports


@needs["xschem"]
@pytest.mark.tools
def test_macro_with_a_missing_leaf_symbol_is_refused(tmp_path):
    leaves = tmp_path / "leaves"
    leaves.mkdir()
    with pytest.raises(SchematicError, match="FA_1"):
        netlist_schematic(macro_design(tmp_path, leaves), tmp_path / "out")
    assert not list((tmp_path / "out").glob("*.spice"))
