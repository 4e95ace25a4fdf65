"""Planted fault in the 28-transistor mirror full adder (tests/cases/fa/FA_1.sch, not yet in the library: its
layout is unfinished): the inner carry node coutb cut from the sum stage must fail simulation, and the good
netlist must pass in the same run. The layout half (LVS of a damaged .mag) joins when FA_1 has a layout."""
from pathlib import Path

import pytest

from conftest import CASES, needs
from lucar.checks import sim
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
