"""Cell GDS: Magic writes the raw GDS, then klayout.db adds the full-width row bands and areaid.sc.

Magic generates implants per cell, ending inside the cell edges, so abutting cells leave gaps between
their implants (PDK_MAP section 1). Full-width bands from the rule table make any abutment clean.
"""
from __future__ import annotations

import argparse
import functools
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as kdb

from ..checks.kit import MAGIC_PRELUDE, magic_argv, tool_env
from ..errors import run_main
from ..row import load_cells
from ..tech import Tech, load_tech

BAND_SET = {"logic": "logic", "tie": "logic", "fill": "logic", "tap": "tap"}
NM_PER_A = 10    # GDS dbu is 1 nm, Lucar geometry is angstrom


def fixed_bbox(mag: Path, tech: Tech) -> tuple[int, int, int, int]:
    """The cell box in angstrom from the .mag's FIXED_BBOX (magscale 1 2 units)."""
    for line in Path(mag).read_text().splitlines():
        f = line.split()
        if f[:2] == ["string", "FIXED_BBOX"]:
            return tuple(int(v) * tech.magic_unit for v in f[2:6])
    raise ValueError(f"{mag}: no FIXED_BBOX property")


def run_magic(script: str, cwd: Path, timeout: int = 600) -> str:
    """Run a Tcl script in batch Magic; returns stdout, raises with the output on failure."""
    path = Path(cwd) / "run.tcl"
    path.write_text(MAGIC_PRELUDE + script + "\nquit -noprompt\n")
    p = subprocess.run(magic_argv(path), cwd=cwd, env=tool_env(), capture_output=True, text=True, timeout=timeout)
    if p.returncode:
        raise RuntimeError(f"magic failed ({p.returncode}):\n{p.stdout}\n{p.stderr}")
    return p.stdout


# Magic's GDS writer reports what it could not write (e.g. "no room for contacts in area!" for a via1 tile
# smaller than a cut and its border) as feedback entries, and writes the GDS without it.
def magic_gds(mag: Path, out: Path) -> Path:
    """Magic's own GDS of the cell: drawn layers plus its generated implants, 81/4 and 235/4.
    Anything Magic reports while writing it is an error naming the cell, the message and the place."""
    mag = Path(mag).resolve()
    with tempfile.TemporaryDirectory(prefix="lucar_gds_") as tmp:
        feedback = Path(tmp) / "feedback.tcl"
        log = run_magic(f"addpath {mag.parent}\nload {mag.stem}\ngds write {Path(out).resolve()}\n"
                        f'puts "LUCAR_FEEDBACK [feedback count]"\nfeedback save {feedback}', Path(tmp))
        saved = feedback.read_text() if feedback.exists() else ""
    problems = re.findall(r"^box (\S+) (\S+) (\S+) (\S+)\s*\nfeedback add \"([^\"]*)\"", saved, re.M)
    if problems or "LUCAR_FEEDBACK 0" not in log:
        Path(out).unlink(missing_ok=True)
        where = [f"{msg} at ({int(a) * 0.005:.3f}, {int(b) * 0.005:.3f})-({int(c) * 0.005:.3f}, "
                 f"{int(d) * 0.005:.3f}) um" for a, b, c, d, msg in problems]
        raise RuntimeError(f"magic GDS of {mag.stem}: {len(problems)} problem(s) while writing: "
                           + ("; ".join(where[:5]) or log[-2000:]))
    if not Path(out).exists():
        raise RuntimeError(f"magic wrote no GDS for {mag}")
    return Path(out)


def _layer(ly: kdb.Layout, ld) -> int:
    return ly.layer(int(ld[0]), int(ld[1]))


def has_poly_contacts(ly: kdb.Layout, cell: kdb.Cell, tech: Tech) -> bool:
    licon = kdb.Region(cell.begin_shapes_rec(_layer(ly, tech.layers["polycont"].gds)))
    poly = kdb.Region(cell.begin_shapes_rec(_layer(ly, tech.layers["poly"].gds)))
    return not (licon & poly).is_empty()


def band_ranges(r) -> list[tuple[int, int]]:
    """A band is one [y1, y2] range or a list of them."""
    return [tuple(x) for x in r] if isinstance(r[0], list) else [tuple(r)]


def add_bands(raw: Path, out: Path, *, kind: str, box: tuple[int, int, int, int], tech: Tech) -> Path:
    """Union the kind's full-width bands and areaid.sc (= the box) into the raw GDS; write out atomically."""
    ly = kdb.Layout()
    ly.read(str(raw))
    cell = ly.top_cell()
    x1, y1, x2, y2 = (v // NM_PER_A for v in box)
    bands = dict(tech.row["bands"][BAND_SET[kind]])
    if "npc" in bands and not has_poly_contacts(ly, cell, tech):
        del bands["npc"]
    h = tech.row["height"]
    rows = max(1, (box[3] - box[1]) // h)      # a double-height cell: the upper row's bands mirrored about VPWR
    spans = lambda r: [(b1, b2) if k % 2 == 0 else (2 * h - b2, 2 * h - b1)
                       for k in range(rows) for b1, b2 in band_ranges(r)]
    adds = {name: [kdb.Box(x1, b1 // NM_PER_A, x2, b2 // NM_PER_A) for b1, b2 in spans(r)]
            for name, r in bands.items()}
    adds["areaid_sc"] = [kdb.Box(x1, y1, x2, y2)]
    for name, boxes in adds.items():
        li = _layer(ly, gds_only(tech)[name])
        region = kdb.Region(cell.shapes(li))
        for b in boxes:
            region += kdb.Region(b)
        region = region.merged()
        cell.shapes(li).clear()
        cell.shapes(li).insert(region)
    _write_layout(ly, Path(out))
    return Path(out)


@functools.cache
def _gds_only(source: str) -> dict[str, tuple[int, int]]:
    return {k: tuple(v) for k, v in tomllib.loads(Path(source).read_text())["gds_only"].items()}


def gds_only(tech: Tech) -> dict[str, tuple[int, int]]:
    """[gds_only] of the rule table (Tech does not carry it): layers only Magic's GDS output has."""
    return _gds_only(tech.source)


def _write_layout(ly: kdb.Layout, out: Path) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{out.stem}.", suffix=".gds", dir=out.parent)
    os.close(fd)
    try:
        ly.write(tmp)
        os.replace(tmp, out)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def write_cell_gds(mag: Path, gds_out: Path, *, kind: str, tech: Tech) -> Path:
    """The cell's GDS for place-and-route: Magic's GDS plus the full-width bands of its kind."""
    if kind not in BAND_SET:
        raise ValueError(f"{mag}: unknown cell kind {kind!r}")
    with tempfile.TemporaryDirectory(prefix="lucar_gds_") as tmp:
        raw = magic_gds(mag, Path(tmp) / f"{Path(mag).stem}.gds")
        return add_bands(raw, gds_out, kind=kind, box=fixed_bbox(mag, tech), tech=tech)


def cell_kind(lib: str, cell: str, design: Path = Path("design")) -> str:
    c = load_cells(design / lib / "cells.toml").get(cell)
    return c.kind if c else "logic"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.views.gds", description="cell GDS with full-width bands")
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--design", type=Path, default=Path("design"))
    ap.add_argument("--build", type=Path, default=Path("build"))
    a = ap.parse_args(argv)
    out = a.build / a.lib / "gds" / f"{a.cell}.gds"
    write_cell_gds(a.build / a.lib / f"{a.cell}.mag", out, kind=cell_kind(a.lib, a.cell, a.design), tech=load_tech())
    print(f"GDS {a.cell} -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(run_main(main))
