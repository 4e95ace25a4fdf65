"""Planted fault: A1 and B1 swapped in AOI21_1 must fail LVS and simulation; the good cell passes in the same run."""
import pytest

from conftest import as_gds, needs
from faults import BUILD, build_cells, netlist, run_sim, swap_label_places, swap_nets_in_devices
from lucar.checks import lvs

pytestmark = [needs["magic"], needs["netgen"], needs["ngspice"], needs["xschem"]]

CELL = "AOI21_1"
NETLIST = netlist(CELL)


@pytest.fixture(scope="module")
def built():
    build_cells()
    return BUILD / f"{CELL}.mag"


def test_schematic_swap_fails_lvs(built, tmp_path):
    assert lvs.lvs(as_gds(built), NETLIST, tmp_path / "good", CELL).ok
    bad = tmp_path / f"{CELL}.spice"
    bad.write_text(swap_nets_in_devices(NETLIST.read_text(), "A1", "B1"))
    assert bad.read_text() != NETLIST.read_text()
    r = lvs.lvs(as_gds(built), bad, tmp_path / "bad", CELL)
    assert not r.ok and r.details["netgen_final"] != lvs.MATCH


def test_layout_swap_fails_lvs_and_simulation(built, tmp_path):
    good_dir, bad_dir = tmp_path / "good", tmp_path / "bad"
    bad_dir.mkdir()
    bad = bad_dir / f"{CELL}.mag"
    bad.write_text(swap_label_places(built.read_text(), "A1", "B1"))
    assert lvs.lvs(as_gds(built), NETLIST, good_dir / "lvs", CELL).ok
    assert not lvs.lvs(as_gds(bad), NETLIST, bad_dir / "lvs", CELL).ok
    good_dir.mkdir(exist_ok=True)
    assert run_sim(CELL, built, good_dir).ok
    res = run_sim(CELL, bad, bad_dir)
    assert not res.ok
    assert all(not c.ok for c in res.corners), "the swap must show at both corners"
