"""Net-driven routing between the li1 access shapes of primitive terminals.

A request joins every terminal of a net with one horizontal trunk. On li1 each access shape is
extended vertically to the trunk. On metal1 each access gets a 2x1 (vertical access) or 1x2
(horizontal access) array of mcon cuts, on the access as near the trunk as it fits, with the
enclosures of the rule table, and a met1 stub from its pad to the trunk. On metal2 the met1 stubs end
in 1x2 via1 arrays under a met2 trunk (see _metal2_trunk).
"""
from __future__ import annotations

from ..errors import RouteError
from ..geometry import Rect
from ..layout.layout import Route, RouteRequest
from ..primitives.mosfet import signal_li_floor


def _snap(v: int, grid: int) -> int:
    return (v // grid) * grid


def cut_array(tech, cut_name: str, cx: int, cy: int, vertical: bool, net: str,
              short: bool = False) -> tuple[list[Rect], Rect, Rect]:
    """Two cuts centred on (cx, cy) and the bottom/top enclosure rectangles around them. `short`: the top
    layer takes its larger enclosure on the array's sides and the smaller on its ends (both edge pairs of each
    cut still hold one of them, and no two adjacent edges both have the smaller one)."""
    c = tech.cuts[cut_name]
    half, step = c.size // 2, c.size + c.space
    long_half = (2 * c.size + c.space) // 2
    if vertical:
        cuts = [Rect(cut_name, cx - half, cy - long_half + k * step, cx + half, cy - long_half + k * step + c.size, net)
                for k in range(2)]
        box = (cx - half, cy - long_half, cx + half, cy + long_half)
        sx, sy = (c.bottom_side, c.bottom_end), (c.top_end, c.top_side) if short else (c.top_side, c.top_end)
    else:
        cuts = [Rect(cut_name, cx - long_half + k * step, cy - half, cx - long_half + k * step + c.size, cy + half, net)
                for k in range(2)]
        box = (cx - long_half, cy - half, cx + long_half, cy + half)
        sx, sy = (c.bottom_end, c.bottom_side), (c.top_end, c.top_side)
    x1, y1, x2, y2 = box
    if vertical:
        bottom = Rect(c.bottom, x1 - sx[0], y1 - sx[1], x2 + sx[0], y2 + sx[1], net)
        top = Rect(c.top, x1 - sy[0], y1 - sy[1], x2 + sy[0], y2 + sy[1], net)
    else:
        bottom = Rect(c.bottom, x1 - sx[0], y1 - sx[1], x2 + sx[0], y2 + sx[1], net)
        top = Rect(c.top, x1 - sy[0], y1 - sy[1], x2 + sy[0], y2 + sy[1], net)
    return cuts, bottom, top


def _access_for(layout, net: str, only: tuple = ()) -> list[Rect]:
    """Every access shape of the terminals asked for (default: all on the net): each finger's contact
    column is its own island."""
    out = []
    terms = [(layout.inst(i), p) for i, p in only] if only else layout.terminals(net)
    for inst, pin in terms:
        for a in inst.access(pin):
            if a not in out:
                out.append(a)
    return out


def _choose_track(layout, net: str) -> int:
    ys = sorted(a.centre[1] for inst, pin in layout.terminals(net) for a in inst.access(pin)[:1])
    if not ys:
        raise RouteError(f"cell {layout.name}: net {net} has no terminal with an access shape")
    return _snap(ys[len(ys) // 2], layout.tech.grid)


def _clear_of_rails(layout, cy: int, half: int) -> int:
    """In a row cell, keep a met1 pad of half-height `half` met1.2 away from the met1 rails."""
    if layout.row_cell is None:
        return cy
    lo, hi = _rail_room(layout, half)
    return min(max(cy, lo), hi)


def _rail_room(layout, half: int) -> tuple[int, int]:
    row, gap = layout.tech.row, layout.tech.rule("met1.2")
    return row["rail_width"] // 2 + gap + half, row["height"] - row["rail_width"] // 2 - gap - half


def _in_band(layout, a: Rect, cy: int, half: int, pad_half: int) -> int:
    """In a row cell, put an array on a diffusion-contact column at the outer end of its band's room: li1
    li.3 clear of the mirrored row and of the gate-contact line (see primitives.mosfet), its met1 met1.2
    clear of the rails. The middle band stays free for the inputs' pin landings."""
    if layout.row_cell is None:
        return cy
    tech, row = layout.tech, layout.tech.row
    mid, c2, gap = row["implant_y"], tech.rule("licon.1") // 2, tech.rule("li.3")
    if a.y1 < mid + c2 and a.y2 > mid - c2:
        return _clear_of_rails(layout, cy, pad_half)    # an access on the gate-contact line itself
    floor = signal_li_floor(tech)
    lo, hi = (floor, mid - c2 - gap) if a.y2 <= mid else (mid + c2 + gap, row["height"] - floor)
    m_lo, m_hi = _rail_room(layout, pad_half)
    lo, hi = max(lo + half, m_lo), min(hi - half, m_hi)
    if lo > hi:
        raise RouteError(f"cell {layout.name}: net {a.net}: no room for a cut array in the band at "
                         f"x={a.centre[0] / 1e4:.3f} um")
    return lo if a.y2 <= mid else hi


def _extend(a: Rect, y1: int, y2: int) -> Rect:
    return Rect(a.layer, a.x1, min(a.y1, y1), a.x2, max(a.y2, y2), a.net)


def route_request(layout, req: RouteRequest) -> Route:
    tech = layout.tech
    track = req.track if req.track is not None else _choose_track(layout, req.net)
    trunk = track
    if req.layer == "metal2" and req.via_y is not None:
        track = req.via_y       # the met1 landings and their via1 arrays sit here; met2 stubs reach the trunk
    access = _access_for(layout, req.net, req.terminals)
    route = Route(req.net)
    if len(access) < 2:
        return route
    if req.layer == "locali":
        w = tech.rule("li.1")
        y1, y2 = track - w // 2, track + w // 2
        for a in access:
            route.rects.append(_extend(a, y1, y2))
        route.rects.append(Rect("locali", min(a.x1 for a in access), y1, max(a.x2 for a in access), y2, req.net))
        return route
    if req.layer not in ("metal1", "metal2"):
        raise RouteError(f"cell {layout.name}: net {req.net}: routing on {req.layer} is not supported yet")
    cut = tech.cut_between("locali", "metal1")
    pads = []
    orient = {a: how for (i, p), how in req.arrays for a in layout.inst(i).access(p)}
    for a in access:
        mode, dx = orient.get(a, (req.array, 0))
        vertical = a.height >= a.width if mode == "auto" else mode in ("vertical", "slide", "short")
        need = cut.size + 2 * cut.bottom_side
        if (a.width if vertical else a.height) < need:
            raise RouteError(f"cell {layout.name}: net {req.net}: access shape at "
                             f"({a.x1 / 1e4:.3f}, {a.y1 / 1e4:.3f}) um is narrower than a {cut.name} cut")
        cx = _snap(a.centre[0], tech.grid) + dx
        if vertical:    # the array sits on the access where it can, nearest the trunk; met1 joins it to the trunk
            long_half = (2 * cut.size + cut.space) // 2
            lo, hi = a.y1 + long_half, a.y2 - long_half
            if mode == "slide" and lo > hi:     # a short access: the array slides toward the trunk, still over it
                lo, hi = _snap(a.y2 - long_half, tech.grid), _snap(a.y1 + long_half, tech.grid)
            cy = min(max(track, lo), hi) if lo <= hi else _snap(a.centre[1], tech.grid)
            end = cut.top_side if mode == "short" else cut.top_end      # the met1 past the array's ends
            cy = _in_band(layout, a, cy, long_half, long_half + end)
        else:
            cy = _snap(a.centre[1], tech.grid)
        cuts, bottom, top = cut_array(tech, cut.name, cx, cy, vertical, req.net, short=mode == "short")
        # a column access is lengthened; a wider access (a gate pad) gets just the array's own li1
        route.rects.append(_extend(a, bottom.y1, bottom.y2) if vertical and a.width <= bottom.width else bottom)
        route.cuts.extend(cuts)
        h = tech.rule("met1.1") // 2
        pads.append(_extend(top, track - h, track + h))
    route.rects.extend(pads)
    if req.layer == "metal2":
        _metal2_trunk(layout, req, route, [p.centre[0] for p in pads], track, trunk)
        return route
    route.rects.append(Rect("metal1", min(p.x1 for p in pads), track - h, max(p.x2 for p in pads), track + h, req.net))
    return route


def _metal2_trunk(layout, req: RouteRequest, route: Route, xs: list[int], via_y: int, trunk: int) -> None:
    """A horizontal met2 trunk joining the met1 landings: on each landing a 1x2 via1 array (along the trunk) with
    its met1 and met2 enclosures at via_y, a met2 stub down or up to the trunk where via_y is off it, and one
    met2 rectangle from the first array to the last. The met2 becomes OBS in the LEF (lucar.views.lef), which a
    block router avoids; pins stay on li1."""
    tech = layout.tech
    v = tech.cut_between("metal1", "metal2")
    h = tech.rule("met2.1") // 2
    tops = []
    for x in xs:
        cuts, bottom, top = cut_array(tech, v.name, _snap(x, tech.grid), via_y, False, req.net)
        route.rects.append(bottom)
        route.cuts.extend(cuts)
        tops.append(top)
        if via_y != trunk:
            route.rects.append(Rect("metal2", top.centre[0] - h, min(via_y, trunk), top.centre[0] + h,
                                    max(via_y, trunk), req.net))
    route.rects.extend(tops)
    route.rects.append(Rect("metal2", min(t.x1 for t in tops), trunk - h, max(t.x2 for t in tops), trunk + h,
                            req.net))


def default_route(layout) -> None:
    """Materialise every route request made by the hooks, in request order."""
    for req in layout.route_requests:
        layout.routes.append(route_request(layout, req))
