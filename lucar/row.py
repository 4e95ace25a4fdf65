"""The dense row template: devices into their bands, rails, wells, taps, and the cell box in sites.

Applied by the flow to cells listed in design/<LIB>/cells.toml. Everything here comes from the
[row] table of the rule table, so every cell of the library shares the same rails and band edges.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import LucarError, PlacementError
from .geometry import Rect

KINDS = ("logic", "tie", "tap", "fill")


@dataclass(frozen=True)
class RowCell:
    name: str
    kind: str = "logic"
    sites: int | None = None
    function: dict[str, str] = field(default_factory=dict)
    hd: str = ""
    doc: str = ""
    rows: int = 1          # 2: a double-height cell, its upper row mirrored about the shared VPWR rail


def load_cells(path: Path) -> dict[str, RowCell]:
    """design/<LIB>/cells.toml plus any design/<LIB>/<CELL>.toml beside it: one table per row cell
    (kind, optional sites, function of each output, nearest hd cell, a line of description)."""
    path = Path(path)
    files = ([path] if path.exists() else []) + sorted(p for p in path.parent.glob("*.toml")
                                                       if p != path and p.with_suffix(".sch").exists())
    out = {}
    for f in files:
        try:
            data = tomllib.loads(f.read_text())
        except tomllib.TOMLDecodeError as e:
            raise LucarError(f"{f}: {e}") from None
        for name, d in data.items():
            kind = d.get("kind", "logic")
            if kind not in KINDS:
                raise LucarError(f"{f}: cell {name}: kind {kind!r} is not one of {KINDS}")
            if name in out:
                raise LucarError(f"{f}: cell {name} is defined twice")
            rows = d.get("rows", 1)
            if rows not in (1, 2) or (rows == 2 and kind != "logic"):
                raise LucarError(f"{f}: cell {name}: rows {rows!r}: a logic cell may have 1 or 2 rows")
            out[name] = RowCell(name, kind, d.get("sites"), dict(d.get("function", {})), d.get("hd", ""),
                                d.get("doc", ""), rows)
    return dict(sorted(out.items()))


def tap_cell(path: Path) -> str:
    """The library's tap cell (the first of kind 'tap' in cells.toml): row cells are DRC-checked between copies."""
    taps = [n for n, c in load_cells(path).items() if c.kind == "tap"]
    if not taps:
        raise LucarError(f"no cell of kind 'tap' in {path}")
    return taps[0]


def fit_to_row(layout, cell: RowCell) -> None:
    """After the default placement: n devices in the n band, p devices in the p band, x past the edge margin."""
    row = layout.tech.row
    starts = layout.place_row_y
    for i in layout.instances:
        kind = i.view.params.get("kind")
        if kind is None:
            raise PlacementError(f"cell {layout.name}: instance {i.name} is not a primitive device; "
                                 "a row cell holds devices only")
        k = sum(1 for y in starts[1:] if i.y >= y)      # the placement row the default placer put it in
        if k >= cell.rows:
            raise PlacementError(f"cell {layout.name}: instance {i.name} is in placement row {k}, "
                                 f"the cell has {cell.rows} row(s)")
        i.y = 0 if kind == "n" else row["implant_y"]
        if k == 1:      # mirrored about the shared VPWR rail
            i.y, i.orient = 2 * row["height"] - i.y - i.height, "FS"
        i.x += row["edge_margin"]
    fit_box(layout, cell)


def fit_box(layout, cell: RowCell) -> None:
    """The cell box: the fewest sites that hold every device and the edge margin (or the cell's own sites)."""
    row = layout.tech.row
    right = max((i.x + i.width for i in layout.instances), default=0) + row["edge_margin"]
    sites = cell.sites or max(1, -(-right // row["site_width"]))
    if sites * row["site_width"] < right:
        why = "".join(f", after {a} and {b} were opened {g / 1e4:g} um apart (unequal widths, poly.4)"
                      for a, b, g in layout.opened)
        fixed = " (the sites its .toml gives)" if cell.sites else ""
        raise PlacementError(f"cell {layout.name}: devices need {right / 1e4:.3f} um, more than {sites} sites{fixed}"
                             f"{why}")
    layout.box = (0, 0, sites * row["site_width"], cell.rows * row["height"])


def mirror_y(rects: list[Rect], axis: int) -> list[Rect]:
    """The rects mirrored about the horizontal line y = axis."""
    return [Rect(r.layer, r.x1, 2 * axis - r.y2, r.x2, 2 * axis - r.y1, r.net) for r in rects]


def rail_tie(tech, x: int, net: str, row_k: int = 0) -> list[Rect]:
    """li1 -> met1 on a rail-net column: a 2x1 mcon array just inside the cell, its met1 merging into the rail.

    The cuts keep half of ct.2 from the rail line, so the mirrored row's ties never come closer than ct.2,
    wherever the two cells sit; a 1x2 array on the rail line itself could not promise that.
    """
    row, c = tech.row, tech.cuts["viali"]
    h, g = row["height"], c.space // 2
    span = 2 * c.size + c.space
    half = c.size // 2
    y1, y2 = (g, g + span) if net == "VGND" else (h - g - span, h - g)
    cuts = [Rect("viali", x - half, y1, x + half, y1 + c.size, net), Rect("viali", x - half, y2 - c.size, x + half, y2, net)]
    li = Rect("locali", x - half, y1, x + half, y2, net)
    # met1.5 (0.06) on the two sides, which Magic wants on opposite edges and KLayout on adjacent ones (the
    # rail gives the third); only met1.4 at the inner end, to keep the band's met1 as free as possible
    m1 = (Rect("metal1", x - half - c.top_end, 0, x + half + c.top_end, y2 + c.top_side, net) if net == "VGND" else
          Rect("metal1", x - half - c.top_end, y1 - c.top_side, x + half + c.top_end, h, net))
    shapes = [li, *cuts, m1]
    return mirror_y(shapes, h) if row_k == 1 else shapes


def rail_strap(tech, x: int, y1: int, y2: int, net: str) -> list[Rect]:
    """A met2 strap centred on x from the rail line y1 to the rail line y2: a 1x2 via1 array (along x, which
    the 0.34 um rail holds with via.4a above and below) on each rail, met2 enclosing both (met2.4/.5)."""
    c = tech.cuts["via1"]
    half, span = c.size // 2, 2 * c.size + c.space
    xa = x - span // 2
    cuts = [Rect("via1", xa + k * (c.size + c.space), y - half, xa + k * (c.size + c.space) + c.size, y + half, net)
            for y in (y1, y2) for k in (0, 1)]
    m2 = Rect("metal2", xa - c.top_end, y1 - half - c.top_side, xa + span + c.top_end, y2 + half + c.top_side, net)
    return [*cuts, m2]


def side_tie(tech, col: Rect, net: str, side: str) -> list[Rect]:
    """li1 -> met1 on a rail-net column by a 1x2 mcon array lying along the rail, beside the column (to its
    "left" or "right"), half of ct.2 from the rail line as in rail_tie. Its li1 ends one mcon from the rail line
    where rail_tie's ends two mcons and a space away, which leaves room for an li1 strip above it in the band."""
    row, c = tech.row, tech.cuts["viali"]
    h, g = row["height"], c.space // 2
    span = 2 * c.size + c.space
    x1 = col.x1 if side == "right" else col.x2 - span
    y1 = g if net == "VGND" else h - g - c.size
    cuts = [Rect("viali", x1, y1, x1 + c.size, y1 + c.size, net),
            Rect("viali", x1 + span - c.size, y1, x1 + span, y1 + c.size, net)]
    li = Rect("locali", x1, y1, x1 + span, y1 + c.size, net)
    # met1.5 on the two ends, met1.4 at the inner edge, the rail on the fourth side (see rail_tie)
    m1 = (Rect("metal1", x1 - c.top_end, 0, x1 + span + c.top_end, y1 + c.size + c.top_side, net) if net == "VGND" else
          Rect("metal1", x1 - c.top_end, y1 - c.top_side, x1 + span + c.top_end, h, net))
    return [li, *cuts, m1]


def power_routes(layout) -> None:
    """Every source contact column on VGND / VPWR is tied to its met1 rail (see rail_tie), or beside it where
    a hook asked for it (`layout.side_ties`: (instance, pin) -> "left" / "right", see side_tie)."""
    from .layout.layout import Route
    # by column and net: a side tie asked for an n column leaves the p column above it alone
    sides = {(a.centre[0], a.net): side for (i, p), side in layout.side_ties.items()
             for a in layout.inst(i).access(p)}
    for net in ("VGND", "VPWR"):
        route = Route(net)
        for inst, pin in layout.terminals(net):
            for a in inst.access(pin):
                if a.layer == "locali" and pin in ("S", "D"):
                    k = 1 if a.centre[1] > layout.tech.row["height"] else 0
                    side = sides.get((a.centre[0], net))
                    if side:
                        tie = side_tie(layout.tech, a, net, side)
                        tie = mirror_y(tie, layout.tech.row["height"]) if k else tie
                    else:
                        tie = rail_tie(layout.tech, a.centre[0], net, k)
                    li, *cuts, m1 = tie
                    route.rects += [Rect("locali", a.x1, min(a.y1, li.y1), a.x2, max(a.y2, li.y2), net), li, m1]
                    route.cuts += cuts
        if route.rects:
            layout.routes.append(route)


def _tap(tech, cx: int, y1: int, y2: int, diff: str, cont: str, net: str) -> list[Rect]:
    c = tech.rule("licon.1")
    w, _ = tech.row["tap_size"]
    cy = (y1 + y2) // 2 // tech.grid * tech.grid
    lic = Rect(cont, cx - c // 2, cy - c // 2, cx + c // 2, cy + c // 2, net)
    tie = rail_tie(tech, cx, net)
    li = Rect("locali", lic.x1, min(tie[0].y1, lic.y1 - tech.rule("li.5")), lic.x2,
              max(tie[0].y2, lic.y2 + tech.rule("li.5")), net)
    return [Rect(diff, cx - w // 2, y1, cx + w // 2, y2, net), li, lic, *tie]


def paint_frame(layout, cell: RowCell) -> dict[str, Rect]:
    """Rails, wells and (for taps) the tap diffusions. Returns the shapes that carry the power ports."""
    tech, row = layout.tech, layout.tech.row
    x1, _, w, h = layout.box
    rw = row["rail_width"] // 2
    vgnd_m1 = Rect("metal1", 0, -rw, w, rw, "VGND")
    vpwr_m1 = Rect("metal1", 0, h - rw, w, h + rw, "VPWR")
    ov = row["nwell_overhang"]       # past the box so that pdiff near an edge keeps difftap.8 at a row end
    top = h + ov
    if cell.rows == 2:        # box height 2H: the upper row's nwell is the mirror, one well across VPWR
        h = row["height"]
        top = 2 * h - row["nwell_y"]
        vpwr_m1 = Rect("metal1", 0, h - rw, w, h + rw, "VPWR")
    nwell = Rect("nwell", -ov, row["nwell_y"], w + ov, top, "VPWR" if cell.kind == "tap" else "VPB")
    site_c = row["site_width"] // 2
    half = tech.rule("licon.1") // 2
    pwell = Rect("pwell", site_c - half, -half, site_c + half, half, "VGND" if cell.kind == "tap" else "VNB")
    shapes = [nwell, pwell, vgnd_m1, vpwr_m1]
    if cell.rows == 2:        # the upper VGND rail, a second shape of the VGND port, strapped to the lower
        vgnd_top = Rect("metal1", 0, 2 * h - rw, w, 2 * h + rw, "VGND")
        sx = layout.vgnd_strap_x if layout.vgnd_strap_x is not None else (w // 2) // (2 * site_c) * 2 * site_c + site_c
        shapes += [vgnd_top, *rail_strap(tech, sx, 0, 2 * h, "VGND")]
        layout.extra_port_shapes = {"VGND": [vgnd_top]}
    if cell.kind == "tap":
        _, th = row["tap_size"]
        lo = row["tap_y"]
        shapes += _tap(tech, w // 2, lo, lo + th, "psubdiff", "psubdiffcont", "VGND")
        shapes += _tap(tech, w // 2, h - lo - th, h - lo, "nsubdiff", "nsubdiffcont", "VPWR")
    layout.shapes.extend(shapes)
    ports = {"VGND": vgnd_m1, "VPWR": vpwr_m1}
    if cell.kind != "tap":
        ports |= {"VPB": nwell, "VNB": pwell}
    return ports


def rail_via_clashes(layout) -> list[Rect]:
    """Signal met2 too near a rail line: the block's power grid drops a via stack on every rail where a strap
    crosses it (`rail_via_met2` tall), anywhere along the row, so in-cell met2 keeps met2.2 from that pad.
    Double-height cells are not checked here: their VGND strap crosses the shared VPWR rail by design."""
    t = layout.tech
    half = t.row["rail_via_met2"] // 2 + t.rule("met2.2")
    rails = [k * t.row["height"] for k in range(layout.row_cell.rows + 1)]
    return [r for r in layout.all_shapes() if r.layer == "metal2" and r.net not in ("VGND", "VPWR")
            and any(r.y1 < y + half and r.y2 > y - half for y in rails)]


def site_centre_in(rect: Rect, tech) -> int | None:
    """The first site-centre x along which an li1 landing of licon width fits inside rect."""
    p, half = tech.row["site_width"], tech.rule("li.1") // 2
    k = -(-(rect.x1 + half - p // 2) // p)
    x = p // 2 + k * p
    return x if x + half <= rect.x2 else None


# ---- helpers for cell hooks that keep the gate-contact line free for the inputs' pin landings

def diffusion_break(tech) -> int:
    """Spacing between two device groups that do not share a contact: from each contact column to its
    diffusion's end (licon.1/2 + licon.5a), difftap.3 between."""
    return 2 * (tech.rule("licon.1") // 2 + tech.rule("licon.5a")) + tech.rule("difftap.3")


def band_track(tech, layer: str, side: int) -> int:
    """The y nearest the gate-contact line (side -1: n band, +1: p band) for a horizontal route that leaves the
    line to the inputs: on locali li.3 from the gate pads' li1, on metal1 met1.2 from a router's landing pad
    (an mcon with met1.4 above and below it)."""
    r = tech.rule
    if layer == "locali":
        clear = r("licon.1") // 2 + r("li.3") + r("li.1") // 2
    elif layer == "metal1":
        clear = r("ct.1") // 2 + r("met1.4") + r("met1.2") + r("met1.1") // 2
    else:
        raise LucarError(f"band_track: no rule for {layer}")
    return tech.row["implant_y"] + side * clear


def gate_line_li(tech, net: str, x1: int, x2: int) -> Rect:
    """li1 along the gate-contact line, as tall as a gate pad: to lead a pad on to a free site centre."""
    half = tech.rule("licon.1") // 2
    return Rect("locali", x1, tech.row["implant_y"] - half, x2, tech.row["implant_y"] + half, net)
