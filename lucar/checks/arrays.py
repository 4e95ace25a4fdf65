"""GDS arrays of the cell GDSs (cells by reference), for DRC of every abutment a placer can make.

Rows alternate R0 / MX so neighbouring rows share a rail, as in a placed design.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..views.gds import _write_layout, fixed_bbox, gds_only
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


# (mirrored about x, flipped about y) -> the KLayout orientation
ORIENTS = {(False, False): kdb.Trans.R0, (False, True): kdb.Trans.M90,
           (True, False): kdb.Trans.M0, (True, True): kdb.Trans.R180}


@dataclass(frozen=True)
class Copy:
    """One placed instance, in nm: x' = a x + c, y' = e y + f (a = -1: flipped about y, e = -1: mirrored about
    x), over a footprint of w x h (the cell's areaid_sc box from its origin)."""
    cell: str
    a: int
    e: int
    c: int
    f: int
    w: int
    h: int

    @property
    def box(self) -> tuple[int, int, int, int]:
        """The footprint in the top."""
        x1, x2 = sorted((self.c, self.c + self.a * self.w))
        y1, y2 = sorted((self.f, self.f + self.e * self.h))
        return x1, y1, x2, y2

    def local(self, x1: float, y1: float, x2: float, y2: float) -> tuple[float, float, float, float]:
        """A box of the top in the cell's own coordinates (the transform is its own inverse)."""
        xa, xb = sorted(((x1 - self.c) * self.a, (x2 - self.c) * self.a))
        ya, yb = sorted(((y1 - self.f) * self.e, (y2 - self.f) * self.e))
        return xa, ya, xb, yb

    def trans(self) -> kdb.Trans:
        return kdb.Trans(ORIENTS[(self.e < 0, self.a < 0)], self.c, self.f)


def slot_copy(k: int, x: int, s: Slot, *, width: int, rows: int, height: int) -> Copy:
    """Slot s with its lower row in row k (odd rows mirrored about x, so a two-row cell in an odd row covers rows
    k-1 and k), its left edge at x."""
    mirror = k % 2 != 0
    return Copy(s.cell, -1 if s.flip else 1, -1 if mirror else 1, x + width if s.flip else x,
                (k + 1) * height if mirror else k * height, width, rows * height)


@dataclass(frozen=True)
class Arrangement:
    """The copies placed in a top cell; focus: the cell a sandwich checks (None for the abutment array)."""
    top: str
    copies: tuple[Copy, ...]
    focus: str | None = None

    def at(self, x: float, y: float) -> list[Copy]:
        """The copies whose footprint holds the point (more than one on a shared edge), else the nearest one
        (a rail or a well reaches past the footprint)."""
        def dist(c: Copy) -> float:
            x1, y1, x2, y2 = c.box
            return max(x1 - x, 0, x - x2) + max(y1 - y, 0, y - y2)
        if not self.copies:
            return []
        d = {c: dist(c) for c in self.copies}
        near = min(d.values())
        return [c for c in self.copies if d[c] == near]


def arrangement_mag(copies: list[Copy], boxes: dict[str, tuple[int, int, int, int]], *, tech: Tech) -> str:
    """The copies as a Magic cell using each cell's own .mag by name (magscale 1 2); boxes: each cell's bounding
    box in nm, for the use lines."""
    unit = tech.magic_unit // 10       # nm per Magic unit
    lines = ["magic", f"tech {tech.name}", "magscale 1 2", "timestamp 0"]
    for k, cp in enumerate(copies):
        if cp.c % unit or cp.f % unit:
            raise ValueError(f"{cp.cell} at ({cp.c}, {cp.f}) nm is off the {unit} nm Magic grid")
        x1, y1, x2, y2 = boxes[cp.cell]
        lines += [f"use {cp.cell} i{k}",
                  f"transform {cp.a} 0 {cp.c // unit} 0 {cp.e} {cp.f // unit}",
                  f"box {x1 // unit} {y1 // unit} {x2 // unit} {y2 // unit}"]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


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
        self.copies: list[Copy] = []

    def place(self, k: int, x: int, s: Slot) -> int:
        """Slot s with its lower row in row k (slot_copy); returns its width."""
        cp = slot_copy(k, x, s, width=self.width[s.cell], rows=self.rows[s.cell], height=self.height)
        self.top.insert(kdb.CellInstArray(self.cells[s.cell].cell_index(), cp.trans()))
        self.copies.append(cp)
        return cp.w

    def row(self, k: int, slots: list[Slot]) -> None:
        """Row k (from y = 0 up; negative goes down); odd rows are mirrored about x so rails are shared."""
        x = 0
        for s in slots:
            x += self.place(k, x, s)

    def write(self, out: Path, focus: str | None = None) -> Arrangement:
        """The GDS at OUT, and beside it (OUT with .mag) the same arrangement as a Magic cell."""
        _write_layout(self.ly, Path(out))
        write_atomic(Path(out).with_suffix(".mag"), self.mag_text())
        return Arrangement(self.top.name, tuple(self.copies), focus)

    def mag_text(self) -> str:
        """The top as a Magic cell using each cell's own .mag by name, placed as in the GDS, so that Magic checks
        the .mag files in the very arrangement the decks check in GDS."""
        boxes = {n: (b.left, b.bottom, b.right, b.top) for n, c in self.cells.items() for b in [c.bbox()]}
        return arrangement_mag(self.copies, boxes, tech=self.tech)


def sandwich_slots(cell: str, tap: str, *, widths: dict[str, int], rows: int) -> list[tuple[int, int, Slot]]:
    """(row, x, slot) of <CELL>_taps: TAP | CELL | TAP, with mirrored copies above (sharing VPWR) and below
    (sharing VGND). A two-row cell gets a TAP beside each of its rows, and copies above and below in both
    orientations."""
    wt, wc = widths[tap], widths[cell]
    if rows == 1:
        return [(k, x, Slot(c)) for k in (-1, 0, 1) for x, c in ((0, tap), (wt, cell), (wt + wc, tap))]
    # a two-row cell (R0 at rows 0-1), a TAP in every row; copies make every vertical abutment:
    # bottom on bottom (below), top on bottom, top on top (above)
    return ([(k, x, Slot(tap)) for k in range(-2, 6) for x in (0, wt + wc)]
            + [(k, wt, Slot(cell)) for k in (-1, 0, 2, 5)])


def taps_sandwich(cell: str, cell_gds: Path, tap: str, tap_gds: Path, out: Path, *, tech: Tech) -> Arrangement:
    """<CELL>_taps (sandwich_slots) as GDS at OUT and as a Magic cell beside it."""
    b = ArrayBuilder({cell: cell_gds, tap: tap_gds}, tech=tech, top=f"{cell}_taps")
    for k, x, s in sandwich_slots(cell, tap, widths=b.width, rows=b.rows[cell]):
        b.place(k, x, s)
    return b.write(out, focus=cell)


MAG_RECT = re.compile(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", re.M)


def mag_extent(mag: Path, tech: Tech) -> tuple[tuple[int, int, int, int], tuple[int, int, int, int]]:
    """A flat .mag's footprint (FIXED_BBOX, the areaid_sc box) and the bounding box of its paint, in nm."""
    unit = tech.magic_unit // 10
    rects = [tuple(map(int, m)) for m in MAG_RECT.findall(Path(mag).read_text())]
    if not rects:
        raise ValueError(f"{mag} has no paint")
    paint = (min(r[0] for r in rects) * unit, min(r[1] for r in rects) * unit,
             max(r[2] for r in rects) * unit, max(r[3] for r in rects) * unit)
    return tuple(v // 10 for v in fixed_bbox(mag, tech)), paint


def sandwich_mag(cell: str, cell_mag: Path, tap: str, tap_mag: Path, out: Path, *, tech: Tech) -> Arrangement:
    """<CELL>_taps (sandwich_slots) as a Magic cell at OUT, from the .mag files alone (before any GDS exists);
    Magic finds CELL and TAP by name on its path."""
    foot, paint = zip(*(mag_extent(m, tech) for m in (cell_mag, tap_mag)))
    widths = {cell: foot[0][2] - foot[0][0], tap: foot[1][2] - foot[1][0]}
    height = tech.row["height"] // 10
    rows = {cell: max(1, round((foot[0][3] - foot[0][1]) / height)), tap: 1}
    copies = [slot_copy(k, x, s, width=widths[s.cell], rows=rows[s.cell], height=height)
              for k, x, s in sandwich_slots(cell, tap, widths=widths, rows=rows[cell])]
    write_atomic(out, arrangement_mag(copies, {cell: paint[0], tap: paint[1]}, tech=tech))
    return Arrangement(f"{cell}_taps", tuple(copies), cell)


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


def abutment_array(gds: dict[str, Path], tap: str, out: Path, *, tech: Tech, top: str,
                   row_nm: int = 60000) -> tuple[Arrangement, dict]:
    """Every cell beside every cell, both orders and both flips, in rows mirrored about the shared rails; the
    arrangement and a summary."""
    b = ArrayBuilder(gds, tech=tech, top=top)
    walk = abutment_sequence(sorted(gds))
    rows = split_rows(walk, widths=b.width, tap=tap, row_nm=row_nm)
    for k, r in enumerate(rows):
        b.row(k, r)
    pairs = {(a, c) for r in rows for a, c in itertools.pairwise(r)}
    missing = set(itertools.pairwise(walk)) - pairs
    if missing:
        raise AssertionError(f"abutment array lost {len(missing)} abutments, e.g. {sorted(missing)[0]}")
    arr = b.write(out)
    return arr, {"top": top, "rows": len(rows), "instances": sum(map(len, rows)), "abutments": len(pairs),
                 "width_um": max(sum(b.width[s.cell] for s in r) for r in rows) / 1000}
