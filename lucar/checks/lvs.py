"""LVS of a cell's GDS (the one that ships) against its own xschem LVS netlist: Magic extraction, netgen comparison.

netgen always exits 0 and, for a cell with no devices, reports "no elements and/or nodes. Not checked." and
"Cell pin lists are equivalent." even when a pin is missing. So the port nets are compared here for every cell:
the extracted ports (with Magic's `equiv` joins from the .ext) must be exactly the schematic's ports, one net each.
For a cell without devices on both sides that port comparison is the whole check; otherwise netgen must also say
"Circuits match uniquely." with no property errors.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import run_main
from ..writers.check_record import check_record, write_check
from .kit import MAGIC_PRELUDE, magic_argv, netgen_setup, tool_env

MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = ("Property errors were found.", "match uniquely with property errors")
NOT_CHECKED = "has no elements and/or nodes"


@dataclass
class Extraction:
    spice: Path
    ext: Path
    log: str


@dataclass
class PortNets:
    ports: list[str]
    nets: list[list[str]]  # ports grouped by the net they are on


@dataclass
class NetgenVerdict:
    final: str
    match: bool
    property_errors: list[str]
    not_checked: bool


@dataclass
class LvsResult:
    cell: str
    ok: bool
    summary: str
    details: dict = field(default_factory=dict)

    def record(self) -> dict:
        return check_record(self.cell, "lvs", self.ok, self.summary, self.details)


# Magic on the GDS that ships, flattened, with `extract unique`: a label on several separate islands names each
# island apart (A, A_uq0, ...), so only drawn conductors join a net, never a shared label, and a cut that Magic's
# GDS writer dropped shows as an open.
GDS_EXTRACT = MAGIC_PRELUDE + """\
gds read {gds}
load {top}
select top cell
flatten {flat}
load {flat}
select top cell
extract path {work}
extract unique
extract all
ext2spice lvs
ext2spice -p {work} -o {spice}
quit -noprompt
"""


def flat_name(top: str) -> str:
    return f"{top}_flat"


def extract(gds: Path, workdir: Path, top: str | None = None) -> Extraction:
    """Flat LVS extraction of cell TOP (default: the file's stem) of `gds` into `workdir`; the subckt is
    flat_name(TOP). Nothing is written beside the GDS."""
    top = top or Path(gds).stem
    flat = flat_name(top)
    spice = workdir / f"{flat}.spice"
    script = workdir / "extract.tcl"
    script.write_text(GDS_EXTRACT.format(gds=Path(gds).resolve(), top=top, flat=flat, work=workdir.resolve(),
                                         spice=spice.resolve()))
    run = subprocess.run(magic_argv(script.resolve()), env=tool_env(),
                         cwd=workdir, capture_output=True, text=True, timeout=1800)
    log = run.stdout + run.stderr
    if not spice.exists():
        raise RuntimeError(f"magic extraction of {top} from {gds} wrote no netlist:\n{log[-3000:]}")
    return Extraction(spice=spice, ext=workdir / f"{flat}.ext", log=log)


def ext_port_nets(ext: Path) -> PortNets:
    """Ports of a flat .ext file grouped by net; Magic writes `equiv A B` when two labels share a net."""
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.setdefault(n, n) != n:
            n = parent[n]
        return n

    ports: list[str] = []
    for line in ext.read_text().splitlines():
        words = re.findall(r'"[^"]*"|\S+', line)
        if not words:
            continue
        names = [w.strip('"') for w in words[1:3]]
        if words[0] == "port":     # a port with several labels (li1 landing and met1) is listed once each
            if names[0] not in ports:
                ports.append(names[0])
            find(names[0])
        elif words[0] in ("equiv", "merge"):
            parent[find(names[0])] = find(names[1])
    groups: dict[str, list[str]] = {}
    for p in ports:
        groups.setdefault(find(p), []).append(p)
    return PortNets(ports=ports, nets=sorted(sorted(g) for g in groups.values()))


def spice_subckt(path: Path, cell: str) -> tuple[list[str], int]:
    """Ports and device count of subckt `cell` (continuation lines joined)."""
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports: list[str] | None = None
    devices = 0
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w]
        elif ports is not None and head == ".ends":
            return ports, devices
        elif ports is not None and not head.startswith("."):
            devices += 1
    raise ValueError(f"no .subckt {cell} in {path}")


def compare_ports(layout: PortNets, schematic_ports: list[str]) -> list[str]:
    errors = []
    missing = sorted(set(schematic_ports) - set(layout.ports))
    extra = sorted(set(layout.ports) - set(schematic_ports))
    if missing:
        errors.append(f"ports missing in layout: {' '.join(missing)}")
    if extra:
        errors.append(f"ports not in schematic: {' '.join(extra)}")
    errors += [f"ports joined in layout: {' '.join(g)}" for g in layout.nets if len(g) > 1]
    return errors


def run_netgen(layout: Path, layout_cell: str, schematic: Path, cell: str, report: Path) -> str:
    setup = netgen_setup()
    run = subprocess.run(["netgen", "-batch", "lvs", f"{layout.resolve()} {layout_cell}",
                          f"{schematic.resolve()} {cell}", str(setup), str(report.resolve())],
                         cwd=report.parent, env=tool_env(), capture_output=True, text=True, timeout=300)
    return report.read_text() if report.exists() else run.stdout + run.stderr


def parse_netgen(text: str) -> NetgenVerdict:
    finals = [line.split("Final result:", 1)[1].strip() for line in text.splitlines() if "Final result:" in line]
    final = finals[-1] if finals else ""
    props = [line.strip() for line in text.splitlines()
             if re.search(r"circuit1:.*circuit2:", line) or any(p in line for p in PROPERTY_ERRORS)]
    return NetgenVerdict(final=final, match=final == MATCH, property_errors=props, not_checked=NOT_CHECKED in final)


def lvs(gds: Path, schematic: Path, outdir: Path, cell: str | None = None) -> LvsResult:
    """Extract cell `cell` (default: the file's stem) from `gds`, compare with `schematic`; extraction and netgen
    report land in `outdir`."""
    cell = cell or Path(gds).stem
    flat = flat_name(cell)
    outdir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix=f".{cell}.", dir=outdir) as tmp:
        work = Path(tmp)
        ex = extract(gds, work, cell)
        t1 = time.monotonic()
        report = work / f"{cell}.lvs.out"
        text = run_netgen(ex.spice, flat, schematic, cell, report)
        t2 = time.monotonic()
        layout_ports, layout_devices = spice_subckt(ex.spice, flat)
        port_nets = ext_port_nets(ex.ext)
        for f in (ex.spice, ex.ext, report):
            if f.exists():
                os.replace(f, outdir / f.name)
    sch_ports, sch_devices = spice_subckt(schematic, cell)
    verdict = parse_netgen(text)
    port_errors = compare_ports(port_nets, sch_ports)
    ports_only = sch_devices == 0 and layout_devices == 0
    errors = list(port_errors)
    if not ports_only:
        if not verdict.match:
            errors.append(f"netgen: {verdict.final or 'no final result'}")
        errors += [f"netgen: {p}" for p in verdict.property_errors]
    shorted = [line.strip() for line in ex.log.splitlines() if "electrically shorted" in line]
    ok = not errors
    mode = "ports" if ports_only else "netgen"
    summary = (f"LVS {cell} devices={layout_devices}/{sch_devices} mode={mode} "
               + ("ok" if ok else "FAIL: " + "; ".join(errors)))
    details = {"mode": mode, "errors": errors, "netgen_final": verdict.final,
               "property_errors": verdict.property_errors, "layout_devices": layout_devices,
               "schematic_devices": sch_devices, "schematic_ports": sch_ports, "layout_ports": layout_ports,
               "layout_port_nets": port_nets.nets, "magic_warnings": shorted,
               "schematic": str(schematic), "layout": str(gds), "report": str(outdir / report.name),
               "extracted": str(outdir / ex.spice.name),
               "seconds": {"extract": round(t1 - t0, 3), "netgen": round(t2 - t1, 3),
                           "total": round(time.monotonic() - t0, 3)}}
    return LvsResult(cell=cell, ok=ok, summary=summary, details=details)


def check_cell(lib: str, cell: str, build: Path = Path("build")) -> LvsResult:
    base = build / lib
    outdir = base / "lvs"
    result = lvs(base / "gds" / f"{cell}.gds", base / "netlist" / f"{cell}.spice", outdir, cell)
    write_check(outdir / f"{cell}.json", result.record())
    return result


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.checks.lvs", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--build", type=Path, default=Path("build"))
    args = ap.parse_args(argv)
    for tool in ("magic", "netgen"):
        if shutil.which(tool) is None:
            print(f"LVS {args.cell}: {tool} not found", file=sys.stderr)
            return 2
    result = check_cell(args.lib, args.cell, args.build)
    print(f"{result.summary} ({result.details['seconds']['total']:.2f} s)")
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
