"""Liberty view: arcs from the function, the committed files equal the regenerated ones, OpenSTA and Yosys read
them, one arc per cell re-simulated by an independent bench lies within 10 %, and damaged copies fail."""
from __future__ import annotations

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import requires
from faults import set_checked_entries

from lucar.characterize import arcs as A
from lucar.characterize import check as V
from lucar.characterize import libread, liberty, resim
from lucar.characterize.corners import COMMITTED, CORNERS, grid
from lucar.checks.sim import combinations, evaluate
from lucar.row import load_cells

ROOT = Path(__file__).resolve().parent.parent
LIB = "lucar_sc"
BUILD = ROOT / "build"
FRESH = BUILD / LIB / "views"
CELLS = load_cells(ROOT / "design" / LIB / "cells.toml")
LOGIC = sorted(c for c, rc in CELLS.items() if rc.kind == "logic")
LIBS = {c: liberty.lib_path(ROOT / "views" / "lib", LIB, CORNERS[c]) for c in COMMITTED}

needs = {t: requires(t) for t in ("ngspice", "magic", "sta", "yosys")}


@pytest.fixture(scope="session")
def fresh():
    """Every cell characterized at tt and ss (incremental) and the views regenerated into build/<LIB>/views."""
    run = subprocess.run(["make", "--no-print-directory", "views-fresh"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return FRESH


# ---- arcs from the function ---------------------------------------------------------------------------------------

def test_arcs_of_unate_and_non_unate_functions():
    got = [(a.output, a.pin, a.timing_sense, len(a.states)) for a in A.arcs(["A1", "A2", "B1"],
                                                                             {"Y": "!((A1 & A2) | B1)"})]
    assert got == [("Y", "A1", "negative_unate", 1), ("Y", "A2", "negative_unate", 1), ("Y", "B1", "negative_unate", 3)]
    mux = A.arcs(["S", "A0", "A1"], {"X": "S ? A1 : A0"})
    assert [(a.pin, a.sense) for a in mux] == [("S", "positive"), ("S", "negative"), ("A0", "positive"),
                                               ("A1", "positive")]
    assert A.unateness(mux, "X", "S") == "non_unate" and A.unateness(mux, "X", "A0") == "positive_unate"
    # multi-output: a full adder; every bench measures every output it sensitizes
    fa = {"S": "A ^ B ^ C", "CO": "(A & B) | (A & C) | (B & C)"}
    assert len(A.benches(["A", "B", "C"], fa)) == 12
    assert sum(len(b.outputs) for b in A.benches(["A", "B", "C"], fa)) == 18
    assert A.unateness(A.arcs(["A", "B", "C"], fa), "S", "A") == "non_unate"
    assert A.unateness(A.arcs(["A", "B", "C"], fa), "CO", "A") == "positive_unate"
    assert A.arcs([], {"HI": "1'b1"}) == []


@pytest.mark.parametrize("expr, inputs", [("!((A1 & A2) | B1)", ["A1", "A2", "B1"]), ("S ? A1 : A0", ["S", "A0", "A1"]),
                                          ("!(S ? A : B) ^ C", ["S", "A", "B", "C"]), ("A ^ B ^ C", ["A", "B", "C"])])
def test_liberty_function_has_the_same_truth_table(expr, inputs):
    lib_expr = A.liberty_function(expr)
    assert "?" not in lib_expr
    assert all(evaluate(lib_expr, env) == evaluate(expr, env) for env in combinations(inputs))


def test_table_interpolation_hits_grid_points_and_is_bilinear():
    t = libread.Table((0.0, 1.0), (0.0, 2.0), ((1.0, 3.0), (5.0, 7.0)))
    assert t.at(0, 0) == 1 and t.at(1, 2) == 7
    assert t.at(0.5, 1.0) == pytest.approx(4.0)
    assert t.at(2.0, 0.0) == pytest.approx(9.0)   # linear extrapolation


def test_step_cap_resolves_a_fast_output_behind_a_slow_input():
    from lucar.characterize.bench import step_cap
    assert step_cap(1.5e-9 / 0.6, 0.0005) == pytest.approx(4e-12)       # was ramp / 100 = 25 ps: SUM's 24 ps edge
    assert step_cap(0.12e-9 / 0.6, 0.0005) == pytest.approx(2e-12)      # ramp / 100
    assert step_cap(0.01e-9 / 0.6, 0.0005) == pytest.approx(1e-12)      # the floor
    assert step_cap(1.5e-9 / 0.6, 0.06) == pytest.approx(60e-12)        # the load's settling, 100 ns/pF / 100
    assert step_cap(0.01e-9 / 0.6, 0.16) == pytest.approx(100e-12)      # the ceiling


def test_grid_covers_the_hd_range():
    for c in COMMITTED:
        for name, rc in CELLS.items():
            if rc.kind != "logic":
                continue
            g = grid(CORNERS[c], rc.hd)
            hd = libread.hd_cell(CORNERS[c].libname, "sky130_fd_sc_hd__inv_1")
            ref = libread.table(hd.one("pin", "Y").sub("timing")[0].one("cell_rise"))
            assert len(g.slews) >= 7 and len(g.loads) >= 7
            assert g.slews[0] <= ref.index_1[0] and g.slews[-1] >= ref.index_1[-1], name
            assert g.loads[0] <= ref.index_2[0], name


# ---- committed equals regenerated, determinism ---------------------------------------------------------------------

@needs["ngspice"]
@needs["magic"]
@pytest.mark.tools
@pytest.mark.parametrize("corner", COMMITTED)
def test_committed_liberty_equals_regenerated(fresh, corner):
    new = liberty.lib_path(fresh / "lib", LIB, CORNERS[corner]).read_text()
    assert LIBS[corner].read_text() == new, f"{LIBS[corner]} is stale: run `make liberty`"
    # the writer is deterministic: the same results give the same bytes
    assert liberty.library(LIB, CORNERS[corner], BUILD) == new


@needs["ngspice"]
@needs["magic"]
@pytest.mark.tools
def test_views_check_catches_an_edited_liberty(fresh, tmp_path):
    views = tmp_path / "views"
    shutil.copytree(ROOT / "views", views)
    committed = {"lib": views / "lib", "verilog": views / "verilog", "datasheets": ROOT / "docs" / "datasheets"}
    cell = LOGIC[0]
    good = V.compare_cell(LIB, cell, fresh, committed, BUILD)
    assert good["liberty_tt"] == "same" and good["liberty_ss"] == "same"
    path = liberty.lib_path(views / "lib", LIB, CORNERS["tt"])
    text = path.read_text()
    block = libread.cell_text(text, cell)
    path.write_text(text.replace(block, block.replace("area : ", "area : 1", 1)))
    assert V.compare_cell(LIB, cell, fresh, committed, BUILD)["liberty_tt"] == "differs"
    assert V.whole_files(LIB, fresh, committed)


# ---- contents ------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", COMMITTED)
def test_liberty_contents(corner):
    lib = libread.read(LIBS[corner])
    assert lib.name == f"{LIB}__{CORNERS[corner].libname}"
    assert sorted(c.name for c in lib.sub("cell")) == sorted(CELLS)
    for name, rc in CELLS.items():
        cell = lib.one("cell", name)
        assert float(cell.attrs["area"]) > 0
        assert cell.sub("pg_pin"), name
        if rc.kind in ("tap", "fill"):
            assert cell.attrs.get("dont_use") == "true" and not cell.sub("pin"), name
            continue
        for out, expr in rc.function.items():
            pin = cell.one("pin", out)
            assert pin.attrs["function"] == A.liberty_function(expr)
            timings = pin.sub("timing")
            if rc.kind == "tie":
                assert not timings, name
                continue
            inputs = [p.name for p in cell.sub("pin") if p.attrs["direction"] == "input"]
            want = sorted((a.pin, a.timing_sense) for a in A.arcs(inputs, rc.function) if a.output == out)
            assert sorted((t.attrs["related_pin"], t.attrs["timing_sense"]) for t in timings) == want, name
            for t in timings:
                assert t.attrs["timing_type"] == "combinational"
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tab = libread.table(t.one(k))
                    assert len(tab.index_1) >= 7 and len(tab.index_2) >= 7
                    assert all(v > 0 for row in tab.values[:3] for v in row), (name, k)   # fast inputs: positive
                    assert all(row[-1] > row[0] for row in tab.values), (name, k)          # more load, slower
            related = {a.pin for a in A.arcs(inputs, rc.function) if a.output == out}
            assert len(pin.sub("internal_power")) == len(related), name
        for p in cell.sub("pin"):
            if p.attrs["direction"] == "input":
                assert 0.0005 < float(p.attrs["capacitance"]) < 0.05, (name, p.name)   # pF
        leaks = cell.sub("leakage_power")
        n_in = sum(p.attrs["direction"] == "input" for p in cell.sub("pin"))
        assert len(leaks) == (2 ** n_in if n_in else 0), name
        assert float(cell.attrs["cell_leakage_power"]) >= 0


# ---- OpenSTA and Yosys -------------------------------------------------------------------------------------------

def _sta(script: str, cwd: Path) -> str:
    (cwd / "run.tcl").write_text(script)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=cwd, capture_output=True,
                         text=True, timeout=120)
    return run.stdout + run.stderr + f"\nrc={run.returncode}"


def _sta_report(lib_file: Path, tmp_path: Path) -> str:
    name = lib_file.stem
    return _sta(f"read_liberty {lib_file}\n"
                f"foreach c [get_lib_cells {name}/*] {{ report_lib_cell [get_full_name $c] }}\n", tmp_path)


@needs["sta"]
@pytest.mark.tools
@pytest.mark.parametrize("corner", COMMITTED)
def test_opensta_reads_the_liberty(corner, tmp_path):
    out = _sta_report(LIBS[corner], tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    assert out.count("Cell ") == len(CELLS)
    lib = libread.read(LIBS[corner])
    for name in LOGIC:
        cell = lib.one("cell", name)
        for p in cell.sub("pin"):
            for t in p.sub("timing"):
                assert f" {t.attrs['related_pin']} -> {p.name}" in out, (name, p.name)


@needs["sta"]
@pytest.mark.tools
def test_opensta_times_a_path_through_the_cells(tmp_path):
    """A chain of every single-output logic cell, each input tied to the previous cell's output: the path
    delay reported by OpenSTA is the sum of positive arc delays."""
    lib = libread.read(LIBS["tt"])
    chain = [c for c in LOGIC if len(CELLS[c].function) == 1]
    lines, prev = ["module chain (in, out);", "  input in;", "  output out;"], "in"
    for k, c in enumerate(chain):
        cell = lib.one("cell", c)
        out = next(iter(CELLS[c].function))
        ins = [p.name for p in cell.sub("pin") if p.attrs["direction"] == "input"]
        lines.append(f"  wire n{k};")
        lines.append(f"  {c} u{k} (" + ", ".join([f".{p}({prev})" for p in ins] + [f".{out}(n{k})"]) + ");")
        prev = f"n{k}"
    lines += [f"  assign out = {prev};", "endmodule", ""]
    (tmp_path / "chain.v").write_text("\n".join(lines))
    out = _sta(f"read_liberty {LIBS['tt']}\nread_verilog chain.v\nlink_design chain\n"
               "set_input_delay 0 [get_ports in]\nset_output_delay 0 [get_ports out]\n"
               "set_input_transition 0.1 [get_ports in]\nset_load 0.005 [get_ports out]\n"
               "report_checks -unconstrained -digits 4\n", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    m = re.search(r"^\s*([0-9.]+)\s+data arrival time", out, re.M)
    assert m and 0.01 * len(chain) < float(m.group(1)) < 10.0, out


@needs["sta"]
@pytest.mark.tools
def test_opensta_check_fails_on_a_broken_liberty(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(LIBS["tt"].read_text().replace('timing_sense : "negative_unate";', 'timing_sense : negative_unate',
                                                   1).replace("pin (", "pin ((", 1))
    out = _sta_report(bad, tmp_path)
    assert re.search(r"warning|error", out, re.I), out


@needs["yosys"]
@pytest.mark.tools
@pytest.mark.parametrize("corner", COMMITTED)
def test_yosys_reads_the_liberty(corner):
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {LIBS[corner]}; ls"], capture_output=True,
                         text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert not re.search(r"^\s*(warning|error)", out, re.I | re.M), out
    assert f"Imported {len(CELLS)} cell types" in out, out


# ---- re-simulation ---------------------------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def resim_good(fresh):
    jobs = [(c, k) for c in LOGIC for k in COMMITTED]
    with ThreadPoolExecutor(4) as pool:
        res = list(pool.map(lambda ck: resim.check(LIBS[ck[1]], LIB, ck[0], BUILD), jobs))
    return dict(zip(jobs, res))


@needs["ngspice"]
@needs["magic"]
@pytest.mark.tools
@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("corner", COMMITTED)
def test_one_arc_resimulates_within_10_percent(resim_good, cell, corner):
    r = resim_good[(cell, corner)]
    assert r is not None and r.case.states
    assert r.ok, r.problem
    assert set(r.values) == set(resim.KINDS)
    print(f"{cell} {corner} {r.case.pin}->{r.case.output} "
          + " ".join(f"{k}={100 * e:+.2f}%" for k, e in r.errors.items()))


def _halve_checked_delay(text: str, cell: str, case: resim.Case) -> str:
    """The Liberty text with cell_rise of the checked arc at the checked point halved."""
    return set_checked_entries(text, cell, case, {"cell_rise": case.table["cell_rise"] / 2})


@needs["ngspice"]
@needs["magic"]
@pytest.mark.tools
def test_resim_catches_a_halved_delay(resim_good, tmp_path):
    cell = LOGIC[0]
    good = resim_good[(cell, "tt")]
    assert good.ok, good.problem
    bad = tmp_path / LIBS["tt"].name
    bad.write_text(_halve_checked_delay(LIBS["tt"].read_text(), cell, good.case))
    res = resim.check(bad, LIB, cell, BUILD)
    assert res.case.table["cell_rise"] == pytest.approx(good.case.table["cell_rise"] / 2, rel=1e-3)
    assert not res.ok
    assert "cell_rise" in res.problem and all(k not in res.problem for k in ("cell_fall", "transition"))
    # the same damage elsewhere in the file leaves this cell's check passing: the check reads the right arc
    other = LOGIC[1]
    bad2 = tmp_path / "other.lib"
    bad2.write_text(_halve_checked_delay(LIBS["tt"].read_text(), other, resim.pick(libread.read(LIBS["tt"]), other)))
    assert resim.check(bad2, LIB, cell, BUILD).ok
