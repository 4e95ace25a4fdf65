"""NLDM characterization of one cell at one corner: one ngspice run, the models loaded once.

The deck instantiates the R+C extraction (build/<LIB>/pex/<CELL>_rc.spice), every input driven by a PWL source
and every output loaded by a capacitor. Its .control block walks every run x input slew x output load. A run is
one bench (one toggling input under one sensitizing side state, see arcs.py) and one output it sensitizes, the
measured output: that output alone carries the swept load; every other output of the cell carries SIDE_LOAD_PF
(none: its own pin's capacitance only), since NLDM indexes an arc by its own output's load alone. A bench that
sensitizes two outputs therefore runs twice. `alter` sets the sources and loads, `tran` runs one rising then one
falling input ramp and `wrdata` keeps the waves, from which waves.py takes per window the measured output's 50 %
delay and 20-80 % transition, every sensitized output's level at the window's end (settling), the VPWR supply
charge and the input charge. Points whose outputs did not settle within 2 % of VDD run again, in a second run,
with longer windows. `op` per input state gives the leakage.

A table holds for any load on the cell's other outputs only if no output net drives a gate inside the cell
(HA_1's COUT was once NOR(SUM, nor): 4x slower with SUM at 60 fF than the table made with SUM unloaded).
`load_spec` refuses a multi-output cell whose netlist has one, naming the output and the device.

Conventions as in the kit's hd Liberty: the input ramp's 20-80 % time is the table slew (a linear 0-100 % ramp
of slew / 0.6); internal energy of a window is the supply energy minus 1/2 C VDD^2 of the external loads; where
a bench switches several outputs, the part that grows with the measured output's load is that output's and the
rest (at the grid's smallest load) is shared equally between the outputs that switch; input capacitance is the
input charge / VDD, averaged over all points of the input's runs. A table entry of an arc is the worst (max) over
the arc's side states; an energy entry is the mean. Results: build/<LIB>/char/<corner>/<CELL>.json.
"""
from __future__ import annotations

import argparse
import json
import re
import resource
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..checks.kit import model_lib, tool_env, write_spiceinit
from ..checks.pex import read_subckt
from ..checks.sim import POWER, SUPPLY_NODE, combinations, pininfo
from ..errors import run_main
from ..netlist.spice import read_spice
from ..row import load_cells
from ..writers.atomic import write_atomic
from . import arcs as arcs_mod
from .corners import CORNERS, Corner, Grid, grid
from .waves import cross, integral, read_wrdata, value_at

ROOT = Path(__file__).resolve().parents[2]
SLEW_LO, SLEW_HI = 0.2, 0.8        # slew thresholds (fraction of VDD)
START_NS = 0.05                    # first input edge
SETTLE_NS = 0.5                    # wait after the ramp at zero load ...
SETTLE_NS_PER_PF = 100.0           # ... plus this per pF of load (a weak output at ss; points that do not
                                   # settle run again with longer windows)
SIDE_LOAD_PF = 0.0                 # on every output but the measured one (the README states it)
SETTLE_TOL = 0.02                  # output within 2 % of VDD of its rail at the end of a window
RUNS, RETRY_FACTOR = 3, 3.0         # points that did not settle run again with windows this much longer
# the time step cap follows the input ramp and the load's part of the settling time; against a fixed 2 ps cap
# the INV_1 tt tables differ by < 1.3 % (the largest at a 15 ps delay) and the energies by < 0.6 %. The ramp's
# part is at most STEP_EDGE: behind a gain stage a light output switches in some 20 ps however slow the input
# (HA_1's SUM fall at 1.5 ns slew, 0.5 fF: 24.2 ps; a 25 ps cap, ramp / 100, made it 33.0 ps). HA_1 and GRANT_1
# at tt and ss with 4 ps lie within 1 % of their tables with 2 ps, in 3/4 of the time
STEP_PER_RAMP, STEP_PER_LOAD_SETTLE, STEP_MIN, STEP_MAX, STEP_EDGE = 100, 100, 1e-12, 100e-12, 4e-12


@dataclass
class Spec:
    cell: str
    kind: str
    hd: str
    ports: list[str]        # subckt order of the extraction
    inputs: list[str]
    outputs: list[str]
    power: list[str]        # power pins of the cell (pg_pins)
    function: dict[str, str]


def load_spec(lib: str, cell: str, build: Path, design: Path = ROOT / "design", extracted: bool = True) -> Spec:
    """Pins and directions from the xschem netlist; port order from the R+C extraction when `extracted`
    (the deck instantiates it), else from the netlist."""
    rc = load_cells(design / lib / "cells.toml")[cell]
    netlist = build / lib / "netlist" / f"{cell}.spice"
    dirs = pininfo(netlist, cell)
    from_rc = extracted and rc.kind not in ("tap", "fill")
    ports = read_subckt(rc_path(build, lib, cell) if from_rc else netlist, cell)[0]
    signal = [p for p in dirs if p not in POWER]
    inputs = [p for p in signal if dirs[p] == "I"]
    outputs = [p for p in signal if dirs[p] == "O"]
    if rc.kind in ("logic", "tie") and sorted(rc.function) != sorted(outputs):
        raise ValueError(f"{cell}: function outputs {sorted(rc.function)} != netlist outputs {sorted(outputs)}")
    if len(outputs) > 1:
        refuse_output_gates(netlist, cell, outputs)
    return Spec(cell, rc.kind, rc.hd, ports, inputs, outputs, [p for p in dirs if p in POWER], dict(rc.function))


def output_gates(netlist: Path, cell: str, outputs: list[str]) -> list[tuple[str, str, int]]:
    """(output, device, line) for every transistor inside `cell` whose gate is an output net."""
    sub = read_spice(netlist).get(cell)
    return [(i.nets[1], i.name, i.line) for i in sub.instances
            if len(i.nets) == 4 and "fet" in i.cell and i.nets[1] in outputs]


def refuse_output_gates(netlist: Path, cell: str, outputs: list[str]) -> None:
    """A multi-output cell whose output drives a gate inside it has arcs that depend on that output's load, which
    a table indexed by the arc's own output load cannot hold: no Liberty is made for it."""
    found = output_gates(netlist, cell, outputs)
    if found:
        where = "; ".join(f"output {o} drives the gate of {d} ({netlist}:{ln})" for o, d, ln in found)
        raise ValueError(f"{cell}: {where}: its other outputs' delays would depend on the load on {found[0][0]}, "
                         "which NLDM cannot index; drive other logic from an internal node instead")


def rc_path(build: Path, lib: str, cell: str) -> Path:
    return build / lib / "pex" / f"{cell}_rc.spice"


def result_path(build: Path, lib: str, corner: str, cell: str) -> Path:
    return build / lib / "char" / corner / f"{cell}.json"


# ---- the deck --------------------------------------------------------------------------------------------------

def _src(pin: str) -> str:
    return f"vi_{pin.lower()}"


def _load(out: str) -> str:
    return f"cl_{out.lower()}"


def _g(v: float) -> str:
    return f"{v:.6g}"


def _pwl(points: list[tuple[float, float]]) -> str:
    return "[ " + " ".join(f"{_g(t)} {_g(v)}" for t, v in points) + " ]"


@dataclass(frozen=True)
class Window:
    start: float   # s
    end: float


def windows(slew_ns: float, load_pf: float, stretch: float) -> tuple[float, Window, Window]:
    ramp = slew_ns / (SLEW_HI - SLEW_LO) * 1e-9
    half = ramp + stretch * (SETTLE_NS + SETTLE_NS_PER_PF * load_pf) * 1e-9
    t0 = START_NS * 1e-9
    return ramp, Window(t0, t0 + half), Window(t0 + half, t0 + 2 * half)


def header(spec: Spec, corner: Corner, rc_spice: Path) -> list[str]:
    lib = model_lib()
    lines = [f"* {spec.cell} characterization, corner {corner.libname}",
             f".lib {lib} {corner.name}", f".include {rc_spice.resolve()}", f".temp {corner.temp:g}",
             f"VVPWR vpwr 0 {corner.vdd:g}", "VVGND vgnd 0 0",
             f"XDUT {' '.join(SUPPLY_NODE.get(p, p.lower()) for p in spec.ports)} {spec.cell}"]
    lines += [f"{_src(p)} {p.lower()} 0 PWL(0 0 1 0)" for p in spec.inputs]
    lines += [f"{_load(o)} {o.lower()} vgnd 1f" for o in spec.outputs]
    return lines


def name(r: int, i: int, j: int, what: str) -> str:
    return f"m{r}_{i}_{j}_{what}"


@dataclass(frozen=True)
class Run:
    b: int                   # the bench's index in arcs.benches(...)
    bench: arcs_mod.Bench
    output: str              # the measured output, the only one that carries the swept load


def runs(spec: Spec) -> list[Run]:
    """One run per bench and output it sensitizes, in bench order."""
    return [Run(b, bench, o) for b, bench in enumerate(arcs_mod.benches(spec.inputs, spec.function))
            for o, _ in bench.outputs]


Point = tuple[int, int, int]          # run, slew index, load index


def deck(spec: Spec, corner: Corner, g: Grid, rc_spice: Path, stretch: dict[Point, float],
         leakage: bool = True) -> str:
    """The deck for every point in `stretch` (point -> window stretch), with the leakage states if `leakage`."""
    vdd = corner.vdd
    ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for k, env in enumerate(combinations(spec.inputs) if leakage and spec.inputs else [{}] if leakage else []):
        ctl += [f"alter @{_src(p)}[pwl] = {_pwl([(0, v * vdd), (1, v * vdd)])}" for p, v in env.items()]
        ctl += ["op", f"let leak{k} = -i(vvpwr) * {vdd:g}", f"print leak{k}"]
    for r, run in enumerate(runs(spec)):
        points = sorted(p for p in stretch if p[0] == r)
        if points:
            ctl += [f"alter @{_src(p)}[pwl] = {_pwl([(0, v * vdd), (1, v * vdd)])}" for p, v in run.bench.side]
        for _, i, j in points:
            ctl += transient(spec, run.bench, run.output, r, i, j, g, vdd, stretch[(r, i, j)])
    return "\n".join(header(spec, corner, rc_spice) + ctl + [".endc", ".end", ""])


def transient(spec: Spec, bench: arcs_mod.Bench, measured: str, r: int, i: int, j: int, g: Grid, vdd: float,
              stretch: float) -> list[str]:
    """alter + tran + wrdata of one point: the input rises, settles, falls, settles; `measured` carries the
    load, every other output SIDE_LOAD_PF."""
    src = _src(bench.pin)
    slew, load = g.slews[i], g.loads[j]
    ramp, up, down = windows(slew, load, stretch)
    ctl = [f"alter @{src}[pwl] = " + _pwl([(0, 0), (up.start, 0), (up.start + ramp, vdd),
                                          (down.start, vdd), (down.start + ramp, 0)])]
    ctl += [f"alter @{_load(o)}[capacitance] = {_g((load if o == measured else SIDE_LOAD_PF) * 1e-12)}"
            for o in spec.outputs]
    tmax = step_cap(ramp, load)
    ctl.append(f"tran {_g(tmax)} {_g(down.end)} 0 {_g(tmax)}")
    vecs = [f"v({bench.pin.lower()})"] + [f"v({o.lower()})" for o, _ in bench.outputs] + ["i(vvpwr)", f"i({src})"]
    ctl.append(f"wrdata {wave_file(r, i, j)} {' '.join(vecs)}")
    return ctl


def step_cap(ramp: float, load: float) -> float:
    """The transient's step cap (s) for an input ramp (s) into a load (pF)."""
    by_ramp = min(ramp / STEP_PER_RAMP, STEP_EDGE)
    return min(max(by_ramp, SETTLE_NS_PER_PF * load * 1e-9 / STEP_PER_LOAD_SETTLE, STEP_MIN), STEP_MAX)


def wave_file(r: int, i: int, j: int) -> str:
    return f"w{r}_{i}_{j}.txt"


def measure(spec: Spec, corner: Corner, g: Grid, rundir: Path, stretch: dict[Point, float]) -> dict[str, float]:
    """Per point and window: the measured output's 50 % delay (d) and 20-80 % transition (t), every sensitized
    output's level at the window's end (s), supply charge (e) and input charge (q), named as name(r, i, j, what).
    A point whose waves are missing or whose crossings are not found leaves those names out."""
    vdd, out = corner.vdd, {}
    rs = runs(spec)
    for (r, i, j), st in stretch.items():
        path = rundir / wave_file(r, i, j)
        if not path.exists():
            continue
        wv = read_wrdata(path)
        t, bench, measured = wv.time, rs[r].bench, rs[r].output
        ramp, up, down = windows(g.slews[i], g.loads[j], st)
        if not t or t[-1] < float(_g(down.end)) * (1 - 1e-9):
            continue                                  # the transient stopped early (tstop as written in the deck)
        vin = wv[f"v({bench.pin.lower()})"]
        for w, (win, in_rise) in enumerate(((up, True), (down, False))):
            out[name(r, i, j, f"e{w}")] = integral(t, wv["i(vvpwr)"], win.start, win.end)
            out[name(r, i, j, f"q{w}")] = integral(t, wv[f"i({_src(bench.pin)})"], win.start, win.end)
            t_in = cross(t, vin, vdd / 2, in_rise, win.start)
            for o, sense in bench.outputs:
                ol, v = o.lower(), wv[f"v({o.lower()})"]
                rise = in_rise == (sense == "positive")
                out[name(r, i, j, f"s{w}{ol}")] = value_at(t, v, win.end - 1e-12)
                if o != measured:
                    continue
                t_out = cross(t, v, vdd / 2, rise, win.start)
                first, second = (SLEW_LO, SLEW_HI) if rise else (SLEW_HI, SLEW_LO)
                lo, hi = (cross(t, v, f * vdd, rise, win.start) for f in (first, second))
                if None not in (t_in, t_out):
                    out[name(r, i, j, f"d{w}{ol}")] = t_out - t_in
                if None not in (lo, hi):
                    out[name(r, i, j, f"t{w}{ol}")] = hi - lo
    return out


# ---- running and reducing -----------------------------------------------------------------------------------------

VALUE = re.compile(r"^(leak\d+)\s*=\s*([-+0-9.eE]+)", re.M)


def run_ngspice(text: str, rundir: Path) -> tuple[dict[str, float], str, float, float]:
    rundir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(rundir)
    write_atomic(rundir / "deck.spice", text)
    t0, cpu0 = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    env = tool_env(OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=rundir, capture_output=True, text=True,
                         timeout=3600, env=env)
    seconds = time.monotonic() - t0
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0
    log = run.stdout + run.stderr
    write_atomic(rundir / "ngspice.log", log)
    problems = [ln.strip() for ln in log.splitlines() if re.search(r"singular matrix|timestep too small", ln, re.I)
                and not _at_stop(ln, text)]
    if run.returncode != 0 or problems:
        raise RuntimeError(f"ngspice rc={run.returncode} in {rundir}: {' | '.join(problems[:3])}")
    return {k.lower(): float(v) for k, v in VALUE.findall(run.stdout)}, log, seconds, cpu


STOP_TOL = 1e-15


def _at_stop(line: str, deck_text: str) -> bool:
    """ngspice gives up on the last step of a transient when rounding leaves a sliver (1e-22 s) before tstop;
    every point is then already computed, so that message is harmless. Any other abort is not."""
    m = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", line)
    if not m:
        return False
    stops = [float(x) for x in re.findall(r"^tran \S+ (\S+)", deck_text, re.M)]
    return any(abs(float(m.group(1)) - t) < STOP_TOL for t in stops)


def unsettled(spec: Spec, corner: Corner, vals: dict[str, float], points: list[Point]) -> list[Point]:
    """Points where an output missed its rail at the end of a window (or was not measured)."""
    rs = runs(spec)
    bad = []
    for r, i, j in points:
        for w in (0, 1):
            for o, sense in rs[r].bench.outputs:
                rising = (w == 0) == (sense == "positive")
                level = vals.get(name(r, i, j, f"s{w}{o.lower()}"))
                if level is None or abs(level - (corner.vdd if rising else 0.0)) > SETTLE_TOL * corner.vdd:
                    bad.append((r, i, j))
    return sorted(set(bad))


def reduce(spec: Spec, corner: Corner, g: Grid, vals: dict[str, float]) -> dict:
    """Tables per arc, input capacitances and leakage from the measured values."""
    vdd = corner.vdd
    benches = arcs_mod.benches(spec.inputs, spec.function)
    n, m = len(g.slews), len(g.loads)

    def get(key: str) -> float:
        if key not in vals:
            raise KeyError(f"{spec.cell} {corner.name}: measurement {key} missing (see ngspice.log)")
        return vals[key]

    # per bench, point, window and measured output (one run): delay, transition, energy; input charge per run
    caps: dict[str, dict[str, list[float]]] = {p: {"rise": [], "fall": []} for p in spec.inputs}
    meas: dict[tuple[int, int, int, int, str], dict[str, float]] = {}
    for r, run in enumerate(runs(spec)):
        b, bench, o = run.b, run.bench, run.output
        n_sw, ol = len(bench.outputs), o.lower()
        rising_w0 = dict(bench.outputs)[o] == "positive"

        def internal(i: int, j: int, w: int) -> float:
            """The window's internal energy (pJ): supply energy less the external loads' 1/2 C VDD^2 (the
            measured output's swept load, the others' SIDE_LOAD_PF)."""
            e_loads = 0.5 * (g.loads[j] + (n_sw - 1) * SIDE_LOAD_PF) * vdd ** 2
            return -get(name(r, i, j, f"e{w}")) * vdd * 1e12 - e_loads

        for i in range(n):
            for j in range(m):
                for w in (0, 1):
                    q = get(name(r, i, j, f"q{w}"))
                    caps[bench.pin]["rise" if w == 0 else "fall"].append(abs(q) / vdd * 1e12)
                    # what grows with this output's load is its own; the rest (at the grid's smallest load) is
                    # shared equally between the outputs that switch, so the entries of an event's outputs,
                    # each at its own load, add up to the event's internal energy
                    e_int = internal(i, j, w) - (n_sw - 1) / n_sw * internal(i, 0, w)
                    meas[(b, i, j, w, o)] = {"delay": get(name(r, i, j, f"d{w}{ol}")) * 1e9,
                                             "transition": get(name(r, i, j, f"t{w}{ol}")) * 1e9,
                                             "energy": e_int, "rising": (w == 0) == rising_w0}
    out_arcs = []
    for arc in arcs_mod.arcs(spec.inputs, spec.function):
        idx = [b for b, bench in enumerate(benches) if bench.pin == arc.pin and bench.side in arc.states]
        tabs = {}
        for edge in ("rise", "fall"):
            w = 0 if (edge == "rise") == (arc.sense == "positive") else 1
            tabs[f"cell_{edge}"] = [[max(meas[(b, i, j, w, arc.output)]["delay"] for b in idx) for j in range(m)]
                                    for i in range(n)]
            tabs[f"{edge}_transition"] = [[max(meas[(b, i, j, w, arc.output)]["transition"] for b in idx)
                                           for j in range(m)] for i in range(n)]
        out_arcs.append({"output": arc.output, "pin": arc.pin, "timing_sense": arc.timing_sense,
                         "states": [dict(s) for s in arc.states], **tabs})
    power = []
    for o in spec.outputs:
        for p in spec.inputs:
            idx = [b for b, bench in enumerate(benches) if bench.pin == p and o in dict(bench.outputs)]
            if not idx:
                continue
            tabs = {}
            for edge, rising in (("rise_power", True), ("fall_power", False)):
                tabs[edge] = [[statistics.fmean(meas[(b, i, j, w, o)]["energy"] for b in idx for w in (0, 1)
                                                if meas[(b, i, j, w, o)]["rising"] == rising)
                               for j in range(m)] for i in range(n)]
            power.append({"output": o, "pin": p, **tabs})
    states = combinations(spec.inputs) if spec.inputs else [{}]
    leakage = [{"when": env, "nw": get(f"leak{k}") * 1e9} for k, env in enumerate(states)]
    return {"arcs": out_arcs, "power": power, "leakage": leakage,
            "capacitance": {p: {e: statistics.fmean(v) if v else 0.0 for e, v in c.items()}
                            for p, c in caps.items()}}


def characterize(spec: Spec, corner: Corner, rc_spice: Path, rundir: Path) -> dict:
    base = {"cell": spec.cell, "kind": spec.kind, "hd": spec.hd, "inputs": spec.inputs, "outputs": spec.outputs,
            "power_pins": spec.power, "function": spec.function,
            "corner": {"name": corner.name, "lib": corner.libname, "vdd": corner.vdd, "temp": corner.temp}}
    if spec.kind in ("tap", "fill"):
        return {**base, "seconds": 0.0, "cpu_seconds": 0.0, "retried": 0}
    g = grid(corner, spec.hd)
    base["grid"] = {"slews": list(g.slews), "loads": list(g.loads), "source": g.source}
    seconds = cpu = 0.0
    todo: dict[Point, float] | None = None        # first run: every point at stretch 1
    vals: dict[str, float] = {}
    every = {(r, i, j): 1.0 for r in range(len(runs(spec))) for i in range(len(g.slews)) for j in range(len(g.loads))}
    for stale in rundir.glob("w*_*_*.txt"):
        stale.unlink()
    for attempt in range(1, RUNS + 1):
        points = todo or every
        got, _, sec, c = run_ngspice(deck(spec, corner, g, rc_spice, points, leakage=todo is None), rundir)
        seconds, cpu = seconds + sec, cpu + c
        vals.update(got)
        vals.update(measure(spec, corner, g, rundir, points))
        late = unsettled(spec, corner, vals, list(points))
        if not late:
            return {**base, **reduce(spec, corner, g, vals), "seconds": round(seconds, 1),
                    "cpu_seconds": round(cpu, 1), "retried": len(todo or {})}
        todo = {p: RETRY_FACTOR ** attempt for p in late}
    raise RuntimeError(f"{spec.cell} {corner.name}: outputs never settled at {len(todo)} points, e.g. {min(todo)}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.characterize", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    a = ap.parse_args(argv)
    corner = CORNERS[a.corner]
    t0 = time.monotonic()
    try:
        spec = load_spec(a.lib, a.cell, a.build)
        res = characterize(spec, corner, rc_path(a.build, a.lib, a.cell), a.build / a.lib / "char" / "run" /
                           f"{a.cell}_{corner.name}")
    except (RuntimeError, KeyError, ValueError) as e:
        print(f"CHAR {a.cell} {corner.name} FAIL {e}")
        return 1
    write_atomic(result_path(a.build, a.lib, corner.name, a.cell), json.dumps(res, indent=1, sort_keys=True) + "\n")
    n_b, n_r = len(arcs_mod.benches(spec.inputs, spec.function)), len(runs(spec))
    pts = n_r * len(res.get("grid", {}).get("slews", [])) * len(res.get("grid", {}).get("loads", []))
    print(f"CHAR {a.cell} {corner.name} {spec.kind} arcs={len(res.get('arcs', []))} benches={n_b} runs={n_r} "
          f"points={pts} "
          f"ngspice={res['seconds']:.1f}s cpu={res['cpu_seconds']:.1f}s wall={time.monotonic() - t0:.1f}s ok")
    return 0


if __name__ == "__main__":
    sys.exit(run_main(main))
