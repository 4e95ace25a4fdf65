"""R+C extraction and ngspice function check: every cell passes at tt and ss; damaged copies fail."""
from __future__ import annotations

import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, as_gds, needs
from lucar.checks import pex, sim
from lucar.checks.kit import tool_env

LIB = "lucar_sc"
BUILD = ROOT / "build" / LIB
CELLS_TOML = ROOT / "design" / LIB / "cells.toml"
CELLS = sorted(p.stem for p in (ROOT / "design" / LIB).glob("*.sch"))
MAG_UNIT = 50  # angstrom per .mag unit (magscale 1 2)


# ---- evaluator ---------------------------------------------------------------------------------------------------

def table(expr: str, inputs: list[str]) -> list[int]:
    return [sim.evaluate(expr, env) for env in sim.combinations(inputs)]


@pytest.mark.parametrize("expr, inputs, truth", [
    ("!A", ["A"], [1, 0]),
    ("~A", ["A"], [1, 0]),
    ("A", ["A"], [0, 1]),
    ("1'b1", [], [1]),
    ("1'b0", [], [0]),
    ("A ^ B", ["A", "B"], [0, 1, 1, 0]),
    ("!(A & B)", ["A", "B"], [1, 1, 1, 0]),
    ("!(A | B)", ["A", "B"], [1, 0, 0, 0]),
    # rows: A1 A2 B1 = 000 001 010 011 100 101 110 111
    ("!((A1 & A2) | B1)", ["A1", "A2", "B1"], [1, 0, 1, 0, 1, 0, 0, 0]),
    # rows: S A1 A0
    ("S ? A1 : A0", ["S", "A1", "A0"], [0, 1, 0, 1, 0, 0, 1, 1]),
    # Verilog precedence: & before ^ before |
    ("A | B & C", ["A", "B", "C"], [0, 0, 0, 1, 1, 1, 1, 1]),
    ("A ^ B & C", ["A", "B", "C"], [0, 0, 0, 1, 1, 1, 1, 0]),
    ("A | B ^ C", ["A", "B", "C"], [0, 1, 1, 0, 1, 1, 1, 1]),
    ("!A & B", ["A", "B"], [0, 1, 0, 0]),
    # ?: is right-associative: S1 ? A : (S0 ? B : C)
    ("S1 ? A : S0 ? B : C", ["S1", "S0", "A", "B", "C"],
     [0, 1, 0, 1, 0, 1, 0, 1] + [0, 0, 1, 1, 0, 0, 1, 1] + [0, 0, 0, 0, 1, 1, 1, 1] * 2),
])
def test_evaluator_truth_tables(expr, inputs, truth):
    assert table(expr, inputs) == truth


@pytest.mark.parametrize("bad", ["A + B", "A &", "(A", "A)", "A B", "1'b2", "__import__('os')", "A ? B", "", "A && B"])
def test_evaluator_rejects(bad):
    with pytest.raises(ValueError):
        sim.evaluate(bad, {"A": 1, "B": 0})


def test_evaluator_pins_and_missing_pin():
    assert sim.pins("S ? A1 : !(A0 ^ 1'b1)") == {"S", "A1", "A0"}
    with pytest.raises(KeyError):
        sim.evaluate("A & B", {"A": 1})


# ---- built cells, extracted and simulated in this run ---------------------------------------------------------------

@pytest.fixture(scope="session")
def built():
    subprocess.run(["make", "cells"], cwd=ROOT, check=True, capture_output=True, text=True)
    return BUILD


def expected_ports(cell: str) -> list[str]:
    return pex.read_subckt(BUILD / "netlist" / f"{cell}.spice", cell)[0]


def extract_and_sim(cell: str, mag: Path, out: Path, function=None, spice: Path | None = None):
    if spice is None:
        p = pex.extract_rc(as_gds(mag), out / f"{cell}_rc.spice", expected_ports(cell),
                           BUILD / "netlist" / f"{cell}.spice")
        assert p.ok, p.record()["summary"]
        spice = p.spice
    spec = sim.cell_spec(cell, spice, BUILD / "netlist" / f"{cell}.spice", CELLS_TOML, function=function)
    return sim.check_cell(spec, spice, out / cell)


@pytest.fixture(scope="session")
def good(built, tmp_path_factory):
    out = tmp_path_factory.mktemp("sim_good")
    with ThreadPoolExecutor(4) as pool:
        res = dict(zip(CELLS, pool.map(lambda c: extract_and_sim(c, BUILD / f"{c}.mag", out), CELLS)))
    return out, res


def failures(res) -> list[str]:
    return [f"{r.corner.name}: {f}" for r in res.corners for f in r.failures]


@needs["magic"]
@needs["ngspice"]
@pytest.mark.tools
@pytest.mark.parametrize("cell", CELLS)
def test_cell_passes_both_corners(good, cell):
    res = good[1][cell]
    assert [r.corner.name for r in res.corners] == ["tt", "ss"]
    assert res.ok, failures(res)
    print(f"{cell}: " + " ".join(f"{r.corner.name}={r.seconds:.1f}s" for r in res.corners))


# ---- damaged copies ------------------------------------------------------------------------------------------------

def mag_rects(text: str, layer: str) -> list[tuple[int, int, int, int]]:
    sec, rects = None, []
    for line in text.splitlines():
        if line.startswith("<< "):
            sec = line[3:-3]
        elif sec == layer and (m := re.fullmatch(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", line)):
            rects.append(tuple(map(int, m.groups())))
    return rects


def erase(text: str, layer: str, box: tuple[int, int, int, int]) -> str:
    """The .mag with `box` cut out of every `layer` rect (each rect minus the box, up to four pieces)."""
    bx1, by1, bx2, by2 = box
    out, sec, hit = [], None, 0
    for line in text.splitlines():
        if line.startswith("<< "):
            sec = line[3:-3]
        m = re.fullmatch(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", line)
        if sec == layer and m:
            x1, y1, x2, y2 = map(int, m.groups())
            if x1 < bx2 and bx1 < x2 and y1 < by2 and by1 < y2:
                hit += 1
                pieces = [(x1, y1, x2, min(y2, by1)), (x1, max(y1, by2), x2, y2),
                          (x1, max(y1, by1), min(x2, bx1), min(y2, by2)), (max(x1, bx2), max(y1, by1), x2, min(y2, by2))]
                out += [f"rect {a} {b} {c} {d}" for a, b, c, d in pieces if a < c and b < d]
                continue
        out.append(line)
    assert hit, f"nothing on {layer} in {box}"
    return "\n".join(out) + "\n"


def cut_net_above_ndiff(cell: str, net: str, dst: Path) -> Path:
    """Copy of the cell with a 0.1 um slice of the net's li route removed just above the n diffusion: for an
    inverter that separates the n drain from the p drain, for a tie cell the n drain from the gate contact."""
    text = (BUILD / f"{cell}.mag").read_text()
    rec = json.loads((BUILD / f"{cell}.json").read_text())
    route = next(r for r in rec["routes"] if r["net"] == net)
    layer, x1, _, x2, _, _ = next(r for r in route["rects"] if r[0] == "locali")
    ntop = max(r[3] for r in mag_rects(text, "ndiff"))
    mag = dst / f"{cell}.mag"
    mag.write_text(erase(text, "locali", (x1 // MAG_UNIT, ntop, x2 // MAG_UNIT, ntop + 20)))
    return mag


@needs["magic"]
@needs["ngspice"]
@pytest.mark.tools
def test_inv_with_output_cut_fails(good, tmp_path):
    assert good[1]["INV_1"].ok, failures(good[1]["INV_1"])
    mag = cut_net_above_ndiff("INV_1", "Y", tmp_path)
    res = extract_and_sim("INV_1", mag, tmp_path)
    assert not res.ok
    assert all(not r.ok for r in res.corners)
    # with the p drain cut off, Y is never pulled up
    assert any("Y@A=0" in f for f in failures(res)), failures(res)


@needs["magic"]
@needs["ngspice"]
@pytest.mark.tools
def test_inv_against_wrong_function_fails(good, tmp_path):
    out, res = good
    assert res["INV_1"].ok, failures(res["INV_1"])
    bad = extract_and_sim("INV_1", None, tmp_path, function={"Y": "A"}, spice=out / "INV_1_rc.spice")
    assert not bad.ok
    assert {f.split(":")[1].strip() for f in failures(bad)} >= {"Y@A=0", "Y@A=1"}


@needs["magic"]
@needs["ngspice"]
@pytest.mark.tools
def test_tiehi_with_gate_net_cut_fails(good, tmp_path):
    assert good[1]["TIEHI"].ok, failures(good[1]["TIEHI"])
    mag = cut_net_above_ndiff("TIEHI", "X", tmp_path)
    res = extract_and_sim("TIEHI", mag, tmp_path)
    assert not res.ok
    assert all(not r.ok for r in res.corners), failures(res)


@needs["magic"]
@pytest.mark.tools
def test_pex_port_order_checked(good, tmp_path):
    """A GDS holds no port order: Magic takes it from the netlist given (readspice). FA_1's GDS lists its
    ports in another order than the schematic (A B CIN VPWR VGND SUM COUT ...), so an order taken from a netlist
    that is not the schematic's, or none at all, is caught."""
    out, _ = good
    assert pex.read_subckt(out / "INV_1_rc.spice", "INV_1")[0] == expected_ports("INV_1")
    gds, want = BUILD / "gds" / "FA_1.gds", expected_ports("FA_1")
    p = pex.extract_rc(gds, tmp_path / "ok" / "FA_1_rc.spice", want, BUILD / "netlist" / "FA_1.spice")
    assert p.ok and p.ports == want, p.record()["summary"]
    other = tmp_path / "other.spice"
    other.write_text(f".subckt FA_1 {' '.join(want[::-1])}\n.ends\n")
    p = pex.extract_rc(gds, tmp_path / "rev" / "FA_1_rc.spice", want, other)
    assert not p.ok and p.ports == want[::-1]
    none = tmp_path / "none.spice"
    none.write_text("* no subckt\n")
    p = pex.extract_rc(gds, tmp_path / "none" / "FA_1_rc.spice", want, none)
    assert not p.ok and sorted(p.ports) == sorted(want)


def _extract_with_padded_environment(gds: Path, out: Path, pads: list[int]) -> set[str]:
    netlists = set()
    for n in pads:
        os.environ["LUCAR_PAD"] = "x" * n
        try:
            p = pex.extract_rc(gds, out / f"pad{n}" / f"{gds.stem}_rc.spice", expected_ports(gds.stem),
                               BUILD / "netlist" / f"{gds.stem}.spice")
        finally:
            del os.environ["LUCAR_PAD"]
        netlists.add(p.spice.read_text())
    return netlists


PADS = [0, 37, 74, 500, 4096]


@needs["magic"]
@pytest.mark.tools
def test_extraction_does_not_follow_the_environment(built, tmp_path, monkeypatch):
    """Magic writes coupling capacitors in pointer-hash order, so its netlist follows the process's addresses, which
    move with the environment's size; the Liberty built on it then moved in its sixth digit on a clean clone.
    The fixed environment gives one netlist; passing the caller's environment through (the damage) gives several."""
    gds = as_gds(BUILD / "FA_1.mag")
    assert len(_extract_with_padded_environment(gds, tmp_path / "fixed", PADS)) == 1
    # the damage is the caller's whole environment (with the kit's variables, which Magic needs to run at all)
    monkeypatch.setattr(pex, "fixed_environment", lambda home: tool_env())
    assert len(_extract_with_padded_environment(gds, tmp_path / "passed", PADS)) > 1
