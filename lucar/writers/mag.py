"""Magic .mag writer (magscale 1 2: one unit is 50 A)."""
from __future__ import annotations

import re

from ..errors import GeometryError
from ..geometry import Rect
from ..paint.planes import paint_tiles, subtract

PORT_CLASS = {"input": "input", "output": "output", "inout": "bidirectional"}


def _mag(value: int, tech, cell: str, what: str) -> int:
    if value % tech.magic_unit:
        raise GeometryError(f"cell {cell}: {what} at {value / 10000:.4f} um is off the {tech.grid} A grid")
    return value // tech.magic_unit


def _rect(r, tech, cell) -> str:
    v = [_mag(c, tech, cell, f"{r.layer} {r.net + ' ' if r.net else ''}rect") for c in (r.x1, r.y1, r.x2, r.y2)]
    return "rect {} {} {} {}".format(*v)


def use_id(name: str) -> str:
    """Magic reads `name[3]` in a use id as an array index: an xschem bus instance xfa[3] is used as xfa_3."""
    return re.sub(r"\[(\d+)\]", r"_\1", name)


def magic_contacts(shapes: list[Rect], tech, cell: str) -> list[Rect]:
    """Shapes as Magic draws them: a contact whose Magic tile is larger than its cut (via1: the cut plus via.4a
    all round) grown to that tile, which must lie inside the conductors it joins. Magic's GDS writer makes no
    cut in a smaller tile, so a cut-sized via1 would be in the .mag but not in the GDS."""
    out = []
    for r in shapes:
        b = tech.layers[r.layer].magic_border if r.layer in tech.layers else 0
        if not b:
            out.append(r)
            continue
        g = Rect(r.layer, r.x1 - b, r.y1 - b, r.x2 + b, r.y2 + b, r.net)
        for layer in tech.contacts[r.layer]:
            rest = [g]
            for s in shapes:
                if s is not r and (s.layer == layer or layer in tech.contacts.get(s.layer, ())):
                    rest = [q for p in rest for q in subtract(p, s)]
            if rest:
                q = rest[0]
                raise GeometryError(
                    f"cell {cell}: {r.layer} of net {r.net} at ({r.x1 / 1e4:.3f}, {r.y1 / 1e4:.3f}) um: Magic's "
                    f"{r.layer} tile (the cut + {b / 1e4:.3f} um) leaves {layer} at ({q.x1 / 1e4:.3f}, "
                    f"{q.y1 / 1e4:.3f})-({q.x2 / 1e4:.3f}, {q.y2 / 1e4:.3f}) um")
        out.append(g)
    return out


def mag_text(layout, *, properties: dict[str, str] | None = None) -> str:
    """The .mag text of a layout: flattened primitives and routes as tiles, other cells as `use`."""
    tech, cell = layout.tech, layout.name
    lines = ["magic", f"tech {tech.name}", "magscale 1 2", "timestamp 0"]
    shapes = layout.all_shapes()
    for r in shapes:        # name the net of an off-grid shape before painting merges it away
        _rect(r, tech, cell)
    shapes = magic_contacts(shapes, tech, cell)
    for layer, tiles in paint_tiles(shapes, tech).items():
        lines.append(f"<< {tech.layers[layer].magic} >>")
        lines.extend(_rect(t, tech, cell) for t in tiles)
    ids: dict[str, str] = {}
    for inst in layout.instances:
        if inst.view.flatten:
            continue
        uid = use_id(inst.name)
        if ids.setdefault(uid, inst.name) != inst.name:
            raise GeometryError(f"cell {cell}: instances {ids[uid]} and {inst.name} would both be used as {uid}")
        a, b, c, d, e, f = inst.transform.magic_matrix()
        w, h = inst.view.width, inst.view.height
        lines += [f"use {inst.view.name} {uid}",
                  f"transform {a} {b} {_mag(c, tech, cell, inst.name)} {d} {e} {_mag(f, tech, cell, inst.name)}",
                  f"box 0 0 {_mag(w, tech, cell, inst.name)} {_mag(h, tech, cell, inst.name)}"]
    if layout.port_shapes:
        lines.append("<< labels >>")
        for p in layout.port_shapes:
            magic_layer = tech.layers[p.rect.layer].magic
            lines.append(f"flabel {magic_layer} s " + _rect(p.rect, tech, cell)[5:] +
                         f" 0 FreeSans 100 0 0 0 {p.name}")
            lines.append(f"port {p.index} nsew {p.use} {PORT_CLASS[p.direction]}")
    x1, y1, x2, y2 = (_mag(v, tech, cell, "cell box") for v in layout.cell_box())
    props = {"FIXED_BBOX": f"{x1} {y1} {x2} {y2}", **(properties or {})}
    lines.append("<< properties >>")
    lines.extend(f"string {k} {v}" for k, v in props.items())
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"
