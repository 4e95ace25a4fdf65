"""LEF views of the row cells: Magic `lef write` per cell, merged into one library LEF, plus the site LEF.

Magic writes the geometry; this module only picks the MACRO blocks out of Magic's text, sorts and joins
them (no dates or paths), and checks the result against the .mag it came from.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..checks.kit import MAGIC_PRELUDE, magic_argv, tool_env
from ..errors import run_main
from ..geometry import Rect
from ..row import RowCell, load_cells
from ..tech import Tech, load_tech
from ..writers.atomic import write_atomic
from ..writers.check_record import check_record, write_check

ROOT = Path(__file__).resolve().parents[2]
UM = 10000                       # angstrom per um
MAG_UNIT = 50                    # one magscale 1 2 unit in angstrom
# Magic's header without NOWIREEXTENSIONATPIN, which LEF 5.6+ readers reject as obsolete (ODB-0220)
HEADER = 'VERSION 5.7 ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n'
# LEF layer -> the conductor group of .mag tile types it is drawn from (see _groups)
LEF_GROUP = {"li1": "locali", "met1": "metal1", "met2": "metal2", "met3": "metal3",
             "nwell": "nwell", "pwell": "pwell"}
# device tiles are gate poly for connectivity (diffusion is never followed: it would join source and drain)
# well taps join their well to the tap contact
TAP_GROUPS = {"nwell": ("nwell", "nsubdiff", "nsubdiffcont"), "pwell": ("pwell", "psubdiff", "psubdiffcont")}
GATE_TYPES = ("scnmos", "scpmoshvt", "scpmos", "nmos", "pmos", "pmoshvt", "nfet", "pfet")


# ---------------------------------------------------------------- Magic

def lef_class(cell: RowCell) -> str:
    if cell.kind == "tap":
        return "CORE WELLTAP"
    if cell.kind == "fill":
        return "CORE SPACER"
    if cell.kind == "tie":
        values = set(cell.function.values())
        if values == {"1'b1"}:
            return "CORE TIEHIGH"
        if values == {"1'b0"}:
            return "CORE TIELOW"
    return "CORE"


def magic_script(mag: Path, out: Path, cell: RowCell, tech: Tech, abutment: list[str]) -> str:
    lines = [MAGIC_PRELUDE + f"load {mag.resolve()}", "box 0 0 0 0",
             *(f"port {p} shape abutment" for p in abutment),
             f'property LEFclass "{lef_class(cell)}"',
             f"property LEFsite {tech.row['site_name']}",
             'property LEFsymmetry "X Y"',
             # -pinonly: a pin is the geometry under its port label (li1 at a site centre, the met1 rail);
             # the rest of the net, e.g. a signal that crosses on met1 inside the cell, becomes OBS
             f"lef write {out} -pinonly",
             "quit -noprompt"]
    return "\n".join(lines) + "\n"


def abutment_ports(mag: "MagCell") -> list[str]:
    """Power and ground ports labelled on metal1: the rails, which abut from cell to cell."""
    return sorted({lb.text for lb in mag.labels if lb.layer == "metal1" and lb.use in ("power", "ground")})


def magic_lef(mag_path: Path, cell: RowCell, tech: Tech) -> str:
    """Magic's LEF text for one cell."""
    mag = read_mag(mag_path)
    with tempfile.TemporaryDirectory(prefix="lef.") as d:
        out, script = Path(d) / f"{cell.name}.lef", Path(d) / "lef.tcl"
        script.write_text(magic_script(mag_path, out, cell, tech, abutment_ports(mag)))
        p = subprocess.run(magic_argv(script), cwd=d, env=tool_env(), capture_output=True, text=True, timeout=120)
        if not out.exists():
            raise RuntimeError(f"magic lef write failed for {cell.name}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
        text = out.read_text()
    want = [f"CLASS {lef_class(cell)} ;", f"SITE {tech.row['site_name']} ;", "SYMMETRY X Y ;"]
    if "read-only" in p.stdout + p.stderr or any(w not in text for w in want):
        raise RuntimeError(f"magic lef write of {cell.name} lacks {[w for w in want if w not in text]} (the "
                           f"cell's properties were not set):\n{p.stdout[-1500:]}{p.stderr[-1500:]}")
    return text


def macro_blocks(text: str) -> dict[str, str]:
    """MACRO <name> ... END <name> blocks, verbatim."""
    return {m.group(1): m.group(0) for m in
            re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", text, flags=re.M | re.S)}


def merge(texts: list[str]) -> str:
    blocks: dict[str, str] = {}
    for t in texts:
        blocks |= macro_blocks(t)
    return HEADER + "".join(blocks[n] for n in sorted(blocks)) + "END LIBRARY\n"


def _um(a: int) -> str:
    return f"{a / UM:g}"


def site_lef(tech: Tech) -> str:
    r = tech.row
    return (f"VERSION 5.7 ;\nSITE {r['site_name']}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_um(r['site_width'])} BY {_um(r['height'])} ;\nEND {r['site_name']}\nEND LIBRARY\n")


# ---------------------------------------------------------------- readers

@dataclass(frozen=True)
class Label:
    layer: str
    rect: tuple[int, int, int, int]
    text: str
    use: str = ""


@dataclass
class MagCell:
    tiles: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)


def read_mag(path: Path) -> MagCell:
    cell, layer, last = MagCell(), None, None
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "<<":
            layer = w[1]
        elif w[0] == "rect" and layer not in (None, "labels", "properties"):
            x1, y1, x2, y2 = (int(v) * MAG_UNIT for v in w[1:5])
            cell.tiles.append(Rect(layer, x1, y1, x2, y2))
        elif w[0] in ("flabel", "rlabel"):
            xy = w[3:7] if w[0] == "flabel" else w[2:6]
            x1, y1, x2, y2 = (int(v) * MAG_UNIT for v in xy)
            last = Label(w[1], (x1, y1, x2, y2), w[-1])
            cell.labels.append(last)
        elif w[0] == "port" and last is not None:
            use = next((u for u in ("power", "ground", "signal", "clock", "analog") if u in w[2:]), "")
            cell.labels[-1] = Label(last.layer, last.rect, last.text, use)
    return cell


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    direction: str = ""
    shape: str = ""
    rects: list[Rect] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    cls: str = ""
    site: str = ""
    symmetry: str = ""
    size: tuple[int, int] = (0, 0)
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: list[Rect] = field(default_factory=list)


def _a(v: str) -> int:
    return round(float(v) * UM)


def parse_lef(text: str) -> dict[str, Macro]:
    """The MACROs of a LEF: class, size, site, pins with their RECTs (angstrom), obstructions."""
    macros: dict[str, Macro] = {}
    macro = pin = None
    in_obs, layer = False, ""
    for line in text.splitlines():
        w = line.replace(";", " ").split()
        if not w:
            continue
        k = w[0]
        if k == "MACRO":
            macro = macros.setdefault(w[1], Macro(w[1]))
        elif macro is None:
            continue
        elif k == "END" and len(w) > 1 and w[1] == macro.name:
            macro = None
        elif k == "PIN":
            pin = macro.pins.setdefault(w[1], Pin(w[1]))
        elif k == "END" and pin is not None and len(w) > 1 and w[1] == pin.name:
            pin = None
        elif k == "OBS":
            in_obs = True
        elif k == "END" and in_obs and len(w) == 1:
            in_obs = False
        elif k == "LAYER":
            layer = w[1]
        elif k == "RECT":
            r = Rect(layer, *(_a(v) for v in w[1:5]))
            (pin.rects if pin is not None else macro.obs).append(r)
        elif pin is not None and k in ("USE", "DIRECTION", "SHAPE"):
            setattr(pin, k.lower(), w[1])
        elif pin is None and k == "CLASS":
            macro.cls = " ".join(w[1:])
        elif pin is None and k == "SITE":
            macro.site = w[1]
        elif pin is None and k == "SYMMETRY":
            macro.symmetry = " ".join(w[1:])
        elif pin is None and k == "SIZE":
            macro.size = (_a(w[1]), _a(w[3]))
    return macros


# ---------------------------------------------------------------- checks

def _groups(tech: Tech, layer: str) -> set[str]:
    """Conductor groups a .mag tile type belongs to: its routing planes, poly, or its well."""
    g = {p for p in tech.planes_of.get(layer, ()) if p in LEF_GROUP.values()}
    g |= {grp for grp, members in TAP_GROUPS.items() if layer in members}
    if layer in ("poly", "polycont") or layer in GATE_TYPES:
        g.add("poly")
    return g


def _touch(a: Rect, b: Rect) -> bool:
    """Overlap or a shared edge of positive length (corners do not connect)."""
    ox = min(a.x2, b.x2) - max(a.x1, b.x1)
    oy = min(a.y2, b.y2) - max(a.y1, b.y1)
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def _on(r: tuple[int, int, int, int], t: Rect) -> bool:
    return t.x1 <= r[2] and r[0] <= t.x2 and t.y1 <= r[3] and r[1] <= t.y2


def net_tiles(mag: MagCell, tech: Tech, net: str) -> list[Rect]:
    """The tiles electrically joined to the labels of net, through shared conductor groups."""
    groups = [_groups(tech, t.layer) for t in mag.tiles]
    seen = {i for i, t in enumerate(mag.tiles) for lb in mag.labels
            if lb.text == net and _on(lb.rect, t) and _groups(tech, lb.layer) & groups[i]}
    todo = list(seen)
    while todo:
        i = todo.pop()
        for j, t in enumerate(mag.tiles):
            if j not in seen and groups[i] & groups[j] and _touch(mag.tiles[i], t):
                seen.add(j)
                todo.append(j)
    return [mag.tiles[i] for i in sorted(seen)]


def covered(r: Rect, by: list[Rect]) -> bool:
    """True if r lies inside the union of the rects in by."""
    by = [b for b in by if b.x1 < r.x2 and r.x1 < b.x2 and b.y1 < r.y2 and r.y1 < b.y2]
    xs = sorted({r.x1, r.x2, *(min(max(v, r.x1), r.x2) for b in by for v in (b.x1, b.x2))})
    ys = sorted({r.y1, r.y2, *(min(max(v, r.y1), r.y2) for b in by for v in (b.y1, b.y2))})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            cx, cy = (xa + xb) / 2, (ya + yb) / 2
            if not any(b.x1 <= cx <= b.x2 and b.y1 <= cy <= b.y2 for b in by):
                return False
    return True


def lef_pins_cover_layout(lef: str | Path, mag: str | Path, tech: Tech | None = None,
                          cell: str | None = None) -> list[str]:
    """Every pin RECT of the cell's macro lies on .mag layout of that pin's net on the same layer.
    Returns the problems (empty when the LEF matches the layout)."""
    tech = tech or load_tech()
    text = Path(lef).read_text() if isinstance(lef, Path) or "\n" not in str(lef) else str(lef)
    cell = cell or Path(mag).stem
    m = parse_lef(text).get(cell)
    if m is None:
        return [f"{cell}: no MACRO in the LEF"]
    layout = read_mag(Path(mag))
    problems = []
    for pin in m.pins.values():
        tiles = net_tiles(layout, tech, pin.name)
        if not tiles:
            problems.append(f"{cell}.{pin.name}: no label in the layout")
        for r in pin.rects:
            group = LEF_GROUP.get(r.layer)
            same = [t for t in tiles if group in _groups(tech, t.layer)]
            if group is None or not covered(r, same):
                problems.append(f"{cell}.{pin.name}: {r.layer} RECT {_um(r.x1)} {_um(r.y1)} {_um(r.x2)} "
                                f"{_um(r.y2)} is not on the {pin.name} layout")
    return problems


def row_problems(m: Macro, tech: Tech, rows: int = 1) -> list[str]:
    """Size in whole sites of the row height (times `rows`); each signal pin reachable on an li1 track at a
    site centre."""
    row = tech.row
    sw, h, half = row["site_width"], rows * row["height"], tech.rule("li.1") // 2
    out = []
    if m.size[0] <= 0 or m.size[0] % sw or m.size[1] != h:
        out.append(f"{m.name}: SIZE {_um(m.size[0])} BY {_um(m.size[1])} is not whole sites x {_um(h)}")
    if m.site != row["site_name"]:
        out.append(f"{m.name}: SITE {m.site!r} is not {row['site_name']}")
    centres = [sw // 2 + k * sw for k in range(m.size[0] // sw)]
    for p in m.pins.values():
        if p.use not in ("SIGNAL", "CLOCK"):
            continue
        if not any(r.layer == "li1" and r.x1 <= c - half and c + half <= r.x2 for r in p.rects for c in centres):
            out.append(f"{m.name}.{p.name}: no li1 RECT spans {_um(2 * half)} um around a site centre")
    return out


# ---------------------------------------------------------------- library

def row_cells(lib: str) -> dict[str, RowCell]:
    return load_cells(ROOT / "design" / lib / "cells.toml")


def cell_lef_path(build: Path, lib: str, cell: str) -> Path:
    return build / lib / "lef" / f"{cell}.lef"


def write_cell(lib: str, cell: str, build: Path, tech: Tech) -> Path:
    rc = row_cells(lib)[cell]
    return write_atomic(cell_lef_path(build, lib, cell), magic_lef(build / lib / f"{cell}.mag", rc, tech))


def write_library(lib: str, build: Path, out: Path, tech: Tech) -> tuple[Path, Path]:
    texts = [cell_lef_path(build, lib, c).read_text() for c in sorted(row_cells(lib))]
    return (write_atomic(out / f"{lib}.lef", merge(texts)),
            write_atomic(out / f"{lib}_site.lef", site_lef(tech)))


def check_library(lib: str, build: Path, fresh: Path, committed: Path, tech: Tech) -> bool:
    """Per cell: committed MACRO equals the fresh one, row fit, pins on layout. Writes build/<LIB>/lef/<CELL>.json."""
    new = parse_lef(fresh.joinpath(f"{lib}.lef").read_text())
    new_blocks = macro_blocks(fresh.joinpath(f"{lib}.lef").read_text())
    com_path = committed / f"{lib}.lef"
    old_blocks = macro_blocks(com_path.read_text()) if com_path.exists() else {}
    ok_all = True
    cells = row_cells(lib)
    for cell in sorted(cells):
        problems = []
        if cell not in new:
            problems.append(f"{cell}: not in the regenerated LEF")
        else:
            same = old_blocks.get(cell) == new_blocks[cell]
            if not same:
                problems.append(f"{cell}: committed {com_path} differs from the regenerated MACRO")
            problems += row_problems(new[cell], tech, cells[cell].rows)
            problems += lef_pins_cover_layout(fresh / f"{lib}.lef", build / lib / f"{cell}.mag", tech, cell)
        ok = not problems
        ok_all &= ok
        m = new.get(cell)
        sites = m.size[0] // tech.row["site_width"] if m else 0
        summary = f"sites={sites} pins={len(m.pins) if m else 0} " + ("ok" if ok else problems[0])
        write_check(build / lib / "lef" / f"{cell}.json", check_record(
            cell, "lef", ok, summary, {"problems": problems, "class": m.cls if m else "", "sites": sites}))
        print(f"LEF {cell} {summary}")
    for name in (f"{lib}.lef", f"{lib}_site.lef"):
        a, b = committed / name, fresh / name
        if not a.exists() or a.read_text() != b.read_text():
            print(f"LEF {name}: committed {a} differs from regenerated {b}")
            ok_all = False
    return ok_all


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.views.lef", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--cell", help="write only build/<LIB>/lef/<CELL>.lef")
    ap.add_argument("--merge", action="store_true", help="only merge the per-cell LEFs already in build/")
    ap.add_argument("--check", action="store_true", help="merge into build/<LIB>/lef/fresh and compare with --out")
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--out", type=Path, default=ROOT / "views" / "lef")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    tech = load_tech()
    if a.cell:
        print(f"LEF {a.cell} -> {write_cell(a.lib, a.cell, a.build, tech)}")
        return 0
    if not (a.merge or a.check):
        with ThreadPoolExecutor(a.jobs) as ex:
            list(ex.map(lambda c: write_cell(a.lib, c, a.build, tech), sorted(row_cells(a.lib))))
    if a.check:
        fresh = a.build / a.lib / "lef" / "fresh"
        write_library(a.lib, a.build, fresh, tech)
        return 0 if check_library(a.lib, a.build, fresh, a.out, tech) else 1
    for p in write_library(a.lib, a.build, a.out, tech):
        print(f"LEF {p}")
    return 0


if __name__ == "__main__":
    sys.exit(run_main(main))
