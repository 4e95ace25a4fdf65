"""Re-simulation check: arcs taken from a Liberty file, simulated again by a plain transient deck.

A separate code path from the characterizer (bench.py): the arc, its sense, the function and the grid point all
come from the Liberty under test; the side states are found again by evaluating that Liberty function; the deck
is a netlist-level `.tran` with `.meas` (no .control loop, no alter), per side state one DUT whose input rises and
one whose input falls, each with its own sources and loads, a fixed 2 ps step cap, stopped once every .meas is
found. The measured output carries the table's load; every other output carries the case's side load. Checked:
cell_rise, cell_fall, rise_transition and fall_transition must each lie within TOL = 10 % of the re-simulated value
(the worst over the side states of that sense, as the tables hold), for
- every cell: the first timing group of the first output pin, at the middle point of its grid (slew
  index_1[n//2], load index_2[m//2]), the other outputs unloaded;
- every cell with more than one output (`cross_cases`): every timing group of every output at CROSS_POINTS, once
  with the other outputs unloaded and once with each at the largest load of the grid (hd's max_capacitance,
  beyond the pins' own). NLDM indexes an arc by its own output's load alone, so a table holds only if the arc does
  not depend on what the other outputs carry (HA_1's COUT, once NOR(SUM, nor), was 4x slower with SUM at 60 fF).
Record: build/<LIB>/resim/<CELL>.json.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..checks.kit import model_lib, tool_env, write_spiceinit
from ..checks.pex import read_subckt
from ..checks.sim import evaluate
from ..errors import run_main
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
    side_load: float = 0.0  # pF on every output but the measured one


# grid points (index_1, index_2) of the cross-load check: a fast input into a light load, and the middle
CROSS_POINTS = ((1, 1), (3, 3))


def _case(cell: str, out: libread.Group, t: libread.Group, inputs: list[str], point: tuple[int, int] | None,
          side_load: float) -> Case:
    """The case of timing group `t` of output `out` at grid point `point` (None: the middle one)."""
    pin, sense = t.attrs["related_pin"], t.attrs["timing_sense"]
    tabs = {k: libread.table(t.one(k)) for k in KINDS}
    ref = tabs["cell_rise"]
    i, j = point or (len(ref.index_1) // 2, len(ref.index_2) // 2)
    func = out.attrs["function"]
    others = [p for p in inputs if p != pin]
    states = []
    for k in range(2 ** len(others)):
        env = {p: (k >> n) & 1 for n, p in enumerate(others)}
        lo, hi = evaluate(func, {**env, pin: 0}), evaluate(func, {**env, pin: 1})
        if lo != hi and (hi == 1) == (sense == "positive_unate"):
            states.append(env)
    return Case(cell, out.name, pin, sense, ref.index_1[i], ref.index_2[j],
                {k: tab.values[i][j] for k, tab in tabs.items()}, states, side_load)


def _pins(lib: libread.Group, cell: str) -> tuple[list[str], list[libread.Group]]:
    c = lib.one("cell", cell)
    inputs = sorted(p.name for p in c.sub("pin") if p.attrs.get("direction") == "input")
    outputs = sorted((p for p in c.sub("pin") if p.attrs.get("direction") == "output"), key=lambda p: p.name)
    return inputs, outputs


def pick(lib: libread.Group, cell: str) -> Case | None:
    """The checked arc of `cell` in `lib`, or None when the cell has no timing."""
    inputs, outputs = _pins(lib, cell)
    for out in outputs:
        if out.sub("timing"):
            return _case(cell, out, out.sub("timing")[0], inputs, None, 0.0)
    return None


def cross_cases(lib: libread.Group, cell: str) -> list[Case]:
    """Every arc of a cell with more than one output at CROSS_POINTS, with the other outputs unloaded and at the
    largest load of the grid; none for a cell with one output."""
    inputs, outputs = _pins(lib, cell)
    if len(outputs) < 2:
        return []
    # the grid's largest load, past every pin's max_capacitance: the other outputs at their heaviest tabled load
    heavy = max(libread.table(t.one("cell_rise")).index_2[-1] for o in outputs for t in o.sub("timing"))
    return [_case(cell, out, t, inputs, point, side)
            for out in outputs for t in out.sub("timing") for point in CROSS_POINTS for side in (0.0, heavy)]


def corner_of(lib: libread.Group) -> tuple[str, float, float]:
    """(model corner, vdd, temperature) from the Liberty's operating conditions."""
    oc = lib.one("operating_conditions")
    return oc.name.split("_")[0], float(oc.attrs["voltage"]), float(oc.attrs["temperature"])


def deck(cases: list[Case], rc_spice: Path, vdd: float, temp: float, model: str) -> str:
    """Per case and side state two DUTs, one whose input rises and one whose input falls at t_in, each from its DC
    operating point; ngspice stops once every .meas is found (autostop), so a slow output is timed, not cut off.
    Several cases in one deck load the models (4 s) once; FA_1's transients take about 1 s per case."""
    ports = read_subckt(rc_spice, cases[0].cell)[0]
    t_in = 1.0
    # ns: the middle load settles well within 5 ns; a heavier load (on any output) gets 100 ns per pF more
    stop = max(t_in + c.slew / 0.6 + 5.0 + 100 * max(c.load, c.side_load) for c in cases)
    lines = [f"* re-simulation of {cases[0].cell}: {len(cases)} cases", f".lib {model_lib()} {model}",
             ".option autostop klu", f".include {rc_spice.resolve()}", f".temp {temp}", f"vsup vdd 0 {vdd}"]
    meas = []
    for c, case in enumerate(cases):
        ramp = case.slew / 0.6                     # ns, 0-100 % of a 20-80 % slew
        rising_in = "positive" in case.sense
        lines.append(f"* case {c}: {case.pin}->{case.output} {case.sense}, other outputs at {case.side_load} pF")
        for s, env in enumerate(case.states):
            for edge, (v0, v1) in (("rise", (0, vdd)), ("fall", (vdd, 0))):
                tag = f"{c}_{s}{edge[0]}"

                def node(p: str) -> str:
                    return POWER_NODES.get(p, f"n{tag}_{p.lower()}")
                lines.append(f"xd{tag} {' '.join(node(p) for p in ports)} {case.cell}")
                for p, v in env.items():
                    lines.append(f"vs{tag}_{p.lower()} {node(p)} 0 {vdd * v}")
                lines.append(f"vin{tag} {node(case.pin)} 0 pwl(0 {v0} {t_in}n {v0} {t_in + ramp}n {v1})")
                for p in ports:
                    if p not in POWER_NODES and p not in env and p != case.pin:
                        load = case.load if p == case.output else case.side_load
                        if load:
                            lines.append(f"cl{tag}_{p.lower()} {node(p)} 0 {load}p")
                o, i = node(case.output), node(case.pin)
                out_rise = (edge == "rise") == rising_in
                kind = "rise" if out_rise else "fall"
                lo, hi = (0.2 * vdd, 0.8 * vdd) if out_rise else (0.8 * vdd, 0.2 * vdd)
                meas.append(f".meas tran c{c}_cell_{kind}_{s} trig v({i}) val={vdd / 2} {edge}=1 "
                            f"targ v({o}) val={vdd / 2} {kind}=1")
                meas.append(f".meas tran c{c}_{kind}_transition_{s} trig v({o}) val={lo} {kind}=1 "
                            f"targ v({o}) val={hi} {kind}=1")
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


def resimulate_all(cases: list[Case], rc_spice: Path, lib: libread.Group) -> list[Result]:
    """The cases (of one cell) in one ngspice run."""
    model, vdd, temp = corner_of(lib)
    with tempfile.TemporaryDirectory(prefix=f"resim.{cases[0].cell}.") as d:
        write_spiceinit(Path(d))
        Path(d, "deck.spice").write_text(deck(cases, rc_spice, vdd, temp, model))
        run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=d, capture_output=True, text=True, timeout=3600,
                             env=tool_env(OMP_NUM_THREADS="1"))
    found = {k.lower(): float(v) * 1e9 for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)}
    out = []
    for c, case in enumerate(cases):
        values, errors, problems = {}, {}, []
        for k in KINDS:
            got = [found.get(f"c{c}_{k}_{s}") for s in range(len(case.states))]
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
        out.append(Result(case, model, values, errors, not problems, "; ".join(problems)))
    return out


def resimulate(case: Case, rc_spice: Path, lib: libread.Group) -> Result:
    return resimulate_all([case], rc_spice, lib)[0]


def check(lib_file: Path, lib_name: str, cell: str, build: Path) -> Result | None:
    lib = libread.read(lib_file)
    case = pick(lib, cell)
    if case is None:
        return None
    return resimulate(case, build / lib_name / "pex" / f"{cell}_rc.spice", lib)


def cross_check(lib_file: Path, cell: str, rc_spice: Path, jobs: int = 1) -> list[Result]:
    """Every cross-load case of `cell` (none for a cell with one output), simulated on `rc_spice`: one ngspice run
    per arc (a deck of every case of a cell grows slower than its case count: FA_1's 36 took 131 s, its 9 arcs of 4
    cases 9 x 8 s), `jobs` at once."""
    lib = libread.read(lib_file)
    arcs: dict[tuple[str, str, str], list[Case]] = {}
    for case in cross_cases(lib, cell):
        arcs.setdefault((case.output, case.pin, case.sense), []).append(case)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return [r for rs in pool.map(lambda cs: resimulate_all(cs, rc_spice, lib), arcs.values()) for r in rs]


def _entry(r: Result) -> dict:
    return {"corner": r.corner, "output": r.case.output, "pin": r.case.pin, "sense": r.case.sense,
            "slew_ns": r.case.slew, "load_pf": r.case.load, "side_load_pf": r.case.side_load,
            "states": r.case.states, "table": r.case.table, "resim": r.values, "relative_error": r.errors,
            "problem": r.problem}


def _worst(r: Result) -> float:
    return max(abs(e) for e in r.errors.values()) if r.errors else float("nan")


def record(cell: str, lib_files: list[Path], results: list[Result | None],
           cross: list[list[Result]] | None = None) -> dict:
    cross = cross or []
    ok = all(r is None or r.ok for r in results) and all(r.ok for rs in cross for r in rs)
    parts = []
    for r in results:
        if r is None:
            continue
        parts.append(f"{r.corner} {r.case.pin}->{r.case.output} worst {100 * _worst(r):.1f} %"
                     + ("" if r.ok else f" FAIL {r.problem}"))
    for rs in (rs for rs in cross if rs):
        bad = [r for r in rs if not r.ok]
        parts.append(f"{rs[0].corner} cross-load {len(rs)} cases worst {100 * max(_worst(r) for r in rs):.1f} %"
                     + "".join(f" FAIL {r.case.pin}->{r.case.output} at {r.case.slew:g} ns {r.case.load:g} pF, "
                               f"other outputs {r.case.side_load:g} pF: {r.problem}" for r in bad))
    summary = "; ".join(parts) or "no timing arcs"
    corners = [None if r is None else _entry(r) for r in results]
    return check_record(cell, "resim", ok, summary,
                        {"tolerance": TOL, "libs": [str(p) for p in lib_files], "corners": corners,
                         "cross_load": [_entry(r) for rs in cross for r in rs]})


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.characterize.resim", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--liberty", type=Path, action="append",
                    help="Liberty file(s) to check; default views/lib/<LIB>__*.lib (tt and ss)")
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once for the cross-load arcs")
    a = ap.parse_args(argv)
    files = a.liberty or sorted((ROOT / "views" / "lib").glob(f"{a.lib}__*.lib"))
    results = [check(f, a.lib, a.cell, a.build) for f in files]
    rc = a.build / a.lib / "pex" / f"{a.cell}_rc.spice"
    cross = [cross_check(f, a.cell, rc, a.jobs) for f in files]
    rec = record(a.cell, files, results, cross)
    write_check(a.build / a.lib / "resim" / f"{a.cell}.json", rec)
    print(f"RESIM {a.cell} {rec['summary']} {'ok' if rec['ok'] else 'FAIL'}")
    return 0 if rec["ok"] else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
