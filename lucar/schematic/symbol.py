"""xschem symbols of the cells, made by xschem itself from each schematic's pins (`xschem make_symbol`).

A macro schematic instantiates a leaf cell through its symbol, so the symbol's pin order is the order of the
instance line xschem writes; it must equal the order of the leaf's own `.subckt`. The symbols are committed beside
their schematics (`design/<LIB>/<CELL>.sym`, as xschem keeps them) and `--check` regenerates and compares them.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
import tempfile
from pathlib import Path

from ..errors import SchematicError, run_main
from ..writers.atomic import write_atomic
from .xschem import _rcfile, _run

PIN = re.compile(r"^B 5 .*\{name=(\S+) dir=(in|out|inout)\}", re.M)


def make_symbol(sch: Path) -> str:
    """The text of the symbol xschem makes from SCH (made in a scratch copy: xschem writes it beside the .sch)."""
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise SchematicError(f"{sch}: schematic not found")
    # xschem's make_sym.awk names the symbol by cutting the schematic's whole path at its first ".sch": a folder
    # with ".sch" in its name sends the symbol elsewhere. The scratch folder's name has no "." (its random part
    # once began with "sch"), and a path that still holds one is refused rather than lost.
    with tempfile.TemporaryDirectory(prefix=f"lucar-sym-{sch.stem}-") as tmp:
        copy = Path(tmp) / sch.parent.name / sch.name   # the library folder name stays, as in design/<LIB>
        if ".sch" in str(copy.parent):
            raise SchematicError(f"{sch}: xschem would write its symbol outside the scratch copy {copy}: a folder "
                                 f"of that path has '.sch' in its name (make_sym.awk cuts the path there)")
        copy.parent.mkdir()
        shutil.copyfile(sch, copy)
        log = _run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(_rcfile()),
                    "--command", "xschem make_symbol; xschem exit closewindow", copy.name], copy)
        sym = copy.with_suffix(".sym")
        if not sym.is_file():
            raise SchematicError(f"{sch}: xschem made no symbol\n{log[-2000:]}")
        text = sym.read_text()
    if not pins(text):
        raise SchematicError(f"{sch}: the symbol xschem made has no pins (the schematic has no ipin/opin/iopin)")
    return text


def pins(sym_text: str) -> list[tuple[str, str]]:
    """(name, direction) of each pin, in the order xschem writes an instance's @pinlist."""
    return PIN.findall(sym_text)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.schematic.symbol", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--design", type=Path, default=Path("design"))
    ap.add_argument("--cell", action="append", help="only these cells (default: every schematic of LIB)")
    ap.add_argument("--check", action="store_true", help="compare with the committed symbols, write nothing")
    a = ap.parse_args(argv)
    folder = a.design / a.lib
    cells = a.cell or sorted(p.stem for p in folder.glob("*.sch"))
    stale = []
    for cell in cells:
        text = make_symbol(folder / f"{cell}.sch")
        path = folder / f"{cell}.sym"
        if a.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(cell)
                print(f"SYMBOL {cell} {'missing' if not path.is_file() else 'differs'}: run `make symbols`")
        elif not path.is_file() or path.read_text() != text:
            print(f"SYMBOL {write_atomic(path, text)}")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(run_main(main))
