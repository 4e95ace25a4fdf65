"""Carry delay of a macro at the tt and ss corners, by ngspice: the input of its carry path (design/<LIB>/
macros.toml) steps, every other input is held so that the step runs through the whole chain, and the output is
timed at half supply. The Lucar macro is simulated on Magic's R+C extraction of its routed, merged GDS; the hd
synthesis of the same reference Verilog on the kit's transistor netlists of its cells, with no wires (it is not
placed and routed here), so its figure is a lower bound.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .characterize.corners import CORNERS, REF_LOAD_PF, REF_SLEW_NS
from .checks.kit import MAGIC_PRELUDE, model_lib, tool_env, write_spiceinit
from .checks.pex import rc_commands, read_subckt, run_fixed_magic

SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "VDD": "vpwr", "VSS": "0"}   # ORFS: VDD, VSS
PERIOD_NS = 40.0     # the first try; doubled (up to PERIODS times) until the output reaches its rail before each edge
PERIODS = 3
SETTLED = 0.05       # within 5 % of VDD of the rail
STEP_PS = 10     # the ramp is 167 ps; a 16-stage chain switches over nanoseconds


@dataclass(frozen=True)
class CarryPath:
    input: str
    output: str
    hold: dict[str, int]


def carry_paths(design_lib: Path) -> dict[str, CarryPath]:
    data = tomllib.loads((design_lib / "macros.toml").read_text())
    return {cell: CarryPath(v["input"], v["output"], dict(v.get("hold", {}))) for cell, v in data.items()}


def node(port: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", port).lower()


def extract_macro(gds: Path, top: str, out: Path) -> Path:
    """R+C netlist of the flattened macro, subckt `<top>_flat`, written to OUT."""
    with tempfile.TemporaryDirectory(prefix=f"lucar-mpex.{top}.") as tmp:
        work = Path(tmp)
        shutil.copyfile(gds, work / f"{top}.gds")
        (work / "x.tcl").write_text(MAGIC_PRELUDE + "\n".join([
            f"gds read {top}.gds", f"load {top}", "select top cell", f"flatten {top}_flat", f"load {top}_flat",
            "select top cell", *rc_commands(f"{top}_rc.spice"), "quit -noprompt", ""]))
        p = run_fixed_magic(work, "x.tcl", timeout=1200)
        spice = work / f"{top}_rc.spice"
        if not spice.exists():
            raise RuntimeError(f"R+C extraction of {gds} wrote no netlist:\n{p.stdout[-1500:]}{p.stderr[-1500:]}")
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spice, out)
    return out


def deck(netlist: Path, subckt: str, ports: list[str], path: CarryPath, corner, includes: tuple[Path, ...] = (),
         period_ns: float = PERIOD_NS) -> str:
    vdd = corner.vdd
    full = REF_SLEW_NS / 0.6          # 20-80 % slew -> a 0-100 % ramp
    half = period_ns / 2
    lines = [f"* carry delay of {subckt} at {corner.libname}", f".lib {model_lib()} {corner.name}",
             *(f".include {p.resolve()}" for p in includes),
             f".include {netlist.resolve()}", f".temp {corner.temp:g}", f"VVPWR vpwr 0 {vdd:g}",
             f"XDUT {' '.join(SUPPLY.get(p, node(p)) for p in ports)} {subckt}"]
    for p in ports:
        if p in SUPPLY or p == path.output:
            continue
        if p == path.input:
            lines.append(f"VIN {node(p)} 0 PWL(0 0 1n 0 {1 + full:g}n {vdd:g} {half:g}n {vdd:g} "
                         f"{half + full:g}n 0)")
            continue
        base = p.split("[")[0]
        if base not in path.hold:
            continue                  # an output: left to its extracted load
        lines.append(f"V{node(p)} {node(p)} 0 {vdd if path.hold[base] else 0:g}")
    o, i = node(path.output), node(path.input)
    lines += [f"CLOAD {o} 0 {REF_LOAD_PF * 1e3:g}f",
              ".options klu",             # the sparse solver: 3.5x faster on RCA16's R+C netlist, same delays
              f".tran {STEP_PS}p {period_ns:g}n",
              f".meas tran rise TRIG v({i}) VAL={vdd / 2:g} RISE=1 TARG v({o}) VAL={vdd / 2:g} RISE=1",
              f".meas tran fall TRIG v({i}) VAL={vdd / 2:g} FALL=1 TARG v({o}) VAL={vdd / 2:g} FALL=1",
              # the output's level just before the input falls and at the end: each edge must have settled
              f".meas tran high FIND v({o}) AT={half - 0.01:g}n",
              f".meas tran low FIND v({o}) AT={period_ns - 0.01:g}n",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(netlist: Path, subckt: str, path: CarryPath, corner_name: str,
             includes: tuple[Path, ...] = ()) -> dict[str, float]:
    """{'rise_ns', 'fall_ns'} of the carry path; raises when ngspice fails or a delay is not measured."""
    ports, _ = read_subckt(netlist, subckt)
    missing = [p for p in (path.input, path.output) if p not in ports]
    if missing:
        raise ValueError(f"{subckt}: carry path ports {missing} are not among its ports {ports}")
    corner, period = CORNERS[corner_name], PERIOD_NS
    for _ in range(PERIODS):
        with tempfile.TemporaryDirectory(prefix=f"lucar-carry.{subckt}.") as tmp:
            run = Path(tmp)
            write_spiceinit(run)
            (run / "deck.spice").write_text(deck(netlist, subckt, ports, path, corner, includes, period))
            p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, env=tool_env(), capture_output=True,
                               text=True, timeout=1800)
        vals = {k: float(v) for k, v in re.findall(r"^(rise|fall|high|low)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
        if p.returncode or not {"high", "low"} <= set(vals):
            raise RuntimeError(f"{subckt} at {corner_name}: ngspice rc={p.returncode}, measured {vals}\n"
                               f"{p.stdout[-1500:]}{p.stderr[-1500:]}")
        # a chain slower than half the period: the input fell before the output had risen (RCA32 at ss, 24.6 ns
        # in a 40 ns period, was measured right only because its falling wave trailed the rising one)
        if vals["high"] > (1 - SETTLED) * corner.vdd and vals["low"] < SETTLED * corner.vdd:
            if {"rise", "fall"} <= set(vals):
                return {"rise_ns": vals["rise"] * 1e9, "fall_ns": vals["fall"] * 1e9}
            raise RuntimeError(f"{subckt} at {corner_name}: delays not measured, {vals}")
        period *= 2
    raise RuntimeError(f"{subckt} at {corner_name}: the output had not settled before each edge in a {period / 2:g} "
                       f"ns period (levels {vals.get('high')} / {vals.get('low')} V before the input's edges), "
                       f"measured {vals}")
