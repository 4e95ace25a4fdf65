"""Case c-fa1-gds-lvs on every cell: the GDS that ships, flattened and extracted with `extract unique` (each island
of a net named on its own), matches the cell's xschem LVS netlist, net for net (tests/gds_lvs_case.py, no Lucar
code). The macros run the same check in tests/test_macro.py. A GDS whose via1 cuts are gone (what Magic's GDS
writer made of FA_1's 0.15 um via1 tiles) splits A and B into islands and fails, and so does Lucar's own LVS."""
from __future__ import annotations

import subprocess

import klayout.db as kdb
import pytest

from conftest import ROOT, needs
from gds_lvs_case import gds_lvs
from lucar.checks import lvs
from lucar.checks.pex import read_subckt

BUILD = ROOT / "build" / "lucar_sc"
CELLS = sorted(p.stem for p in (ROOT / "design" / "lucar_sc").glob("*.sch"))
pytestmark = [needs["magic"], needs["netgen"], needs["xschem"], needs["klayout"]]


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, check=True, capture_output=True)
    return BUILD


@pytest.mark.parametrize("cell", CELLS)
def test_shipped_gds_matches_its_schematic_island_by_island(built, cell, tmp_path):
    netlist = built / "netlist" / f"{cell}.spice"
    r = gds_lvs(built / "gds" / f"{cell}.gds", cell, netlist, tmp_path)
    assert r.split == [], f"{cell}: nets joined only by a label: {r.split}"
    ports, body = read_subckt(netlist, cell)
    if not [l for l in body if l[:1].upper() in "XM"]:   # TAP, FILL: netgen checks nothing; the ports are all

        assert sorted(r.ports) == sorted(ports), r
        return
    assert r.match and r.devices[0] == r.devices[1], r
    if cell == "FA_1":  # the case's own counts
        assert r.nets == (21, 21) and r.devices == (28, 28), r


def without_layer(src, dst, layer):
    ly = kdb.Layout()
    ly.read(str(src))
    li = ly.find_layer(*layer)
    assert li is not None and not ly.top_cell().shapes(li).is_empty(), f"{src} has no {layer}"
    ly.top_cell().shapes(li).clear()
    ly.write(str(dst))
    return dst


def test_fa1_gds_without_via1_splits_its_inputs_and_fails(built, tmp_path):
    good = built / "gds" / "FA_1.gds"
    bad = without_layer(good, tmp_path / "FA_1.gds", (68, 44))
    netlist = built / "netlist" / "FA_1.spice"
    r = gds_lvs(bad, "FA_1", netlist, tmp_path / "case")
    assert not r.match and r.nets[0] > r.nets[1] == 21, r
    assert {"A_uq0", "B_uq0"} <= set(r.split), r.split
    ours = lvs.lvs(bad, netlist, tmp_path / "lvs", "FA_1")
    assert not ours.ok, ours.summary
    assert lvs.lvs(good, netlist, tmp_path / "lvs_good", "FA_1").ok
