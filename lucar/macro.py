"""A macro: leaf cells placed by Lucar from the macro's xschem schematic (sch2mag, the group rules and hooks),
routed by OpenROAD on that fixed placement, merged to GDS, checked by both DRC decks, and compared by netgen LVS
with the xschem netlist itself (leaf cells expanded from their own schematics, not from the layout).

    python3 -m lucar.macro <LIB> <CELL>   ->  build/<LIB>/macro/<CELL>/ (GDS, DEF, logs) and <CELL>.json
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .block import PLATFORM, SITE_LEF, TECH_LEF, merge_gds, route_violations, write_lyt
from .checks.kit import netgen_setup, tool_env
from .errors import run_main
from .flow import Options, sch2mag
from .writers.atomic import write_atomic
from .writers.mag import use_id

ROOT = Path(__file__).resolve().parent.parent
MACRO_TCL = ROOT / "blocks" / "macro.tcl"
POWER = ("VPWR", "VGND", "VPB", "VNB")
ORIENT = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}     # Magic's names -> LEF/DEF's
BIT = re.compile(r"(.+)\[(\d+)\]$")


def _ident(net: str) -> str:
    """A net as Verilog writes it: a bus member as a bit select, any other odd name escaped."""
    m = BIT.match(net)
    if m and re.fullmatch(r"[A-Za-z_]\w*", m.group(1)):
        return f"{m.group(1)}[{m.group(2)}]"
    return net if re.fullmatch(r"[A-Za-z_]\w*", net) else f"\\{net} "


def _declarations(kind: str, nets: list[str]) -> list[str]:
    """`input [15:0] A;` for the members of a bus, one line per plain net."""
    buses: dict[str, list[int]] = {}
    lines = []
    for n in nets:
        m = BIT.match(n)
        if m and re.fullmatch(r"[A-Za-z_]\w*", m.group(1)):
            buses.setdefault(m.group(1), []).append(int(m.group(2)))
        else:
            lines.append(f"  {kind} {_ident(n)};")
    for base, bits in buses.items():
        lines.append(f"  {kind} [{max(bits)}:{min(bits)}] {base};")
    return lines


def verilog(layout) -> str:
    """The macro's structural Verilog from its placed instances (power pins left to OpenROAD's global_connect)."""
    ports = [p for p in layout.ports if p not in POWER]
    inner = sorted({n for i in layout.instances for p, n in i.nets.items() if p not in POWER} - set(ports))
    names = []                                  # a bus is one port of the module
    for p in ports:
        m = BIT.match(p)
        name = m.group(1) if m and re.fullmatch(r"[A-Za-z_]\w*", m.group(1)) else _ident(p)
        if name not in names:
            names.append(name)
    lines = [f"module {layout.name} ({', '.join(names)});"]
    for kind in ("input", "output", "inout"):
        lines += _declarations(kind, [p for p in ports if layout.pininfo.get(p, "inout") == kind])
    lines += _declarations("wire", inner)
    for i in layout.instances:
        conns = ", ".join(f".{p}({_ident(n)})" for p, n in i.nets.items() if p not in POWER)
        lines.append(f"  {i.view.name} {use_id(i.name)} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def placement_tcl(layout) -> str:
    """place_inst of every instance at Lucar's position, relative to the core origin ($ox, $oy)."""
    return "".join(
        f"place_inst -name {use_id(i.name)} -location [list [expr {{$ox + {i.x / 1e4:.4f}}}] "
        f"[expr {{$oy + {i.y / 1e4:.4f}}}]] -orientation {ORIENT[i.orient]} -status FIRM\n" for i in layout.instances)


NETGEN = """\
lvs "{layout} {flat}" "{schematic} {top}" {setup} {report}
quit
"""


def macro_lvs(gds: Path, schematic: Path, top: str, work: Path) -> dict:
    """Magic's flat extraction of the merged GDS (extract unique, lucar.checks.lvs.extract) against the xschem
    netlist of the macro."""
    from .checks.lvs import extract, flat_name, parse_netgen
    work.mkdir(parents=True, exist_ok=True)
    ex = extract(gds, work, top)
    report = work / f"{top}.lvs.out"
    (work / "lvs.tcl").write_text(NETGEN.format(
        layout=ex.spice.resolve(), flat=flat_name(top), schematic=schematic.resolve(), top=top,
        report=report.resolve(), setup=netgen_setup()))
    p = subprocess.run(["netgen", "-batch", "source", "lvs.tcl"], cwd=work, env=tool_env(), capture_output=True, text=True,
                       timeout=600)
    v = parse_netgen(report.read_text() if report.exists() else p.stdout + p.stderr)
    return {"ok": v.match and not v.property_errors, "final": v.final, "property_errors": v.property_errors,
            "report": str(report)}


def route(layout, leaf_build: Path, work: Path, threads: int) -> dict:
    cells = sorted({i.view.name for i in layout.instances})
    x1, y1, x2, y2 = layout.cell_box()
    write_atomic(work / f"{layout.name}.v", verilog(layout))
    write_atomic(work / "place.tcl", placement_tcl(layout))
    env = tool_env(PLATFORM_DIR=str(PLATFORM), TECH_LEF=str(TECH_LEF), SITE_LEF=str(SITE_LEF),
               SC_LEF=" ".join(str((leaf_build / "lef" / f"{c}.lef").resolve()) for c in cells),
               MACRO_VERILOG=str(work / f"{layout.name}.v"), MACRO_TOP=layout.name, MACRO_OUT=str(work),
               MACRO_PLACE=str(work / "place.tcl"), CORE_W=f"{(x2 - x1) / 1e4:.4f}", CORE_H=f"{(y2 - y1) / 1e4:.4f}",
               THREADS=str(threads))
    p = subprocess.run(["openroad", "-no_init", "-exit", str(MACRO_TCL)], cwd=work, env=env, capture_output=True,
                       text=True, timeout=1800)
    log = p.stdout + p.stderr
    (work / "openroad.log").write_text(log)
    times = {w[1]: float(w[2]) for w in (l.split() for l in log.splitlines() if l.startswith("LUCAR_TIME "))}
    drvs = route_violations(log)
    return {"ok": p.returncode == 0 and drvs == 0 and (work / f"{layout.name}.def").exists(), "drc": drvs,
            "seconds": times, "cells": cells, "log_tail": "\n".join(log.splitlines()[-5:])}


def check_routed(cell: str, def_file: Path, cells: list[str], leaf_build: Path, schematic: Path, work: Path, *,
                 drc: bool = True) -> dict:
    """Merge the routed DEF with the leaf GDS, run both DRC decks (unless drc=False) and LVS against SCHEMATIC."""
    from .checks.drc import check_gds
    lefs = [leaf_build / "lef" / f"{c}.lef" for c in cells]
    lyt = write_lyt(work / "lucar_sc.lyt", [TECH_LEF, SITE_LEF] + lefs)
    gds = work / f"{cell}.gds"
    d: dict = {"merge_errors": merge_gds(def_file, [leaf_build / "gds" / f"{c}.gds" for c in cells], lyt, gds,
                                         top=cell)}
    ok = d["merge_errors"] == 0
    if drc:
        result = check_gds(cell, gds, cell, work / f"{cell}.lyrdb")
        d["drc"] = {"magic": result.magic.count, "klayout": result.klayout.count}
        ok = ok and result.ok
    d["lvs"] = macro_lvs(gds, schematic, cell, work / "lvs")
    d["ok"] = ok and d["lvs"]["ok"]
    return d


def run(lib: str, cell: str, *, design: Path, build: Path, threads: int, out: Path | None = None) -> dict:
    """Place (sch2mag), route, check; the record and every file of the run end up in OUT (default
    build/<LIB>/macro/<CELL>), which is replaced whole when the run ends."""
    t0 = time.monotonic()
    res = sch2mag(lib, cell, Options(design_dir=design, build_dir=build))
    layout = res.layout
    leaves = sorted({i.view.name for i in layout.instances})
    found = [d for d in layout.library.record_dirs if all((d / f"{c}.json").exists() for c in leaves)]
    if not found:
        raise RuntimeError(f"macro {cell}: its leaf cells {leaves} are not all built in one library")
    leaf_build = found[0]
    out = (out or build / lib / "macro" / cell).resolve()
    work = out.with_name(f".{out.name}.run")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    x1, y1, x2, y2 = layout.cell_box()
    d: dict = {"instances": len(layout.instances), "cells": leaves,
               "core_um": [(x2 - x1) / 1e4, (y2 - y1) / 1e4], "core_um2": (x2 - x1) * (y2 - y1) / 1e8}
    d["route"] = route(layout, leaf_build, work, threads)
    ok = d["route"]["ok"]
    if ok:
        d.update(check_routed(cell, work / f"{cell}.def", leaves, leaf_build,
                              build / lib / "netlist" / f"{cell}.spice", work))
        ok = d.pop("ok")
    d["seconds"] = round(time.monotonic() - t0, 1)
    summary = (f"MACRO {cell} {len(layout.instances)} cells, core {d['core_um'][0]:.2f} x {d['core_um'][1]:.2f} um "
               f"= {d['core_um2']:.1f} um2, route_drc={d['route']['drc']}"
               + (f", magic={d['drc']['magic']} klayout={d['drc']['klayout']}, lvs="
                  f"{'match' if d['lvs']['ok'] else 'FAIL: ' + d['lvs']['final']}" if "lvs" in d else "")
               + f", {d['seconds']} s" + (" ok" if ok else " FAIL"))
    rec = {"cell": cell, "check": "macro", "ok": ok, "summary": summary, "details": d}
    (work / f"{cell}.json").write_text(json.dumps(rec, indent=1).replace(str(work), str(out)) + "\n")
    shutil.rmtree(out, ignore_errors=True)
    os.replace(work, out)
    return rec


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.macro", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--design", type=Path, default=Path("design"))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    rec = run(a.lib, a.cell, design=a.design, build=a.build, threads=a.jobs)
    print(rec["summary"])
    return 0 if rec["ok"] else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
