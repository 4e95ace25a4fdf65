"""The Liberty's design-rule limits: max_transition from the kit, max_capacitance from the cell's own tables.

- max_transition (every input pin, and the library's default_max_transition) is the kit's own limit at the same
  corner: hd's default_max_transition (1.5 ns at tt and ss). The tables reach further (hd's grid: 5 ns at ss), so
  that a slow net is still looked up inside them, but a slower one is a design-rule violation.
- max_capacitance of an output pin is the largest load at which none of its arcs' rise_transition or
  fall_transition exceeds max_transition, for any input slew up to max_transition, reading the tables as STA does
  (linear between grid points), and at most the grid's largest load. hd's own pins follow that rule (their output
  max_transition is 1.5 ns at their max_capacitance); the grid's largest load, hd's max_capacitance, left a weak cell
  like INV_1 at 3.2 ns there.
"""
from __future__ import annotations

import math

from ..errors import LucarError
from .libread import Table


class LimitError(LucarError):
    """An output that exceeds max_transition at the smallest load of its grid."""


def max_load(cell: str, output: str, grid: dict, tables: list[list[list[float]]], max_transition: float) -> float:
    """max_capacitance (pF) of `output` from its arcs' transition tables (each rows = slews x loads), rounded down
    to the Liberty's 1e-7 pF so that the written limit still holds."""
    slews, loads = list(grid["slews"]), list(grid["loads"])
    # linear in slew between rows: the worst slew up to the limit is a grid row or the limit itself
    at = [s for s in slews if s < max_transition] + [max_transition]
    best = loads[-1]
    for rows in tables:
        tab = Table(tuple(slews), tuple(loads), tuple(map(tuple, rows)))
        for s in at:
            row = [tab.at(s, c) for c in loads]     # as STA reads it, linear between the slew rows
            if row[0] > max_transition:
                raise LimitError(f"{cell}: output {output}'s transition is {row[0]:.3f} ns at input slew {s:g} ns "
                                 f"into {loads[0]:g} pF, past max_transition {max_transition:g} ns at the grid's "
                                 f"smallest load")
            for j in range(1, len(loads)):
                if row[j] > max_transition:
                    c = loads[j - 1] + (max_transition - row[j - 1]) * (loads[j] - loads[j - 1]) / (row[j] - row[j - 1])
                    best = min(best, c)
                    break
    return math.floor(best * 1e7) / 1e7
