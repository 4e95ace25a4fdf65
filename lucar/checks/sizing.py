"""What a sizing change gives: every device of every cell at other widths, through sch2mag, the GDS, both DRC decks
between taps and LVS. Each outcome must be clean layout or a refusal naming the cell and the place; a change that
is published dirty, or fails LVS, is a fault of Lucar.

Each variant builds in its own folder (build/<LIB>/sizing/<n>/) from a copy of design/<LIB> with one W changed;
the tap's published .mag and GDS come from build/<LIB>. One process per variant, `--jobs` at a time.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
from collections import Counter, defaultdict
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..errors import run_main

DEVICE = re.compile(r"name=(\w+) L=([\d.]+) W=([\d.]+) nf=(\d+)[^}]*model=(\w+)")
EXTRA = 0.75                             # past both bands: must be refused


def variants(design: Path, lib: str, cells: list[str]) -> list[tuple[str, str, float, float]]:
    """(cell, device, W, new W): each device at 0.42 um, W -/+ 0.05, W + 0.07, its band's largest single finger
    (the generator's band_room) and 0.75 um."""
    from ..primitives.mosfet import band_room
    from ..tech import load_tech
    tech = load_tech()
    out = []
    for cell in cells:
        for m in DEVICE.finditer((design / lib / f"{cell}.sch").read_text()):
            name, w, model = m[1], float(m[3]), m[5]
            top = band_room(tech, "n" if "nfet" in model else "p") / 1e4
            for nw in sorted({0.42, round(w - 0.05, 2), round(w + 0.05, 2), round(w + 0.07, 2), top, EXTRA}):
                if nw >= 0.42 and nw != w:
                    out.append((cell, name, w, nw))
    return out


def outcome(rec: dict) -> str:
    """The class of one variant's result."""
    err = rec.get("error", "")
    if err:
        for key, words in (("out of range", ("does not fit", "below the", "on-grid fingers")),
                           ("model", ("Magic extracts",)), ("refused: DRC", ("Magic drc(full) finds",)),
                           ("refused: short/open", ("short between", "open:")), ("refused: sites", ("sites",))):
            if any(w in err for w in words):
                return key
        return "refused: other"
    if not rec["drc_ok"]:
        return "FAULT: published dirty"
    return "clean" if rec["lvs_ok"] else "FAULT: LVS"


def resize(text: str, widths: dict[str, float], where: str) -> str:
    """Schematic text with each named device's W set; a device named other than once is an error."""
    for dev, w in widths.items():
        text, n = re.subn(rf"(name={dev} L=[\d.]+ W=)[\d.]+", rf"\g<1>{w}", text)
        if n != 1:
            raise ValueError(f"{where}: device {dev} is named {n} times, not once")
    return text


def variant_folders(root: Path, lib: str, tap: str, cell: str, widths: dict[str, float],
                    work: Path) -> tuple[Path, Path]:
    """WORK/design (design/<LIB> copied, CELL's schematic with WIDTHS) and WORK/build holding the tap's published
    .mag, .json and GDS (sch2mag's gate and the decks' sandwich read them)."""
    design, build = work / "design", work / "build"
    shutil.copytree(root / "design" / lib, design / lib)
    sch = design / lib / f"{cell}.sch"
    sch.write_text(resize(sch.read_text(), widths, str(sch)))
    (build / lib / "gds").mkdir(parents=True)
    for f in (f"{tap}.mag", f"{tap}.json", f"gds/{tap}.gds"):
        shutil.copy(root / "build" / lib / f, build / lib / f)
    return design, build


def check_variant(res, lib: str, tap: str, design: Path, build: Path, tech):
    """A published variant's GDS in its tap sandwich through both decks, and LVS: (DrcResult, LvsResult)."""
    from ..views.gds import cell_kind, write_cell_gds
    from .drc import check_cell
    from .lvs import lvs
    cell, out = res.layout.name, build / lib
    gds = write_cell_gds(res.mag, out / "gds" / f"{cell}.gds", kind=cell_kind(lib, cell, design), tech=tech)
    drc = check_cell(cell, gds, tap, out / "gds" / f"{tap}.gds", out / "drc", tech=tech)
    return drc, lvs(gds, out / "netlist" / f"{cell}.spice", out / "lvs", cell)


def run_one(args: tuple) -> dict:
    """Build one variant in its own folder and check it; the record says what came out."""
    root, lib, tap, work, (cell, dev, w, nw) = args
    from ..errors import LucarError
    from ..flow import Options, sch2mag
    from ..tech import load_tech
    rec = {"cell": cell, "device": dev, "w": w, "new_w": nw}
    shutil.rmtree(work, ignore_errors=True)
    design, build = variant_folders(root, lib, tap, cell, {dev: nw}, work)
    try:
        res = sch2mag(lib, cell, Options(design_dir=design, build_dir=build, check_connectivity=True))
    except LucarError as e:
        rec["error"] = str(e)
        return rec
    drc, result = check_variant(res, lib, tap, design, build, load_tech())
    rec.update(drc_ok=drc.ok, drc=drc.line(), lvs_ok=result.ok, lvs=result.summary, opened=res.layout.opened)
    shutil.rmtree(work, ignore_errors=True)
    return rec


def report(records: list[dict]) -> str:
    """A short markdown table: per cell, how many variants came out each way."""
    kinds = ["clean", "refused: DRC", "refused: short/open", "refused: sites", "refused: other", "model",
             "out of range", "FAULT: published dirty", "FAULT: LVS"]
    per = defaultdict(Counter)
    for r in records:
        per[r["cell"]][outcome(r)] += 1
    total = sum(per.values(), Counter())
    lines = ["# What a sizing change gives", "",
             "Generated by `make sizing` (`lucar/checks/sizing.py`): each device of each cell of lucar_sc at 0.42 um, "
             "W - 0.05, W + 0.05, W + 0.07 um, its band's largest single finger (n 0.68, p 0.635 um) and 0.75 um, "
             "one at a time, through `lucar sch2mag` (with its DRC gate), the GDS in its tap sandwich through Magic "
             "drc(full) and the kit's KLayout deck, and LVS. clean: both decks 0 and LVS matching. refused: sch2mag "
             "stopped, naming the cell and the rule or net and place (DRC: its Magic gate; sites: more than the "
             "cell's fixed sites). model / out of range: refused naming the instance (the model Magic extracts at "
             "that width; past the band, under 0.36 um per finger, or not on-grid fingers). FAULT: published dirty, "
             "or LVS failing.", "",
             "| cell | " + " | ".join(kinds) + " |", "|---" * (len(kinds) + 1) + "|"]
    for cell, c in sorted(per.items()):
        lines.append(f"| {cell} | " + " | ".join(str(c[k]) for k in kinds) + " |")
    lines.append("| all | " + " | ".join(str(total[k]) for k in kinds) + " |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.checks.sizing", description=__doc__.split("\n")[0])
    ap.add_argument("lib")
    ap.add_argument("cells", nargs="*", help="default: every cell with devices")
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", type=Path, help="the markdown table (default: print it)")
    a = ap.parse_args(argv)
    from ..row import tap_cell
    root = Path.cwd()
    design = root / "design"
    tap = tap_cell(design / a.lib / "cells.toml")
    cells = a.cells or sorted(p.stem for p in (design / a.lib).glob("*.sch") if DEVICE.search(p.read_text())
                              and p.stem != tap)
    todo = variants(design, a.lib, cells)
    work = a.build / a.lib / "sizing"
    jobs = [(root, a.lib, tap, work / str(k), v) for k, v in enumerate(todo)]
    records = []
    with ProcessPoolExecutor(a.jobs) as pool:
        for k, rec in enumerate(pool.map(run_one, jobs), 1):
            records.append(rec)
            print(f"[{k}/{len(jobs)}] {rec['cell']} {rec['device']} {rec['w']} -> {rec['new_w']}: {outcome(rec)}",
                  flush=True)
    (work / "records.json").write_text(json.dumps(records, indent=1))
    table = report(records)
    if a.out:
        from ..writers.atomic import write_atomic
        write_atomic(a.out, table)
    print(table)
    return 0 if not any(outcome(r).startswith("FAULT") for r in records) else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
