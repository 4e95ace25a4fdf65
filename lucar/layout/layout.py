"""The layout of one cell while it is being built: what hooks see and change."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import PlacementError
from ..geometry import Rect, bbox
from .instance import Instance

ARRAYS = ("auto", "vertical", "horizontal", "slide", "short")


@dataclass
class Route:
    net: str
    rects: list[Rect] = field(default_factory=list)
    cuts: list[Rect] = field(default_factory=list)


@dataclass(frozen=True)
class Port:
    name: str
    rect: Rect
    index: int
    direction: str = "inout"     # input | output | inout
    use: str = "signal"          # signal | power | ground


@dataclass(frozen=True)
class RouteRequest:
    net: str
    layer: str
    track: int | None = None     # y of a horizontal trunk; None lets the router choose
    array: str = "auto"          # cut arrays: "vertical" (2x1), "horizontal" (1x2) or "auto" (along each access)
    terminals: tuple = ()        # (instance, pin) pairs to join; empty = every terminal of the net
    arrays: tuple = ()           # ((instance, pin), (orientation, dx)) pairs overriding `array` on metal1
    via_y: int | None = None     # metal2 only: height of the met1 landings and via1 arrays, if off the trunk


class Layout:
    """Instances, placement policy, route requests and painted results of one cell.

    Hooks receive this object. Placement policy (`place_xspace`, `place_yspace`,
    `place_groupbreak`) is read by the default placer; spacings are angstrom.
    """

    def __init__(self, name: str, tech, ports: tuple[str, ...], instances: list[Instance],
                 pininfo: dict[str, str] | None = None, lib: str = ""):
        self.name = name
        self.lib = lib
        self.tech = tech
        self.ports = tuple(ports)
        self.pininfo = dict(pininfo or {})
        self.instances = list(instances)
        self.place_xspace: list[int] = [0]
        self.place_yspace: int = 0
        self.place_groupbreak: list[int] = []
        self.place_row_y: list[int] = [0]     # set by the default placer: where each placement row starts
        self.extra_port_shapes: dict = {}     # port name -> further shapes of that port (labelled the same)
        self.vgnd_strap_x: int | None = None  # double-height cells: x of the met2 strap joining the VGND rails
        self.noPowerRoute = False
        self.route_requests: list[RouteRequest] = []
        self.routes: list[Route] = []
        self.shapes: list[Rect] = []
        self.port_shapes: list[Port] = []
        self.box: tuple[int, int, int, int] | None = None
        self.trace: list[str] = []      # the steps run, in order
        self.row_cell = None            # the row template entry (design/<LIB>/cells.toml), if any
        self.library = None
        self.unreachable_pins: list[str] = []   # signal pins with no met1 landing a block router can reach
        self.pin_met1 = False   # a pin's own met1 at its landing joins the pin (pins.own_met1_at); hooks opt in
        self.side_ties: dict[tuple[str, str], str] = {}    # rail-net columns tied beside, not on, the column
        self.landings_clear_own_met1 = False    # pin landings keep met1.2 from the pin's own met1 too
        self.landings_exact_cost = False        # landing li1 costed by its area outside the pin (pins.find_landing)
        self.opened: list[tuple[str, str, int]] = []   # abutments of unequal widths opened (place.abut)

    # ---- lookup
    def inst(self, name: str) -> Instance:
        for i in self.instances:
            if i.name == name:
                return i
        raise PlacementError(f"cell {self.name}: no instance {name!r}")

    def groups(self) -> dict[str, list[Instance]]:
        from ..place.default import placement_order
        out: dict[str, list[Instance]] = {}
        for i in placement_order(self.instances):
            out.setdefault(i.group, []).append(i)
        return out

    def group(self, name: str) -> list[Instance]:
        g = self.groups().get(name)
        if g is None:
            raise PlacementError(f"cell {self.name}: no group {name!r} (groups: {sorted(self.groups())})")
        return g

    def nets(self) -> list[str]:
        seen = dict.fromkeys(n for i in self.instances for n in i.nets.values())
        return list(seen)

    def terminals(self, net: str) -> list[tuple[Instance, str]]:
        return [(i, p) for i in self.instances for p in i.pins_on(net)]

    # ---- placement API for hooks
    @staticmethod
    def group_box(insts: list[Instance]) -> tuple[int, int, int, int]:
        return (min(i.x for i in insts), min(i.y for i in insts),
                max(i.x + i.width for i in insts), max(i.y + i.height for i in insts))

    def move_group(self, name: str, dx: int, dy: int) -> None:
        for i in self.group(name):
            i.x += dx
            i.y += dy

    def place_group(self, name: str, x: int, y: int) -> None:
        x0, y0, _, _ = self.group_box(self.group(name))
        self.move_group(name, x - x0, y - y0)

    def abut_right(self, name: str, of: str, space: int = 0) -> None:
        """Put group `name` to the right of group `of`, bottoms aligned."""
        _, y0, x1, _ = self.group_box(self.group(of))
        self.place_group(name, x1 + space, y0)

    def abut_top(self, name: str, of: str, space: int = 0) -> None:
        x0, _, _, y1 = self.group_box(self.group(of))
        self.place_group(name, x0, y1 + space)

    def stack(self, names: list[str], x: int, y: int) -> None:
        """Stack the named instances upward from (x, y) with no gap."""
        for n in names:
            i = self.inst(n)
            i.x, i.y = x, y
            y += i.height

    def reshape(self, name: str, **changes) -> None:
        """Regenerate a primitive with other physical options, e.g. pad="left" for its gate contact."""
        i = self.inst(name)
        i.view = self.library.reshape(i.view, **changes)

    # ---- routing API for hooks
    def route(self, net: str, layer: str = "metal1", track: int | None = None, array: str = "auto",
              terminals: list[tuple[str, str]] | None = None,
              arrays: dict[tuple[str, str], str | tuple[str, int]] | None = None, via_y: int | None = None) -> None:
        """Ask the router to join the terminals of `net` with one horizontal trunk on `layer`: all of them, or
        the (instance, pin) pairs given, so that one net can be joined in parts on different layers.
        On metal1 and metal2, `arrays` gives some terminals a cut array other than `array`, as an orientation or
        as (orientation, dx): moved dx in x (a gate pad at the end of a run, with room on one side only; on metal2
        the via1 array and its stub move with it).
        "slide" is a 2x1 array that moves along an access shorter than itself toward the trunk, as far as it
        still covers the access. "short" is a 2x1 array whose met1 takes met1.5 on its sides and met1.4 on its
        ends: 0.06 um shorter, and as near the rail as that allows, so that on a diffusion column it keeps its
        met1 clear of a block router's via pads on a landing on the middle line.
        On `metal2` the trunk joins met1 landings (an mcon array on each access) through 1x2 via1 arrays, at the
        trunk or, with `via_y`, at that height with short met2 stubs to it."""
        own = {t: (h, 0) if isinstance(h, str) else tuple(h) for t, h in (arrays or {}).items()}
        for inst, pin in [*(terminals or ()), *own]:
            if self.inst(inst).nets.get(pin) != net:
                raise PlacementError(f"cell {self.name}: net {net}: {inst}.{pin} is not on this net")
        if own and layer not in ("metal1", "metal2"):
            raise PlacementError(f"cell {self.name}: net {net}: a terminal's own cut array is for metal1 and "
                                 "metal2 routes")
        for a, dx in ((array, 0), *own.values()):
            if a not in ARRAYS:
                raise PlacementError(f"cell {self.name}: net {net}: cut array {a!r} is not one of {ARRAYS}")
            if dx % self.tech.grid:
                raise PlacementError(f"cell {self.name}: net {net}: cut array shift {dx} A is off the "
                                     f"{self.tech.grid} A grid")
        if not self.terminals(net):
            raise PlacementError(f"cell {self.name}: route request for net {net!r}, which no instance uses")
        if layer not in self.tech.routing_layers:
            raise PlacementError(f"cell {self.name}: net {net}: {layer!r} is not a routing layer")
        if via_y is not None and layer != "metal2":
            raise PlacementError(f"cell {self.name}: net {net}: via_y is for metal2 routes")
        self.route_requests.append(RouteRequest(net, layer, track, array, tuple(terminals or ()),
                                                tuple(own.items()), via_y))

    def add_shape(self, rect: Rect) -> None:
        """Raw geometry, for what no API expresses."""
        self.shapes.append(rect)

    # ---- results
    def all_shapes(self) -> list[Rect]:
        """Every shape painted into this cell, in paint order, tagged with nets where known."""
        out = []
        for i in self.instances:
            if i.view.flatten:
                out.extend(i.placed_shapes())
        for r in self.routes:
            out.extend(r.rects)
            out.extend(r.cuts)
        out.extend(self.shapes)
        return out

    def cell_box(self) -> tuple[int, int, int, int]:
        if self.box is not None:
            return self.box
        if not self.instances:
            b = bbox(self.all_shapes())
            return b or (0, 0, 0, 0)
        return self.group_box(self.instances)
