"""views-check: the committed Liberty, Verilog and datasheets equal the regenerated ones, and each cell's
re-simulation record (lucar.characterize.resim) passed. One record per cell: build/<LIB>/views/<CELL>.json.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from ..errors import run_main
from ..row import load_cells
from ..writers.check_record import check_record, write_check
from .bench import ROOT
from .corners import COMMITTED, CORNERS
from .liberty import lib_path
from .libread import cell_text


def module_text(text: str, cell: str) -> str | None:
    m = re.search(rf"^module {re.escape(cell)} \(.*?^endmodule$", text, re.S | re.M)
    return m.group(0) if m else None


def _read(p: Path) -> str:
    return p.read_text() if p.exists() else ""


def compare_cell(lib: str, cell: str, fresh: Path, committed: dict[str, Path], build: Path) -> dict[str, str]:
    """Per view: "same", or what differs."""
    out = {}
    for c in COMMITTED:
        a = cell_text(_read(lib_path(committed["lib"], lib, CORNERS[c])), cell)
        b = cell_text(_read(lib_path(fresh / "lib", lib, CORNERS[c])), cell)
        out[f"liberty_{c}"] = "same" if a is not None and a == b else "missing" if a is None else "differs"
    a = module_text(_read(committed["verilog"] / f"{lib}.v"), cell)
    b = module_text(_read(fresh / "verilog" / f"{lib}.v"), cell)
    out["verilog"] = "same" if a is not None and a == b else "missing" if a is None else "differs"
    a, b = _read(committed["datasheets"] / f"{cell}.md"), _read(fresh / "datasheets" / f"{cell}.md")
    out["datasheet"] = "same" if a and a == b else "missing" if not a else "differs"
    rec = build / lib / "resim" / f"{cell}.json"
    if rec.exists():
        r = json.loads(rec.read_text())
        out["resim"] = "ok" if r["ok"] else f"FAIL {r['summary']}"
    else:
        out["resim"] = "missing"
    return out


def whole_files(lib: str, fresh: Path, committed: dict[str, Path]) -> list[str]:
    pairs = [(lib_path(committed["lib"], lib, CORNERS[c]), lib_path(fresh / "lib", lib, CORNERS[c]))
             for c in COMMITTED]
    pairs.append((committed["verilog"] / f"{lib}.v", fresh / "verilog" / f"{lib}.v"))
    return [f"{a} differs from the regenerated {b}" for a, b in pairs if _read(a) != _read(b) or not _read(a)]


def run(lib: str, build: Path, fresh: Path, committed: dict[str, Path]) -> bool:
    ok_all = True
    for cell in sorted(load_cells(ROOT / "design" / lib / "cells.toml")):
        res = compare_cell(lib, cell, fresh, committed, build)
        ok = all(v in ("same", "ok") for v in res.values())
        ok_all &= ok
        summary = " ".join(f"{k}={v.split(' ')[0]}" for k, v in res.items())
        write_check(build / lib / "views" / f"{cell}.json", check_record(cell, "views", ok, summary, res))
        print(f"VIEWS {cell} {summary} {'ok' if ok else 'FAIL'}")
    for problem in whole_files(lib, fresh, committed):
        print(f"VIEWS {problem}")
        ok_all = False
    return ok_all


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.characterize.check", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--fresh", type=Path, help="regenerated views (lib/, verilog/, datasheets/); "
                    "default <build>/<LIB>/views")
    ap.add_argument("--views", type=Path, default=ROOT / "views")
    ap.add_argument("--datasheets", type=Path, default=ROOT / "docs" / "datasheets")
    a = ap.parse_args(argv)
    committed = {"lib": a.views / "lib", "verilog": a.views / "verilog", "datasheets": a.datasheets}
    return 0 if run(a.lib, a.build, a.fresh or a.build / a.lib / "views", committed) else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
