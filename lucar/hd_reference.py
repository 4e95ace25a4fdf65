"""The comparison points of a macro, from its reference Verilog on sky130_fd_sc_hd: Yosys's area-mapped synthesis
at tt (ORFS's sky130hd don't-use cells left out), its summed cell area and its gate netlist as a SPICE subckt over
the kit's transistor netlists of the hd cells; and OpenROAD-flow-scripts' whole flow (its own synthesis, placement
and routing), its areas and its final GDS."""
from __future__ import annotations

import json
import re
import subprocess
import tempfile
from pathlib import Path

from .checks.kit import flow_home, kit_file, require, tool_env
from .netlist.spice import bus_bits

DONT_USE = ("*lpflow*", "*probe*")     # as ORFS's sky130hd platform (config.mk DONT_USE_CELLS)
POWER = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def hd_liberty() -> Path:
    return require(kit_file("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))


def hd_spice() -> Path:
    return require(kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))


def synthesize(ref: Path, cell: str) -> dict:
    """{'area_um2', 'cells', 'by_cell', 'verilog'}: Yosys synth + abc onto hd, `stat -liberty`."""
    lib = hd_liberty()
    dont = " ".join(f"-dont_use {p}" for p in DONT_USE)
    with tempfile.TemporaryDirectory(prefix="lucar-hd.") as tmp:
        script = (f"read_verilog {ref.resolve()}; synth -top {cell} -flatten; abc -liberty {lib} {dont}; "
                  f"opt_clean; stat -liberty {lib}; write_verilog -noattr hd.v")
        p = subprocess.run(["yosys", "-p", script], cwd=tmp, env=tool_env(), capture_output=True, text=True, timeout=600)
        netlist = (Path(tmp) / "hd.v").read_text() if (Path(tmp) / "hd.v").exists() else ""
    area = re.search(r"Chip area for module '\\?\w+': ([\d.]+)", p.stdout)
    if p.returncode or not area or not netlist:
        raise RuntimeError(f"yosys synthesis of {ref} onto hd failed:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    by_cell = {m.group(2): int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+[\d.]+\s+(sky130_fd_sc_hd__\w+)",
                                                                    p.stdout, re.M)}
    return {"area_um2": float(area.group(1)), "cells": sum(by_cell.values()), "by_cell": by_cell,
            "verilog": netlist}


def _bits(decl: str) -> list[str]:
    """`[15:0] A` -> A[15] .. A[0]; `B` -> B."""
    m = re.fullmatch(r"\s*\[(\d+):(\d+)\]\s*(\S+)\s*", decl)
    if not m:
        return [decl.strip()]
    return bus_bits(m.group(3), int(m.group(1)), int(m.group(2)))


def _subckt_ports(spice_text: str) -> dict[str, list[str]]:
    text = re.sub(r"\n\+", " ", spice_text)
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}


def to_spice(verilog: str, cell: str) -> str:
    """Yosys's flat gate netlist as `.subckt <cell>` (ports in declaration order, bus bits high to low, then
    VPWR VGND); assigns merge nets, constants tie to the rails."""
    ports = []
    for kind, decl in re.findall(r"^\s*(input|output)\s+([^;]+);", verilog, re.M):
        ports += _bits(decl)
    alias: dict[str, str] = {}

    def root(n: str) -> str:
        while n in alias:
            n = alias[n]
        return n

    for lhs, rhs in re.findall(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", verilog, re.M):
        a, b = root(lhs), root(rhs)
        if a != b:                        # keep a port's name where one side is a port
            alias.update({b: a} if a in ports else {a: b})
    const = {"1'h0": "VGND", "1'b0": "VGND", "1'h1": "VPWR", "1'b1": "VPWR"}
    kit = _subckt_ports(hd_spice().read_text())
    lines = [f".subckt {cell} {' '.join(ports)} VPWR VGND"]
    for master, inst, body in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", verilog, re.M | re.S):
        conns = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))
        nets = []
        for pin in kit[master]:
            n = POWER.get(pin) or conns.get(pin, "").strip()
            nets.append(const.get(n, root(n) if n not in POWER.values() else n))
        lines.append(f"X{inst.strip(chr(92)).strip('_') or inst} {' '.join(nets)} {master}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# no port buffers: the Lucar macros have none, and ORFS's (a clkdlybuf4s50_1, 10 um2, on every port bit) were 40 % of
# RCA16's placed cells and pushed ARB32 past its core (GPL-0301, 138 %)
ORFS_CONFIG = """\
export DESIGN_NAME = {cell}
export DESIGN_NICKNAME = {cell}
export PLATFORM = sky130hd
export VERILOG_FILES = {ref}
export SDC_FILE = {sdc}
export PLACE_DENSITY = {density}
export DONT_BUFFER_PORTS = 1
"""
# combinational: a virtual clock only gives the timing-driven steps their constraint
ORFS_SDC = """\
create_clock -name vclk -period {period}
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
"""
ORFS_UTILIZATION = 50
ORFS_DENSITY = 0.6
ORFS_PERIOD_NS = 10
# the platform's met4 and met5 straps (offset 13.6 um, two at a 15.2 um pitch) need a core of about 29 x 29 um:
# a smaller design gets that square core, at a lower utilisation, and the report says which
ORFS_MIN_CORE_UM = 32.0
ORFS_MARGIN_UM = 5.0


def floorplan(synth_um2: float) -> str:
    """ORFS floorplan variables for a square core at ORFS_UTILIZATION, or the platform's smallest (ORFS snaps it
    to its rows and sites: the utilisation is reported from the core it builds)."""
    side = max((synth_um2 * 100 / ORFS_UTILIZATION) ** 0.5, ORFS_MIN_CORE_UM)
    m = ORFS_MARGIN_UM
    text = (f"export CORE_AREA = {m:.2f} {m:.2f} {m + side:.2f} {m + side:.2f}\n"
            f"export DIE_AREA = 0 0 {2 * m + side:.2f} {2 * m + side:.2f}\n")
    return text


def orfs(ref: Path, cell: str, work: Path) -> dict:
    """OpenROAD-flow-scripts on sky130hd for the reference Verilog: its own Yosys synthesis, then a square core
    from the synthesized area (floorplan), taps, placement, CTS, routing, fill; areas from its finish metrics."""
    flow = flow_home()
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "constraint.sdc").write_text(ORFS_SDC.format(period=ORFS_PERIOD_NS))
    (work / "config.mk").write_text(ORFS_CONFIG.format(cell=cell, ref=ref.resolve(), sdc=work / "constraint.sdc",
                                                       density=ORFS_DENSITY))
    make = ["make", "-C", str(flow), f"DESIGN_CONFIG={work / 'config.mk'}", f"WORK_HOME={work}", f"FLOW_HOME={flow}"]
    base = f"sky130hd/{cell}/base"
    p = subprocess.run([*make, "synth"], env=tool_env(), capture_output=True, text=True, timeout=3600)
    stat = work / "reports" / base / "synth_stat.txt"
    if p.returncode or not stat.exists():
        (work / "orfs.log").write_text(p.stdout + p.stderr)
        raise RuntimeError(f"ORFS synthesis of {ref} failed (rc={p.returncode}); log {work / 'orfs.log'}")
    synth = float(re.search(r"Chip area for module '\\?\w+': ([\d.]+)", stat.read_text()).group(1))
    plan = floorplan(synth)
    with open(work / "config.mk", "a") as f:
        f.write(plan)
    p = subprocess.run(make, env=tool_env(), capture_output=True, text=True, timeout=3600)
    (work / "orfs.log").write_text(p.stdout + p.stderr)
    gds = work / "results" / base / "6_final.gds"
    metrics = {}
    for f in sorted((work / "logs" / base).glob("*.json")) + [work / "reports" / base / "6_finish.json"]:
        if f.exists():
            try:
                metrics.update(json.loads(f.read_text()))
            except json.JSONDecodeError:
                pass
    if p.returncode or not gds.exists():
        raise RuntimeError(f"ORFS on {ref} failed (rc={p.returncode}); log {work / 'orfs.log'}")

    def m(key: str) -> float:
        return float(metrics[key])
    return {"gds": gds, "synth_um2": synth,
            "stdcell_um2": m("finish__design__instance__area__stdcell"), "core_um2": m("finish__design__core__area"),
            "die_um2": m("finish__design__die__area"), "instances": int(m("finish__design__instance__count")),
            "route_drc": int(metrics.get("detailedroute__route__drc_errors", -1)),
            "utilization": 100 * synth / m("finish__design__core__area")}
