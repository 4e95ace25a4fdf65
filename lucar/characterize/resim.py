"""Re-simulation check: one arc per cell, taken from a Liberty file, simulated again by a plain transient deck.

A separate code path from the characterizer (bench.py): the arc, its sense, the function and the grid point all
come from the Liberty under test; the side states are found again by evaluating that Liberty function; the deck
is a netlist-level `.tran` with `.meas` (no .control loop, no alter), one DUT instance per side state with its
own sources and loads, a fixed 2 ps step cap and one long pulse. Checked: the first timing group of the first
output pin, at the middle point of its grid (slew index_1[n//2], load index_2[m//2]); cell_rise, cell_fall,
rise_transition and fall_transition must each lie within TOL = 10 % of the re-simulated value (the worst over the
side states of that sense, as the tables hold). Record: build/<LIB>/resim/<CELL>.json.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..checks.pex import read_subckt
from ..checks.kit import model_lib, write_spiceinit
from ..checks.sim import evaluate
from ..writers.check_record import check_record, write_check
from . import libread

ROOT = Path(__file__).resolve().parents[2]
TOL = 0.10
STEP_PS = 2          # fixed cap on the time step
POWER_NODES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Case:
    cell: str
    output: str
    pin: str
    sense: str
    slew: float            # ns
    load: float            # pF
    table: dict[str, float]
    states: list[dict[str, int]]


def pick(lib: libread.Group, cell: str) -> Case | None:
    """The checked arc of `cell` in `lib`, or None when the cell has no timing."""
    c = lib.one("cell", cell)
    inputs = sorted(p.name for p in c.sub("pin") if p.attrs.get("direction") == "input")
    for out in sorted(c.sub("pin"), key=lambda p: p.name):
        if not out.sub("timing"):
            continue
        t = out.sub("timing")[0]
        pin, sense = t.attrs["related_pin"], t.attrs["timing_sense"]
        tabs = {k: libread.table(t.one(k)) for k in KINDS}
        ref = tabs["cell_rise"]
        i, j = len(ref.index_1) // 2, len(ref.index_2) // 2
        func = out.attrs["function"]
        others = [p for p in inputs if p != pin]
        states = []
        for k in range(2 ** len(others)):
            env = {p: (k >> n) & 1 for n, p in enumerate(others)}
            lo, hi = evaluate(func, {**env, pin: 0}), evaluate(func, {**env, pin: 1})
            if lo != hi and (hi == 1) == (sense == "positive_unate"):
                states.append(env)
        return Case(cell, out.name, pin, sense, ref.index_1[i], ref.index_2[j],
                    {k: tab.values[i][j] for k, tab in tabs.items()}, states)
    return None


def corner_of(lib: libread.Group) -> tuple[str, float, float]:
    """(model corner, vdd, temperature) from the Liberty's operating conditions."""
    oc = lib.one("operating_conditions")
    return oc.name.split("_")[0], float(oc.attrs["voltage"]), float(oc.attrs["temperature"])


def deck(case: Case, rc_spice: Path, vdd: float, temp: float, model: str) -> str:
    ports = read_subckt(rc_spice, case.cell)[0]
    ramp = case.slew / 0.6                     # ns, 0-100 % of a 20-80 % slew
    t_rise, width = 1.0, 2 * ramp + 5.0        # ns: the middle load settles well within 5 ns
    stop = t_rise + 2 * width
    models = model_lib()
    lines = [f"* re-simulation of {case.cell} {case.pin}->{case.output}", f".lib {models} {model}",
             f".include {rc_spice.resolve()}", f".temp {temp}", f"vsup vdd 0 {vdd}"]
    meas = []
    rising_in = "positive" in case.sense
    for s, env in enumerate(case.states):
        def node(p: str) -> str:
            return POWER_NODES.get(p, f"n{s}_{p.lower()}")
        lines.append(f"xd{s} {' '.join(node(p) for p in ports)} {case.cell}")
        for p, v in env.items():
            lines.append(f"vs{s}_{p.lower()} {node(p)} 0 {vdd * v}")
        lines.append(f"vin{s} {node(case.pin)} 0 pulse(0 {vdd} {t_rise}n {ramp}n {ramp}n {width - ramp}n {2 * stop}n)")
        for p in ports:
            if p not in POWER_NODES and p not in env and p != case.pin:
                lines.append(f"cl{s}_{p.lower()} {node(p)} 0 {case.load}p")
        o, i = node(case.output), node(case.pin)
        for edge, t0 in (("in_rise", 0.0), ("in_fall", t_rise + width - 0.5)):
            out_rise = (edge == "in_rise") == rising_in
            kind = "rise" if out_rise else "fall"
            d_in = "rise" if edge == "in_rise" else "fall"
            lo, hi = (0.2 * vdd, 0.8 * vdd) if out_rise else (0.8 * vdd, 0.2 * vdd)
            meas.append(f".meas tran cell_{kind}_{s} trig v({i}) val={vdd / 2} {d_in}=1 td={t0}n "
                        f"targ v({o}) val={vdd / 2} {kind}=1 td={t0}n")
            meas.append(f".meas tran {kind}_transition_{s} trig v({o}) val={lo} {kind}=1 td={t0}n "
                        f"targ v({o}) val={hi} {kind}=1 td={t0}n")
    lines += meas + [f".tran {STEP_PS}p {stop}n 0 {STEP_PS}p", ".end", ""]
    return "\n".join(lines)


@dataclass
class Result:
    case: Case
    corner: str
    values: dict[str, float]        # re-simulated, ns
    errors: dict[str, float]        # (table - resim) / resim
    ok: bool
    problem: str = ""


def resimulate(case: Case, rc_spice: Path, lib: libread.Group) -> Result:
    model, vdd, temp = corner_of(lib)
    with tempfile.TemporaryDirectory(prefix=f"resim.{case.cell}.") as d:
        write_spiceinit(Path(d))
        Path(d, "deck.spice").write_text(deck(case, rc_spice, vdd, temp, model))
        run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=d, capture_output=True, text=True, timeout=1800,
                             env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = {k.lower(): float(v) * 1e9 for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)}
    values, errors, problems = {}, {}, []
    for k in KINDS:
        got = [found.get(f"{k}_{s}") for s in range(len(case.states))]
        if not got or None in got:
            problems.append(f"{k}: not measured")
            continue
        values[k] = max(got)
        errors[k] = (case.table[k] - values[k]) / values[k]
        if abs(errors[k]) > TOL:
            problems.append(f"{k}: table {case.table[k]:.5f} ns vs re-simulated {values[k]:.5f} ns "
                            f"({100 * errors[k]:+.1f} %)")
    if run.returncode != 0:
        problems.insert(0, f"ngspice rc={run.returncode}")
    return Result(case, model, values, errors, not problems, "; ".join(problems))


def check(lib_file: Path, lib_name: str, cell: str, build: Path) -> Result | None:
    lib = libread.read(lib_file)
    case = pick(lib, cell)
    if case is None:
        return None
    return resimulate(case, build / lib_name / "pex" / f"{cell}_rc.spice", lib)


def record(cell: str, lib_files: list[Path], results: list[Result | None]) -> dict:
    ok = all(r is None or r.ok for r in results)
    parts = []
    for r in results:
        if r is None:
            continue
        worst = max(abs(e) for e in r.errors.values()) if r.errors else float("nan")
        parts.append(f"{r.corner} {r.case.pin}->{r.case.output} worst {100 * worst:.1f} %"
                     + ("" if r.ok else f" FAIL {r.problem}"))
    summary = "; ".join(parts) or "no timing arcs"
    corners = [None if r is None else {"corner": r.corner, "output": r.case.output, "pin": r.case.pin,
                                       "sense": r.case.sense, "slew_ns": r.case.slew, "load_pf": r.case.load,
                                       "states": r.case.states, "table": r.case.table, "resim": r.values,
                                       "relative_error": r.errors, "problem": r.problem} for r in results]
    return check_record(cell, "resim", ok, summary,
                        {"tolerance": TOL, "libs": [str(p) for p in lib_files], "corners": corners})


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.characterize.resim", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--liberty", type=Path, action="append",
                    help="Liberty file(s) to check; default views/lib/<LIB>__*.lib (tt and ss)")
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    a = ap.parse_args(argv)
    files = a.liberty or sorted((ROOT / "views" / "lib").glob(f"{a.lib}__*.lib"))
    results = [check(f, a.lib, a.cell, a.build) for f in files]
    rec = record(a.cell, files, results)
    write_check(a.build / a.lib / "resim" / f"{a.cell}.json", rec)
    print(f"RESIM {a.cell} {rec['summary']} {'ok' if rec['ok'] else 'FAIL'}")
    return 0 if rec["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
