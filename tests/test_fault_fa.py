"""Planted fault in the 28-transistor mirror full adder: the inner carry node coutb cut from the sum stage must
fail, and the good copy must pass in the same run. Schematic half: tests/cases/fa/FA_1.sch with the sum stage's
coutb gate renamed, in simulation. Layout half: the library's FA_1 (design/lucar_sc) with the mcon array removed
from MS1's coutb pad (the only way coutb reaches the sum stage), in LVS and extracted simulation."""
import json
from pathlib import Path

import pytest

from conftest import CASES, as_gds, needs
from faults import BUILD, build_cells, remove_rects
from faults import netlist as library_netlist
from faults import run_sim as run_layout_sim
from lucar.checks import lvs, sim
from lucar.primitives.mosfet import gate_pitch
from lucar.tech import load_tech
from lucar.schematic.xschem import netlist_schematic

pytestmark = [needs["xschem"], needs["ngspice"]]

CELL = "FA_1"
SOURCE = CASES / "fa"


def cut_gate_net(spice_text: str, net: str, prefix: str) -> str:
    """Rename `net` to `<net>_cut` where it is the gate of the devices whose names start with `prefix`:
    those gates lose their driver, every other use of the net stays."""
    out, hits = [], 0
    for line in spice_text.splitlines():
        f = line.split()
        if f and f[0].upper().startswith(prefix.upper()) and f[2] == net:
            f[2], hits = f"{net}_cut", hits + 1
            line = " ".join(f)
        out.append(line)
    assert hits, f"no {prefix}* device has gate {net}"
    return "\n".join(out) + "\n"


def run_sim(netlist: Path, out: Path):
    spec = sim.cell_spec(CELL, netlist, netlist, SOURCE / f"{CELL}.toml")
    return sim.check_cell(spec, netlist, out)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlist_schematic(SOURCE / f"{CELL}.sch", tmp_path_factory.mktemp("fa_net"), lvs=True)


def test_netlist_has_the_named_carry_node(netlist):
    text = netlist.read_text()
    devices = [l for l in text.splitlines() if l[:1].upper() == "X"]
    assert len(devices) == 28
    assert sum(" coutb " in f" {l} " for l in devices) >= 4      # carry drains, sum-stage gate, COUT gate


def test_carry_cut_fails_simulation_good_passes(netlist, tmp_path):
    good = run_sim(netlist, tmp_path / "good")
    assert good.ok, [f for c in good.corners for f in c.failures]
    bad_net = tmp_path / f"{CELL}_cut.spice"
    bad_net.write_text(cut_gate_net(netlist.read_text(), "coutb", "XMS"))
    bad = run_sim(bad_net, tmp_path / "bad")
    assert not bad.ok
    assert all(not c.ok for c in bad.corners), "the cut must show at both corners"
    # the sum loses its carry term; COUT, driven before the cut, is untouched
    labels = {f.split(":")[0] for c in bad.corners for f in c.failures if f.startswith(("SUM@", "COUT@"))}
    assert labels and all(label.startswith("SUM@") for label in labels), labels


@pytest.fixture(scope="module")
def built():
    build_cells()
    return BUILD / f"{CELL}.mag"


def sum_stage_coutb_cuts(record: dict, tech) -> list[tuple[int, int, int, int]]:
    """The mcon cuts of the coutb route on the pad of MS1 (group ME, the sum stage's coutb gate): within a gate
    pitch of its one-gate device, as the pad's array sits off the gate."""
    inst = next(i for i in record["instances"] if i["name"] == "XME1")
    p = gate_pitch(tech, 1500)                        # the devices' L of 0.15 um
    x1, x2 = inst["x"] - p, inst["x"] + 2 * p
    cuts = [tuple(c[1:5]) for r in record["routes"] if r["net"] == "coutb" for c in r["cuts"]
            if c[0] == "viali" and x1 <= c[1] and c[3] <= x2]
    assert len(cuts) == 2, cuts
    return cuts


@needs["magic"]
@needs["netgen"]
def test_layout_coutb_cut_from_sum_stage_fails_lvs_and_simulation(built, tmp_path):
    record, tech = json.loads(built.with_suffix(".json").read_text()), load_tech()
    bad_dir, good_dir = tmp_path / "bad", tmp_path / "good"
    bad_dir.mkdir()
    good_dir.mkdir()
    bad = bad_dir / f"{CELL}.mag"
    bad.write_text(remove_rects(built.read_text(), "viali", sum_stage_coutb_cuts(record, tech), tech.magic_unit))
    net = library_netlist(CELL)
    assert lvs.lvs(as_gds(built), net, good_dir / "lvs", CELL).ok
    assert not lvs.lvs(as_gds(bad), net, bad_dir / "lvs", CELL).ok
    assert run_layout_sim(CELL, built, good_dir).ok
    res = run_layout_sim(CELL, bad, bad_dir)
    assert not res.ok and all(not c.ok for c in res.corners), "the cut must show at both corners"
    labels = {f.split(":")[0] for c in res.corners for f in c.failures if f.startswith(("SUM@", "COUT@"))}
    assert labels and all(label.startswith("SUM@") for label in labels), labels
