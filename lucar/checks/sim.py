"""ngspice check of each cell's R+C extraction (build/<LIB>/pex/<CELL>_rc.spice) against its function.

Corners: tt at 1.80 V, 25 C and ss at 1.60 V, 100 C, models from
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`, the kit's spinit as `.spiceinit`.
One ngspice run per cell and corner, so the models load once. VPB is tied to VPWR and VNB to VGND.

- kind "logic": one transient steps through every input combination (binary count order). Inputs are PWL
  sources with 50 ps edges, each combination is held STEP_NS = 2 ns, each output drives LOAD_FF = 5 fF to
  VGND. Each output is measured at the end of each step and must be within TOL = 10 % of VDD of the rail its
  `function` (design/<LIB>/cells.toml) gives for that combination.
- kind "tie": DC operating point with TIE_LOAD_UA = 10 uA drawn from each output towards the opposite rail
  (a tie-high output sinks to VGND, a tie-low output is fed from VPWR); the output must be within 10 % of VDD
  of its rail.
- kind "tap" / "fill": DC operating point; the current from the VPWR (and VPB) supply must be below
  LEAK_NA = 1 nA.
A corner also fails if ngspice fails, warns of a singular matrix (a floating node, such as a gate cut off
from its driver: its level is undefined, so no value is trusted) or a measurement is missing. Pass = every corner passes.
Inputs and outputs are the subckt ports that are not power, directions from the `*.PININFO` line of the
cell's xschem netlist (build/<LIB>/netlist/<CELL>.spice).
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import run_main
from ..row import load_cells
from ..writers.atomic import write_atomic
from ..writers.check_record import check_record, write_check
from .kit import model_lib, tool_env, write_spiceinit
from .pex import read_subckt

POWER = ("VPWR", "VGND", "VPB", "VNB")
SUPPLY_NODE = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
STEP_NS = 2.0
EDGE_PS = 50.0
LOAD_FF = 5.0
TOL = 0.10
TIE_LOAD_UA = 10.0
LEAK_NA = 1.0


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


CORNERS = (Corner("tt", 1.80, 25.0), Corner("ss", 1.60, 100.0))


# ---- the function evaluator: Verilog subset ! ~ & ^ | ?: ( ) 1'b0 1'b1 and pin names -------------------------

TOKEN = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_][A-Za-z0-9_]*)|([!~&|^?:()]))")


def tokenize(expr: str) -> list[str]:
    tokens, pos = [], 0
    expr = expr.rstrip()
    while pos < len(expr):
        m = TOKEN.match(expr, pos)
        if not m:
            raise ValueError(f"bad character at {pos} in {expr!r}")
        tokens.append(m.group(m.lastindex))
        pos = m.end()
    return tokens


class _Parser:
    """Recursive descent by Verilog precedence: unary ! ~, then &, ^, |, then ?: (right-associative)."""

    def __init__(self, expr: str):
        self.expr, self.tokens, self.i = expr, tokenize(expr), 0

    def peek(self) -> str | None:
        return self.tokens[self.i] if self.i < len(self.tokens) else None

    def take(self, want: str | None = None) -> str:
        tok = self.peek()
        if tok is None or (want is not None and tok != want):
            raise ValueError(f"expected {want or 'an operand'} at token {self.i} in {self.expr!r}")
        self.i += 1
        return tok

    def parse(self):
        tree = self.ternary()
        if self.peek() is not None:
            raise ValueError(f"unexpected {self.peek()!r} in {self.expr!r}")
        return tree

    def ternary(self):
        cond = self.binary(0)
        if self.peek() != "?":
            return cond
        self.take("?")
        a = self.ternary()
        self.take(":")
        return ("?", cond, a, self.ternary())

    LEVELS = ("|", "^", "&")

    def binary(self, level: int):
        if level == len(self.LEVELS):
            return self.unary()
        op = self.LEVELS[level]
        tree = self.binary(level + 1)
        while self.peek() == op:
            self.take(op)
            tree = (op, tree, self.binary(level + 1))
        return tree

    def unary(self):
        tok = self.take()
        if tok in ("!", "~"):
            return ("!", self.unary())
        if tok == "(":
            tree = self.ternary()
            self.take(")")
            return tree
        if tok.startswith("1'b"):
            return ("const", int(tok[-1]))
        if re.fullmatch(r"[A-Za-z_]\w*", tok):
            return ("pin", tok)
        raise ValueError(f"unexpected {tok!r} in {self.expr!r}")


def parse(expr: str):
    return _Parser(expr).parse()


def pins(expr: str) -> set[str]:
    def walk(t):
        if t[0] == "pin":
            return {t[1]}
        return set().union(*(walk(c) for c in t[1:] if isinstance(c, tuple)))
    return walk(parse(expr))


def evaluate(expr: str, env: dict[str, int]) -> int:
    def ev(t) -> int:
        op = t[0]
        if op == "const":
            return t[1]
        if op == "pin":
            if t[1] not in env:
                raise KeyError(f"pin {t[1]} of {expr!r} has no value")
            return env[t[1]] & 1
        if op == "!":
            return 1 - ev(t[1])
        if op == "?":
            return ev(t[2]) if ev(t[1]) else ev(t[3])
        a, b = ev(t[1]), ev(t[2])
        return {"&": a & b, "|": a | b, "^": a ^ b}[op]
    return ev(parse(expr))


# ---- cell description --------------------------------------------------------------------------------------------

@dataclass
class CellSpec:
    cell: str
    kind: str
    ports: list[str]  # subckt order of the extracted netlist
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]


def pininfo(netlist: Path, cell: str) -> dict[str, str]:
    ports, body = read_subckt(netlist, cell)
    for line in body:
        if line.startswith("*.PININFO"):
            return dict(w.rsplit(":", 1) for w in line.split()[1:])
    raise ValueError(f"{netlist}: subckt {cell} has no *.PININFO line")


def cell_spec(cell: str, rc_spice: Path, netlist: Path, cells_toml: Path,
              function: dict[str, str] | None = None) -> CellSpec:
    entry = load_cells(cells_toml).get(cell)
    if entry is None:
        raise ValueError(f"{cell} is not in {cells_toml} nor in a {cell}.toml beside it")
    ports, _ = read_subckt(rc_spice, cell)
    dirs = pininfo(netlist, cell)
    signal = [p for p in dirs if p not in POWER]
    inputs = [p for p in signal if dirs[p] == "I"]
    outputs = [p for p in signal if dirs[p] == "O"]
    if other := [p for p in signal if p not in inputs + outputs]:
        raise ValueError(f"{cell}: pins {other} are neither input nor output")
    if missing := [p for p in signal if p not in ports]:
        raise ValueError(f"{cell}: extracted subckt lacks pins {missing}")
    function = dict(entry.function if function is None else function)
    kind = entry.kind
    if kind in ("logic", "tie") and sorted(function) != sorted(outputs):
        raise ValueError(f"{cell}: function outputs {sorted(function)} != netlist outputs {sorted(outputs)}")
    for out, expr in function.items():
        if extra := pins(expr) - set(inputs):
            raise ValueError(f"{cell}: function of {out} uses {sorted(extra)}, not inputs")
    return CellSpec(cell=cell, kind=kind, ports=ports, inputs=inputs, outputs=outputs, function=function)


# ---- decks -------------------------------------------------------------------------------------------------------

@dataclass
class Probe:
    name: str      # ngspice vector name
    label: str     # what it is, for the report
    target: float  # expected value
    tol: float     # allowed |value - target| (logic/tie) or bound on |value| (supply)


def _node(port: str) -> str:
    return SUPPLY_NODE.get(port, port.lower())


def _header(spec: CellSpec, corner: Corner, rc_spice: Path) -> list[str]:
    lib = model_lib()
    return [f"* {spec.cell} {spec.kind} check, corner {corner.name}",
            f".lib {lib} {corner.name}",
            f".include {rc_spice.resolve()}",
            f".temp {corner.temp}",
            f"VVPWR vpwr 0 {corner.vdd}",
            "VVGND vgnd 0 0",
            f"XDUT {' '.join(_node(p) for p in spec.ports)} {spec.cell}"]


def combinations(inputs: list[str]) -> list[dict[str, int]]:
    n = len(inputs)
    return [{p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)} for k in range(2 ** n)]


def logic_deck(spec: CellSpec, corner: Corner, rc_spice: Path) -> tuple[str, list[Probe], list[dict]]:
    steps = combinations(spec.inputs)
    step, edge = STEP_NS * 1e-9, EDGE_PS * 1e-12
    lines = _header(spec, corner, rc_spice)
    for p in spec.inputs:
        pts = [(0.0, steps[0][p])]
        for k in range(1, len(steps)):
            if steps[k][p] != steps[k - 1][p]:
                pts += [(k * step, steps[k - 1][p]), (k * step + edge, steps[k][p])]
        pwl = " ".join(f"{t:.4g} {v * corner.vdd:g}" for t, v in pts)
        lines.append(f"V{p} {p.lower()} 0 PWL({pwl})")
    lines += [f"C{o} {o.lower()} vgnd {LOAD_FF}f" for o in spec.outputs]
    end = len(steps) * step
    probes, ctl = [], []
    for k, env in enumerate(steps):
        at = (k + 1) * step - 1e-12  # end of the step, before the next edge
        for o in spec.outputs:
            name = f"m_{o.lower()}_{k}"
            probes.append(Probe(name, f"{o}@{_fmt(env)}", evaluate(spec.function[o], env) * corner.vdd,
                                TOL * corner.vdd))
            ctl.append(f"meas tran {name} find v({o.lower()}) at={at:.6g}")
    lines += [f".tran 2p {end:.6g}", ".control", "run", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), probes, steps


def tie_deck(spec: CellSpec, corner: Corner, rc_spice: Path) -> tuple[str, list[Probe], list[dict]]:
    lines = _header(spec, corner, rc_spice)
    probes, ctl = [], []
    for o in spec.outputs:
        level = evaluate(spec.function[o], {})
        # the load pulls towards the opposite rail
        lines.append(f"IL{o} {o.lower()} vgnd {TIE_LOAD_UA}u" if level else f"IL{o} vpwr {o.lower()} {TIE_LOAD_UA}u")
        probes.append(Probe(f"m_{o.lower()}", f"{o} under {TIE_LOAD_UA:g} uA", level * corner.vdd, TOL * corner.vdd))
        ctl += [f"let m_{o.lower()} = v({o.lower()})", f"print m_{o.lower()}"]
    lines += [".control", "op", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), probes, []


def supply_deck(spec: CellSpec, corner: Corner, rc_spice: Path) -> tuple[str, list[Probe], list[dict]]:
    lines = _header(spec, corner, rc_spice)
    lines += [".control", "op", "let m_idd = -i(vvpwr)", "print m_idd", ".endc", ".end", ""]
    return "\n".join(lines), [Probe("m_idd", "VPWR supply current", 0.0, LEAK_NA * 1e-9)], []


DECKS = {"logic": logic_deck, "tie": tie_deck, "tap": supply_deck, "fill": supply_deck}


def _fmt(env: dict[str, int]) -> str:
    return ",".join(f"{k}={v}" for k, v in env.items()) or "-"


# ---- running -----------------------------------------------------------------------------------------------------

@dataclass
class CornerResult:
    corner: Corner
    ok: bool
    seconds: float
    failures: list[str] = field(default_factory=list)
    values: dict[str, float] = field(default_factory=dict)

    def details(self, probes: list[Probe]) -> dict:
        return {"vdd": self.corner.vdd, "temp": self.corner.temp, "ok": self.ok,
                "ngspice_seconds": round(self.seconds, 2), "failures": self.failures,
                "values": {p.label: self.values.get(p.name) for p in probes}}


VALUE = re.compile(r"^(m_\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def run_ngspice(deck: str, rundir: Path) -> tuple[dict[str, float], str, float, int]:
    rundir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(rundir)
    write_atomic(rundir / "deck.spice", deck)
    t0 = time.monotonic()
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=rundir, env=tool_env(), capture_output=True, text=True,
                         timeout=900)
    seconds = time.monotonic() - t0
    log = run.stdout + run.stderr
    write_atomic(rundir / "ngspice.log", log)
    return {k: float(v) for k, v in VALUE.findall(run.stdout)}, log, seconds, run.returncode


def judge(probes: list[Probe], values: dict[str, float], kind: str) -> list[str]:
    fails = []
    for p in probes:
        v = values.get(p.name)
        if v is None:
            fails.append(f"{p.label}: no value")
        elif abs(v - p.target) > p.tol:
            want = f"|I| < {p.tol:.3g} A" if kind in ("tap", "fill") else f"{p.target:.3g} V +- {p.tol:.3g}"
            fails.append(f"{p.label}: {v:.4g}, want {want}")
    return fails


def simulate(spec: CellSpec, corner: Corner, rc_spice: Path, rundir: Path) -> tuple[CornerResult, list[Probe]]:
    deck, probes, _ = DECKS[spec.kind](spec, corner, rc_spice)
    values, log, seconds, rc = run_ngspice(deck, rundir)
    fails = judge(probes, values, spec.kind)
    if rc != 0 or re.search(r"singular matrix|simulation\(s\) aborted|Error:", log, re.I):
        errs = [ln.strip() for ln in log.splitlines() if re.search(r"error|singular|abort", ln, re.I)
                and "error = 7" not in ln]
        fails.insert(0, f"ngspice rc={rc}: {' | '.join(errs[:3]) or 'failed'}")
    return CornerResult(corner, not fails, seconds, fails, values), probes


@dataclass
class SimResult:
    cell: str
    ok: bool
    corners: list[CornerResult]
    record: dict


def check_cell(spec: CellSpec, rc_spice: Path, rundir: Path, corners=CORNERS) -> SimResult:
    with ThreadPoolExecutor(len(corners)) as pool:
        done = list(pool.map(lambda c: simulate(spec, c, rc_spice, rundir / c.name), corners))
    results = [r for r, _ in done]
    ok = all(r.ok for r in results)
    first = next((f"{r.corner.name}: {r.failures[0]}" for r in results if r.failures), "")
    summary = (f"{spec.kind} " + " ".join(f"{r.corner.name}={'ok' if r.ok else 'FAIL'}" for r in results)
               + (f"; {first}" if first else ""))
    record = check_record(spec.cell, "sim", ok, summary,
                          {"kind": spec.kind, "inputs": spec.inputs, "outputs": spec.outputs,
                           "function": spec.function, "netlist": str(rc_spice),
                           "corners": {r.corner.name: r.details(p) for r, p in done}})
    return SimResult(spec.cell, ok, results, record)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="lucar.checks.sim", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--build", default="build")
    ap.add_argument("--design", default="design")
    a = ap.parse_args(argv)
    root = Path(a.build) / a.lib
    rc_spice = root / "pex" / f"{a.cell}_rc.spice"
    spec = cell_spec(a.cell, rc_spice, root / "netlist" / f"{a.cell}.spice", Path(a.design) / a.lib / "cells.toml")
    res = check_cell(spec, rc_spice, root / "sim" / a.cell)
    write_check(root / "sim" / f"{a.cell}.json", res.record)
    for r in res.corners:
        why = f" {r.failures[0]}" + (f" (+{len(r.failures) - 1} more)" if len(r.failures) > 1 else "") \
            if r.failures else ""
        print(f"SIM {a.cell} {r.corner.name} {spec.kind} ngspice={r.seconds:.1f}s {'ok' if r.ok else 'FAIL'}{why}")
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
