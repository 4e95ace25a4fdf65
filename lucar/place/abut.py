"""Abutted devices of unequal width in a row cell: the diffusion step needs room that abutment does not give.

Two devices abutted in one band share their end diffusion column. Where their widths differ, the wider one's
diffusion steps down beside the narrower one's gate and endcap. At the contacted gate pitch that step lies
0.01 um from the endcap, and poly.4 (poly to diffusion) asks 0.075 um; trimming the step cannot help, as the
wider gate needs poly.7 (0.25 um) of diffusion past it and the two gates are only 0.27 um apart. So the
column is opened by the smallest on-grid gap that gives poly.4, everything right of it in that placement row
moving with it. A column the gap splits (the other band's pair, or the stepped pair itself) keeps one
contact column, the left device's: the right device's end column goes bare, its diffusion still overlapping
the left one's, so both stay one node.
"""
from __future__ import annotations

from ..errors import PlacementError
from ..geometry import ORIENTATIONS

DIFF = ("ndiff", "pdiff")
CONT = ("ndiffc", "pdiffc")
GATE = ("scnmos", "scpmoshvt")


def _device(i) -> bool:
    return i.view.flatten and "kind" in i.view.params


def _shapes(i, layers: tuple[str, ...]):
    return [s for s in i.placed_shapes() if s.layer in layers]


def _end_diff(i, side: str):
    """The diffusion of the device's left or right end column (placed)."""
    d = _shapes(i, DIFF)
    return min(d, key=lambda s: s.x1) if side == "left" else max(d, key=lambda s: s.x2)


def _end_gate(i, side: str):
    g = _shapes(i, GATE)
    return min(g, key=lambda s: s.x1) if side == "left" else max(g, key=lambda s: s.x2)


def _contacted(i, x: int) -> bool:
    return any(c.centre[0] == x for c in _shapes(i, CONT))


def _row(layout, i) -> int:
    return i.y // layout.tech.row["height"]


def _abutted(a, b) -> bool:
    """b sits right against a in the same band: their end diffusions meet."""
    if not (_device(a) and _device(b)) or a.view.params["kind"] != b.view.params["kind"] or a.x + a.width != b.x:
        return False
    da, db = _end_diff(a, "right"), _end_diff(b, "left")
    return da.y1 < db.y2 and db.y1 < da.y2 and da.x2 >= db.x1


def step_gap(tech, left, right) -> int:
    """The gap that keeps the wider end diffusion poly.4 from the narrower device's gate column (its endcap
    has the gate's x edges); 0 where the two end diffusions have the same extent."""
    dl, dr = _end_diff(left, "right"), _end_diff(right, "left")
    if (dl.y1, dl.y2) == (dr.y1, dr.y2):
        return 0
    if dl.height > dr.height:       # the right device is narrower: its gate faces the left one's step
        room = _end_gate(right, "left").x1 - dl.x2
    else:
        room = dr.x1 - _end_gate(left, "right").x2
    need = tech.rule("poly.4") - room
    return max(0, -(-need // tech.grid) * tech.grid)


def _bare_side(i, x: int) -> str:
    """Which end of the device's own (unplaced) view lies at placed x: a mirrored-in-x device swaps them."""
    a = ORIENTATIONS[i.orient][0]
    left = x == i.x
    return ("left" if left else "right") if a > 0 else ("right" if left else "left")


def space_unequal_abutments(layout) -> list[tuple[str, str, int]]:
    """Open every abutment of unequal diffusions in a row cell (see the module text). Returns
    (left instance, right instance, gap A) for each column opened, leftmost first; the caller refits the box."""
    if layout.row_cell is None:
        return []
    opened = []
    while True:
        found = next(((a, b, g) for a in sorted(layout.instances, key=lambda i: i.x) for b in layout.instances
                      if _abutted(a, b) and (g := step_gap(layout.tech, a, b))), None)
        if found is None:
            return opened
        left, right, gap = found
        x0, row = right.x, _row(layout, right)
        members = [i for i in layout.instances if _row(layout, i) == row]
        across = [i.name for i in members if i.x < x0 < i.x + i.width]
        if across:
            raise PlacementError(f"cell {layout.name}: {left.name} and {right.name} have unequal diffusion widths "
                                 f"where they abut at x={x0 / 1e4:g} um; the gap poly.4 asks ({gap / 1e4:g} um) "
                                 f"cannot open there, as {', '.join(across)} spans that column")
        split = [(a, b) for a in members for b in members if a.x + a.width == x0 and b.x == x0 and _abutted(a, b)]
        for i in members:
            if i.x >= x0:
                i.x += gap
        for a, b in split:
            if _contacted(a, x0) and _contacted(b, x0 + gap):
                side, was = _bare_side(b, b.x), b.view.params.get("bare", "")
                b.view = layout.library.reshape(b.view, bare=side if was in ("", side) else "both")
        opened.append((left.name, right.name, gap))
