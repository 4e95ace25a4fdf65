"""Verilog view: the committed file equals the regenerated one, Icarus compiles it, every module computes its
cell's function on every input state (and a damaged module fails that), one specify path per arc."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from conftest import requires

from lucar.characterize import arcs as A
from lucar.characterize.check import module_text
from lucar.checks.sim import combinations, evaluate, pins
from lucar.row import load_cells

ROOT = Path(__file__).resolve().parent.parent
LIB = "lucar_sc"
VFILE = ROOT / "views" / "verilog" / f"{LIB}.v"
CELLS = load_cells(ROOT / "design" / LIB / "cells.toml")

needs_iverilog = requires("iverilog", "vvp")
needs_spice = requires("ngspice", "magic")


@pytest.fixture(scope="session")
def fresh():
    run = subprocess.run(["make", "--no-print-directory", "views-fresh"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return ROOT / "build" / LIB / "views"


def ports(text: str, cell: str) -> tuple[list[str], list[str]]:
    body = module_text(text, cell)
    return re.findall(r"^\s*input (\w+);", body, re.M), re.findall(r"^\s*output (\w+);", body, re.M)


def make_testbench(text: str) -> str:
    """Every module with outputs driven through all its input states; a mismatch prints FAIL."""
    lines = ["`timescale 1ns / 1ps", "module tb;"]
    checks = []
    for k, (cell, rc) in enumerate(sorted(CELLS.items())):
        ins, outs = ports(text, cell)
        if not outs:
            continue
        lines += [f"  reg [{max(len(ins), 1) - 1}:0] i{k};"] + [f"  wire o{k}_{o};" for o in outs]
        conn = [f".{p}(i{k}[{n}])" for n, p in enumerate(ins)] + [f".{o}(o{k}_{o})" for o in outs]
        lines.append(f"  {cell} u{k} ({', '.join(conn)});")
        for env in combinations(ins) if ins else [{}]:
            value = sum(v << n for n, (p, v) in enumerate((p, env[p]) for p in ins))
            checks.append(f"    i{k} = {max(len(ins), 1)}'d{value}; #5;")
            for o in outs:
                want = evaluate(rc.function[o], env)
                checks.append(f'    if (o{k}_{o} !== 1\'b{want}) $display("FAIL {cell} {o} state {value}");')
    lines += ["  initial begin", *checks, '    $display("DONE");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(verilog: str, tmp: Path, *flags: str) -> str:
    (tmp / "cells.v").write_text(verilog)
    (tmp / "tb.v").write_text(make_testbench(verilog))
    comp = subprocess.run(["iverilog", "-g2005", "-gspecify", *flags, "-o", "sim", "cells.v", "tb.v"], cwd=tmp,
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    run = subprocess.run(["vvp", "-n", "sim"], cwd=tmp, capture_output=True, text=True, timeout=60)
    return run.stdout + run.stderr


@needs_spice
@pytest.mark.tools
def test_committed_verilog_equals_regenerated(fresh):
    assert VFILE.read_text() == (fresh / "verilog" / f"{LIB}.v").read_text(), "run `make verilog`"


def test_every_cell_has_a_module_with_its_pins():
    text = VFILE.read_text()
    for cell, rc in CELLS.items():
        assert module_text(text, cell), cell
        ins, outs = ports(text, cell)
        assert sorted(outs) == sorted(rc.function), cell
        assert set(ins) >= set().union(*(pins(e) for e in rc.function.values()), set()), cell


def test_one_specify_path_per_arc():
    text = VFILE.read_text()
    for cell, rc in CELLS.items():
        body = module_text(text, cell)
        ins, _ = ports(text, cell)
        paths = re.findall(r"\((\w+) ([+-])=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", body)
        want = sorted((a.pin, "+" if a.sense == "positive" else "-", a.output) for a in A.arcs(ins, rc.function))
        assert sorted(p[:3] for p in paths) == want, cell
        assert all(float(r) > 0 and float(f) > 0 for *_, r, f in paths), cell
        if rc.kind != "logic":
            assert "specify" not in body, cell


@needs_iverilog
@pytest.mark.parametrize("flags", [(), ("-DUSE_POWER_PINS",)])
def test_icarus_compiles_and_every_module_computes_its_function(tmp_path, flags):
    out = simulate(VFILE.read_text(), tmp_path, *flags)
    assert "DONE" in out and "FAIL" not in out, out


@needs_iverilog
def test_a_module_with_a_wrong_function_fails(tmp_path):
    text = VFILE.read_text()
    cell = next(c for c, rc in sorted(CELLS.items()) if rc.kind == "logic")
    out = next(iter(CELLS[cell].function))
    body = module_text(text, cell)
    bad = body.replace(f"assign {out} = ", f"assign {out} = 1'b1 ^ ", 1)     # the complement
    assert bad != body
    log = simulate(text.replace(body, bad), tmp_path)
    assert f"FAIL {cell} {out}" in log, log
    assert "DONE" in log
