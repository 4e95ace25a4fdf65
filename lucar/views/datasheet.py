"""One-page datasheets docs/datasheets/<CELL>.md: function, pins, size beside the nearest hd cell, a KLayout
picture of the layout, and delay / transition / input capacitance / energy at one stated slew and load at tt
and ss, each beside the hd cell's number read from the kit's Liberty of the same corner (bilinear
interpolation in both tables, as an STA tool reads them).
"""
from __future__ import annotations

import argparse
import functools
import os
import sys
import tempfile
from pathlib import Path

from ..characterize import libread
from ..characterize.arcs import arcs, unateness
from ..characterize.bench import load_spec
from ..characterize.corners import CORNERS, REF_LOAD_PF, REF_SLEW_NS
from ..characterize.liberty import lib_path
from ..checks.kit import kit_file, pdk, require
from ..errors import run_main
from ..report import hd_lef
from ..row import load_cells
from ..tech import load_tech
from ..views.lef import UM, parse_lef
from ..writers.atomic import write_atomic

ROOT = Path(__file__).resolve().parents[2]
PNG_LIMIT = 100_000            # bytes: a bigger picture is neither linked nor kept
PNG_HEIGHT = 360               # pixels
SHOWN = ("tt", "ss")


# ---- picture -----------------------------------------------------------------------------------------------------

def render_png(gds: Path, png: Path) -> int:
    """The cell's GDS drawn with the kit's layer colours; returns the file size."""
    import klayout.lay as klay
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(require(kit_file(f"libs.tech/klayout/tech/{pdk()}.lyp"))))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = max(120, round(PNG_HEIGHT * box.width() / box.height()))
    png.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{png.name}.", suffix=".png", dir=png.parent)
    os.close(fd)
    view.save_image(tmp, width, PNG_HEIGHT)
    os.replace(tmp, png)
    return png.stat().st_size


# ---- numbers -----------------------------------------------------------------------------------------------------

def _timing(cell: libread.Group | None, out: str, pin: str, sense: str) -> libread.Group | None:
    if cell is None:
        return None
    for p in cell.sub("pin", out):
        for t in p.sub("timing"):
            if t.attrs.get("related_pin") == pin and t.attrs.get("timing_sense") == sense:
                return t
    return None


def _power(cell: libread.Group | None, out: str, pin: str) -> libread.Group | None:
    if cell is None:
        return None
    for p in cell.sub("pin", out):
        for g in p.sub("internal_power"):
            if g.attrs.get("related_pin") == pin:
                return g
    return None


def _at(group: libread.Group | None, kind: str, scale: float = 1.0) -> float | None:
    if group is None or not group.sub(kind):
        return None
    return libread.table(group.one(kind)).at(REF_SLEW_NS, REF_LOAD_PF) * scale


def _pin_attr(cell: libread.Group | None, pin: str, attr: str, scale: float = 1.0) -> float | None:
    if cell is None or not cell.sub("pin", pin) or attr not in cell.one("pin", pin).attrs:
        return None
    return float(cell.one("pin", pin).attrs[attr]) * scale


def _f(v: float | None, places: int) -> str:
    return "-" if v is None else f"{v:.{places}f}"


def numbers_table(spec, ours: dict[str, libread.Group], hd: dict[str, libread.Group | None]) -> list[str]:
    head = ["quantity"] + [f"{c} {who}" for c in SHOWN for who in ("Lucar", "hd")]
    rows = []

    def row(label: str, fn, places: int) -> None:
        rows.append([label] + [_f(fn(src[c]), places) for c in SHOWN for src in (ours, hd)])

    for a in arcs(spec.inputs, spec.function):
        arc = f"{a.pin} -> {a.output} {a.timing_sense}"
        for kind, what in (("cell_rise", "delay, output rise"), ("cell_fall", "delay, output fall"),
                           ("rise_transition", "transition, rise"), ("fall_transition", "transition, fall")):
            row(f"{arc}: {what} (ps)", lambda c, k=kind: _at(_timing(c, a.output, a.pin, a.timing_sense), k, 1e3), 1)
    for o in sorted(spec.outputs):
        for p in sorted(spec.inputs):
            if any(a.output == o and a.pin == p for a in arcs(spec.inputs, spec.function)):
                for kind in ("rise_power", "fall_power"):
                    row(f"{p} -> {o}: internal energy, {kind.split('_')[0]} (fJ)",
                        lambda c, k=kind: _at(_power(c, o, p), k, 1e3), 2)
    for p in sorted(spec.inputs):
        row(f"{p}: input capacitance (fF)", lambda c: _pin_attr(c, p, "capacitance", 1e3), 2)
    row("leakage, mean over input states (pW)", lambda c: None if c is None or "cell_leakage_power" not in c.attrs
        else float(c.attrs["cell_leakage_power"]) * 1e3, 1)
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


@functools.lru_cache(maxsize=8)
def _read(path: Path) -> libread.Group:
    return libread.read(path)


# ---- page --------------------------------------------------------------------------------------------------------

def page(lib: str, cell: str, build: Path, libdir: Path, hd_macros: dict, png_ok: bool) -> str:
    rc = load_cells(ROOT / "design" / lib / "cells.toml")[cell]
    spec = load_spec(lib, cell, build, extracted=False)
    tech = load_tech()
    macro = parse_lef(Path(build / lib / "lef" / f"{cell}.lef").read_text())[cell]
    w, h = macro.size
    lines = [f"# {cell}", "", f"Generated by `python3 -m lucar.views.datasheet {lib}`; do not edit.", ""]
    if rc.doc:
        lines += [rc.doc[0].upper() + rc.doc[1:] + ".", ""]
    lines += [f"Kind: {rc.kind}.", ""]
    if spec.function:
        lines += ["## Function", ""]
        lines += [f"- `{o} = {spec.function[o]}`" for o in sorted(spec.function)]
        all_arcs = arcs(spec.inputs, spec.function)
        for o in sorted(spec.outputs):
            for p in spec.inputs:
                if u := unateness(all_arcs, o, p):
                    lines.append(f"- {p} -> {o}: {u}")
        lines.append("")
    lines += ["## Pins", "", "| pin | direction | use |", "|---|---|---|"]
    lines += [f"| {p} | input | signal |" for p in spec.inputs] + [f"| {p} | output | signal |" for p in spec.outputs]
    lines += [f"| {p} | inout | {'power' if p in ('VPWR', 'VPB') else 'ground'} |" for p in spec.power]
    lines.append("")
    ref = hd_macros.get(rc.hd)
    site = tech.row["site_width"]
    lines += ["## Size", "", "| cell | sites | width (um) | height (um) | area (um2) |", "|---|---|---|---|---|",
              f"| {cell} | {w // site} | {w / UM:.2f} | {h / UM:.2f} | {w * h / UM ** 2:.4f} |"]
    if ref:
        hw, hh = ref.size
        lines.append(f"| {rc.hd} | {round(hw / site)} | {hw / UM:.2f} | {hh / UM:.2f} | {hw * hh / UM ** 2:.4f} |")
    lines.append("")
    if png_ok:
        lines += ["## Layout", "", f"![{cell} layout]({cell}.png)", ""]
    if rc.kind in ("logic", "tie"):
        ours = {c: _read(lib_path(libdir, lib, CORNERS[c])).one("cell", cell) for c in SHOWN}
        hd = {c: libread.hd_cell(CORNERS[c].libname, rc.hd) for c in SHOWN}
        lines += ["## Characterization", "",
                  f"At input slew {REF_SLEW_NS:g} ns (20-80 %) and load {REF_LOAD_PF * 1e3:g} fF, "
                  "tt = 1.80 V 25 C, ss = 1.60 V 100 C. Lucar: views/lib (ngspice on the Magic R+C extraction); "
                  f"hd: {rc.hd or '-'} in the kit's Liberty of the same corner; both interpolated in their tables. "
                  "Energy is internal energy per output transition (supply energy less 1/2 C V^2).", ""]
        lines += numbers_table(spec, ours, hd) + [""]
    return "\n".join(lines)


def generate(lib: str, build: Path, libdir: Path, out: Path, cells: list[str] | None = None) -> list[Path]:
    hd_macros = parse_lef(hd_lef().read_text()) if hd_lef().exists() else {}
    written = []
    for cell in cells or sorted(load_cells(ROOT / "design" / lib / "cells.toml")):
        png = out / f"{cell}.png"
        gds = build / lib / "gds" / f"{cell}.gds"
        size = render_png(gds, png) if gds.exists() else PNG_LIMIT + 1
        if size > PNG_LIMIT:
            png.unlink(missing_ok=True)
        written.append(write_atomic(out / f"{cell}.md", page(lib, cell, build, libdir, hd_macros, size <= PNG_LIMIT)))
        print(f"DATASHEET {cell} png={size if size <= PNG_LIMIT else 'none'} -> {written[-1]}")
    return written


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.views.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--liberty-dir", type=Path, default=ROOT / "views" / "lib")
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "datasheets")
    a = ap.parse_args(argv)
    generate(a.lib, a.build, a.liberty_dir, a.out, a.cells or None)
    return 0


if __name__ == "__main__":
    sys.exit(run_main(main))
