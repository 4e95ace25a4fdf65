"""Case c-liberty-independent (../shared/cases/): every Liberty entry type and every datasheet figure against a bench
that shares no code with what produced them (tests/liberty_bench.py: its own Liberty reader, its own Magic R+C
extraction of the cell's GDS, its own ngspice deck measured by `.meas`), at tt and ss, for every logic and tie cell:
function and timing_sense (from the simulated truth table), leakage per state and its mean (operating point, VPWR
power), pin capacitance rise / fall / mean (input charge / VDD), every arc's cell_rise / cell_fall / rise_transition
/ fall_transition (the worst side state) and every internal_power table (supply energy less 1/2 C VDD^2) at two grid
points and at the datasheets' point, each within 10 %. The datasheets' figures against the same bench (Lucar
columns), the kit's Liberty read by that reader (hd columns), and the cell GDS and the kit's LEF (sizes).

Damaged copies of the Liberty fail the same comparison: pin capacitance as rise + fall (the case's doubled
capacitance), rise_power and fall_power swapped, leakage doubled, cell_rise and cell_fall swapped, transitions
swapped, unateness swapped, delays halved, and the best side state taken for the worst.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import liberty_bench as B
import macro_bench as mb
from conftest import ROOT, requires, unmet_rows
from kit_bench import CORNERS, HD

LIB = "lucar_sc"
LIBS = {"tt": ROOT / "views/lib/lucar_sc__tt_025C_1v80.lib", "ss": ROOT / "views/lib/lucar_sc__ss_100C_1v60.lib"}
HD_LIBS = {c: HD / "lib" / f"sky130_fd_sc_hd__{n}.lib"
           for c, n in (("tt", "tt_025C_1v80"), ("ss", "ss_100C_1v60"))}
DOCS = ROOT / "docs" / "datasheets"
GDS = ROOT / "build" / LIB / "gds"


TT_TEXT = LIBS["tt"].read_text()
TT_NAMES = re.findall(r'^\s*cell \("(\w+)"\)', TT_TEXT, re.M)
# the cells with pins (logic and tie): tap and fill cells have none
CELLS = [c for c in TT_NAMES if B.liberty_cell_from_text(TT_TEXT, c).sub("pin")]
pytestmark = [requires("ngspice", "magic"), pytest.mark.tools]


@pytest.fixture(scope="session")
def gds_made() -> Path:
    """The cells' shipped GDS (make gds: only what is stale)."""
    made = subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout[-2000:] + made.stderr[-2000:]
    return GDS


@pytest.fixture(scope="session")
def bench(gds_made, tmp_path_factory) -> dict[tuple[str, str], B.Result]:
    """(cell, corner) -> the bench's result: each cell's own extraction, one operating-point run per corner, then
    one transient run per cell and corner, in parallel on the machine's cores."""
    work = tmp_path_factory.mktemp("liberty_bench")
    lib = {(c, k): B.liberty_cell(LIBS[k], c) for c in CELLS for k in LIBS}
    out = {}
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        prep = list(pool.map(lambda c: B.prepare(c, lib[(c, "tt")], gds_made / f"{c}.gds", work), CELLS))
        # the largest cells first, so the pool does not end on one long run
        prep.sort(key=lambda p: -2 ** len(p.pins.inputs) * len(p.pins.outputs))
        jobs = []
        for corner in ("tt", "ss"):
            ops = B.operating_points(prep, CORNERS[corner], work / corner)
            jobs += [(p, corner, ops[p.cell]) for p in prep]
        jobs.sort(key=lambda j: j[1] != "ss")          # ss runs longest
        results = pool.map(lambda j: B.simulate(j[0], lib[(j[0].cell, j[1])], CORNERS[j[1]], j[2], work / j[1]),
                           jobs)
        for (p, corner, _), r in zip(jobs, results):
            out[(p.cell, corner)] = r
    return out


def failures(rows) -> list[str]:
    return [str(r) for r in rows if isinstance(r, str) or not r.ok]


# ---- the committed Liberty --------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CELLS)
def test_every_liberty_entry_holds_against_the_independent_bench(bench, cell, corner):
    rows = B.compare_liberty(bench[(cell, corner)], B.liberty_cell(LIBS[corner], cell))
    numbers = [r for r in rows if not isinstance(r, str)]
    kinds = {k for r in numbers for k in ("leakage", "capacitance", "cell_", "transition", "power", "max_capacitance")
             if k in r.what}
    if bench[(cell, corner)].copies:
        assert kinds == {"leakage", "capacitance", "cell_", "transition", "power", "max_capacitance"}, kinds
    bad = failures(rows)
    assert not bad, "\n".join(bad)
    worst = max(numbers, key=lambda r: abs(r.table - r.bench) / (B.TOL * abs(r.bench) + r.floor))
    print(f"{cell} {corner}: {len(numbers)} entries, nearest its limit: {worst}")


def test_case_known_answers(bench):
    """The case's own figures: NAND2_1 A capacitance, INV_1 leakage per state at tt and ss."""
    nand = bench[("NAND2_1", "tt")]
    assert nand.capacitance("A", "rise") * 1e3 == pytest.approx(2.04, rel=0.03)
    assert nand.capacitance("A", "fall") * 1e3 == pytest.approx(2.03, rel=0.03)
    for corner, (a0, a1) in (("tt", (3.37, 5.82)), ("ss", (8.96, 5.78))):
        leak = bench[("INV_1", corner)].leakage_nw
        assert leak[(0,)] * 1e3 == pytest.approx(a0, rel=0.05) and leak[(1,)] * 1e3 == pytest.approx(a1, rel=0.05)


def test_the_unmet_energy_figure(bench):
    """The row of reports/unmet.md: GRANT_1's REQ->GNT fall_power at ss at the datasheets' point, the Liberty's
    entry against this bench; still past 10 % (the characterizer's 2 % settling), and what the list says."""
    row = unmet_rows()["tests/test_case_liberty_independent.py::test_the_unmet_energy_figure"]
    table_fj, bench_fj, pct = map(float, re.fullmatch(r"([\d.]+) fJ against ([\d.]+) fJ: \+([\d.]+) %",
                                                     row["measured"]).groups())
    pin = B.liberty_cell(LIBS["ss"], "GRANT_1").one("pin", "GNT")
    ip = next(g for g in pin.sub("internal_power") if g.attrs["related_pin"] == "REQ")
    table = B.table(ip.one("fall_power")).at(*B.REF) * 1e3
    measured = bench[("GRANT_1", "ss")].energy("GNT", "REQ", "fall", B.REF) * 1e3
    print(f"GRANT_1 REQ->GNT fall_power ss: table {table:.3f} fJ, bench {measured:.3f} fJ")
    assert (table - measured) / measured > B.TOL, "met: take the row out of reports/unmet.md"
    assert (table, measured) == pytest.approx((table_fj, bench_fj), abs=0.0015)
    assert 100 * (table - measured) / measured == pytest.approx(pct, abs=0.15)


# ---- damaged copies fail the same comparison -----------------------------------------------------------------------

def _swap(text: str, a: str, b: str) -> str:
    return re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, text)


def _scale(text: str, attr: str, k: float) -> str:
    return re.sub(rf"(\b{attr} : )([-0-9.eE]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * k:.6f}", text)


def _scale_tables(text: str, kind: str, k: float) -> str:
    """Every values(...) of the groups KIND (e.g. cell_rise) times K."""
    def group(m):
        return re.sub(r"-?\d+\.\d+", lambda v: f"{float(v.group(0)) * k:.6f}", m.group(0))
    return re.sub(rf"{kind} \([^)]*\) \{{.*?values \(.*?\);", lambda m: re.sub(
        r"values \(.*?\);", group, m.group(0), flags=re.S), text, flags=re.S)


DAMAGES = {
    # the case's writer bug: capacitance = rise + fall instead of their mean
    "capacitance as rise + fall": lambda t: re.sub(
        r"(\n\s*)capacitance : [-0-9.]+;(.*?)fall_capacitance : ([-0-9.]+);(.*?)rise_capacitance : ([-0-9.]+);",
        lambda m: f"{m.group(1)}capacitance : {float(m.group(3)) + float(m.group(5)):.6f};{m.group(2)}"
                  f"fall_capacitance : {m.group(3)};{m.group(4)}rise_capacitance : {m.group(5)};", t, flags=re.S),
    "rise_power and fall_power swapped": lambda t: _swap(t, "rise_power", "fall_power"),
    "leakage doubled": lambda t: _scale(_scale(t, "value", 2.0), "cell_leakage_power", 2.0),
    "cell_rise and cell_fall swapped": lambda t: _swap(t, "cell_rise", "cell_fall"),
    "rise_transition and fall_transition swapped": lambda t: _swap(t, "rise_transition", "fall_transition"),
    "unateness swapped": lambda t: _swap(t, "positive_unate", "negative_unate"),
    "cell_rise halved": lambda t: _scale_tables(t, "cell_rise", 0.5),
    "internal power doubled": lambda t: _scale_tables(_scale_tables(t, "rise_power", 2.0), "fall_power", 2.0),
    # the limits (issue 29): max_capacitance off the load where the transition reaches max_transition, and
    # max_transition at the tables' reach (5 ns at ss) instead of the kit's 1.5 ns
    "max_capacitance doubled": lambda t: _scale(t, "max_capacitance", 2.0),
    "max_capacitance halved": lambda t: _scale(t, "max_capacitance", 0.5),
    "max_transition tripled": lambda t: _scale(t, "max_transition", 3.0),
}


def _damaged(corner: str, cell: str, damage: str) -> B.Group:
    text = LIBS[corner].read_text()
    at = text.index(f'cell ("{cell}")')
    return B.liberty_cell_from_text(DAMAGES[damage](text[at:]), cell)


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_a_damaged_liberty_fails_the_comparison(bench, damage):
    """Each damage, applied to the whole Liberty, fails the comparison at both corners; the cells where it fails are
    every cell it changes (a swap of two equal tables changes nothing)."""
    for corner in ("tt", "ss"):
        failed = [c for c in CELLS if bench[(c, corner)].copies
                  and failures(B.compare_liberty(bench[(c, corner)], _damaged(corner, c, damage)))]
        assert failed, f"{damage} at {corner} passes"
        print(f"{damage} {corner}: fails in {len(failed)} cells of {len(CELLS)}: {' '.join(failed)}")
        if damage in ("capacitance as rise + fall", "leakage doubled", "rise_power and fall_power swapped",
                      "cell_rise halved", "internal power doubled", "unateness swapped", "max_capacitance doubled",
                      "max_capacitance halved", "max_transition tripled"):
            assert failed == [c for c in CELLS if bench[(c, corner)].copies], damage


def test_the_best_side_state_taken_for_the_worst_fails(bench):
    """min for max: a table holding each arc's best side state instead of its worst fails wherever the states
    differ by more than the tolerance; FA_1 and MUX2_1 are such cells (and caught this way at 5132e48)."""
    caught = set()
    for (cell, corner), r in bench.items():
        arcs = {(o, c.pin, s) for c in r.copies for o, s in c.toggled}
        for o, pin, sense in arcs:
            for kind, edge in (("delay", "rise"), ("delay", "fall"), ("transition", "rise"), ("transition", "fall")):
                for pt in r.points():
                    best = r.arc(o, pin, sense, kind, edge, pt, worst=min)
                    worst = r.arc(o, pin, sense, kind, edge, pt)
                    if not B.Row("min for max", best, worst).ok:
                        caught.add(cell)
    assert {"FA_1", "MUX2_1"} <= caught, caught
    print(f"the best side state for the worst fails in {sorted(caught)}")


@pytest.mark.parametrize("scale, ok", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_the_tolerance_is_ten_percent_either_way(bench, scale, ok):
    """A Liberty entry at the bench's value x scale: 9 % off passes, 11 % off fails (delay, capacitance, energy and
    leakage alike: one Row)."""
    r = bench[("NAND2_1", "tt")]
    for value in (r.arc("Y", "A", "negative", "delay", "rise", B.REF), r.capacitance("A", "rise"),
                  r.energy("Y", "A", "rise", B.REF), r.leakage_nw[(1, 1)]):
        assert B.Row("x", value * scale, value).ok is ok


# ---- the datasheets -----------------------------------------------------------------------------------------------

def datasheet_rows(text: str) -> dict[str, list[str]]:
    """quantity -> [tt Lucar, tt hd, ss Lucar, ss hd] of a page's characterization table."""
    body = text[text.index("| quantity |"):]
    rows = {}
    for line in body.splitlines()[2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        rows[cells[0]] = cells[1:]
    return rows


ARC = re.compile(r"(\w+) -> (\w+) (positive|negative)_unate: (delay, output|transition,) (rise|fall) \(ps\)")
ENERGY = re.compile(r"(\w+) -> (\w+): internal energy, (rise|fall) \(fJ\)")
CAP = re.compile(r"(\w+): input capacitance \(fF\)")


def figure(r: B.Result, quantity: str) -> tuple[float, float]:
    """The bench's value of a datasheet quantity at the datasheets' point, and its printed resolution."""
    if m := ARC.fullmatch(quantity):
        pin, out, sense, kind, edge = m.groups()
        return r.arc(out, pin, sense, "delay" if kind.startswith("delay") else "transition", edge, B.REF) * 1e3, 0.05
    if m := ENERGY.fullmatch(quantity):
        return (r.energy(m.group(2), m.group(1), m.group(3), B.REF) * 1e3,
                0.005 + B.energy_floor(B.REF[1], r.corner.vdd) * 1e3)
    if m := CAP.fullmatch(quantity):
        return (r.capacitance(m.group(1), "rise") + r.capacitance(m.group(1), "fall")) / 2 * 1e3, 0.005
    if quantity == "leakage, mean over input states (pW)":
        return sum(r.leakage_nw.values()) / len(r.leakage_nw) * 1e3, 0.05
    raise KeyError(quantity)


def hd_figure(hd: B.Group | None, quantity: str) -> float | None:
    """The kit's hd number of a datasheet quantity: same pin names, its table at the datasheets' point."""
    if hd is None:
        return None
    pins = {p.name: p for p in hd.sub("pin")}
    if m := ARC.fullmatch(quantity):
        pin, out, sense, kind, edge = m.groups()
        name = f"cell_{edge}" if kind.startswith("delay") else f"{edge}_transition"
        for t in pins[out].sub("timing") if out in pins else []:
            if t.attrs.get("related_pin") == pin and t.attrs.get("timing_sense") == f"{sense}_unate" and t.sub(name):
                return B.table(t.one(name)).at(*B.REF) * 1e3
        return None
    if m := ENERGY.fullmatch(quantity):
        for g in pins[m.group(2)].sub("internal_power") if m.group(2) in pins else []:
            if g.attrs.get("related_pin") == m.group(1) and g.sub(f"{m.group(3)}_power"):
                return B.table(g.one(f"{m.group(3)}_power")).at(*B.REF) * 1e3
        return None
    if m := CAP.fullmatch(quantity):
        p = pins.get(m.group(1))
        return float(p.attrs["capacitance"]) * 1e3 if p is not None and "capacitance" in p.attrs else None
    if quantity == "leakage, mean over input states (pW)":
        return float(hd.attrs["cell_leakage_power"]) * 1e3 if "cell_leakage_power" in hd.attrs else None
    raise KeyError(quantity)


def hd_name(text: str) -> str | None:
    m = re.search(r"hd: (sky130_fd_sc_hd__\w+) in the kit's Liberty", text)
    return m.group(1) if m else None


def compare_datasheet(text: str, results: dict[str, B.Result]) -> list[str]:
    """Every figure of a page's characterization table: Lucar's against the bench within 10 % (plus the printed
    resolution), hd's equal to the kit's Liberty at the same point (to the printed resolution)."""
    bad = []
    # the Function section's unateness of each pin and output, against the simulated truth table
    senses: dict[tuple[str, str], set[str]] = {}
    for c in results["tt"].copies:
        for o, sense in c.toggled:
            senses.setdefault((c.pin, o), set()).add(sense)
    stated = {(p, o): u for p, o, u in re.findall(r"^- (\w+) -> (\w+): (\w+)$", text, re.M)}
    simulated = {k: f"{v.pop()}_unate" if len(v) == 1 else "non_unate" for k, v in senses.items()}
    if stated != simulated:
        bad.append(f"unateness: page {stated}, simulated {simulated}")
    rows = datasheet_rows(text)
    hd = {c: B.liberty_cell(HD_LIBS[c], hd_name(text)) if hd_name(text) else None for c in ("tt", "ss")}
    for quantity, vals in rows.items():
        for k, corner in enumerate(("tt", "ss")):
            ours, theirs = vals[2 * k], vals[2 * k + 1]
            want, res = figure(results[corner], quantity)
            row = B.Row(f"{quantity} {corner}", float(ours), want, res)
            if not row.ok:
                bad.append(str(row))
            ref = hd_figure(hd[corner], quantity)
            printed = 0.005 if "(fJ)" in quantity or "(fF)" in quantity else 0.05
            if (theirs == "-") != (ref is None) or (ref is not None and abs(float(theirs) - ref) > printed * 1.01):
                bad.append(f"{quantity} {corner} hd: page {theirs}, kit Liberty {ref}")
    return bad


@pytest.mark.parametrize("cell", CELLS)
def test_datasheet_figures_hold_against_the_bench_and_the_kit(bench, cell):
    text = (DOCS / f"{cell}.md").read_text()
    rows = datasheet_rows(text)
    assert rows, f"{cell}: no characterization table"
    bad = compare_datasheet(text, {c: bench[(cell, c)] for c in ("tt", "ss")})
    assert not bad, "\n".join(bad)


def test_a_damaged_datasheet_fails(bench):
    """A page with its unateness turned, one delay halved, one with rise and fall swapped in a row pair, one with its
    capacitance doubled, one with an hd figure changed: each fails; the page itself passes."""
    cell = "NAND2_1"
    text = (DOCS / f"{cell}.md").read_text()
    res = {c: bench[(cell, c)] for c in ("tt", "ss")}
    assert compare_datasheet(text, res) == []
    rows = datasheet_rows(text)

    def edit(quantity: str, col: int, value: str) -> str:
        vals = list(rows[quantity])
        old = f"| {quantity} | {' | '.join(vals)} |"
        vals[col] = value
        return text.replace(old, f"| {quantity} | {' | '.join(vals)} |")
    rise, fall = "A -> Y negative_unate: delay, output rise (ps)", "A -> Y negative_unate: delay, output fall (ps)"
    damaged = [text.replace("- A -> Y: negative_unate", "- A -> Y: positive_unate"),
               edit(rise, 0, f"{float(rows[rise][0]) / 2:.1f}"),
               edit(rise, 0, rows[fall][0]),
               edit("A: input capacitance (fF)", 2, f"{2 * float(rows['A: input capacitance (fF)'][2]):.2f}"),
               edit(rise, 1, f"{float(rows[rise][1]) * 1.2:.1f}")]
    for d in damaged:
        assert d != text and compare_datasheet(d, res), d


# ---- sizes: the datasheets' Size table and reports/cells.md, against the cell GDS and the kit's LEF ----------------

SITE_UM = 0.46
AREAID_SC = (81, 4)           # the cell box (areaid.standardc, over the whole cell)


def gds_box(cell: str) -> tuple[float, float]:
    """Width and height (um) of the cell's areaid.standardc in its shipped GDS, read by KLayout."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(GDS / f"{cell}.gds"))
    top = layout.cell(cell)
    box = top.dbbox_per_layer(layout.layer(*AREAID_SC))
    assert not box.empty(), f"{cell}: no areaid.standardc in its GDS"
    return box.width(), box.height()


def _close(printed: str, value: float, places: int) -> bool:
    return abs(float(printed) - value) <= 0.51 * 10 ** -places + 1e-9


def compare_size_table(text: str, boxes: dict, hd: dict) -> list[str]:
    """The datasheet's Size rows: | cell | sites | width | height | area | for the cell and its hd neighbour."""
    bad = []
    for line in text[text.index("## Size"):].splitlines()[4:6]:
        if not line.startswith("|"):
            continue
        name, sites, w, h, a = [c.strip() for c in line.strip().strip("|").split("|")]
        bw, bh = boxes[name] if name in boxes else hd[name]
        site_w = SITE_UM if name in boxes else 0.46
        for what, printed, value, places in (("sites", sites, bw / site_w, 0), ("width", w, bw, 2),
                                             ("height", h, bh, 2), ("area", a, bw * bh, 4)):
            if not _close(printed, value, places):
                bad.append(f"{name} {what}: page {printed}, {'GDS' if name in boxes else 'kit LEF'} {value:.4f}")
    return bad


def compare_cells_report(text: str, boxes: dict, hd: dict) -> list[str]:
    """reports/cells.md: sites, width, area of each cell against its GDS, hd width and area against the kit's LEF,
    and the ratios of those."""
    bad = []
    seen = set()
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 10 or cells[0] not in boxes:
            continue
        cell, _, sites, w, a, hd_cell, hw, ha, wr, ar = cells[:10]
        seen.add(cell)
        bw, bh = boxes[cell]
        hdw, hdh = hd[hd_cell]
        for what, printed, value, places in (("sites", sites, bw / SITE_UM, 0), ("width", w, bw, 2),
                                             ("area", a, bw * bh, 3), ("hd width", hw, hdw, 2),
                                             ("hd area", ha, hdw * hdh, 3), ("width ratio", wr, bw / hdw, 2),
                                             ("area ratio", ar, bw * bh / (hdw * hdh), 2)):
            if not _close(printed, value, places):
                bad.append(f"{cell} {what}: report {printed}, measured {value:.4f}")
    missing = sorted(set(boxes) - seen)
    return bad + ([f"cells missing from the report: {missing}"] if missing else [])


ALL_CELLS = sorted(TT_NAMES)


@pytest.fixture(scope="module")
def boxes(gds_made) -> dict[str, tuple[float, float]]:
    return {c: gds_box(c) for c in ALL_CELLS}


def test_sizes_of_the_datasheets_and_the_cells_report(boxes):
    hd = mb.lef_sizes(mb.HD_LEF)
    bad = [f"{c}: {b}" for c in ALL_CELLS for b in compare_size_table((DOCS / f"{c}.md").read_text(), boxes, hd)]
    bad += compare_cells_report((ROOT / "reports" / "cells.md").read_text(), boxes, hd)
    assert not bad, "\n".join(bad)


def test_a_damaged_size_figure_fails(boxes):
    hd = mb.lef_sizes(mb.HD_LEF)
    page = (DOCS / "NAND2_1.md").read_text()
    assert compare_size_table(page, boxes, hd) == []
    assert compare_size_table(page.replace("| NAND2_1 | 3 | 1.38 | 2.38 | 3.2844 |",
                                           "| NAND2_1 | 3 | 1.38 | 2.38 | 1.6422 |"), boxes, hd)
    report = (ROOT / "reports" / "cells.md").read_text()
    assert compare_cells_report(report, boxes, hd) == []
    row = next(ln for ln in report.splitlines() if ln.startswith("| FA_1 |"))
    assert compare_cells_report(report.replace(row, row.replace("| 1.50 |", "| 0.75 |")), boxes, hd)
    assert compare_cells_report(report.replace(row, row.replace("| 26.275 |", "| 13.138 |")), boxes, hd)
