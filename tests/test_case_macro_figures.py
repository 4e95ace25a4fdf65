"""The figures reports/macros.md and the README's macro tables give of the Lucar macros (issue 28), against an
independent bench (tests/macro_bench.py, no Lucar code) on the routing tests/test_macro.py checks: the core and
tile areas from the routed DEF and the leaves' LEF, to the printed precision; the carry delay at tt and ss by
ngspice on Magic's R+C extraction of the routed GDS, within 10 %; the hd Yosys cell count and area, and the delay
of its gates, by the bench's own Yosys run. ARB16's hd ORFS figures, from the ORFS flow tests/test_macro_delay.py
runs (conftest.orfs_arb16) read without Lucar code: the synthesized area from ORFS's synth stat report, the placed
standard cells and the core (its rows) from its final DEF and the kit's hd LEF, the utilisation as synthesized area
over that core, to the printed precision; its R+C carry delay by the same bench on its final GDS, within 10 %. The
README's tables must repeat the report's figures, and the ratios its prose restates must follow from them. Copies
with one figure damaged (a delay halved, rise taken where fall is slower, an area doubled, a delay 11 % off, a
README row halved) fail the same comparison; a delay 9 % off passes.

Not checked: the hd ORFS figures of the other five macros: their ORFS flows and R+C benches do not fit the CI
budget; the README's run times; the run records' DRC and LVS counts, which the README must repeat but which are
Lucar's own checks (tests/test_macro.py requires the fresh run's to be 0 and a match, and runs the independent LVS
case)."""
from __future__ import annotations

import os
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

import macro_bench as mb
from kit_bench import extract_rc
from conftest import MACRO_CELLS, ROOT, needs

REPORT = ROOT / "reports" / "macros.md"
README = ROOT / "README.md"
LEF = ROOT / "views" / "lef" / "lucar_sc.lef"
DESIGN = ROOT / "design" / "lucar_mac"
MACROS = MACRO_CELLS
CORNERS = ("tt", "ss")            # the order of the report's "tt / ss"
TOL = 0.10                        # catches half and double; the bench's 100 ps step reads up to 4 % long
TOOLS = [pytest.mark.tools, *(needs[t] for t in ("xschem", "openroad", "magic", "netgen", "klayout", "ngspice",
                                                 "yosys"))]
ORFS_TOOLS = [pytest.mark.tools, *(needs[t] for t in ("yosys", "openroad", "magic", "ngspice"))]
ORFS_CELL = "ARB16"               # the one macro whose ORFS flow the tests run (conftest.orfs_arb16)

# the report's columns this test checks, and the README's
AREA = ("Lucar core", "Lucar tiles", "hd Yosys cells", "hd Yosys area", "hd ORFS std cells",
        "Lucar core / ORFS std cells")
CARRY = ("Lucar R+C", "hd ORFS R+C", "hd Yosys gates")
ORFS_AREA = ("hd ORFS synth", "hd ORFS std cells", "hd ORFS core (util %)")
README_CORE = ("tiles", "core (um)", "core area (um2)", "route violations", "Magic", "KLayout", "LVS")
README_HD = ("Lucar core um2", "hd ORFS placed std cells um2", "ratio", "carry tt / ss ns: Lucar R+C", "hd ORFS R+C")
RECORD = re.compile(r"^- MACRO (?P<cell>\w+) (?P<cells>\d+) cells, core (?P<w>[\d.]+) x (?P<h>[\d.]+) um = "
                    r"(?P<area>[\d.]+) um2, route_drc=(?P<route>\d+), magic=(?P<magic>\d+) klayout=(?P<klayout>\d+), "
                    r"lvs=(?P<lvs>\w+) (?P<ok>\w+)$", re.M)


# --- reading the figures -----------------------------------------------------------------------------------------

def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def tables(text: str) -> list[list[dict[str, str]]]:
    """Every markdown table of TEXT, its rows as {column header: cell}."""
    lines, out = text.splitlines(), []
    for k in range(len(lines) - 1):
        if lines[k].startswith("|") and re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[k + 1].strip()):
            head, rows = _cells(lines[k]), []
            for row in lines[k + 2:]:
                if not row.startswith("|"):
                    break
                rows.append(dict(zip(head, _cells(row))))
            out.append(rows)
    return out


def by_macro(text: str, columns: tuple[str, ...]) -> dict[str, dict[str, str]]:
    """The rows, by macro, of the first table of TEXT that has all COLUMNS ({} when none has)."""
    for rows in tables(text):
        if rows and {"macro", *columns} <= set(rows[0]):
            return {r["macro"]: r for r in rows}
    return {}


def pair(cell: str | None) -> list[str | None]:
    """'7.09 / 12.06' -> ['7.09', '12.06'] (tt, ss)."""
    parts = [p.strip() for p in cell.split("/")] if cell else []
    return parts if len(parts) == len(CORNERS) else [None] * len(CORNERS)


def row_line(text: str, columns: tuple[str, ...], macro: str) -> tuple[str, list[str]]:
    """The line of MACRO's row in the first table of TEXT that has COLUMNS, and that table's header."""
    lines = text.splitlines()
    for k in range(len(lines) - 1):
        head = _cells(lines[k]) if lines[k].startswith("|") else []
        if {"macro", *columns} <= set(head) and re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[k + 1].strip()):
            for line in lines[k + 2:]:
                if not line.startswith("|"):
                    break
                if _cells(line)[0] == macro:
                    return line, head
    raise ValueError(f"no {macro} row in a table with {columns}")


def replace_cell(text: str, columns: tuple[str, ...], macro: str, column: str, new: str) -> str:
    """TEXT with the cell COLUMN of MACRO's row, in the first table that has COLUMNS, replaced by NEW."""
    line, head = row_line(text, columns, macro)
    row = _cells(line)
    row[head.index(column)] = new
    return text.replace(line, "| " + " | ".join(row) + " |", 1)


# --- comparing them ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    where: str
    printed: str | None        # None: the figure is missing
    against: object            # the bench's value, or the report's text for a README figure
    ok: bool


def to_printed(printed: str, measured: float) -> bool:
    """Equal to the printed precision: within half a unit of the printed last digit."""
    return abs(float(printed) - measured) <= 0.5 * 10 ** -len(printed.partition(".")[2]) + 1e-9


def within(printed: str, measured: float) -> bool:
    return abs(float(printed) - measured) <= TOL * measured


def figure(where: str, printed: str | None, against, same) -> Figure:
    try:
        ok = printed is not None and bool(same(printed, against))
    except (ValueError, TypeError, ZeroDivisionError):     # not a number where one belongs, or none
        ok = False
    return Figure(where, printed, against, ok)


@dataclass(frozen=True)
class Measured:
    areas: mb.Areas
    hd: mb.HdSynthesis
    lucar: dict[str, mb.Delay]     # by corner
    gates: dict[str, mb.Delay]


def report_vs_bench(text: str, bench: dict[str, Measured]) -> list[Figure]:
    """Every Lucar and hd Yosys figure of a reports/macros.md text against the bench."""
    area, carry = by_macro(text, AREA), by_macro(text, CARRY)
    records = {m["cell"]: m for m in RECORD.finditer(text)}
    out = []
    for cell, b in bench.items():
        a, c, r = area.get(cell, {}), carry.get(cell, {}), records.get(cell)
        out += [figure(f"{cell} Lucar core um2", a.get("Lucar core"), b.areas.core_um2, to_printed),
                figure(f"{cell} Lucar tiles um2", a.get("Lucar tiles"), b.areas.tiles_um2, to_printed),
                figure(f"{cell} hd Yosys cells", a.get("hd Yosys cells"), b.hd.cells, lambda p, m: int(p) == m),
                figure(f"{cell} hd Yosys area um2", a.get("hd Yosys area"), b.hd.area_um2, to_printed)]
        # the ORFS figure is not benched: the ratio is checked as the bench's core over the printed one
        out.append(figure(f"{cell} Lucar core / ORFS std cells", a.get("Lucar core / ORFS std cells"),
                          a.get("hd ORFS std cells"), lambda p, std: to_printed(p, b.areas.core_um2 / float(std))))
        for col, delays in (("Lucar R+C", b.lucar), ("hd Yosys gates", b.gates)):
            for corner, printed in zip(CORNERS, pair(c.get(col))):
                out.append(figure(f"{cell} {col} {corner} ns", printed, delays[corner].slower_ns, within))
        out += [figure(f"{cell} run record cells", r and r["cells"], sum(b.areas.counts.values()),
                       lambda p, m: int(p) == m),
                figure(f"{cell} run record core width um", r and r["w"], b.areas.core_um[0], to_printed),
                figure(f"{cell} run record core height um", r and r["h"], b.areas.core_um[1], to_printed),
                figure(f"{cell} run record core um2", r and r["area"], b.areas.core_um2, to_printed)]
    return out


@dataclass(frozen=True)
class OrfsMeasured:
    synth_um2: float
    areas: mb.OrfsAreas
    delays: dict[str, mb.Delay]     # by corner


def orfs_vs_report(text: str, o: OrfsMeasured) -> list[Figure]:
    """ARB16's hd ORFS figures of a reports/macros.md text against ORFS's own outputs."""
    a = by_macro(text, ORFS_AREA).get(ORFS_CELL, {})
    core = re.fullmatch(r"([\d.]+) \((\d+)\)", a.get("hd ORFS core (util %)", ""))     # "949.7 (22)"
    out = [figure(f"{ORFS_CELL} hd ORFS synth um2", a.get("hd ORFS synth"), o.synth_um2, to_printed),
           figure(f"{ORFS_CELL} hd ORFS std cells um2", a.get("hd ORFS std cells"), o.areas.stdcell_um2, to_printed),
           figure(f"{ORFS_CELL} hd ORFS core um2", core and core[1], o.areas.core_um2, to_printed),
           # the utilisation: the synthesized cells over the core ORFS built (its IFP-0104)
           figure(f"{ORFS_CELL} hd ORFS utilisation %", core and core[2], 100 * o.synth_um2 / o.areas.core_um2,
                  to_printed)]
    printed = pair(by_macro(text, CARRY).get(ORFS_CELL, {}).get("hd ORFS R+C"))
    return out + [figure(f"{ORFS_CELL} hd ORFS R+C {k} ns", p, o.delays[k].slower_ns, within)
                  for k, p in zip(CORNERS, printed)]


def readme_vs_report(readme: str, report: str) -> list[Figure]:
    """Every figure of the README's two macro tables that repeats one of the report's, against the report's
    text."""
    area, carry = by_macro(report, AREA), by_macro(report, CARRY)
    records = {m["cell"]: m for m in RECORD.finditer(report)}
    t1, t2 = by_macro(readme, README_CORE), by_macro(readme, README_HD)
    out = []

    def same(p, q):
        return p == q
    for cell in MACROS:
        a, c, r, x, y = area.get(cell, {}), carry.get(cell, {}), records.get(cell), t1.get(cell, {}), t2.get(cell, {})
        rec = {k: r and r[k] for k in ("w", "h", "area", "route", "magic", "klayout", "lvs")}
        out += [figure(f"README {cell} core (um)", x.get("core (um)"), r and f"{r['w']} x {r['h']}", same),
                figure(f"README {cell} core area (um2)", x.get("core area (um2)"), a.get("Lucar core"), same),
                figure(f"README {cell} core area (um2), run record", x.get("core area (um2)"), rec["area"], same),
                figure(f"README {cell} route violations", x.get("route violations"), rec["route"], same),
                figure(f"README {cell} Magic", x.get("Magic"), rec["magic"], same),
                figure(f"README {cell} KLayout", x.get("KLayout"), rec["klayout"], same),
                figure(f"README {cell} LVS", x.get("LVS"), rec["lvs"], same),
                figure(f"README {cell} Lucar core um2", y.get("Lucar core um2"), a.get("Lucar core"), same),
                figure(f"README {cell} hd ORFS placed std cells um2", y.get("hd ORFS placed std cells um2"),
                       a.get("hd ORFS std cells"), same),
                figure(f"README {cell} ratio", y.get("ratio"), a.get("Lucar core / ORFS std cells"), same),
                figure(f"README {cell} carry Lucar R+C", y.get("carry tt / ss ns: Lucar R+C"), c.get("Lucar R+C"),
                       same),
                figure(f"README {cell} carry hd ORFS R+C", y.get("hd ORFS R+C"), c.get("hd ORFS R+C"), same)]
    return out


def readme_prose_vs_report(readme: str, report: str) -> list[Figure]:
    """The ratios the README's prose restates from the report: "the tiles trade 1.05-6x the carry delay" (Lucar
    over hd ORFS R+C, every macro and corner), "(1.05x at 16 bits, 0.92x at 32)" (the incrementers' core over
    ORFS's cells) and "the adders' cores ... are 1.8-1.9x their placed cells" (ORFS's core over its placed cells, RCA16
    and RCA32: the blocks large enough for a core sized by utilisation, not the platform's smallest)."""
    area, carry = by_macro(report, AREA + ("hd ORFS core (util %)",)), by_macro(report, CARRY)
    prose = " ".join(readme.split())
    try:
        delay = [float(p) / float(q) for c in carry.values() for p, q in zip(pair(c["Lucar R+C"]),
                                                                               pair(c["hd ORFS R+C"]))]
        core = {cell: float(a["hd ORFS core (util %)"].split()[0]) / float(a["hd ORFS std cells"])
                for cell, a in area.items() if cell.startswith("RCA")}
    except (KeyError, TypeError, ValueError):
        delay, core = [], {}
    trade = re.search(r"trade ([\d.]+)-([\d.]+)x the carry delay", prose)
    inc = re.search(r"placed cells \(([\d.]+)x at 16 bits, ([\d.]+)x at 32\)", prose)
    orfs = re.search(r"the adders' cores, sized for 50 % of the synthesized area, are ([\d.]+)-([\d.]+)x their "
                     r"placed cells", prose)
    out = [figure("README prose: Lucar / ORFS delay, lowest", trade and trade[1], delay and min(delay), to_printed),
           figure("README prose: Lucar / ORFS delay, highest", trade and trade[2], delay and max(delay), to_printed)]
    out += [figure(f"README prose: {cell} core / ORFS cells", inc and inc[k], area.get(cell, {}).get(
        "Lucar core / ORFS std cells"), lambda p, q: p == q) for k, cell in enumerate(("INC16", "INC32"), 1)]
    out += [figure("README prose: ORFS core / cells at 50 %, lowest", orfs and orfs[1], core and min(core.values()),
                   to_printed),
            figure("README prose: ORFS core / cells at 50 %, highest", orfs and orfs[2], core and max(core.values()),
                   to_printed)]
    return out


def readme_vs_bench(readme: str, bench: dict[str, Measured]) -> list[Figure]:
    """The README's tiles column ('16 FA_1 + 16 TAP') against the instances of the routed DEF."""
    t1 = by_macro(readme, README_CORE)

    def counts(p, m):
        return {leaf: int(n) for n, leaf in re.findall(r"(\d+) (\w+)", p)} == m
    return [figure(f"README {cell} tiles", t1.get(cell, {}).get("tiles"), b.areas.counts, counts)
            for cell, b in bench.items()]


def failing(figures: list[Figure]) -> set[str]:
    return {f.where for f in figures if not f.ok}


def show(figures: list[Figure]) -> str:
    return "\n".join(f"{'ok  ' if f.ok else 'FAIL'} {f.where}: printed {f.printed}, against {f.against}"
                     for f in figures)


# --- the bench ---------------------------------------------------------------------------------------------------

def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


@pytest.fixture(scope="module")
def bench(routed_macros, tmp_path_factory) -> dict[str, Measured]:
    """Every macro benched on the shared routing: areas, Magic R+C and Yosys first, then the ngspice runs (a
    Lucar macro and corner each; the six hd gate netlists share one deck a corner, the model loading being most
    of their time), all on as many workers as this process has cores."""
    work = tmp_path_factory.mktemp("macro_figures")
    paths, workers = mb.carry_paths(DESIGN), len(os.sched_getaffinity(0))
    start, cpu = time.monotonic(), _cpu()

    def prepare(cell):
        _, out = routed_macros[cell]
        return (mb.areas(out / f"{cell}.def", LEF), extract_rc(out / f"{cell}.gds", cell, work / cell),
                mb.hd_synthesis(DESIGN / f"{cell}_ref.v", cell, work / cell / "hd", prefix=f"{cell}."))
    with ThreadPoolExecutor(workers) as pool:
        ready = dict(zip(MACROS, pool.map(prepare, MACROS)))
    gates = work / "hd_gates.spice"
    gates.write_text("".join(hd.netlist.read_text() for _, _, hd in ready.values()))

    def bits(cell):                          # the chain's length: its tiles in the routed DEF
        return sum(n for leaf, n in ready[cell][0].counts.items() if leaf != "TAP")

    def run(job):
        cell, corner = job
        if cell is None:
            return job, mb.carry_delays(gates, [mb.Bench(paths[c], f"{c}.") for c in MACROS], corner,
                                        mb.GATES_WINDOW_NS[corner], work / "hd" / corner, (mb.HD_SPICE,))
        return job, mb.carry_delay(ready[cell][1], paths[cell], corner,
                                   bits(cell) * mb.WINDOW_NS_PER_BIT[corner], work / cell / corner)
    # the longest first (RCA32 at ss is a quarter of the CPU), the two gate decks after the 32-bit adder
    lucar = sorted(((c, k) for c in MACROS for k in CORNERS),
                   key=lambda j: -bits(j[0]) * mb.WINDOW_NS_PER_BIT[j[1]] * (2 if j[0].startswith("RCA") else 1))
    with ThreadPoolExecutor(workers) as pool:
        done = dict(pool.map(run, lucar[:2] + [(None, k) for k in CORNERS] + lucar[2:]))
    print(f"macro bench: {time.monotonic() - start:.0f} s wall, {_cpu() - cpu:.0f} s CPU on {workers} workers")
    return {c: Measured(ready[c][0], ready[c][2], {k: done[c, k] for k in CORNERS},
                        {k: done[None, k][MACROS.index(c)] for k in CORNERS}) for c in MACROS}


@pytest.fixture(scope="module")
def orfs_bench(orfs_arb16, tmp_path_factory) -> OrfsMeasured:
    """ARB16's ORFS block from ORFS's own files in the shared flow's WORK_HOME (not from lucar's result dict)."""
    _, home = orfs_arb16
    results, reports = (home / kind / "sky130hd" / ORFS_CELL / "base" for kind in ("results", "reports"))
    work = tmp_path_factory.mktemp("orfs_figures")
    start, cpu = time.monotonic(), _cpu()
    rc = extract_rc(results / "6_final.gds", ORFS_CELL, work)
    path = mb.carry_paths(DESIGN)[ORFS_CELL]

    def run(corner):                 # a tree of hd gates, as Yosys's: the gates' window
        return mb.carry_delay(rc, path, corner, mb.GATES_WINDOW_NS[corner], work / corner, mb.ORFS_RAILS)
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        delays = dict(zip(CORNERS, pool.map(run, CORNERS)))
    print(f"ORFS {ORFS_CELL} bench: {time.monotonic() - start:.0f} s wall, {_cpu() - cpu:.0f} s CPU")
    return OrfsMeasured(mb.stat_area(reports / "synth_stat.txt"),
                        mb.orfs_areas(results / "6_final.def", mb.HD_LEF, mb.HD_TLEF), delays)


# --- the tests ---------------------------------------------------------------------------------------------------

def _marked(marks):
    def mark_all(test):
        for mark in marks:
            test = mark(test)
        return test
    return mark_all


tools = _marked(TOOLS)            # the bench's tools and the routing's (routed_macros): a missing one fails
orfs_tools = _marked(ORFS_TOOLS)  # ORFS's flow and the bench's


def test_readme_macro_tables_repeat_the_report():
    figures = readme_vs_report(README.read_text(), REPORT.read_text())
    assert len(figures) == 12 * len(MACROS)
    assert not failing(figures), show(figures)


def test_readme_prose_ratios_follow_the_report():
    figures = readme_prose_vs_report(README.read_text(), REPORT.read_text())
    assert not failing(figures), show(figures)


def test_damaged_readme_copies_fail_the_comparison():
    """A README row halved (every figure of RCA16's hd row) and one core area off by its last digit fail."""
    readme, report = README.read_text(), REPORT.read_text()
    good = failing(readme_vs_report(readme, report))
    row, _ = row_line(readme, README_HD, "RCA16")
    halved = re.sub(r"\d+\.\d+", lambda m: f"{float(m[0]) / 2:.{len(m[0].partition('.')[2])}f}", row)
    assert failing(readme_vs_report(readme.replace(row, halved), report)) - good == {
        "README RCA16 Lucar core um2", "README RCA16 hd ORFS placed std cells um2", "README RCA16 ratio",
        "README RCA16 carry Lucar R+C", "README RCA16 carry hd ORFS R+C"}
    off = replace_cell(readme, README_CORE, "ARB32", "core area (um2)", "315.4")
    assert failing(readme_vs_report(off, report)) - good == {"README ARB32 core area (um2)",
                                                               "README ARB32 core area (um2), run record"}


def _log(bench: dict[str, Measured], report: str) -> str:
    """Bench against report, each macro, side and corner."""
    carry = by_macro(report, CARRY)
    lines = []
    for cell, b in bench.items():
        for col, delays in (("Lucar R+C", b.lucar), ("hd Yosys gates", b.gates)):
            for corner, printed in zip(CORNERS, pair(carry.get(cell, {}).get(col))):
                d = delays[corner]
                diff = f"{100 * (float(printed) / d.slower_ns - 1):+.1f} %" if printed else "-"
                lines.append(f"{cell} {col} {corner}: bench rise {d.rise_ns:.3f} fall {d.fall_ns:.3f} ns (window "
                             f"{d.window_ns:g} ns, {d.runs} run), report {printed} (report / bench - 1: {diff})")
    return "\n".join(lines)


@tools
def test_report_figures_match_the_independent_bench(bench):
    report = REPORT.read_text()
    figures = report_vs_bench(report, bench)
    assert len(figures) == 13 * len(MACROS)
    print(_log(bench, report))
    assert not failing(figures), show(figures)
    tiles = readme_vs_bench(README.read_text(), bench)
    assert not failing(tiles), show(tiles)


def _delay_cell(text: str, cell: str, corner: str, value: float, column: str = "Lucar R+C") -> str:
    """TEXT with CELL's delay in COLUMN at CORNER printed as VALUE, the other corner kept."""
    tt_ss = pair(by_macro(text, CARRY)[cell][column])
    tt_ss[CORNERS.index(corner)] = f"{value:.2f}"
    return replace_cell(text, CARRY, cell, column, " / ".join(tt_ss))


@tools
def test_damaged_report_copies_fail_the_comparison(bench):
    """The comparison on both sides, on copies of the report with one figure changed: only that figure fails
    (the copies are set against the report's own failures, so this test speaks for the comparison alone)."""
    report = REPORT.read_text()
    good = failing(report_vs_bench(report, bench))

    def new_failures(text):
        return failing(report_vs_bench(text, bench)) - good
    # a carry delay halved, and 11 % off either way: fail; 9 % off either way: passes
    d = bench["RCA32"].lucar["ss"].slower_ns
    assert new_failures(_delay_cell(report, "RCA32", "ss", d / 2)) == {"RCA32 Lucar R+C ss ns"}
    for scale in (1.11, 0.89):
        assert new_failures(_delay_cell(report, "RCA32", "ss", d * scale)) == {"RCA32 Lucar R+C ss ns"}, scale
    for scale in (1.09, 0.91):
        assert new_failures(_delay_cell(report, "RCA32", "ss", d * scale)) == set(), scale
    # rise taken where fall is slower (the arbiters), and fall where rise is (the adders): the macro and corner
    # where the two differ most, which must be far enough apart for the comparison to tell
    for side, other in (("rise_ns", "fall_ns"), ("fall_ns", "rise_ns")):
        def ratio(job):
            d = bench[job[0]].lucar[job[1]]
            return getattr(d, side) / getattr(d, other)
        cell, corner = min(((c, k) for c in MACROS for k in CORNERS), key=ratio)
        dl = bench[cell].lucar[corner]
        taken = getattr(dl, side)
        assert taken * 1.02 < (1 - TOL) * dl.slower_ns, f"{side} and {other} too close to tell apart: {cell} {dl}"
        assert new_failures(_delay_cell(report, cell, corner, taken)) == {f"{cell} Lucar R+C {corner} ns"}, side
    # an area doubled
    core = by_macro(report, AREA)["INC16"]["Lucar core"]
    doubled = replace_cell(report, AREA, "INC16", "Lucar core", f"{2 * float(core):.1f}")
    assert new_failures(doubled) == {"INC16 Lucar core um2"}


@needs["yosys"]
@needs["ngspice"]
@pytest.mark.tools
def test_bench_refuses_a_window_the_output_has_not_settled_in(tmp_path):
    """The bench's own guard: with the input falling before the output reached its rail (ARB16's hd gates, a
    0.5 ns window at tt, one run allowed) it refuses to give a delay."""
    hd = mb.hd_synthesis(DESIGN / "ARB16_ref.v", "ARB16", tmp_path / "hd")
    path = mb.carry_paths(DESIGN)["ARB16"]
    with pytest.raises(RuntimeError, match="did not all settle"):
        mb.carry_delays(hd.netlist, [mb.Bench(path)], "tt", 0.5, tmp_path / "tt", (mb.HD_SPICE,), tries=1)


@orfs_tools
def test_arb16_orfs_figures_match_orfs_own_outputs(orfs_bench):
    figures = orfs_vs_report(REPORT.read_text(), orfs_bench)
    assert len(figures) == 4 + len(CORNERS)
    print(show(figures))
    assert not failing(figures), show(figures)


@orfs_tools
def test_damaged_report_copies_fail_the_orfs_comparison(orfs_bench):
    """As for the Lucar figures: one ORFS figure changed, only that one fails (set against the report's own
    failures)."""
    report = REPORT.read_text()
    good = failing(orfs_vs_report(report, orfs_bench))

    def new_failures(text):
        return failing(orfs_vs_report(text, orfs_bench)) - good
    for corner in CORNERS:
        d, where = orfs_bench.delays[corner].slower_ns, {f"{ORFS_CELL} hd ORFS R+C {corner} ns"}
        assert new_failures(_delay_cell(report, ORFS_CELL, corner, d / 2, "hd ORFS R+C")) == where
        for scale in (1.11, 0.89):
            assert new_failures(_delay_cell(report, ORFS_CELL, corner, d * scale, "hd ORFS R+C")) == where, scale
        for scale in (1.09, 0.91):
            assert new_failures(_delay_cell(report, ORFS_CELL, corner, d * scale, "hd ORFS R+C")) == set(), scale
    std = by_macro(report, ORFS_AREA)[ORFS_CELL]["hd ORFS std cells"]
    doubled = replace_cell(report, ORFS_AREA, ORFS_CELL, "hd ORFS std cells", f"{2 * float(std):.1f}")
    assert new_failures(doubled) == {f"{ORFS_CELL} hd ORFS std cells um2"}


@tools
def test_case_known_answers(bench):
    """The case's own figures for RCA16's carry (CI -> CO, A all 1, B all 0, R+C extraction of the routed macro):
    7.04 ns at tt (rise), 11.98 ns at ss; the bench lands within 3 % of each."""
    rca = bench["RCA16"].lucar
    assert rca["tt"].rise_ns == pytest.approx(7.04, rel=0.03)
    assert rca["ss"].slower_ns == pytest.approx(11.98, rel=0.03)
