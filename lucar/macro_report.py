"""reports/macros.md: each macro's area next to Yosys's synthesis of the same reference Verilog onto
sky130_fd_sc_hd, and the proof that the macro's schematic implements that Verilog.

The hd figure is the sum of the synthesized cells' areas (Yosys `stat -liberty`, ORFS's sky130hd don't-use cells
left out): no taps, no placement utilisation, so a placed hd block is larger. The Lucar figure is the macro's core,
taps included, from its run record (build/<LIB>/macro/<CELL>/<CELL>.json, `make macros`).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .checks.equiv import check_equivalence
from .flow import Options, sch2mag
from .macro import verilog
from .writers.atomic import write_atomic

DONT_USE = ("*lpflow*", "*probe*")     # as ORFS's sky130hd platform (config.mk DONT_USE_CELLS)


def hd_liberty() -> Path:
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
            "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def hd_synthesis(ref: Path, cell: str) -> dict:
    """Yosys synth + abc onto hd at tt: {'area_um2', 'cells', 'by_cell'}."""
    lib = hd_liberty()
    dont = " ".join(f"-dont_use {p}" for p in DONT_USE)
    script = (f"read_verilog {ref.resolve()}; synth -top {cell} -flatten; abc -liberty {lib} {dont}; opt_clean; "
              f"stat -liberty {lib}")
    with tempfile.TemporaryDirectory(prefix="lucar-hd.") as tmp:
        p = subprocess.run(["yosys", "-p", script], cwd=tmp, capture_output=True, text=True, timeout=600)
    area = re.search(r"Chip area for module '\\?\w+': ([\d.]+)", p.stdout)
    if p.returncode or not area:
        raise RuntimeError(f"yosys synthesis of {ref} onto hd failed:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    by_cell = {m.group(2): int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+[\d.]+\s+(sky130_fd_sc_hd__\w+)",
                                                                    p.stdout, re.M)}
    return {"area_um2": float(area.group(1)), "cells": sum(by_cell.values()), "by_cell": by_cell}


def rows(lib: str, design: Path, build: Path, models: Path) -> list[dict]:
    out = []
    for ref in sorted((design / lib).glob("*_ref.v")):
        cell = ref.name[:-len("_ref.v")]
        layout = sch2mag(lib, cell, Options(design_dir=design, build_dir=build)).layout
        eq = check_equivalence(cell, verilog(layout), ref, models)
        rec_path = build / lib / "macro" / cell / f"{cell}.json"
        rec = json.loads(rec_path.read_text()) if rec_path.exists() else None
        tiles = sum(i.width * i.height for i in layout.instances if i.view.name != "TAP") / 1e8
        x1, y1, x2, y2 = layout.cell_box()
        out.append({"cell": cell, "instances": len(layout.instances), "core_um2": (x2 - x1) * (y2 - y1) / 1e8,
                    "tiles_um2": tiles, "equivalent": eq.proved, "checked": rec["summary"] if rec else "not run",
                    "checked_ok": bool(rec and rec["ok"]), "hd": hd_synthesis(ref, cell)})
    return out


def markdown(lib: str, table: list[dict]) -> str:
    lines = [f"# Macros of {lib} against sky130_fd_sc_hd", "",
             "Made by `make macro-report` (after `make macros`). hd: Yosys synthesis of the same reference Verilog "
             "(`design/<LIB>/<CELL>_ref.v`), sum of cell areas at tt, without taps or placement. Lucar: the macro's "
             "core (tiles and taps) and its tiles alone. Equivalent: Yosys SAT proof that the schematic's "
             "leaf instances implement the reference.", "",
             "| macro | Lucar core um2 | Lucar tiles um2 | hd cells | hd cell area um2 | core / hd | tiles / hd "
             "| equivalent | routed and checked |", "|---|---|---|---|---|---|---|---|---|"]
    for r in table:
        hd = r["hd"]["area_um2"]
        lines.append(f"| {r['cell']} | {r['core_um2']:.1f} | {r['tiles_um2']:.1f} | {r['hd']['cells']} | {hd:.1f} "
                     f"| {r['core_um2'] / hd:.2f} | {r['tiles_um2'] / hd:.2f} | {'proved' if r['equivalent'] else 'FAIL'} "
                     f"| {'ok' if r['checked_ok'] else 'FAIL'} |")
    lines += ["", "Run records:", ""] + [f"- {r['checked']}" for r in table]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.macro_report", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--design", type=Path, default=Path("design"))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--models", type=Path, default=Path("views/verilog/lucar_sc.v"))
    ap.add_argument("--out", type=Path, default=Path("reports/macros.md"))
    a = ap.parse_args(argv)
    table = rows(a.lib, a.design, a.build, a.models)
    print(f"REPORT {write_atomic(a.out, markdown(a.lib, table))}")
    return 0 if all(r["equivalent"] and r["checked_ok"] for r in table) else 1


if __name__ == "__main__":
    sys.exit(main())
