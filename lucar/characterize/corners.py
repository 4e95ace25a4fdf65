"""PVT corners and the grid of input slews x output loads, taken from the kit's hd tables of the same corner."""
from __future__ import annotations

from dataclasses import dataclass

from . import libread

# hd's own smallest cell: the grid of any cell whose hd neighbour has no timing table (tie cells, missing names)
DEFAULT_HD = "sky130_fd_sc_hd__inv_1"


@dataclass(frozen=True)
class Corner:
    name: str      # model corner in sky130.lib.spice
    vdd: float
    temp: float

    @property
    def libname(self) -> str:
        """tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95: the kit's naming."""
        t = f"n{-self.temp:02.0f}" if self.temp < 0 else f"{self.temp:03.0f}"
        return f"{self.name}_{t}C_{self.vdd:.2f}".replace(".", "v")


CORNERS = {c.name: c for c in (Corner("tt", 1.80, 25.0), Corner("ss", 1.60, 100.0), Corner("ff", 1.95, -40.0))}
COMMITTED = ("tt", "ss")


@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...]   # ns, 20-80 % input transition
    loads: tuple[float, ...]   # pF on the measured output (the others carry bench.SIDE_LOAD_PF)
    source: str                # the hd cell the grid was read from


def _first_table(cell: libread.Group) -> libread.Table | None:
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            for kind in ("cell_rise", "cell_fall"):
                if t.sub(kind):
                    return libread.table(t.one(kind))
    return None


def grid(corner: Corner, hd: str) -> Grid:
    """index_1 (slews) and index_2 (loads) of the hd neighbour's delay tables at this corner, so our tables
    cover the range the kit's do for a cell of that drive."""
    for name in (hd, DEFAULT_HD):
        cell = libread.hd_cell(corner.libname, name)
        tab = _first_table(cell) if cell is not None else None
        if tab is not None:
            return Grid(tab.index_1, tab.index_2, name)
    raise FileNotFoundError(f"no hd Liberty table for {hd} or {DEFAULT_HD} at {corner.libname}")

def max_transition(corner: Corner) -> float:
    """The kit's limit on a transition at this corner (ns): hd's default_max_transition, 1.5 ns at tt and ss. The
    tables reach further (hd's grid: 5 ns at ss) so that a slow net is still looked up inside them."""
    return libread.hd_default(corner.libname, "default_max_transition")


# the one point the datasheets and the Verilog specify delays are read at (interpolated in the tables)
REF_SLEW_NS = 0.1
REF_LOAD_PF = 0.005
