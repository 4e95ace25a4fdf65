"""Command line: lucar sch2mag | spi2mag."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import LucarError
from .flow import Options, sch2mag, spi2mag


def _common(p: argparse.ArgumentParser) -> None:
    p.add_argument("lib")
    p.add_argument("cell")
    p.add_argument("--gbreak", type=int, action="append", default=[], metavar="N",
                   help="end a placement row after group N (0-based); may be repeated")
    p.add_argument("--xspace", type=int, action="append", metavar="A",
                   help="x spacing between groups in angstrom; once for all gaps or once per gap")
    p.add_argument("--yspace", type=int, metavar="A", help="y spacing between rows in angstrom")
    p.add_argument("--check-connectivity", action="store_true", help="fail on opens as well as shorts")
    p.add_argument("--design", type=Path, default=Path("design"), help="design folder (default: design)")
    p.add_argument("--build", type=Path, default=Path("build"), help="output folder (default: build)")
    p.add_argument("--leaf-lib", action="append", default=[], metavar="LIB",
                   help="a library whose built cells (build/LIB/<CELL>.json) the cell instantiates; sch2mag also "
                        "finds them from the schematic's symbols")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="lucar", description="Magic layout from xschem schematics")
    sub = ap.add_subparsers(dest="command", required=True)
    _common(sub.add_parser("sch2mag", help="netlist design/<LIB>/<CELL>.sch with xschem and build its layout"))
    sp = sub.add_parser("spi2mag", help="build a layout from a SPICE subckt")
    sp.add_argument("spice", type=Path)
    _common(sp)
    a = ap.parse_args(argv)
    try:
        # first: Options takes the rule table from PDK, and a kit without one stops here, before any file or tool
        opts = Options(gbreak=a.gbreak, xspace=a.xspace, yspace=a.yspace, check_connectivity=a.check_connectivity,
                       design_dir=a.design, build_dir=a.build, leaf_libs=a.leaf_lib)
        if a.command == "sch2mag":
            res = sch2mag(a.lib, a.cell, opts)
        else:
            res = spi2mag(a.spice, a.lib, a.cell, opts)
    except LucarError as e:
        print(f"lucar: error: {e}", file=sys.stderr)
        return 1
    if not res.report.ok:
        print(res.report.format(a.cell), file=sys.stderr)
    for left, right, gap in res.layout.opened:
        print(f"{a.cell}: {left} and {right} differ in width where they abut: their column opened {gap / 1e4:g} um "
              "(poly.4)")
    print(f"{a.cell}: {len(res.layout.instances)} instances, {len(res.layout.routes)} routes -> {res.mag}, {res.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
