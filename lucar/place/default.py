"""Default placement from instance names.

The group of an instance is the non-numeric prefix of its name after the SPICE element letter
("XMA10" -> "MA", "xa3" -> "a", "x7" -> ""). Instances are ordered by group, then by name in
natural order. Same-group instances stack upward with no gap; a row cell (a built leaf cell a whole number of
rows high) that lands on an odd number of row cells of its stack is mirrored about x (Magic's FS), so that VPWR
meets VPWR and VGND meets VGND. A new group starts right of the
rightmost edge placed so far in the row, plus the x spacing of that gap. After the groups named
by the group breaks (0-based group indices), a new row starts at x = 0, above the top of
everything placed so far plus the y spacing.
"""
from __future__ import annotations

import re

from ..errors import PlacementError

_NUMBER = re.compile(r"(\d+)")


def group_of(name: str) -> str:
    body = name[1:]
    m = re.match(r"\D*", body)
    return m.group(0)


def natural_key(name: str) -> tuple:
    """'xa2' sorts before 'xa10'; case is ignored for order, kept for ties."""
    parts = _NUMBER.split(name.lower())
    return tuple((0, int(p)) if p.isdigit() else (1, p) for p in parts if p != ""), name


def placement_order(instances):
    return sorted(instances, key=lambda i: (i.group, natural_key(i.name)))


def _xspace_for(xspace: list[int], gap: int, ngaps: int, cell: str) -> int:
    if len(xspace) == 1:
        return xspace[0]
    if len(xspace) != ngaps:
        raise PlacementError(f"cell {cell}: {len(xspace)} x spacings given for {ngaps} gaps between groups")
    return xspace[gap]


def default_place(layout) -> None:
    """Place every instance of `layout` by the rules above (angstrom)."""
    insts = placement_order(layout.instances)
    groups: list[list] = []
    for i in insts:
        if groups and groups[-1][0].group == i.group:
            groups[-1].append(i)
        else:
            groups.append([i])
    breaks = set(layout.place_groupbreak)
    for b in breaks:
        if not 0 <= b < len(groups) - 1:
            raise PlacementError(f"cell {layout.name}: group break {b} is outside groups 0..{len(groups) - 2}")
    for v in [*layout.place_xspace, layout.place_yspace]:
        if v % layout.tech.grid:
            raise PlacementError(f"cell {layout.name}: spacing {v} A is off the {layout.tech.grid} A grid")
    ngaps = max(len(groups) - 1, 0)
    x = y_row = 0
    row_right = row_top = 0
    layout.place_row_y = [0]      # the y where each placement row starts (a double-height row cell reads it)
    for g, members in enumerate(groups):
        y = y_row
        rows = 0
        for i in members:
            # a row cell stacked on an odd number of rows is mirrored about x, so that rails of one kind meet
            i.x, i.y, i.orient = x, y, "FS" if rows % 2 else "N"
            rows += int(i.view.params.get("rows", 0))
            y += i.height
            row_right = max(row_right, i.x + i.width)
            row_top = max(row_top, y)
        if g + 1 == len(groups):
            break
        if g in breaks:
            x, y_row = 0, row_top + layout.place_yspace
            layout.place_row_y.append(y_row)
            row_right = 0
        else:
            x = row_right + _xspace_for(layout.place_xspace, g, ngaps, layout.name)
