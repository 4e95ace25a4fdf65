"""Find the cell view of each SPICE instance: a Lucar primitive device or a built Lucar cell."""
from __future__ import annotations

import json
import re
from dataclasses import replace
from pathlib import Path

from ..errors import GeometryError, PlacementError
from ..geometry import Rect
from ..layout.cellview import CellView
from .mosfet import MosSpec, make_mosfet

# SPICE model -> band of Lucar's primitive. Both names of a size class map to one primitive:
# Magic extracts a W < 0.42 um sc device as special_*, so the schematic must name it so too.
DEVICES = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__special_nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
    "sky130_fd_pr__special_pfet_01v8_hvt": "p",
}
_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
_NUM = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([a-z]*)$", re.I)


def um_to_angstrom(text: str, grid: int, what: str) -> int:
    """A SPICE length in um (as xschem writes W and L) to integer angstrom on the grid."""
    m = _NUM.match(text.strip())
    if not m or m.group(2).lower()[:1] not in _SCALE:
        raise PlacementError(f"{what}: cannot read length {text!r}")
    value = round(float(m.group(1)) * _SCALE[m.group(2).lower()[:1]] * 10000)
    if value % grid:
        raise PlacementError(f"{what}: {text} um is off the {grid} A grid")
    return value


class CellLibrary:
    """Primitive generators plus the records of cells already built (for macros)."""

    def __init__(self, tech, record_dirs: list[Path] = (), row_height: int | None = None):
        self.tech = tech
        self.record_dirs = [Path(d) for d in record_dirs]
        self.row_height = row_height
        self._cache: dict[MosSpec, CellView] = {}

    def mosfet(self, spec: MosSpec) -> CellView:
        if spec not in self._cache:
            self._cache[spec] = make_mosfet(spec, self.tech)
        return self._cache[spec]

    def view(self, cell: str, model: str, params: dict[str, str], inst: str) -> CellView:
        what = f"cell {cell}: instance {inst}"
        kind = DEVICES.get(model.lower())
        if kind:
            nf = int(params.get("nf", "1"))
            w_total = um_to_angstrom(params.get("w", "0"), self.tech.grid, what)
            if w_total % nf or (w_total // nf) % self.tech.grid:
                raise PlacementError(f"{what}: W={params.get('w')} um does not split into {nf} on-grid fingers")
            l = um_to_angstrom(params.get("l", "0.15"), self.tech.grid, what)
            special, w, limit = "special_" in model.lower(), w_total // nf, self.tech.rule("difftap.2")
            if special != (w < limit):      # else LVS meets the other model in the extraction
                want = ("sky130_fd_pr__special_" if w < limit else "sky130_fd_pr__") + \
                    model.lower().split("__")[-1].replace("special_", "")
                raise PlacementError(f"{what}: W={w / 1e4:g} um per finger with model {model}: Magic extracts a "
                                     f"standard-cell device {'under' if w < limit else 'of at least'} {limit / 1e4:g} "
                                     f"um as {want}, so the schematic must name {want}")
            try:
                return self.mosfet(MosSpec(kind, w, l, nf))
            except GeometryError as e:      # name the cell and the instance, not only the primitive
                raise PlacementError(f"{what}: {e}") from None
        rec = self._find_record(model)
        if rec is None:
            dirs = ", ".join(str(d) for d in self.record_dirs) or "no record folders"
            raise PlacementError(f"{what}: {model!r} is neither a Lucar primitive device "
                                 f"({', '.join(DEVICES)}) nor a built cell in {dirs}")
        return self._leaf_view(rec)

    def reshape(self, view: CellView, **changes) -> CellView:
        p = view.params
        if "kind" not in p:
            raise PlacementError(f"{view.name} is not a primitive device; it cannot be reshaped")
        spec = MosSpec(p["kind"], int(p["w"]), int(p["l"]), int(p["nf"]), p["pad"], p["s"], p["d"],
                       int(p.get("pad_dx", 0)), p.get("bare", ""))
        return self.mosfet(replace(spec, **changes))

    def _find_record(self, name: str) -> dict | None:
        for d in self.record_dirs:
            f = d / f"{name}.json"
            if f.exists():
                return json.loads(f.read_text())
        return None

    def _leaf_view(self, rec: dict) -> CellView:
        x1, y1, x2, y2 = rec["box"]
        pins = tuple(rec["subckt_ports"])
        access: dict[str, list[Rect]] = {}
        for p in rec["ports"]:
            layer, a, b, c, d, _ = p["rect"]
            access.setdefault(p["name"], []).append(Rect(layer, a - x1, b - y1, c - x1, d - y1, p["name"]))
        h = y2 - y1
        rows = h // self.row_height if self.row_height and h % self.row_height == 0 else 0
        return CellView(name=rec["cell"], width=x2 - x1, height=h, pins=pins,
                        shapes=tuple(s for a in access.values() for s in a),
                        access={k: tuple(v) for k, v in access.items()}, flatten=False,
                        params={"rows": str(rows)} if rows else {})
