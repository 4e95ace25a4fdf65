"""sch2mag / spi2mag: schematic -> netlist -> place -> route -> paint -> checks -> files."""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from .checks.connectivity import ConnectivityReport, check_connectivity
from .checks.gate import refuse_dirty
from .checks.kit import pdk
from .errors import LucarError, PlacementError
from .hooks import load_hooks, run_hook
from .layout import Instance, Layout, Port
from .netlist.spice import bus_bits, read_spice
from .place.abut import space_unequal_abutments
from .place.default import default_place, group_of
from .primitives.library import CellLibrary
from .route.router import default_route
from .pins import find_landing, nearest_track, own_met1_at, place_landings
from .row import fit_box, fit_to_row, load_cells, paint_frame, power_routes, rail_via_clashes
from .schematic.xschem import netlist_schematic
from .tech import load_tech
from .writers.atomic import write_atomic
from .writers.mag import mag_text
from .writers.record import record_text

POWER = {"VPWR": "power", "VGND": "ground", "VPB": "power", "VNB": "ground"}
DIRECTION = {"I": "input", "O": "output", "B": "inout"}


@dataclass
class Options:
    gbreak: list[int] = field(default_factory=list)
    xspace: list[int] | None = None
    yspace: int | None = None
    check_connectivity: bool = False
    design_dir: Path = Path("design")
    build_dir: Path = Path("build")
    tech: str = field(default_factory=pdk)              # the kit's rule table: an unknown PDK is refused here
    leaf_libs: list[str] = field(default_factory=list)   # libraries whose built cells a macro instantiates


@dataclass
class Result:
    layout: Layout
    mag: Path
    record: Path
    report: ConnectivityReport


def _bus_members(name: str) -> list[str]:
    """xschem's bus port `A[3:0]` -> A[3], A[2], A[1], A[0]; any other name is itself."""
    m = re.fullmatch(r"(.+)\[(\d+):(\d+)\]", name)
    if not m:
        return [name]
    return bus_bits(m.group(1), int(m.group(2)), int(m.group(3)))


def _pininfo(spice: Path, cell: str) -> dict[str, str]:
    """xschem's `*.PININFO A:I Y:O` comment under the subckt line gives port directions."""
    out, inside = {}, False
    for line in spice.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            inside = line.split()[1] == cell
        elif inside and low.startswith("*.pininfo"):
            for item in line.split()[1:]:
                name, _, d = item.rpartition(":")
                for member in _bus_members(name):
                    out[member] = DIRECTION.get(d.upper(), "inout")
    return out


def build_layout(spice: Path, lib: str, cell: str, opts: Options) -> Layout:
    tech = load_tech(opts.tech)
    sub = read_spice(spice).get(cell)
    library = CellLibrary(tech, [opts.build_dir / lib] + [opts.build_dir / leaf for leaf in opts.leaf_libs],
                          row_height=tech.row["height"])
    insts = []
    for si in sub.instances:
        view = library.view(cell, si.cell, si.params, si.name)
        pins = view.pins
        if len(pins) != len(si.nets):
            raise PlacementError(f"cell {cell}: instance {si.name} ({si.cell}) has {len(si.nets)} nets, "
                                 f"its cell has {len(pins)} pins {pins} ({spice}:{si.line})")
        insts.append(Instance(si.name, view, dict(zip(pins, si.nets)), group_of(si.name), spice_params=si.params))
    layout = Layout(cell, tech, sub.ports, insts, _pininfo(spice, cell), lib)
    layout.library = library
    layout.row_cell = load_cells(opts.design_dir / lib / "cells.toml").get(cell)
    if opts.xspace is not None:
        layout.place_xspace = list(opts.xspace)
    if opts.yspace is not None:
        layout.place_yspace = opts.yspace
    layout.place_groupbreak = list(opts.gbreak)
    return layout


def _no_landing(layout: Layout, net: str) -> bool:
    try:
        find_landing(layout, net)
        return False
    except LucarError:
        return True


def add_ports(layout: Layout, frame_ports: dict) -> None:
    """Label each subckt port: power on the rails, signals on an li1 shape of the net.

    In a row cell a signal label must cover a site centre, where a block router lands on it.
    """
    ports = []
    landings = {}
    if layout.row_cell is not None:
        signals = [n for n in layout.ports if n not in frame_ports and n not in POWER]
        try:
            landings = place_landings(layout, signals)
        except LucarError as e:       # reported, not hidden: the record and reports/cells.md carry it
            layout.unreachable_pins = [n for n in signals if _no_landing(layout, n)]
            print(f"lucar: warning: {e}; unreachable pins {layout.unreachable_pins}", file=sys.stderr)
            landings = {n: (nearest_track(layout, n) if n in layout.unreachable_pins else find_landing(layout, n))
                        for n in signals}
        for land, pieces in landings.values():
            layout.shapes.extend(pieces)
    for index, name in enumerate(layout.ports, start=1):
        direction = layout.pininfo.get(name, "inout")
        if name in frame_ports:
            ports.append(Port(name, frame_ports[name], index, direction, POWER.get(name, "signal")))
            continue
        shapes = [a for i, p in layout.terminals(name) for a in i.access(p)]
        shapes += [r for r in layout.all_shapes() if r.net == name and r.layer in layout.tech.routing_layers]
        if name in landings:
            shapes = [landings[name][0]]
        if not shapes:
            continue
        ports.append(Port(name, shapes[0].with_net(name), index, direction, POWER.get(name, "signal")))
        if name in landings and layout.pin_met1:    # own met1 at the landing joins the pin (pins.own_met1_at)
            ports += [Port(name, r.with_net(name), index, direction, "signal")
                      for r in own_met1_at(layout, name, landings[name][0])]
    for p in list(ports):     # further shapes of one port (a double-height cell's second VGND rail)
        for r in layout.extra_port_shapes.get(p.name, ()):
            ports.append(Port(p.name, r, p.index, p.direction, p.use))
    layout.port_shapes = ports


def run_flow(layout: Layout, hooks_file: Path | None, opts: Options) -> Result:
    hooks = load_hooks(hooks_file, layout.name)
    run_hook(hooks, "beforePlace", layout)
    default_place(layout)
    if layout.row_cell is not None:
        fit_to_row(layout, layout.row_cell)
    layout.trace.append("place")
    run_hook(hooks, "afterPlace", layout)
    layout.opened = space_unequal_abutments(layout)
    if layout.opened:       # devices moved right: the box may need another site
        fit_box(layout, layout.row_cell)
    run_hook(hooks, "beforeRoute", layout)
    default_route(layout)
    if layout.row_cell is not None and not layout.noPowerRoute:
        power_routes(layout)
    layout.trace.append("route")
    run_hook(hooks, "afterRoute", layout)
    run_hook(hooks, "beforePaint", layout)
    frame_ports = paint_frame(layout, layout.row_cell) if layout.row_cell is not None else {}
    layout.trace.append("paint")
    run_hook(hooks, "afterPaint", layout)
    add_ports(layout, frame_ports)
    layout.trace.append("ports")
    if layout.row_cell is not None and layout.row_cell.rows == 1:
        for r in rail_via_clashes(layout):
            raise LucarError(f"cell {layout.name}: met2 of net {r.net} at ({r.x1 / 1e4:.3f}, {r.y1 / 1e4:.3f}) to "
                             f"({r.x2 / 1e4:.3f}, {r.y2 / 1e4:.3f}) um lies where the power grid's rail vias land")
    # a leaf cell's pin is one node whatever its shapes: they join inside the leaf
    leaf_pins = [i.access(p) for i in layout.instances if not i.view.flatten for p in i.view.access]
    report = check_connectivity(layout.all_shapes(), layout.tech, cell=layout.name, joined=leaf_pins)
    if report.shorts or (opts.check_connectivity and not report.ok):
        raise LucarError(report.format(layout.name))
    out = opts.build_dir / layout.lib
    text = mag_text(layout)
    refuse_dirty(layout, text, opts)        # a row cell is published only DRC clean between taps
    mag = write_atomic(out / f"{layout.name}.mag", text)
    rec = write_atomic(out / f"{layout.name}.json", record_text(layout))
    return Result(layout, mag, rec, report)


def spi2mag(spice: Path, lib: str, cell: str, opts: Options) -> Result:
    layout = build_layout(Path(spice), lib, cell, opts)
    return run_flow(layout, opts.design_dir / lib / f"{cell}.py", opts)


def leaf_libraries(sch: Path, design_dir: Path, lib: str) -> list[str]:
    """The Lucar libraries whose cells the schematic places through their symbols (`C {<leaf lib>/<CELL>.sym}` with
    a schematic at design/<leaf lib>/<CELL>.sch): a macro finds their built records in build/<leaf lib>."""
    found = []
    for leaf, cell in re.findall(r"^C \{([^/{}\s]+)/([^/{}\s]+)\.sym\}", sch.read_text(), re.M):
        if leaf != lib and leaf not in found and (design_dir / leaf / f"{cell}.sch").is_file():
            found.append(leaf)
    return found


def sch2mag(lib: str, cell: str, opts: Options) -> Result:
    sch = opts.design_dir / lib / f"{cell}.sch"
    if not sch.exists():
        raise LucarError(f"cell {cell}: schematic {sch} not found")
    spice = netlist_schematic(sch, opts.build_dir / lib / "netlist", lvs=True)
    leaves = [leaf for leaf in leaf_libraries(sch, opts.design_dir, lib) if leaf not in opts.leaf_libs]
    return spi2mag(spice, lib, cell, replace(opts, leaf_libs=[*opts.leaf_libs, *leaves]))
