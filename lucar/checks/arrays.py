"""GDS arrays of the cell GDSs (cells by reference), for DRC of every abutment a placer can make.

Rows alternate R0 / MX so neighbouring rows share a rail, as in a placed design.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..views.gds import _write_layout, gds_only
from ..writers.atomic import write_atomic
from ..tech import Tech

TAP_PITCH_NM = 14000     # latch-up: a tap at least every 14 um (diff to tap < 15 um, LU.2 / LU.3)
# a pair of cells wider than that pitch (a wide cell beside its neighbour) sits alone between two taps up to twice
# the pitch apart: a diffusion midway is then still 14 um from a tap; Magic's drc(full) checks LU.2 / LU.3 itself
PAIR_PITCH_NM = 2 * TAP_PITCH_NM


@dataclass(frozen=True)
class Slot:
    """One placed cell: the cell name and whether it is flipped about its vertical axis (SYMMETRY Y)."""
    cell: str
    flip: bool = False


class ArrayBuilder:
    """A layout holding the cell GDSs once each, and a top cell with rows of instances."""

    def __init__(self, gds: dict[str, Path], *, tech: Tech, top: str):
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        for p in dict.fromkeys(map(str, gds.values())):
            self.ly.read(p)
        self.cells = {name: self.ly.cell(name) for name in gds}
        for name, c in self.cells.items():
            if c is None:
                raise ValueError(f"{gds[name]} has no cell {name}")
        sc = self.ly.layer(*gds_only(tech)["areaid_sc"])
        self.width = {n: c.bbox_per_layer(sc).width() for n, c in self.cells.items()}
        self.height = tech.row["height"] // 10
        self.rows = {n: max(1, round(c.bbox_per_layer(sc).height() / self.height)) for n, c in self.cells.items()}
        self.top = self.ly.create_cell(top)
        self.tech = tech

    def place(self, k: int, x: int, s: Slot) -> int:
        """Slot s with its lower row in row k (odd rows mirrored about x, so a two-row cell in an odd row
        covers rows k-1 and k); returns its width."""
        mirror = k % 2 != 0
        w = self.width[s.cell]
        y = (k + 1) * self.height if mirror else k * self.height
        rot = {(False, False): kdb.Trans.R0, (False, True): kdb.Trans.M90,
               (True, False): kdb.Trans.M0, (True, True): kdb.Trans.R180}[(mirror, s.flip)]
        self.top.insert(kdb.CellInstArray(self.cells[s.cell].cell_index(), kdb.Trans(rot, x + w if s.flip else x, y)))
        return w

    def row(self, k: int, slots: list[Slot]) -> None:
        """Row k (from y = 0 up; negative goes down); odd rows are mirrored about x so rails are shared."""
        x = 0
        for s in slots:
            x += self.place(k, x, s)

    def write(self, out: Path) -> Path:
        """The GDS at OUT, and beside it (OUT with .mag) the same arrangement as a Magic cell."""
        _write_layout(self.ly, Path(out))
        write_atomic(Path(out).with_suffix(".mag"), self.mag_text())
        return Path(out)

    def mag_text(self) -> str:
        """The top as a Magic cell using each cell's own .mag by name, placed as in the GDS, so that Magic checks
        the .mag files in the very arrangement the decks check in GDS (magscale 1 2)."""
        unit = self.tech.magic_unit // 10       # nm per Magic unit
        lines = ["magic", f"tech {self.tech.name}", "magscale 1 2", "timestamp 0"]
        for k, inst in enumerate(self.top.each_inst()):
            t, cell = inst.trans, self.ly.cell(inst.cell_index)
            o = t * kdb.Point(0, 0)
            ex, ey = t * kdb.Point(1, 0) - o, t * kdb.Point(0, 1) - o
            box = cell.bbox()
            if o.x % unit or o.y % unit:
                raise ValueError(f"{cell.name} at ({o.x}, {o.y}) nm is off the {unit} nm Magic grid")
            lines += [f"use {cell.name} i{k}",
                      f"transform {ex.x} {ey.x} {o.x // unit} {ex.y} {ey.y} {o.y // unit}",
                      f"box {box.left // unit} {box.bottom // unit} {box.right // unit} {box.top // unit}"]
        lines.append("<< end >>")
        return "\n".join(lines) + "\n"


def taps_sandwich(cell: str, cell_gds: Path, tap: str, tap_gds: Path, out: Path, *, tech: Tech) -> str:
    """<CELL>_taps: TAP | CELL | TAP, with mirrored copies above (sharing VPWR) and below (sharing VGND).
    A two-row cell gets a TAP beside each of its rows, and copies above and below in both orientations."""
    top = f"{cell}_taps"
    b = ArrayBuilder({cell: cell_gds, tap: tap_gds}, tech=tech, top=top)
    if b.rows[cell] == 1:
        row = [Slot(tap), Slot(cell), Slot(tap)]
        for k in (-1, 0, 1):
            b.row(k, row)
    else:       # a two-row cell (R0 at rows 0-1), a TAP in every row; copies make every vertical abutment:
        wt, wc = b.width[tap], b.width[cell]     # bottom on bottom (below), top on bottom, top on top (above)
        for k in range(-2, 6):
            b.place(k, 0, Slot(tap))
            b.place(k, wt + wc, Slot(tap))
        for k in (-1, 0, 2, 5):
            b.place(k, wt, Slot(cell))
    b.write(out)
    return top


def abutment_sequence(cells: list[str]) -> list[Slot]:
    """A walk through every ordered pair of oriented cells (an Euler circuit of the complete digraph with
    loops), so every right edge meets every left edge exactly once: (2n)^2 abutments in (2n)^2 + 1 cells."""
    nodes = [Slot(c, f) for c in cells for f in (False, True)]
    unused = {a: list(nodes) for a in nodes}
    stack, walk = [nodes[0]], []
    while stack:       # Hierholzer
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def split_rows(walk: list[Slot], *, widths: dict[str, int], tap: str, row_nm: int) -> list[list[Slot]]:
    """Rows of at most row_nm, each starting and ending with a tap, taps at most TAP_PITCH_NM apart
    (left edge to left edge), or PAIR_PITCH_NM round a pair that alone is wider than that. Where a tap or a row break cuts the walk, the cell before the cut is
    repeated after it, so no abutment of the walk is lost."""
    wt = widths[tap]
    rows: list[list[Slot]] = []
    cur, x, since = [Slot(tap)], wt, 0     # since: width placed after the last tap
    for i, s in enumerate(walk):
        w = widths[s.cell]
        pitch = TAP_PITCH_NM
        if s.cell != tap and since + w > TAP_PITCH_NM - wt:        # a tap first, then the previous cell again
            prev = walk[i - 1] if i else None
            wp = widths[prev.cell] if prev else 0
            if x + wt + wp + w + wt > row_nm:
                rows.append(cur + [Slot(tap)])
                cur, x = [], 0
            cur += [Slot(tap)] + ([prev] if prev else [])
            x, since = x + wt + wp, 0 if prev is None or prev.cell == tap else wp
            pitch = PAIR_PITCH_NM       # the pair alone after the tap
        elif x + w + wt > row_nm:                                   # a new row, starting with the previous cell
            rows.append(cur + [Slot(tap)])
            prev = walk[i - 1]
            cur, x = [Slot(tap), prev], wt + widths[prev.cell]
            since = 0 if prev.cell == tap else widths[prev.cell]
            pitch = PAIR_PITCH_NM
        if since + w > pitch - wt and s.cell != tap or x + w + wt > row_nm:
            raise ValueError(f"cells {walk[i - 1].cell}, {s.cell} do not fit a row of {row_nm / 1000} um "
                             f"with a tap every {pitch / 1000} um")
        cur.append(s)
        x, since = x + w, 0 if s.cell == tap else since + w
    rows.append(cur + [Slot(tap)])
    return rows


def abutment_array(gds: dict[str, Path], tap: str, out: Path, *, tech: Tech, top: str, row_nm: int = 60000) -> dict:
    """Every cell beside every cell, both orders and both flips, in rows mirrored about the shared rails."""
    b = ArrayBuilder(gds, tech=tech, top=top)
    walk = abutment_sequence(sorted(gds))
    rows = split_rows(walk, widths=b.width, tap=tap, row_nm=row_nm)
    for k, r in enumerate(rows):
        b.row(k, r)
    pairs = {(a, c) for r in rows for a, c in itertools.pairwise(r)}
    missing = set(itertools.pairwise(walk)) - pairs
    if missing:
        raise AssertionError(f"abutment array lost {len(missing)} abutments, e.g. {sorted(missing)[0]}")
    b.write(out)
    return {"top": top, "rows": len(rows), "instances": sum(map(len, rows)), "abutments": len(pairs),
            "width_um": max(sum(b.width[s.cell] for s in r) for r in rows) / 1000}
