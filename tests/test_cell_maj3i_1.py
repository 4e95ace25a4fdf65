"""MAJ3I_1 passes LVS and simulation, and a layout with C and Y's labels swapped fails both; every pin has a
landing (B's under its own met1, which joins pin B), and A's comes from the li1 tail its hooks draw (without
it, A is recorded unreachable)."""
import json
import shutil
import subprocess

import pytest

from conftest import ROOT, as_gds, needs, with_tap
from lucar.checks import lvs, pex, sim
from lucar.flow import Options, sch2mag
from test_cell_grant_1 import failures, swap_label_places

pytestmark = [needs["magic"], needs["netgen"], needs["ngspice"], needs["xschem"]]

LIB, CELL = "lucar_sc", "MAJ3I_1"
BUILD = ROOT / "build" / LIB
NETLIST = BUILD / "netlist" / f"{CELL}.spice"
CELLS_TOML = ROOT / "design" / LIB / "cells.toml"


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "cells"], cwd=ROOT, check=True, capture_output=True)
    return BUILD / f"{CELL}.mag"


def run_sim(mag, tmp):
    p = pex.extract_rc(as_gds(mag), tmp / f"{CELL}_rc.spice", pex.read_subckt(NETLIST, CELL)[0], NETLIST)
    assert p.ok, p.record()["summary"]
    spec = sim.cell_spec(CELL, p.spice, NETLIST, CELLS_TOML)
    return sim.check_cell(spec, p.spice, tmp / "sim")


def test_good_cell_passes(built, tmp_path):
    r = lvs.lvs(as_gds(built), NETLIST, tmp_path / "lvs", CELL)
    assert r.ok, r.summary
    res = run_sim(built, tmp_path)
    assert res.ok, failures(res)


def test_layout_c_y_swap_fails_lvs_and_simulation(built, tmp_path):
    bad = tmp_path / f"{CELL}.mag"
    bad.write_text(swap_label_places(built.read_text(), "C", "Y"))
    r = lvs.lvs(as_gds(bad), NETLIST, tmp_path / "lvs", CELL)
    assert not r.ok, r.summary
    res = run_sim(bad, tmp_path)
    assert all(not c.ok for c in res.corners), "the swap must show at both corners"


def build_copy(tmp_path, extra_hook=""):
    d = tmp_path / "design" / LIB
    d.mkdir(parents=True)
    src = ROOT / "design" / LIB
    for f in (f"{CELL}.sch", f"{CELL}.toml", "cells.toml"):
        shutil.copy(src / f, d)
    (d / f"{CELL}.py").write_text((src / f"{CELL}.py").read_text() + extra_hook)
    res = sch2mag(LIB, CELL, Options(design_dir=tmp_path / "design", build_dir=with_tap(tmp_path / "b")))
    return res, json.loads(res.record.read_text())


def test_every_pin_lands_on_a_site_centre(tmp_path, tech):
    res, rec = build_copy(tmp_path)
    assert rec["unreachable_pins"] == []
    site = tech.row["site_width"]
    for p in res.layout.port_shapes:
        if p.use == "signal" and p.rect.layer == "locali":
            assert ((p.rect.x1 + p.rect.x2) // 2 - site // 2) % site == 0, p
    # B lands under its own met1, which is therefore part of pin B; no other pin carries met1
    assert {p.name for p in res.layout.port_shapes if p.use == "signal" and p.rect.layer == "metal1"} == {"B"}


def test_without_the_tail_a_is_unreachable(tmp_path):
    hook = ("\n_draw = afterRoute\n"
            "def afterRoute(layout):\n"
            "    _draw(layout)\n"
            "    layout.shapes = [s for s in layout.shapes if s.net != 'A']\n")
    _, rec = build_copy(tmp_path, hook)
    assert rec["unreachable_pins"] == ["A"]
