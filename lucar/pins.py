"""Pin access for row cells: a landing on a site-centre track that a block router can reach from met1.

A block router lands on an li1 pin with an mcon and a met1 pad. For each signal pin Lucar looks for a
site-centre x and a height y where that landing keeps met1.2 from every other net's met1 in the cell
(rails included) and its li1 keeps li.3 from every other net's li1, reached from the pin's own li1 by at
most one straight li1 extension. The nearest such landing wins; its li1 square is the pin's label.
"""
from __future__ import annotations

from .errors import LucarError
from .geometry import Rect


def _gap(a: Rect, b: Rect) -> float:
    dx = max(b.x1 - a.x2, a.x1 - b.x2, 0)
    dy = max(b.y1 - a.y2, a.y1 - b.y2, 0)
    return (dx * dx + dy * dy) ** 0.5


def _clear(shape: Rect, others: list[Rect], space: int) -> bool:
    return all(_gap(shape, o) >= space for o in others)


def _clamp(v: int, lo: int, hi: int, margin: int) -> int:
    return min(max(v, lo + margin), hi - margin)


def _overlap(a: Rect, b: Rect) -> int:
    return max(0, min(a.x2, b.x2) - max(a.x1, b.x1)) * max(0, min(a.y2, b.y2) - max(a.y1, b.y1))


def _touch_or_clear(shape: Rect, same: list[Rect], space: int) -> bool:
    """Against the pin's own net a shape may overlap or abut, or keep the full spacing (no notches)."""
    return all(g == 0 or g >= space for g in (_gap(shape, o) for o in same))


def landing_met1(tech, x: int, y: int) -> list[Rect]:
    """The router's met1 over an mcon on the pin, in either orientation (met1.5 on one axis, met1.4 on the other)."""
    c, lo, hi = tech.rule("ct.1") // 2, tech.rule("met1.4"), tech.rule("met1.5")
    return [Rect("metal1", x - c - hi, y - c - lo, x + c + hi, y + c + lo),
            Rect("metal1", x - c - lo, y - c - hi, x + c + lo, y + c + hi)]


def _escapes(m: Rect, reach: int) -> list[Rect]:
    """The landing pad stretched one met1 pitch in each direction: the router must be able to leave it."""
    return [Rect(m.layer, m.x1 - reach, m.y1, m.x2, m.y2), Rect(m.layer, m.x1, m.y1, m.x2 + reach, m.y2),
            Rect(m.layer, m.x1, m.y1 - reach, m.x2, m.y2), Rect(m.layer, m.x1, m.y1, m.x2, m.y2 + reach)]


def _paths(own: Rect, land: Rect, half: int, inside: bool = False) -> list[list[Rect]]:
    """li1 paths from the pin's shape to the landing: none needed, one straight piece, or an L of two
    (a drop from the shape, as near the landing as the shape allows, then a run to the landing). `inside`: the
    L's first leg lies within the shape's extent where the shape is wide enough (a leg only half on the shape
    leaves an li.1 neck between the two inner corners)."""
    if land.x1 < own.x2 and own.x1 < land.x2 and land.y1 < own.y2 and own.y1 < land.y2:
        # the landing overlaps the shape: fill the box of both where they meet, so no sliver is left
        if own.height >= own.width:
            joint = Rect("locali", min(land.x1, own.x1), land.y1, max(land.x2, own.x2), land.y2)
        else:
            joint = Rect("locali", land.x1, min(land.y1, own.y1), land.x2, max(land.y2, own.y2))
        return [[joint]]
    out = []
    if own.x1 <= land.x1 and land.x2 <= own.x2:
        out.append([Rect("locali", land.x1, min(land.y1, own.y2), land.x2, max(land.y2, own.y1))])
    if own.y1 <= land.y1 and land.y2 <= own.y2:
        out.append([Rect("locali", min(land.x1, own.x2), land.y1, max(land.x2, own.x1), land.y2)])
    if out:
        return out
    cx, cy = land.centre
    # a drop from the shape then a run across, or a run then a drop; each leg overlaps the shape by half its width
    # (or, `inside`, lies within its extent)
    x = _clamp(cx, own.x1, own.x2, half if inside and own.width >= 2 * half else 0)
    out.append([Rect("locali", x - half, min(cy - half, own.y2), x + half, max(cy + half, own.y1)),
                Rect("locali", min(x - half, land.x1), land.y1, max(x + half, land.x2), land.y2)])
    y = _clamp(cy, own.y1, own.y2, half if inside and own.height >= 2 * half else 0)
    out.append([Rect("locali", min(cx - half, own.x2), y - half, max(cx + half, own.x1), y + half),
                Rect("locali", land.x1, min(land.y1, y - half), land.x2, max(land.y2, y + half))])
    return out


def find_landing(layout, net: str, extra: list[Rect] = (), step: int = 500) -> tuple[Rect, list[Rect]]:
    """(label square, li1 pieces joining it to the pin) for a signal pin of a row cell; `extra` holds the
    landings already given to other pins."""
    tech, row = layout.tech, layout.tech.row
    shapes = [s for s in [*layout.all_shapes(), *extra] if s.layer in ("locali", "metal1")]
    own = [s for s in shapes if s.net == net and s.layer == "locali"]
    own_m1 = [s for s in shapes if s.net == net and s.layer == "metal1"]
    li_other = [s for s in shapes if s.layer == "locali" and s.net != net]
    m1_other = [s for s in shapes if s.layer == "metal1" and s.net != net]
    if layout.landings_clear_own_met1:      # the LEF pin is the li1 landing alone; the net's met1 is OBS
        m1_other, own_m1 = m1_other + own_m1, []
    if not own:
        raise LucarError(f"cell {layout.name}: pin {net} has no li1 shape")
    # opt-in: a piece costs its li1 outside the pin's shape (by default a piece overlapping the shape costs
    # nothing, so the lowest of several L landings wins) and an L's first leg keeps within the shape
    exact = layout.landings_exact_cost
    _, _, w, h = layout.box
    p, half = row["site_width"], tech.rule("ct.1") // 2
    li_sp, m1_sp = tech.rule("li.3"), tech.rule("met1.2")
    best = None
    for xc in range(p // 2, w, p):
        if xc - half < li_sp // 2 or xc + half > w - li_sp // 2:
            continue
        mid = row["implant_y"]      # heights on a grid through the gate-contact line, where input pads sit
        for y in sorted(range(mid - (mid - half) // step * step, h - half + 1, step)):
            if not any(_clear(m, m1_other, m1_sp) and _touch_or_clear(m, own_m1, m1_sp)
                       and any(_clear(e, m1_other, m1_sp) for e in _escapes(m, row["met1_pitch"]))
                       for m in landing_met1(tech, xc, y)):
                continue
            land = Rect("locali", xc - half, y - half, xc + half, y + half, net)
            if not _clear(land, li_other, li_sp):
                continue
            for r in own:
                for path in _paths(r, land, half, exact):
                    cost = (sum(q.width * q.height - _overlap(q, r) for q in path) if exact else
                            sum(q.width * q.height for q in path if not q.overlaps(r)))
                    if best is not None and cost >= best[0]:
                        continue
                    if all(_clear(q, li_other, li_sp) and _touch_or_clear(q, own, li_sp)
                           and li_sp // 2 <= q.x1 and q.x2 <= w - li_sp // 2 for q in (*path, land)):
                        best = (cost, land, [q.with_net(net) for q in (*path, land)])
    if best is None:
        raise LucarError(f"cell {layout.name}: pin {net}: no site-centre landing a router could reach "
                         f"(li.3 from other li1, met1.2 from other met1)")
    return best[1], best[2]


def own_met1_at(layout, net: str, land: Rect) -> list[Rect]:
    """The net's own met1 when a router's landing on `land` would meet it (closer than met1.2): that met1 must
    be part of the pin, or the LEF makes it an obstruction the landing may not touch. Empty otherwise."""
    tech = layout.tech
    own = [s for s in layout.all_shapes() if s.net == net and s.layer == "metal1"]
    pads = landing_met1(tech, *land.centre)
    return own if any(_gap(p, o) < tech.rule("met1.2") for p in pads for o in own) else []


def place_landings(layout, nets: list[str]) -> dict[str, tuple[Rect, list[Rect]]]:
    """Landings for all signal pins: each pin in turn takes its nearest landing; if one is left without,
    the pins are tried in another order (a landing's li1 can shut out a neighbour's). Raises if no order
    gives every pin a landing."""
    from itertools import permutations
    first_error = None
    for order in permutations(nets):
        found, extra = {}, []
        try:
            for net in order:
                land, pieces = find_landing(layout, net, extra)
                found[net] = (land, pieces)
                extra += [land, *pieces]
        except LucarError as e:
            first_error = first_error or e
            continue
        return found
    raise first_error


def nearest_track(layout, net: str) -> tuple[Rect, list[Rect]]:
    """Fallback for a pin without a reachable landing: its li1 widened onto the nearest site centre, so the
    LEF pin is still on a track; the cell is then recorded as having an unreachable pin."""
    p, half = layout.tech.row["site_width"], layout.tech.rule("ct.1") // 2
    own = [s for s in layout.all_shapes() if s.net == net and s.layer == "locali"]
    r = min(own, key=lambda s: abs((s.centre[0] // p) * p + p // 2 - s.centre[0]))
    xc = (r.centre[0] // p) * p + p // 2
    wide = Rect("locali", min(r.x1, xc - half), r.y1, max(r.x2, xc + half), r.y2, net)
    return wide, [wide]
