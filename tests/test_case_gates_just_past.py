"""Case c-gates-just-past (../shared/cases/c-gates-just-past): every gate of the checks fails on a planted case just
past its limit and passes on one just inside it, judged by the code that judges the library (lucar.checks.sim on a
cell's R+C netlist, lucar.characterize.resim on the committed tt Liberty). The limits are this file's own numbers,
never read from Lucar, and each planted level or current is also found by a DC operating point of our own
(tests/kit_bench.py, no Lucar code), so a tolerance loosened or tightened in the code fails here.

- swing (kind logic: each output within 10 % of VDD of its rail at the end of each step): INV_1's R+C netlist with
  a resistor from Y to VGND, A at 0: 75 kOhm puts Y at 0.864 VDD at ss and 0.899 VDD at tt (fails at both), 150 kOhm
  at 0.932 and 0.949 VDD (passes); from Y to VPWR, A at 1: 30 kOhm puts Y at 0.113 VDD at ss (fails), 38 kOhm at
  0.089 VDD (passes).
- tie (output within 10 % of VDD under 10 uA towards the other rail): TIEHI's and TIELO's output behind a series
  resistor chosen for the corner it runs at so that the tie gives 9 uA (fails) or 11 uA (passes) at a 10 % drop.
- leakage (kinds tap and fill: VPWR supply current below 1 nA): FILL_1 and TAP with 1.1 nA (fails) or 0.9 nA
  (passes) from VPWR to VGND inside the subckt.
- re-simulation (each of the checked arc's four tables at the checked point within 10 % of the re-simulated value):
  entries set to 1.12 or 0.88 times the re-simulated value fail naming their tables, 1.08 or 0.92 pass; INV_1, and
  MAJ3I_1, whose arc has two side states, so the re-simulated value is the worse of two (which one differs by
  table: B=1 C=0 for cell_rise, B=0 C=1 for the others).
Every gate run is one ngspice run, 5 s of it loading the models, so the runs are few. The tie and leakage plants
run at one corner each, the corners crossed over the cells so that each cell and each corner meets both sides (the
leakage cells have no devices: our operating point gives the planted current at both corners). The re-simulation's
damaged copies carry one damaged entry per table, all in one deck per cell (DAMAGE).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, rc_spice, requires
from faults import set_checked_entries
from kit_bench import CORNERS, MODELS, ports, run_ngspice
from lucar.characterize import libread, resim
from lucar.checks import sim

LIB = "lucar_sc"
BUILD = ROOT / "build" / LIB
CELLS_TOML = ROOT / "design" / LIB / "cells.toml"
TT_LIB = ROOT / "views" / "lib" / f"{LIB}__tt_025C_1v80.lib"

# the gates' limits as the README states them
BAND = 0.10             # of VDD, logic and tie outputs
TIE_UA = 10.0           # the tie's load
LEAK_NA = 1.0           # tap and fill supply current
RESIM_TOL = 0.10        # table against re-simulation
AGREE = 0.005           # of VDD: the gate's level against our operating point

# swing plants: rail the resistor goes to -> (A, [ohms just past, ohms just inside] at the worse corner, corners)
SWING = {"VGND": (0, [75e3, 150e3], ("tt", "ss")), "VPWR": (1, [30e3, 38e3], ("ss",))}
CASE_Y = {75e3: {"ss": 0.864, "tt": 0.899}, 150e3: {"ss": 0.932, "tt": 0.949}}   # the case's answers, Y / VDD
TIES = {"TIEHI": "HI", "TIELO": "LO"}
TIE_PLANTS = {("TIEHI", 9.0): "tt", ("TIEHI", 11.0): "ss", ("TIELO", 9.0): "ss", ("TIELO", 11.0): "tt"}  # uA given
LEAKS = ("FILL_1", "TAP")
LEAK_PLANTS = {("FILL_1", 1.1): "tt", ("FILL_1", 0.9): "ss", ("TAP", 1.1): "ss", ("TAP", 0.9): "tt"}   # nA: corner
RESIM_CELLS = ("INV_1", "MAJ3I_1")
# the case's 12 % / 8 % and a closer half-point pair, so a tolerance moved by 1 point either way fails too
FACTORS = (1.12, 0.88, 1.08, 0.92, 1.105, 0.895, 1.095, 0.905)
# damaged copies, a factor per table in resim.KINDS order: each table meets each factor once; of each four copies
# (12 / 8 %, then 10.5 / 9.5 %) one is inside on every table, one past on every table, two are past on two tables
# (so each table is judged on its own)
DAMAGE = ((1.08, 0.92, 1.08, 0.92), (1.12, 0.88, 0.92, 1.08), (0.92, 1.08, 1.12, 0.88), (0.88, 1.12, 0.88, 1.12),
          (1.105, 0.895, 1.095, 0.905), (1.095, 0.905, 1.105, 0.895), (0.895, 1.105, 0.905, 1.095),
          (0.905, 1.095, 0.895, 1.105))
CELLS = ("INV_1", *TIES, *LEAKS, "MAJ3I_1")
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


# ---- planted netlists ------------------------------------------------------------------------------------------

def add_inside(text: str, line: str) -> str:
    """The netlist with one element added to its subckt, before .ends."""
    out = text.replace("\n.ends", f"\n{line}\n.ends", 1)
    assert line in out
    return out


def behind_resistor(text: str, port: str, ohms: float) -> str:
    """The netlist with its output port behind a series resistor: the port's node renamed in the subckt body
    (token-exact; the .subckt line keeps the port) and `ohms` from the renamed node to the port."""
    inner, lines, moved = f"{port}_core", [], 0
    for line in text.splitlines():
        if not line.lower().startswith((".subckt", "*")):
            words = line.split()
            moved += words.count(port)
            line = " ".join(inner if w == port else w for w in words)
        lines.append(line)
    assert moved, f"{port} is not in the subckt body"
    return add_inside("\n".join(lines) + "\n", f"RPLANT {inner} {port} {ohms:.9g}")


def write(text: str, cell: str, where: Path) -> Path:
    where.mkdir(parents=True)
    (where / f"{cell}_rc.spice").write_text(text)
    return where / f"{cell}_rc.spice"


# ---- our operating point (no Lucar code) -------------------------------------------------------------------------

def own_op(corner: str, work: Path, swing: dict, leak: dict, ties: dict) -> dict:
    """DC operating point at CORNER, one deck: Y of each swing plant ({key: (netlist text, A)}), the VPWR supply
    current of each leak plant ({key: text}, each on a supply of its own) and each unplanted tie's output under
    TIE_UA towards the other rail ({cell: text}). {key: V or A}."""
    c = CORNERS[corner]
    lines = [f"* c-gates-just-past, operating points at {corner}", f".lib {MODELS} {c.name}", f".temp {c.temp}",
             f"vdd vdd 0 {c.vdd}"]
    vectors = {}

    def dut(n: int, text: str, cell: str, nodes: dict[str, str]):
        lines.append(re.sub(rf"^\.subckt {cell} ", f".subckt d{n} ", text, count=1, flags=re.M | re.I))
        lines.append(f"xd{n} {' '.join(nodes.get(p) or RAILS[p] for p in ports(text, cell))} d{n}")

    for key, (text, a) in swing.items():
        n = len(vectors)
        dut(n, text, "INV_1", {"A": "vdd" if a else "0", "Y": f"y{n}"})
        vectors[key] = f"v(y{n})"
    for (cell, na), text in leak.items():
        n = len(vectors)
        dut(n, text, cell, {"VPWR": f"s{n}", "VPB": f"s{n}"})
        lines.append(f"vs{n} s{n} 0 {c.vdd}")
        vectors[(cell, na)] = f"i(vs{n})"
    for cell, text in ties.items():
        n, out = len(vectors), TIES[cell].lower()
        dut(n, text, cell, {TIES[cell]: f"{out}{n}"})
        lines.append(f"il{n} {out}{n} 0 {TIE_UA}u" if cell == "TIEHI" else f"il{n} vdd {out}{n} {TIE_UA}u")
        vectors[cell] = f"v({out}{n})"
    lines += [".control", "op", *(f"print {v}" for v in vectors.values()), ".endc", ".end", ""]
    out = run_ngspice("\n".join(lines), work)
    got = {k.lower(): float(v) for k, v in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M)}
    # a supply's current flows into its + node: what VPWR gives is its negative
    return {k: -got[v] if v.startswith("i(") else got[v] for k, v in vectors.items()}


# ---- the gates ---------------------------------------------------------------------------------------------------

def gate(cell: str, netlist: Path, corner: str) -> tuple[sim.CornerResult, dict]:
    """lucar.checks.sim on a planted netlist at one corner (one ngspice run): its result, and the record's corner
    entry (vdd, temp, values by label)."""
    spec = sim.cell_spec(cell, netlist, BUILD / "netlist" / f"{cell}.spice", CELLS_TOML)
    res = sim.check_cell(spec, netlist, netlist.parent / "sim", corners=[c for c in sim.CORNERS if c.name == corner])
    r, = res.corners
    return r, res.record["details"]["corners"][corner]


def tie_ohms(own: dict, cell: str, corner: str, gives_ua: float) -> float:
    """The series resistance with which the tie gives `gives_ua` at a 10 % drop: 0.1 VDD / I - r0, r0 the tie's own
    drop at TIE_UA over TIE_UA."""
    vdd = CORNERS[corner].vdd
    drop = vdd - own[cell] if cell == "TIEHI" else own[cell]
    return BAND * vdd / (gives_ua * 1e-6) - drop / (TIE_UA * 1e-6)


def toward_limit(value: float, f: float) -> float:
    """f x value, moved one Liberty digit (liberty.num writes 6 decimals) towards the 10 % limit: a planted entry is
    never further from the limit than f says, so a tolerance moved that far flips it whichever way num rounds."""
    limit = 1 + RESIM_TOL if f > 1 else 1 - RESIM_TOL
    return value * f + (1e-6 if limit > f else -1e-6)


def resim_planted(cell: str, rc: Path, text: str, lib: libread.Group):
    """The checked arc of `cell` re-simulated, then the DAMAGE copies of the Liberty re-simulated together in one
    deck: (good Result, [({kind: factor}, Result)])."""
    case = resim.pick(lib, cell)
    good, = resim.resimulate_all([case], rc, lib)
    if not good.ok:
        return good, []
    plans = [dict(zip(resim.KINDS, factors)) for factors in DAMAGE]
    # the entries are set from the re-simulated values, not the table's values times f: the distance to the limit
    # is what f says whatever the table's own error
    texts = [set_checked_entries(text, cell, case, {k: toward_limit(good.values[k], f) for k, f in plan.items()})
             for plan in plans]
    damaged = resim.resimulate_all([resim.pick(libread.parse(t), cell) for t in texts], rc, lib)
    return good, list(zip(plans, damaged))


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Every planted case, submitted at once to two workers of one ngspice run each (a run is 5 s of model loading
    before anything else, so they are packed, the longest first): {key: Future}."""
    tmp = tmp_path_factory.mktemp("gates")
    rc = dict(zip(CELLS, rc_spice(*CELLS)))
    texts = {c: p.read_text() for c, p in rc.items()}
    swing = {(rail, ohms): add_inside(texts["INV_1"], f"RPLANT Y {rail} {ohms:g}")
             for rail, (_, pair, _) in SWING.items() for ohms in pair}
    leak = {(cell, na): add_inside(texts[cell], f"ILEAK VPWR VGND {na:g}n") for cell, na in LEAK_PLANTS}
    lib_text = TT_LIB.read_text()
    lib = libread.parse(lib_text)
    pool = ThreadPoolExecutor(2)
    runs = {}
    try:
        for cell in reversed(RESIM_CELLS):          # MAJ3I_1's decks are the longest
            runs[("resim", cell)] = pool.submit(resim_planted, cell, rc[cell], lib_text, lib)
        for corner in CORNERS:
            runs[("op", corner)] = pool.submit(
                own_op, corner, tmp / f"op_{corner}", {k: (t, SWING[k[0]][0]) for k, t in swing.items()}, leak,
                {c: texts[c] for c in TIES})
        for (rail, ohms), text in swing.items():
            nl = write(text, "INV_1", tmp / f"swing_{rail}_{ohms:g}")
            for corner in SWING[rail][2]:
                runs[("swing", rail, ohms, corner)] = pool.submit(gate, "INV_1", nl, corner)
        for (cell, na), text in leak.items():
            runs[("leak", cell, na)] = pool.submit(gate, cell, write(text, cell, tmp / f"leak_{cell}_{na:g}"),
                                                   LEAK_PLANTS[(cell, na)])

        def tie(cell: str, ua: float, corner: str):
            ohms = tie_ohms(runs[("op", corner)].result(), cell, corner, ua)   # submitted before: no deadlock
            nl = write(behind_resistor(texts[cell], TIES[cell], ohms), cell, tmp / f"tie_{cell}_{ua:g}")
            return (ohms, *gate(cell, nl, corner))
        for (cell, ua), corner in TIE_PLANTS.items():
            runs[("tie", cell, ua)] = pool.submit(tie, cell, ua, corner)
        yield runs
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def tie_level(values: dict, out: str) -> float:
    """The level of tie output `out` (its label: "<out> under <load> uA")."""
    got, = (v for label, v in values.items() if label.split()[0] == out)
    return got


def labels(r: sim.CornerResult) -> list[str]:
    """The labels a corner's failures name (an ngspice failure names none)."""
    return [f.split(":")[0] for f in r.failures]


def same_corner(entry: dict, corner: str):
    """The gate ran at the corner our operating point ran at."""
    assert (entry["vdd"], entry["temp"]) == (CORNERS[corner].vdd, CORNERS[corner].temp)


# ---- tests -------------------------------------------------------------------------------------------------------

@requires("ngspice", "magic")
@pytest.mark.tools
@pytest.mark.parametrize("rail", SWING)
def test_swing_gate_just_past(planted, rail):
    a, pair, corners = SWING[rail]
    label = f"Y@A={a}"
    drops = {}
    for ohms in pair:
        for corner in corners:
            vdd = CORNERS[corner].vdd
            r, entry = planted[("swing", rail, ohms, corner)].result()
            same_corner(entry, corner)
            own = planted[("op", corner)].result()[(rail, ohms)]
            drop = abs(own - (0 if a else vdd)) / vdd      # Y = !A: high at A=0
            drops[(ohms, corner)] = drop
            print(f"INV_1 Y-{rail} {ohms / 1e3:g} kOhm {corner}: {label} gate {entry['values'][label] / vdd:.4f} VDD, "
                  f"ours {own / vdd:.4f} VDD, {'ok' if r.ok else 'FAIL'}")
            assert abs(entry["values"][label] - own) <= AGREE * vdd, (entry["values"], own)
            if ohms in CASE_Y:
                assert abs(own / vdd - CASE_Y[ohms][corner]) <= AGREE
            inside = drop <= BAND
            assert r.ok is inside and labels(r) == ([] if inside else [label]), r.failures
    # the pair straddles the limit closely where it is worse
    past, near = pair
    worse = max(corners, key=lambda c: drops[(past, c)])
    assert 0 < drops[(past, worse)] - BAND <= 0.04 and 0 < BAND - drops[(near, worse)] <= 0.06, drops


@requires("ngspice", "magic")
@pytest.mark.tools
@pytest.mark.parametrize("cell", TIES)
def test_tie_gate_just_past(planted, cell):
    out = TIES[cell]
    for (c, ua), corner in TIE_PLANTS.items():
        if c != cell:
            continue
        vdd = CORNERS[corner].vdd
        own = planted[("op", corner)].result()[cell]
        ohms, r, entry = planted[("tie", cell, ua)].result()
        same_corner(entry, corner)
        # at DC the whole load flows through the planted resistor: our level at the port is Ohm's law on ours
        want = own - TIE_UA * 1e-6 * ohms if cell == "TIEHI" else own + TIE_UA * 1e-6 * ohms
        got = tie_level(entry["values"], out)
        drop = abs(want - (vdd if cell == "TIEHI" else 0)) / vdd
        print(f"{cell} {corner}: own drop {abs(own - (vdd if cell == 'TIEHI' else 0)) / vdd:.4f} VDD at {TIE_UA:g} uA; "
              f"gives {ua:g} uA at a 10 % drop (R {ohms / 1e3:.3f} kOhm): under {TIE_UA:g} uA gate {got / vdd:.4f} "
              f"VDD, ours {want / vdd:.4f} VDD, drop {drop:.4f} VDD, {'ok' if r.ok else 'FAIL'}")
        assert ohms > 0
        assert abs(got - want) <= AGREE * vdd, (got, want)
        inside = drop <= BAND
        assert inside is (ua > TIE_UA)
        assert r.ok is inside and len(r.failures) == (0 if inside else 1), r.failures


@requires("ngspice", "magic")
@pytest.mark.tools
@pytest.mark.parametrize("cell", LEAKS)
def test_leakage_gate_just_past(planted, cell):
    for (c, na), corner in LEAK_PLANTS.items():
        if c != cell:
            continue
        # no devices: the cell draws the planted current and nothing else at either corner
        for either in CORNERS:
            assert abs(planted[("op", either)].result()[(cell, na)] - na * 1e-9) <= 0.01e-9
        r, entry = planted[("leak", cell, na)].result()
        same_corner(entry, corner)
        own = planted[("op", corner)].result()[(cell, na)]
        got = entry["values"]["VPWR supply current"]
        print(f"{cell} {na:g} nA planted, {corner}: gate {got * 1e9:.4f} nA, ours {own * 1e9:.4f} nA, "
              f"{'ok' if r.ok else 'FAIL'}")
        assert abs(got - own) <= 0.01e-9, (got, own)
        inside = abs(own) < LEAK_NA * 1e-9
        assert inside is (na < LEAK_NA)
        assert r.ok is inside and len(r.failures) == (0 if inside else 1), r.failures


@requires("ngspice", "magic")
@pytest.mark.tools
@pytest.mark.parametrize("cell", RESIM_CELLS)
def test_resim_gate_just_past(planted, cell):
    good, damaged = planted[("resim", cell)].result()
    assert good.ok, good.problem        # else the damage proves nothing
    assert len(good.case.states) == (1 if cell == "INV_1" else 2)
    assert len(damaged) == len(DAMAGE)
    for plan, r in damaged:
        for kind, f in plan.items():
            print(f"{cell} {kind} x{f}: table {r.case.table[kind]:.6f} ns, re-simulated {r.values.get(kind, 0):.6f} "
                  f"ns, error {100 * r.errors.get(kind, 0):+.4f} %")
        # the same circuit in a bigger deck: the re-simulated values, so the planted distances to the limit, hold
        assert r.values == pytest.approx(good.values, rel=1e-5)
        assert all(abs(r.errors[k] - (f - 1)) <= 1e-4 for k, f in plan.items()), (plan, r.errors)
        past = [k for k, f in plan.items() if abs(f - 1) > RESIM_TOL]
        print(f"  -> {'ok' if r.ok else 'FAIL ' + r.problem}")
        assert r.ok is (not past) and re.findall(r"(\w+): table", r.problem) == past, r.problem
    assert {(k, f) for plan, _ in damaged for k, f in plan.items()} == {(k, f) for k in resim.KINDS for f in FACTORS}
