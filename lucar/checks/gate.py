"""The DRC gate of sch2mag: a row cell's layout is published only when Magic drc(full) finds nothing in its tap
sandwich (a cell alone is flagged for LU.2/LU.3/nwell.4 for want of a tap). A dirty cell raises, naming every rule
with its count, its first place in the cell and the devices there, and leaves no output of the cell behind."""
from __future__ import annotations

import shutil
import tempfile
from pathlib import Path

from ..errors import LucarError
from ..geometry import bbox
from ..row import tap_cell
from ..writers.atomic import write_atomic
from .arrays import Arrangement, sandwich_mag
from .drc import DeckResult, first_place, local_place, magic_mag_drc, place_text

A_PER_UM = 10000


def published(build: Path, lib: str, cell: str) -> list[Path]:
    """What make and the views read of a cell's layout."""
    out = Path(build) / lib
    return [out / f"{cell}.mag", out / f"{cell}.json", out / "gds" / f"{cell}.gds", out / "lef" / f"{cell}.lef"]


def unpublish(build: Path, lib: str, cell: str) -> None:
    """Remove a refused cell's old outputs, so nothing downstream goes on using its old layout."""
    for p in published(build, lib, cell):
        p.unlink(missing_ok=True)


def tap_of(layout, design_dir: Path) -> str:
    try:
        return tap_cell(Path(design_dir) / layout.lib / "cells.toml")
    except LucarError as e:
        raise LucarError(f"cell {layout.name}: {e}: a row cell is DRC-checked between taps") from None


def tap_mag(layout, tap: str, build: Path) -> Path:
    """The tap's published .mag (the tap itself is checked with its own new layout)."""
    mag = Path(build) / layout.lib / f"{tap}.mag"
    if not mag.exists():
        raise LucarError(f"cell {layout.name}: the tap cell's layout {mag} is missing: build it first "
                         f"(lucar sch2mag {layout.lib} {tap}, or make cells): a row cell is DRC-checked between taps")
    return mag


def devices_at(layout, box_um) -> list[str]:
    """The instances whose drawn boxes (their shapes' extent: a device's diffusion reaches past its placement
    box) touch a box (um) of the cell."""
    x1, y1, x2, y2 = (round(v * A_PER_UM) for v in box_um)
    out = []
    for i in layout.instances:
        b = bbox(i.placed_shapes()) or i.box
        if b[0] <= x2 and x1 <= b[2] and b[1] <= y2 and y1 <= b[3]:
            out.append(i.name)
    return out


def rule_line(layout, res: DeckResult, rule: str, arr: Arrangement) -> str:
    """A rule, its count, its first place and the devices there."""
    head = f"  {rule} x{res.rules[rule]}"
    place = first_place(res.samples.get(rule, []), arr)
    if place is None:
        return head + " (Magic gave no place)"
    found = local_place(arr, place)
    devs = ""
    if found and found[0] == layout.name:
        devs = ", touching " + (", ".join(devices_at(layout, found[1])) or "no device")
    return f"{head}: first at {place_text(arr, place)}{devs}"


def dirty_text(layout, res: DeckResult, arr: Arrangement) -> str:
    head = (f"cell {layout.name}: Magic drc(full) finds {res.count} error(s) in its tap sandwich {arr.top}; "
            f"nothing published, old outputs removed:")
    return "\n".join([head, *(rule_line(layout, res, r, arr) for r in sorted(res.rules))])


def sandwich_drc(layout, mag_text: str, tap: str, tap_file: Path) -> tuple[DeckResult, Arrangement]:
    """Magic drc(full) on the new layout between taps, all .mag files in one temporary folder."""
    with tempfile.TemporaryDirectory(prefix="lucar_gate_") as tmp:
        tmp = Path(tmp)
        cell_mag = write_atomic(tmp / f"{layout.name}.mag", mag_text)
        tap_copy = cell_mag if tap == layout.name else Path(shutil.copyfile(tap_file, tmp / f"{tap}.mag"))
        arr = sandwich_mag(layout.name, cell_mag, tap, tap_copy, tmp / f"{layout.name}_taps.mag", tech=layout.tech)
        return magic_mag_drc(tmp / f"{arr.top}.mag", arr.top, []), arr


def refuse_dirty(layout, mag_text: str, opts) -> None:
    """Raise, and remove the cell's old outputs, unless its new layout is DRC clean between taps. Macros are not
    row cells: lucar/macro.py checks them."""
    if layout.row_cell is None:
        return
    try:
        tap = tap_of(layout, opts.design_dir)
        tap_file = None if tap == layout.name else tap_mag(layout, tap, opts.build_dir)
        res, arr = sandwich_drc(layout, mag_text, tap, tap_file)
    except Exception as e:      # unchecked is refused too
        unpublish(opts.build_dir, layout.lib, layout.name)
        if isinstance(e, LucarError):
            raise
        raise LucarError(f"cell {layout.name}: the DRC gate could not run: {e}") from e
    if res.count:
        unpublish(opts.build_dir, layout.lib, layout.name)
        raise LucarError(dirty_text(layout, res, arr))
