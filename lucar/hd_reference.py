"""The comparison point of a macro: Yosys's synthesis of the macro's reference Verilog onto sky130_fd_sc_hd at tt
(ORFS's sky130hd don't-use cells left out), its summed cell area, and its gate netlist as a SPICE subckt over the
kit's transistor netlists of the hd cells (for the carry-delay bench)."""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

DONT_USE = ("*lpflow*", "*probe*")     # as ORFS's sky130hd platform (config.mk DONT_USE_CELLS)
POWER = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def hd_liberty() -> Path:
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
            "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def hd_spice() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def synthesize(ref: Path, cell: str) -> dict:
    """{'area_um2', 'cells', 'by_cell', 'verilog'}: Yosys synth + abc onto hd, `stat -liberty`."""
    lib = hd_liberty()
    dont = " ".join(f"-dont_use {p}" for p in DONT_USE)
    with tempfile.TemporaryDirectory(prefix="lucar-hd.") as tmp:
        script = (f"read_verilog {ref.resolve()}; synth -top {cell} -flatten; abc -liberty {lib} {dont}; "
                  f"opt_clean; stat -liberty {lib}; write_verilog -noattr hd.v")
        p = subprocess.run(["yosys", "-p", script], cwd=tmp, capture_output=True, text=True, timeout=600)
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
    hi, lo, name = int(m.group(1)), int(m.group(2)), m.group(3)
    step = -1 if hi >= lo else 1
    return [f"{name}[{k}]" for k in range(hi, lo + step, step)]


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
