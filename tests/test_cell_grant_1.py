"""GRANT_1 passes LVS and simulation; REQ and HG swapped (schematic side or layout side) fails, in the same run."""
import pytest

from conftest import as_gds, needs
from faults import BUILD, build_cells, failures, netlist, run_sim, swap_label_places, swap_nets_in_devices
from lucar.checks import lvs

pytestmark = [needs["magic"], needs["netgen"], needs["ngspice"], needs["xschem"]]

CELL = "GRANT_1"
NETLIST = netlist(CELL)


@pytest.fixture(scope="module")
def built():
    build_cells()
    return BUILD / f"{CELL}.mag"


@pytest.fixture(scope="module")
def good(built, tmp_path_factory):
    out = tmp_path_factory.mktemp("grant_good")
    return lvs.lvs(as_gds(built), NETLIST, out / "lvs", CELL), run_sim(CELL, built, out)


def test_good_cell_passes(good):
    good_lvs, good_sim = good
    assert good_lvs.ok, good_lvs.summary
    assert good_sim.ok, failures(good_sim)


def test_schematic_swap_fails_lvs(good, built, tmp_path):
    assert good[0].ok, good[0].summary
    text = NETLIST.read_text()
    swapped = swap_nets_in_devices(text, "REQ", "HG")
    assert swapped != text
    bad = tmp_path / f"{CELL}.spice"
    bad.write_text(swapped)
    r = lvs.lvs(as_gds(built), bad, tmp_path / "bad", CELL)
    assert not r.ok and r.details["netgen_final"] != lvs.MATCH, r.summary


def test_layout_swap_fails_lvs_and_simulation(good, built, tmp_path):
    good_lvs, good_sim = good
    assert good_lvs.ok and good_sim.ok
    bad = tmp_path / f"{CELL}.mag"
    bad.write_text(swap_label_places(built.read_text(), "REQ", "HG"))
    r = lvs.lvs(as_gds(bad), NETLIST, tmp_path / "lvs", CELL)
    assert not r.ok, r.summary
    res = run_sim(CELL, bad, tmp_path)
    assert not res.ok
    assert all(not c.ok for c in res.corners), "the swap must show at both corners"
    # KILL = REQ | HG does not see the swap; GNT = REQ & !HG turns into HG & !REQ
    labels = {(c.corner.name, f.split(":")[0]) for c in res.corners for f in c.failures}
    assert all(label.startswith("GNT@") for _, label in labels), labels
    for corner in ("tt", "ss"):
        assert {(corner, "GNT@REQ=1,HG=0"), (corner, "GNT@REQ=0,HG=1")} <= labels, labels
