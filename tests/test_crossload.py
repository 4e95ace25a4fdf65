"""Multi-output cells: each arc's table holds whatever the cell's other outputs carry (NLDM indexes an arc by its own
output's load alone). The characterizer loads only the measured output and refuses a multi-output cell whose output
drives a gate inside it; the re-simulation check (lucar.characterize.resim.cross_cases, its own deck) runs every arc
of every multi-output cell with the other outputs unloaded and at the grid's largest load. Planted: the half adder
of 5132e48 (COUT = NOR(SUM, nor)) is refused and fails the cross-load check, its inverter-output twin passes."""
from __future__ import annotations

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, ROOT, rc_spice, requires, unmet_rows
from lucar.characterize import bench, liberty, libread, resim
from lucar.characterize.corners import COMMITTED, CORNERS, max_transition
from lucar.row import load_cells

LIB = "lucar_sc"
BUILD = ROOT / "build"
CELLS = load_cells(ROOT / "design" / LIB / "cells.toml")
MULTI = sorted(c for c, rc in CELLS.items() if rc.kind == "logic" and len(rc.function) > 1)
LIBS = {c: liberty.lib_path(ROOT / "views" / "lib", LIB, CORNERS[c]) for c in COMMITTED}
HA = {"SUM": "A ^ B", "COUT": "A & B"}
PORTS = ["A", "B", "SUM", "COUT", "VPWR", "VGND", "VPB", "VNB"]


def test_the_library_has_multi_output_cells():
    assert {"FA_1", "HA_1", "GP_1", "GRANT_1"} <= set(MULTI)


# ---- the characterizer -------------------------------------------------------------------------------------------

def test_output_gates_name_the_output_and_the_device():
    nor, inv = CASES / "crossload" / "HA_1_nor.spice", CASES / "crossload" / "HA_1_inv.spice"
    assert [(o, d) for o, d, _ in bench.output_gates(nor, "HA_1", ["SUM", "COUT"])] == [("SUM", "XLA1"),
                                                                                         ("SUM", "XLA2")]
    assert bench.output_gates(inv, "HA_1", ["SUM", "COUT"]) == []
    with pytest.raises(ValueError, match=r"HA_1: output SUM drives the gate of XLA1 .*HA_1_nor.spice:\d+"):
        bench.refuse_output_gates(nor, "HA_1", ["SUM", "COUT"])
    bench.refuse_output_gates(inv, "HA_1", ["SUM", "COUT"])


@pytest.mark.parametrize("cell", MULTI)
def test_no_library_output_drives_a_gate_inside_its_cell(cell):
    netlist = BUILD / LIB / "netlist" / f"{cell}.spice"
    assert netlist.exists(), f"{netlist}: run make cells"
    assert bench.output_gates(netlist, cell, sorted(CELLS[cell].function)) == []


def _spec(cell="HA_1"):
    return bench.Spec(cell, "logic", "sky130_fd_sc_hd__ha_1", PORTS, ["A", "B"], ["COUT", "SUM"],
                      ["VPWR", "VGND", "VPB", "VNB"], dict(HA))


def test_only_the_measured_output_carries_the_swept_load(tmp_path):
    spec = _spec()
    runs = bench.runs(spec)
    # A toggles under B=1 (both outputs switch) and B=0 (SUM only); the same for B: six runs
    assert [(r.b, r.output) for r in runs] == [(0, "SUM"), (1, "COUT"), (1, "SUM"), (2, "SUM"), (3, "COUT"),
                                                   (3, "SUM")]
    g = bench.Grid((0.01, 0.1), (0.001, 0.05), "test")
    text = bench.deck(spec, CORNERS["tt"], g, tmp_path / "x.spice", {(1, 0, 1): 1.0, (2, 1, 0): 1.0},
                      leakage=False)
    blocks = text.split("tran ")
    assert "alter @cl_cout[capacitance] = 5e-14" in blocks[0] and "alter @cl_sum[capacitance] = 0" in blocks[0]
    assert "alter @cl_sum[capacitance] = 1e-15" in blocks[1] and "alter @cl_cout[capacitance] = 0" in blocks[1]
    assert bench.SIDE_LOAD_PF == 0.0


# ---- a planted coupled cell and its decoupled twin, characterized and checked at tt ---------------------------------

def _liberty(tmp_path: Path, netlist: Path) -> Path:
    """tt Liberty of the test-case half adder, characterized on its schematic netlist."""
    corner = CORNERS["tt"]
    d = bench.characterize(_spec(), corner, netlist, tmp_path / f"run_{netlist.stem}")
    d = {**d, "power_pins": ["VGND", "VNB", "VPB", "VPWR"]}
    w = liberty.W()
    limit = max_transition(corner)
    liberty.header(w, f"case__{corner.libname}", corner, limit)
    liberty.cell(w, d, 1.0, limit)
    w.close()
    path = tmp_path / f"{netlist.stem}.lib"
    path.write_text(w.text())
    return path


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("crossload")

    def one(kind: str):
        netlist = CASES / "crossload" / f"HA_1_{kind}.spice"
        return resim.cross_check(_liberty(tmp, netlist), "HA_1", netlist, jobs=2)
    with ThreadPoolExecutor(2) as pool:         # the two half adders side by side
        return dict(zip(("nor", "inv"), pool.map(one, ("nor", "inv"))))


@requires("ngspice")
@pytest.mark.tools
def test_the_cross_load_check_fails_a_cell_whose_cout_reads_sum(planted):
    res = planted["nor"]
    assert len(res) == 6 * len(resim.CROSS_POINTS) * 2            # SUM: A, B both senses; COUT: A, B
    bad = [r for r in res if not r.ok]
    assert bad, "COUT = NOR(SUM, nor) must fail with SUM loaded"
    # every COUT arc fails with SUM loaded and passes with SUM unloaded, as the tables were made; SUM's own arcs may
    # fail too with COUT loaded (SUM drives COUT's NOR: 10 % on a transition, through its gate-drain capacitance)
    cout = [r for r in res if r.case.output == "COUT"]
    assert all(r.ok is (r.case.side_load == 0) for r in cout), [(r.case.side_load, r.problem) for r in cout]
    assert all(r.case.side_load > 0 for r in bad)
    # and not by a little: in each, a delay of the table is under 60 % of the bench's
    off = [min(r.errors["cell_fall"], r.errors["cell_rise"]) for r in cout if not r.ok]
    assert max(off) < -0.4, off


@requires("ngspice")
@pytest.mark.tools
def test_the_cross_load_check_passes_the_inverter_output_twin(planted):
    res = planted["inv"]
    assert len(res) == 6 * len(resim.CROSS_POINTS) * 2
    assert all(r.ok for r in res), [r.problem for r in res if not r.ok]


# ---- the library ---------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library_cross():
    """(cell, corner, result) of every cross-load case of every multi-output cell, from the committed Liberty."""
    rcs = dict(zip(MULTI, rc_spice(*MULTI)))
    jobs = [(cell, corner) for corner in COMMITTED for cell in MULTI]

    def one(job):
        cell, corner = job
        return [(cell, corner, r) for r in resim.cross_check(LIBS[corner], cell, rcs[cell], jobs=2)]
    with ThreadPoolExecutor(2) as pool:
        return [x for rs in pool.map(one, jobs) for x in rs]


@requires("ngspice", "magic")
@pytest.mark.tools
@pytest.mark.parametrize("cell", MULTI)
@pytest.mark.parametrize("corner", COMMITTED)
def test_every_arc_of_a_multi_output_cell_holds_for_any_load_on_the_other_outputs(library_cross, cell, corner):
    res = [r for c, k, r in library_cross if (c, k) == (cell, corner)]
    arcs = {(r.case.output, r.case.pin, r.case.sense) for r in res}
    pins = libread.read(LIBS[corner]).one("cell", cell).sub("pin")
    n_timing = sum(len(p.sub("timing")) for p in pins)
    assert len(arcs) == n_timing and len(res) == n_timing * len(resim.CROSS_POINTS) * 2
    # the heavy side load is the grid's largest (hd's max_capacitance), past every output's own max_capacitance
    heavy = libread.table(next(p for p in pins if p.sub("timing")).sub("timing")[0].one("cell_rise")).index_2[-1]
    assert {r.case.side_load for r in res} == {0.0, heavy}
    assert all(heavy > float(p.attrs["max_capacitance"]) for p in pins if p.sub("timing"))
    bad = [f"{r.case.pin}->{r.case.output} {r.case.sense} at {r.case.slew:g} ns {r.case.load:g} pF, other outputs "
           f"{r.case.side_load:g} pF: {r.problem}" for r in res if not r.ok]
    assert not bad, "\n".join(bad)
    worst = max(max(abs(e) for e in r.errors.values()) for r in res)
    print(f"{cell} {corner}: {len(res)} cases, worst {100 * worst:.1f} %")


@pytest.fixture(scope="module")
def tolerance_base(library_cross):
    """A cross-load case of HA_1 (COUT with SUM at the largest load, tt) re-simulated alone: the reference."""
    cell, corner, r = next((c, k, r) for c, k, r in library_cross
                           if c == "HA_1" and k == "tt" and r.case.output == "COUT" and r.case.side_load > 0)
    lib = libread.read(LIBS[corner])
    rc = BUILD / LIB / "pex" / f"{cell}_rc.spice"
    base = resim.resimulate(r.case, rc, lib)
    # alone or among the arc's other cases in one deck: the same answer within the steps' noise
    assert base.values == pytest.approx(r.values, rel=0.01)
    return base, rc, lib


@requires("ngspice", "magic")
@pytest.mark.tools
@pytest.mark.parametrize("scale, ok", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
def test_the_cross_load_tolerance_is_ten_percent_either_way(tolerance_base, scale, ok):
    """The case with its table set to the re-simulated value x scale: 9 % off passes, 11 % fails."""
    base, rc, lib = tolerance_base
    case = dataclasses.replace(base.case, table={k: v * scale for k, v in base.values.items()})
    again = resim.resimulate(case, rc, lib)
    assert again.values == base.values                              # the same deck, the same answer
    assert again.errors == pytest.approx({k: scale - 1 for k in resim.KINDS}, rel=1e-6)
    assert again.ok is ok, again.problem


@requires("ngspice", "magic")
@pytest.mark.tools
def test_the_unmet_cross_load_figure():
    """The row of reports/unmet.md: GRANT_1's REQ->GNT fall_transition at 1.5 ns into 0.5 fF with KILL at the grid's
    largest load and at KILL's own max_capacitance, re-simulated; still past 10 %, and what the list says."""
    row = unmet_rows()["tests/test_crossload.py::test_the_unmet_cross_load_figure"]
    listed = [float(x) / 100 for x in re.findall(r"([-+]\d+\.\d+) %", row["measured"])]
    lib = libread.read(LIBS["tt"])
    inputs, outputs = resim._pins(lib, "GRANT_1")
    gnt = next(o for o in outputs if o.name == "GNT")
    kill = next(o for o in outputs if o.name == "KILL")
    t = next(t for t in gnt.sub("timing") if t.attrs["related_pin"] == "REQ")
    grid = libread.table(t.one("cell_rise"))
    assert (grid.index_1[6], grid.index_2[0]) == (1.5, 0.0005)
    heavy = (grid.index_2[-1], float(kill.attrs["max_capacitance"]))
    got = resim.resimulate_all([resim._case("GRANT_1", gnt, t, inputs, (6, 0), side) for side in heavy],
                               rc_spice("GRANT_1")[0], lib)
    errors = [r.errors["fall_transition"] for r in got]
    print("GRANT_1 REQ->GNT fall_transition, KILL at " + ", ".join(f"{1e3 * s:.1f} fF: {100 * e:+.2f} %"
                                                                  for s, e in zip(heavy, errors)))
    assert all(e > resim.TOL for e in errors), "met: take the row out of reports/unmet.md"
    assert errors == pytest.approx(listed, abs=0.003), (errors, listed)
