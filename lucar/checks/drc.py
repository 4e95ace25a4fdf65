"""DRC with both kit decks, unfiltered: Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid).

A cell is checked inside its tap sandwich (<CELL>_taps), so the rules that need a tap and a neighbour
(nwell.4, LU.2/LU.3, shared rails, abutted implants) are real; the abutment array checks every pair.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..errors import LucarError, run_main
from ..row import load_cells, tap_cell
from ..tech import Tech, load_tech
from ..views.gds import run_magic
from ..writers.check_record import check_record, write_check
from .arrays import Arrangement, abutment_array, taps_sandwich
from .kit import klayout_deck, tool_env

MAGIC_STYLE = "drc(full)"
UM_PER_MAGIC = 0.005
SAMPLES = 5         # locations kept per rule in the record


@dataclass
class DeckResult:
    deck: str
    count: int
    rules: dict[str, int]
    samples: dict[str, list] = field(default_factory=dict)
    seconds: float = 0.0

    def summary(self, arrangement: Arrangement | None = None) -> str:
        """Each rule with its count and, given the arrangement checked, its first place."""
        def where(rule: str) -> str:
            place = first_place(self.samples.get(rule, []), arrangement) if arrangement else None
            return f" at {place_text(arrangement, place)}" if place else ""
        return ", ".join(f"{r} x{n}{where(r)}" for r, n in sorted(self.rules.items()))


NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
Box = tuple[float, float, float, float]
Place = tuple[str, Box]         # a box (um) in the coordinates of the named cell


def sample_place(sample, top: str) -> Place | None:
    """A deck's sample as a place: Magic's [x1, y1, x2, y2] in the top, or KLayout's [cell, value] (value an edge
    pair "(x1,y1;x2,y2)|(...)", a polygon "(x,y;x,y;...)", ...: its first point) in that cell's coordinates."""
    if len(sample) == 4:
        return top, tuple(float(v) for v in sample)
    cell, text = sample
    m = re.search(rf"({NUMBER})\s*,\s*({NUMBER})", text)
    return (cell, (float(m[1]), float(m[2])) * 2) if m else None


def _centre(box: Box) -> tuple[float, float]:
    return (box[0] + box[2]) * 500, (box[1] + box[3]) * 500      # um -> nm


def local_place(arr: Arrangement, place: Place) -> Place | None:
    """A place in the cell it falls in: a box of the top through the copy that holds it (the sandwich's own
    cell first); None on an edge between copies of different cells."""
    cell, box = place
    if cell != arr.top:
        return place
    copies = arr.at(*_centre(box))
    pick = [c for c in copies if c.cell == arr.focus] or copies
    if len({c.cell for c in pick}) != 1:
        return None
    return pick[0].cell, tuple(v / 1000 for v in pick[0].local(*(v * 1000 for v in box)))


def first_place(samples: list, arr: Arrangement) -> Place | None:
    """The first sample that falls in the cell a sandwich checks, else the first sample."""
    places = [p for p in (sample_place(s, arr.top) for s in samples) if p]
    mine = [p for p in places if arr.focus and (lp := local_place(arr, p)) and lp[0] == arr.focus]
    return (mine or places or [None])[0]


def _um(box: Box) -> str:
    x1, y1, x2, y2 = box
    pt = f"({x1:.3f}, {y1:.3f})"
    return f"{pt} um" if (x1, y1) == (x2, y2) else f"{pt}-({x2:.3f}, {y2:.3f}) um"


def place_text(arr: Arrangement, place: Place) -> str:
    """A place in its cell's own coordinates; a box of the array also where it is there, and one on an edge
    between cells the cells that meet there."""
    found = local_place(arr, place)
    cell, box = place
    if found and (arr.focus or cell != arr.top):
        return f"{_um(found[1])} in {found[0]}"
    top = f"{_um(box)} of {arr.top}"
    if found:
        return f"{_um(found[1])} in {found[0]} ({top})"
    return f"{top}, where {' | '.join(sorted({c.cell for c in arr.at(*_centre(box))}))} meet"


def _rule_of(message: str) -> str:
    m = re.search(r"\(([^()]+)\)\s*$", message)
    return m.group(1) if m else message


MAGIC_SCRIPT = """\
{read}
select top cell
puts "LUCAR_BOX [box values]"
drc style {style}
puts "LUCAR_STYLE [drc list style]"
drc check
drc catchup
puts "LUCAR_TOTAL [drc list count total]"
foreach {{msg boxes}} [drc listall why] {{
    puts "LUCAR_WHY\\t[llength $boxes]\\t[lrange $boxes 0 {samples}]\\t$msg"
}}
"""


def magic_drc(gds: Path, top: str) -> DeckResult:
    """Magic: read the GDS, load the top, drc(full) (read back), check the whole top, count listall why."""
    return _magic(f"gds read {Path(gds).resolve()}\nload {top}", top, str(gds), "magic")


def magic_mag_drc(mag: Path, top: str, paths: list[Path]) -> DeckResult:
    """Magic drc(full) on .mag files: the top MAG (an arrangement by ArrayBuilder) using the cells' own .mag
    files, found in PATHS in that order. This is what Magic itself holds, before any GDS is written."""
    dirs = [Path(mag).resolve().parent, *(Path(p).resolve() for p in paths)]
    return _magic("".join(f"addpath {d}\n" for d in dirs) + f"load {top}", top, str(mag), "magic_mag")


def _magic(read: str, top: str, what: str, deck: str) -> DeckResult:
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="lucar_drc_") as tmp:
        out = run_magic(MAGIC_SCRIPT.format(read=read, style=MAGIC_STYLE, samples=SAMPLES - 1), Path(tmp))
    lines = {k: v for k, _, v in (l.partition(" ") for l in out.splitlines() if l.startswith("LUCAR_") and "\t" not in l)}
    if lines.get("LUCAR_STYLE") != MAGIC_STYLE:
        raise RuntimeError(f"magic DRC style is {lines.get('LUCAR_STYLE')!r}, not {MAGIC_STYLE}:\n{out}")
    box = [int(v) for v in lines.get("LUCAR_BOX", "0 0 0 0").split()]
    if box[2] <= box[0] or box[3] <= box[1]:
        raise RuntimeError(f"magic loaded an empty {top} from {what}:\n{out}")
    rules, samples = Counter(), {}
    for line in out.splitlines():
        if line.startswith("LUCAR_WHY\t"):
            _, n, boxes, msg = line.split("\t", 3)
            rules[msg] += int(n)
            samples[msg] = [[round(int(v) * UM_PER_MAGIC, 3) for v in b.strip("{}").split()]
                            for b in re.findall(r"\{[^{}]*\}", boxes)]
    total = int(lines.get("LUCAR_TOTAL", "-1"))
    count = sum(rules.values())
    if (total == 0) != (count == 0):     # the two counts must agree on clean / not clean
        rules["magic drc list count total disagrees with listall why"] = max(total, 1)
        count += max(total, 1)
    return DeckResult(deck, count, dict(rules), samples, time.monotonic() - t0)


def klayout_drc(gds: Path, top: str, report: Path) -> DeckResult:
    """KLayout mr deck with feol, beol and offgrid on, top_cell set; count lyrdb items per category."""
    t0 = time.monotonic()
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{report.stem}.", suffix=".lyrdb", dir=report.parent)
    os.close(fd)
    tmp_report = Path(tmp)
    tmp_report.unlink()         # klayout must write it: an existing file would hide a crash
    cmd = ["klayout", "-b", "-r", str(klayout_deck()), "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
           "-rd", f"report={tmp_report.resolve()}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    with tempfile.TemporaryDirectory(prefix="lucar_drc_") as tmp:
        p = subprocess.run(cmd, cwd=tmp, env=tool_env(), capture_output=True, text=True, timeout=3600)
    if p.returncode or not tmp_report.exists():
        tmp_report.unlink(missing_ok=True)
        raise RuntimeError(f"klayout DRC failed ({p.returncode}):\n{p.stdout[-4000:]}\n{p.stderr[-4000:]}")
    os.replace(tmp_report, report)
    rules, samples = Counter(), {}
    for item in ET.parse(report).getroot().iter("item"):
        cat = item.findtext("category", "").strip("'")
        rules[cat] += 1
        if len(samples.setdefault(cat, [])) < SAMPLES:     # values are in the coordinates of the item's cell
            samples[cat].append([item.findtext("cell", ""), item.findtext("values/value", "")])
    return DeckResult("klayout", sum(rules.values()), dict(rules), samples, time.monotonic() - t0)


@dataclass
class DrcResult:
    cell: str
    top: str
    gds: str
    magic: DeckResult
    klayout: DeckResult
    mag: DeckResult | None = None      # Magic on the .mag files in the same arrangement (cells, not macros)
    arrangement: Arrangement | None = None  # the copies in the top: failure places map back through them

    @property
    def decks(self) -> list[DeckResult]:
        return [d for d in (self.magic, self.klayout, self.mag) if d is not None]

    @property
    def ok(self) -> bool:
        return all(d.count == 0 for d in self.decks)

    def line(self) -> str:
        mag = "" if self.mag is None else f" mag={self.mag.count}"
        s = (f"DRC {self.cell} magic={self.magic.count} klayout={self.klayout.count}{mag} "
             f"{'ok' if self.ok else 'FAIL'}")
        bad = [f"{d.deck}: {d.summary(self.arrangement)}" for d in self.decks if d.count]
        return s + (" (" + "; ".join(bad) + ")" if bad else "")

    def record(self, extra: dict | None = None) -> dict:
        return check_record(self.cell, "drc", self.ok, self.line(),
                            {"top": self.top, "gds": self.gds, "magic": asdict(self.magic),
                             "klayout": asdict(self.klayout), "magic_mag": self.mag and asdict(self.mag),
                             **(extra or {})})


def check_gds(cell: str, gds: Path, top: str, report: Path, mag_paths: list[Path] | None = None,
              arrangement: Arrangement | None = None) -> DrcResult:
    """Both decks on one GDS, at the same time; with MAG_PATHS (where the cells' .mag files are) Magic also
    checks the .mag twin of the arrangement that ArrayBuilder wrote beside the GDS; with its ARRANGEMENT the
    failure places are given in the cells' own coordinates."""
    with ThreadPoolExecutor(3) as pool:
        m = pool.submit(magic_drc, gds, top)
        k = pool.submit(klayout_drc, gds, top, report)
        g = None if mag_paths is None else pool.submit(magic_mag_drc, Path(gds).with_suffix(".mag"), top, mag_paths)
        return DrcResult(cell, top, str(gds), m.result(), k.result(), g and g.result(), arrangement)


@dataclass(frozen=True)
class Library:
    lib: str
    build: Path
    design: Path

    @property
    def out(self) -> Path:
        return self.build / self.lib / "drc"

    def gds(self, cell: str) -> Path:
        return self.build / self.lib / "gds" / f"{cell}.gds"

    def cells(self) -> list[str]:
        return sorted(p.stem for p in (self.design / self.lib).glob("*.sch"))

    def tap(self) -> str:
        try:
            return tap_cell(self.design / self.lib / "cells.toml")
        except LucarError as e:
            raise SystemExit(str(e)) from None


def mag_of(gds: Path) -> Path:
    """A library cell's .mag: build/<LIB>/<CELL>.mag beside build/<LIB>/gds/<CELL>.gds."""
    mag = Path(gds).parent.parent / f"{Path(gds).stem}.mag"
    if not mag.exists():
        raise FileNotFoundError(f"no .mag {mag} for {gds}: give cell_mag / tap_mag")
    return mag


def check_cell(cell: str, cell_gds: Path, tap: str, tap_gds: Path, out: Path, *, tech: Tech,
               cell_mag: Path | None = None, tap_mag: Path | None = None) -> DrcResult:
    """Sandwich the cell between taps (mirrored rows above and below) and run both decks on its GDS, and Magic
    on its .mag (the cell's and the tap's .mag default to those beside their GDS folders)."""
    gds = out / f"{cell}_taps.gds"
    arr = taps_sandwich(cell, cell_gds, tap, tap_gds, gds, tech=tech)
    mags = [(cell_mag or mag_of(cell_gds)).parent, (tap_mag or mag_of(tap_gds)).parent]
    return check_gds(cell, gds, arr.top, out / f"{cell}_taps.lyrdb", mag_paths=mags, arrangement=arr)


def check_array(lib: Library, *, tech: Tech) -> tuple[DrcResult, dict]:
    name = f"{lib.lib}_abut"
    gds = lib.out / f"{name}.gds"
    rows = load_cells(lib.design / lib.lib / "cells.toml")
    single = [c for c in lib.cells() if c not in rows or rows[c].rows == 1]     # two-row cells: tap sandwich only
    arr, info = abutment_array({c: lib.gds(c) for c in single}, lib.tap(), gds, tech=tech, top=name)
    info["left_out"] = sorted(set(lib.cells()) - set(single))
    return check_gds(name, gds, name, lib.out / f"{name}.lyrdb", mag_paths=[lib.build / lib.lib],
                     arrangement=arr), info


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.checks.drc", description="Magic + KLayout DRC")
    ap.add_argument("lib")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--array", action="store_true", help="check the abutment array of every cell")
    ap.add_argument("--design", type=Path, default=Path("design"))
    ap.add_argument("--build", type=Path, default=Path("build"))
    a = ap.parse_intermixed_args(argv)
    if bool(a.cell) == a.array:
        ap.error("give a CELL or --array")
    lib, tech = Library(a.lib, a.build, a.design), load_tech()
    t0 = time.monotonic()
    if a.array:
        res, extra = check_array(lib, tech=tech)
    else:
        tap = lib.tap()
        res, extra = check_cell(a.cell, lib.gds(a.cell), tap, lib.gds(tap), lib.out, tech=tech), {}
    extra["seconds"] = round(time.monotonic() - t0, 2)
    write_check(lib.out / f"{res.cell}.json", res.record(extra))
    print(res.line())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
