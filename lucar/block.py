"""The test block: a structural netlist using every row cell, placed and routed by OpenROAD, merged to GDS,
then Magic drc(full) + the KLayout deck and netgen LVS (Magic extraction against the routed netlist).

The netlist is generated from the row cells (lucar.row.load_cells) and each cell's xschem netlist (pin directions),
so a new cell joins the block without a change here: every logic and tie cell once per slice, each logic input fed
by the oldest logic output nobody reads yet (a chain), tie outputs and the outputs left unread made block outputs.
OpenSTA reports the worst path through the chain on the tt Liberty of views/lib.
The tap and fill cells come from tapcell and filler_placement: the cell kinds say which cells those are.
A cell with a pin the router cannot reach (DRT-0073) leaves the block and is reported with the met1 rule at fault.
"""
from __future__ import annotations

import argparse
import contextlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from .checks.kit import flow_home, netgen_setup, tool_env
from .errors import run_main
from .row import load_cells
from .writers.atomic import write_atomic

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = ROOT / "platform" / "lucar_sc"
FLOW_TCL = ROOT / "blocks" / "flow.tcl"
TOP = "lucar_block"
TECH_LEF = flow_home() / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
SITE_LEF = ROOT / "views" / "lef" / "lucar_sc_site.lef"
STA_CORNER = "tt_025C_1v80"      # the corner OpenSTA reports the block's worst path at


@dataclass(frozen=True)
class CellPins:
    name: str
    kind: str
    inputs: list[str]
    outputs: list[str]
    ports: list[str]            # subckt order, power included


@dataclass
class Instance:
    name: str
    cell: str
    conns: dict[str, str]       # signal pin -> net


@dataclass
class Netlist:
    top: str
    inputs: list[str]
    outputs: list[str]
    instances: list[Instance] = field(default_factory=list)


def pininfo(spice: Path, cell: str) -> tuple[list[str], list[str], list[str]]:
    """Ports, inputs and outputs of the cell's xschem LVS netlist (.subckt line and *.PININFO)."""
    ports, dirs = None, {}
    for line in spice.read_text().splitlines():
        w = line.split()
        if w[:2] == [".subckt", cell]:
            ports = [p for p in w[2:] if "=" not in p]
        elif ports is not None and w[:1] == ["*.PININFO"]:
            dirs.update(p.rsplit(":", 1) for p in w[1:])
    if ports is None:
        raise ValueError(f"no .subckt {cell} in {spice}")
    return ports, [p for p in ports if dirs.get(p) == "I"], [p for p in ports if dirs.get(p) == "O"]


def library_cells(lib: str, *, design: Path, build: Path) -> list[CellPins]:
    """Row cells of cells.toml that have a schematic, with their pins from the built netlists."""
    out = []
    for name, c in sorted(load_cells(design / lib / "cells.toml").items()):
        if not (design / lib / f"{name}.sch").exists():
            continue
        ports, ins, outs = pininfo(build / lib / "netlist" / f"{name}.spice", name)
        out.append(CellPins(name, c.kind, ins, outs, ports))
    return out


def kind_names(cells: list[CellPins], kind: str) -> list[str]:
    return [c.name for c in cells if c.kind == kind]


def make_netlist(cells: list[CellPins], *, slices: int, top: str = TOP) -> Netlist:
    """`slices` copies of every logic and tie cell. Logic inputs are chained: oldest unread logic output first,
    block input when none. Tie outputs go straight to block outputs: a constant on a logic input would stop
    every timing path through it (OpenSTA propagates constants)."""
    nl = Netlist(top, [], [])
    unread: deque[str] = deque()
    ties: list[str] = []
    users = [c for c in cells if c.kind in ("logic", "tie") and c.outputs]
    if not any(c.kind == "logic" for c in users):
        raise ValueError("no logic cell with outputs in the library")
    for s in range(slices):
        for c in sorted(users, key=lambda c: (c.kind != "tie", c.name)):
            conns = {}
            for pin in c.inputs:
                if unread:
                    conns[pin] = unread.popleft()
                else:
                    nl.inputs.append(f"i{len(nl.inputs)}")
                    conns[pin] = nl.inputs[-1]
            for pin in c.outputs:
                conns[pin] = f"n{s}_{c.name.lower()}_{pin.lower()}"
                (ties if c.kind == "tie" else unread).append(conns[pin])
            nl.instances.append(Instance(f"s{s}_{c.name.lower()}", c.name, conns))
        nl.outputs.append(unread.pop())      # each slice shows its newest result
    nl.outputs += list(unread) + ties
    rename = {net: f"o{k}" for k, net in enumerate(nl.outputs)}
    nl.outputs = list(rename.values())
    for inst in nl.instances:
        inst.conns = {p: rename.get(n, n) for p, n in inst.conns.items()}
    return nl


def verilog(nl: Netlist) -> str:
    ports = nl.inputs + nl.outputs
    wires = sorted({n for i in nl.instances for n in i.conns.values()} - set(ports))
    lines = [f"module {nl.top} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in nl.inputs] + [f"  output {p};" for p in nl.outputs]
    lines += [f"  wire {w};" for w in wires]
    for i in nl.instances:
        conns = ", ".join(f".{p}({n})" for p, n in i.conns.items())
        lines.append(f"  {i.cell} {i.name} ({conns});")
    return "\n".join(lines + ["endmodule", ""])


# ---------------------------------------------------------------- pin access (DRT-0073)

ACCESS_RE = re.compile(r"DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)")


def access_failures(log: str) -> dict[str, list[str]]:
    """cell -> pins that OpenROAD's pin access found no access point for."""
    out: dict[str, set[str]] = {}
    for _, pin, cell in ACCESS_RE.findall(log):
        out.setdefault(cell, set()).add(pin)
    return {c: sorted(p) for c, p in sorted(out.items())}


def _gap(a: tuple[int, int, int, int], b) -> float:
    dx = max(0, b.x1 - a[2], a[0] - b.x2)
    dy = max(0, b.y1 - a[3], a[1] - b.y2)
    return (dx * dx + dy * dy) ** 0.5


def mcon_diagnosis(macro, pin: str, tech) -> str:
    """Why an mcon cannot land on `pin`: every ct.1 cut inside the pin's li1 (ct.4 = 0), met1 grown by met1.4 and
    met1.5 either way round; the best met1.2 clearance to the cell's other met1 (obstructions, other pins)."""
    cut, side, end, space = (tech.rule(r) for r in ("ct.1", "met1.4", "met1.5", "met1.2"))
    others = [r for r in macro.obs if r.layer == "met1"]
    others += [r for p in macro.pins.values() if p.name != pin for r in p.rects if r.layer == "met1"]
    best = None
    for r in (r for r in macro.pins[pin].rects if r.layer == "li1"):
        for x in range(r.x1, r.x2 - cut + 1, tech.grid):
            for y in range(r.y1, r.y2 - cut + 1, tech.grid):
                for ex, ey in ((end, side), (side, end)):
                    pad = (x - ex, y - ey, x + cut + ex, y + cut + ey)
                    gap, near = min(((_gap(pad, o), o) for o in others), default=(float("inf"), None))
                    if best is None or gap > best[0]:
                        best = (gap, (x, y), near)
    if best is None:
        return f"{macro.name}/{pin}: no li1 rect of the pin holds a {cut / 1e4:.2f} um mcon"
    gap, (x, y), near = best
    if gap >= space:
        return f"{macro.name}/{pin}: an mcon fits at ({x / 1e4:.3f}, {y / 1e4:.3f}) with met1.2 clearance; see the router log"
    where = f"({near.x1 / 1e4:.3f} {near.y1 / 1e4:.3f} {near.x2 / 1e4:.3f} {near.y2 / 1e4:.3f})"
    return (f"{macro.name}/{pin}: no mcon on the li1 pin clears the cell's own met1 {where} by met1.2 "
            f"({space / 1e4:.2f} um); best {gap / 1e4:.3f} um with the mcon at ({x / 1e4:.3f}, {y / 1e4:.3f})")


# ---------------------------------------------------------------- OpenROAD

@dataclass
class Route:
    ok: bool
    log: str
    times: dict[str, float]
    core: dict[str, float]
    access: dict[str, list[str]]
    route_drc: int


def _key_values(line: str) -> dict[str, float]:
    return {k: float(v) for k, v in (w.split("=", 1) for w in line.split()[1:] if "=" in w)}


def run_openroad(netlist: Path, out: Path, *, cells: list[CellPins], lefs: list[Path], threads: int,
                 libs: list[Path] = ()) -> Route:
    env = tool_env(PLATFORM_DIR=str(PLATFORM), TECH_LEF=str(TECH_LEF), SITE_LEF=str(SITE_LEF),
               LIB_FILES=" ".join(str(p.resolve()) for p in libs),
               BLOCK_VERILOG=str(netlist.resolve()), BLOCK_TOP=TOP, BLOCK_OUT=str(out.resolve()),
               SC_LEF=" ".join(str(p.resolve()) for p in lefs), THREADS=str(threads),
               TAP_CELL_NAME=kind_names(cells, "tap")[0], FILL_CELLS=" ".join(kind_names(cells, "fill")))
    p = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW_TCL)], cwd=out, env=env,
                       capture_output=True, text=True, timeout=1200)
    log = p.stdout + p.stderr
    (out / "openroad.log").write_text(log)
    times = {w[1]: float(w[2]) for w in (l.split() for l in log.splitlines() if l.startswith("LUCAR_TIME "))}
    core = {}
    for line in log.splitlines():
        if line.startswith(("LUCAR_CORE ", "LUCAR_UTIL ")):
            core.update(_key_values(line))
    drvs = route_violations(log)
    return Route(p.returncode == 0 and drvs == 0, log, times, core, access_failures(log), drvs)


def route_violations(log: str) -> int:
    """The detailed router's count after its last iteration (DRT-0199); -1 when it never reported one."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    return int(counts[-1]) if counts else -1


# ---------------------------------------------------------------- timing

def worst_path(report: str) -> dict:
    """Start, end, arrival and slack (ns) of OpenSTA's report_checks -path_delay max; {} when it has no path."""
    start = re.search(r"^Startpoint: (\S+)", report, re.M)
    end = re.search(r"^Endpoint: (\S+)", report, re.M)
    arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", report, re.M)
    slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", report, re.M)
    if not (start and end and arrival and slack):
        return {}
    stages: list[tuple[str, str]] = []       # (instance, cell) in path order, from the "inst/pin (CELL)" lines
    for inst, cell in re.findall(r"[\^v] (\S+)/\S+ \((\S+)\)\s*$", report, re.M):
        if not stages or stages[-1][0] != inst:
            stages.append((inst, cell))
    return {"from": start.group(1), "to": end.group(1), "arrival_ns": float(arrival.group(1)),
            "slack_ns": float(slack.group(1)), "met": slack.group(2) == "MET",
            "stages": [list(s) for s in stages]}


# ---------------------------------------------------------------- GDS

def write_lyt(out: Path, lefs: list[Path]) -> Path:
    """The kit's KLayout technology (layer map, DEF options) with our tech, site and cell LEFs."""
    import klayout.db as kdb
    tech = kdb.Technology()
    tech.load(str(flow_home() / "platforms/sky130hd/sky130hd.lyt"))
    opts = tech.load_layout_options
    opts.lefdef_config.lef_files = [str(p.resolve()) for p in lefs]
    opts.lefdef_config.read_lef_with_def = False
    tech.load_layout_options = opts
    write_atomic(out, tech.to_xml())
    return out


def merge_gds(def_file: Path, gds_files: list[Path], lyt: Path, out: Path, top: str = TOP) -> int:
    """ORFS's def2stream merge, called (not copied): DEF routing + cell GDS by name; returns its error count."""
    import klayout.db as kdb
    sys.path.insert(0, str(flow_home() / "util"))
    from def2stream import merge_gds as orfs_merge
    with open(out.with_suffix(".merge.log"), "w") as log, contextlib.redirect_stdout(log):
        return orfs_merge(kdb, str(lyt), "", str(def_file), top, " ".join(str(g) for g in gds_files), "", str(out))


# ---------------------------------------------------------------- LVS

NETGEN = """\
set l [readnet spice {layout}]
set s [readnet spice {cells}]
readnet verilog {verilog} $s
lvs "$l {flat}" "$s {top}" {setup} {report}
quit
"""


def block_lvs(gds: Path, verilog_pwr: Path, cell_spice: list[Path], work: Path) -> dict:
    """Magic's flat extraction of the merged GDS (extract unique, lucar.checks.lvs.extract) against the routed
    netlist, cells from their SPICE."""
    from .checks.lvs import extract, flat_name, parse_netgen
    work = work / "lvs"
    work.mkdir(exist_ok=True)
    cells, report = work / "cells.spice", work / f"{TOP}.lvs.out"
    cells.write_text("".join(p.read_text() + "\n" for p in cell_spice))
    ex = extract(gds, work, TOP)
    script = work / "lvs.tcl"
    script.write_text(NETGEN.format(layout=ex.spice.resolve(), cells=cells.resolve(), verilog=verilog_pwr.resolve(),
                                    top=TOP, flat=flat_name(TOP),
                                    setup=netgen_setup(),
                                    report=report.resolve()))
    p = subprocess.run(["netgen", "-batch", "source", str(script)], cwd=work, env=tool_env(), capture_output=True,
                       text=True,
                       timeout=600)
    text = report.read_text() if report.exists() else p.stdout + p.stderr
    v = parse_netgen(text)
    layout_ports = _subckt_ports(ex.spice, flat_name(TOP))
    ok = v.match and not v.property_errors and {"VPWR", "VGND"} <= set(layout_ports)
    return {"ok": ok, "final": v.final, "property_errors": v.property_errors, "layout_ports": layout_ports,
            "shorted": [l.strip() for l in ex.log.splitlines() if "electrically shorted" in l],
            "report": str(report)}


def _subckt_ports(spice: Path, cell: str) -> list[str]:
    from .checks.lvs import spice_subckt
    return spice_subckt(spice, cell)[0]


# ---------------------------------------------------------------- the run

@dataclass
class Paths:
    lib: str
    design: Path
    build: Path
    out_dir: Path | None = None

    @property
    def out(self) -> Path:
        return (self.out_dir or self.build / "block").resolve()

    def lef(self, cell: str) -> Path:
        return self.build / self.lib / "lef" / f"{cell}.lef"

    def gds(self, cell: str) -> Path:
        return self.build / self.lib / "gds" / f"{cell}.gds"

    @property
    def liberty(self) -> list[Path]:
        """The STA corner's Liberty next to the design (views/lib), when it has been generated."""
        lib = self.design.resolve().parent / "views" / "lib" / f"{self.lib}__{STA_CORNER}.lib"
        return [lib] if lib.exists() else []

    def spice(self, cell: str) -> Path:
        return self.build / self.lib / "netlist" / f"{cell}.spice"


def route_blame(report: Path, nl: Netlist) -> dict[str, int]:
    """Cells whose instances the router's remaining violations name (srcs: inst:NAME)."""
    if not report.exists():
        return {}
    master = {i.name: i.cell for i in nl.instances}
    out: dict[str, int] = {}
    for name in re.findall(r"inst:(\S+)", report.read_text()):
        if name in master:
            out[master[name]] = out.get(master[name], 0) + 1
    return out


def route_usable(cells: list[CellPins], paths: Paths, work: Path, *, slices: int, threads: int):
    """Route the block; a cell whose pin the router cannot reach leaves the block, with the reason."""
    from .tech import load_tech
    from .views.lef import parse_lef
    tech, excluded = load_tech(), {}
    for c in cells:      # pins that Lucar itself found no met1 landing for (the cell's record says which)
        rec = paths.build / paths.lib / f"{c.name}.json"
        bad = json.loads(rec.read_text()).get("unreachable_pins", []) if rec.exists() else []
        if bad:
            excluded[c.name] = [f"{c.name}/{p}: no met1 landing clear of the cell's own met1 (lucar pin access)"
                                for p in bad]
            print(f"BLOCK pin access: {'; '.join(excluded[c.name])}")
    while True:
        usable = [c for c in cells if c.name not in excluded]
        nl = make_netlist(usable, slices=slices)
        write_atomic(work / f"{TOP}.v", verilog(nl))
        route = run_openroad(work / f"{TOP}.v", work, cells=cells, lefs=[paths.lef(c.name) for c in usable],
                             threads=threads, libs=paths.liberty)
        if route.ok:
            return nl, route, excluded
        if not route.access:
            blamed = route_blame(work / "route_drc.rpt", nl)
            if not blamed:
                return nl, route, excluded
            # kept: the violations that sent these cells out
            shutil.copy(work / "route_drc.rpt", work / f"route_drc.{'_'.join(sorted(blamed))}.rpt")
            for cell, n in blamed.items():
                excluded[cell] = [f"{cell}: detailed route left {n} violation(s) against the cell's own shapes"]
                print(f"BLOCK route: {excluded[cell][0]}")
            continue
        for cell, pins in route.access.items():
            macro = parse_lef(paths.lef(cell).read_text())[cell]
            excluded[cell] = [mcon_diagnosis(macro, p, tech) for p in pins]
            print(f"BLOCK pin access: {'; '.join(excluded[cell])}")


def run(paths: Paths, *, slices: int, threads: int) -> dict:
    t0 = time.monotonic()
    cells = library_cells(paths.lib, design=paths.design, build=paths.build)
    work = paths.out.with_name(f".{paths.out.name}.run")    # kept when a step raises, for its logs
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    nl, route, excluded = route_usable(cells, paths, work, slices=slices, threads=threads)
    details = {"excluded": excluded, "route": {"ok": route.ok, "drc": route.route_drc, "seconds": route.times},
               "core": route.core, "inputs": len(nl.inputs), "outputs": len(nl.outputs),
               "masters": _masters(route.log), "liberty": [str(p) for p in paths.liberty]}
    rpt = work / "worst_path.rpt"
    details["worst_path"] = worst_path(rpt.read_text()) if rpt.exists() else {}
    print(f"BLOCK route {'ok' if route.ok else 'FAIL'}: {len(nl.instances)} logic and tie instances, "
          f"route_drc={route.route_drc}, {route.times}")
    drc = lvs = None
    if route.ok:
        drc, lvs = check_routed(nl, [c for c in cells if c.name in details["masters"]], paths, work, details)
    timed = timing_met(details["worst_path"], bool(paths.liberty))
    ok = route.ok and drc is not None and drc.ok and details.get("merge_errors") == 0 and lvs["ok"] and timed
    details["seconds"] = round(time.monotonic() - t0, 1)
    rec = {"cell": TOP, "check": "block", "ok": ok, "summary": summary(ok, details, drc, lvs), "details": details}
    (work / f"{TOP}.json").write_text(json.dumps(rec, indent=1).replace(str(work), str(paths.out)) + "\n")
    shutil.rmtree(paths.out, ignore_errors=True)
    os.replace(work, paths.out)
    return rec


def timing_met(wp: dict, timed: bool) -> bool:
    """The block's timing gate: with a Liberty, a worst path whose slack against blocks/block.sdc is not negative."""
    return not timed or (bool(wp) and wp["slack_ns"] >= 0)


def check_routed(nl: Netlist, used: list[CellPins], paths: Paths, work: Path, details: dict):
    """Merged GDS, both DRC decks, LVS; results into `details`."""
    from .checks.drc import check_gds
    t0 = time.monotonic()
    lyt = write_lyt(work / "lucar_sc.lyt", [TECH_LEF, SITE_LEF] + [paths.lef(c.name) for c in used])
    gds = work / f"{TOP}.gds"
    details["merge_errors"] = merge_gds(work / f"{TOP}.def", [paths.gds(c.name) for c in used], lyt, gds)
    t1 = time.monotonic()
    drc = check_gds(TOP, gds, TOP, work / f"{TOP}.lyrdb")
    print(drc.line())
    t2 = time.monotonic()
    lvs = block_lvs(gds, work / f"{TOP}_routed_pwr.v", [paths.spice(c.name) for c in used], work)
    lvs["ports_ok"] = set(lvs["layout_ports"]) == set(nl.inputs + nl.outputs + ["VPWR", "VGND"])
    lvs["ok"] = lvs["ok"] and lvs["ports_ok"]
    print(f"LVS {TOP} {lvs['final'] or 'no result'} ports={'ok' if lvs['ports_ok'] else 'FAIL'}")
    details.update(drc=drc.record()["details"], lvs=lvs,
                   check_seconds={"merge": round(t1 - t0, 1), "drc": round(t2 - t1, 1),
                                  "lvs": round(time.monotonic() - t2, 1)})
    return drc, lvs


def _masters(log: str) -> dict[str, int]:
    return {w[1]: int(w[2]) for w in (l.split() for l in log.splitlines() if l.startswith("LUCAR_MASTER "))}


def summary(ok: bool, d: dict, drc, lvs) -> str:
    core = d["core"]
    util = 100 * core.get("used_um2", 0) / core["core_um2"] if core.get("core_um2") else 0
    route_s = sum(d["route"]["seconds"].get(k, 0) for k in ("global_route", "detailed_route"))
    parts = [f"BLOCK {TOP} cells={int(core.get('instances', 0))} util={util:.1f}% route={route_s:.1f}s",
             f"route_drc={d['route']['drc']}"]
    if drc is not None:
        parts.append(f"magic={drc.magic.count} klayout={drc.klayout.count}")
    if lvs is not None:
        parts.append(f"lvs={'match' if lvs['ok'] else 'FAIL: ' + (lvs['final'] or 'no result')}")
    wp = d.get("worst_path")
    if wp:
        parts.append(f"worst={wp['arrival_ns']:.3f}ns slack={wp['slack_ns']:.3f}ns {wp['from']}->{wp['to']} "
                     f"({len(wp['stages'])} stages)")
    if d["excluded"]:
        parts.append("excluded=" + ",".join(d["excluded"]))
    return " ".join(parts) + (" ok" if ok else " FAIL")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.block", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--design", type=Path, default=Path("design"))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--slices", type=int, default=8)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    for tool in ("openroad", "magic", "netgen", "klayout"):
        if shutil.which(tool) is None:
            print(f"BLOCK: {tool} not found", file=sys.stderr)
            return 2
    rec = run(Paths(a.lib, a.design, a.build), slices=a.slices, threads=a.jobs)
    print(rec["summary"])
    return 0 if rec["ok"] else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
