"""Originality: a KLayout XOR of diffusion, poly and met1 between each Lucar cell and every sky130_fd_sc_hd cell.

A Lucar cell equals a kit cell when, after moving both to a common origin (the lower left corner of the union
of the three layers), the XOR of every one of the three layers is empty, in any of the four orientations that a
row allows (R0, MX, MY, R180). Cells whose three-layer boxes differ in size cannot be equal, so only kit cells
of the same box size are XORed; the count of such candidates is reported.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..errors import run_main
from ..tech import load_tech
from ..writers.atomic import write_atomic
from .kit import kit_file, require

LAYERS = ("ndiff", "poly", "metal1")       # Magic names; their GDS numbers come from the rule table
ORIENTATIONS = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}


def kit_gds() -> Path:
    return require(kit_file("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))


def gds_layers() -> list[tuple[int, int]]:
    tech = load_tech()
    return [tech.layers[name].gds for name in LAYERS]


@dataclass
class Signature:
    """The three layers of one cell, merged and moved so their union starts at (0, 0), in database units."""
    cell: str
    regions: list[kdb.Region]

    @property
    def size(self) -> tuple[int, int]:
        box = kdb.Region()
        for r in self.regions:
            box += r
        b = box.bbox()
        return (b.width(), b.height())

    def oriented(self, rot: kdb.Trans) -> "Signature":
        regions = [r.transformed(rot) for r in self.regions]
        return Signature(self.cell, _to_origin(regions))

    def equals(self, other: "Signature") -> bool:
        return self.size == other.size and all((a ^ b).is_empty() for a, b in zip(self.regions, other.regions))


def _to_origin(regions: list[kdb.Region]) -> list[kdb.Region]:
    union = kdb.Region()
    for r in regions:
        union += r
    b = union.bbox()
    return [r.moved(-b.left, -b.bottom) for r in regions]


def signatures(gds: Path, cells: list[str] | None = None, dbu: float = 0.001) -> list[Signature]:
    """The signature of each named cell of gds (every top-level-usable cell when cells is None), on a 1 nm grid."""
    layout = kdb.Layout()
    layout.read(str(gds))
    scale = layout.dbu / dbu
    idx = [layout.find_layer(l, d) for l, d in gds_layers()]
    out = []
    for cell in layout.each_cell():
        if cells is not None and cell.name not in cells:
            continue
        regions = []
        for i in idx:
            r = kdb.Region(cell.begin_shapes_rec(i)) if i is not None else kdb.Region()
            regions.append(r.transformed(kdb.ICplxTrans(scale)).merged())
        if any(not r.is_empty() for r in regions):
            out.append(Signature(cell.name, _to_origin(regions)))
    return out


@dataclass
class Finding:
    cell: str
    size_um: tuple[float, float]
    same_size: list[str] = field(default_factory=list)    # kit cells of the same three-layer box
    equal_to: list[str] = field(default_factory=list)     # "<kit cell> <orientation>"

    @property
    def ok(self) -> bool:
        return not self.equal_to


def compare(ours: list[Signature], kit: list[Signature]) -> list[Finding]:
    by_size: dict[tuple[int, int], list[Signature]] = {}
    for k in kit:
        by_size.setdefault(k.size, []).append(k)
    findings = []
    for sig in ours:
        f = Finding(sig.cell, (sig.size[0] / 1000, sig.size[1] / 1000))
        for name, rot in ORIENTATIONS.items():
            o = sig.oriented(rot)
            for k in by_size.get(o.size, []):
                if k.cell not in f.same_size:
                    f.same_size.append(k.cell)
                if o.equals(k):
                    f.equal_to.append(f"{k.cell} {name}")
        findings.append(f)
    return findings


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="+", type=Path, help="Lucar cell GDS files (one top cell each, named as the file)")
    ap.add_argument("--kit", type=Path, default=None, help="kit GDS (default: sky130_fd_sc_hd)")
    ap.add_argument("--json", type=Path, help="write the findings here")
    args = ap.parse_args(argv)
    kit = signatures(args.kit or kit_gds())
    ours = [s for g in args.gds for s in signatures(g, [g.stem])]
    findings = compare(ours, kit)
    for f in findings:
        print(f"XOR {f.cell}: {'equal to ' + ', '.join(f.equal_to) if f.equal_to else 'differs from every kit cell'}"
              f" ({len(f.same_size)} of {len(kit)} kit cells have its box)")
    if args.json:
        write_atomic(args.json, json.dumps([asdict(f) | {"ok": f.ok} for f in findings], indent=1) + "\n")
    return 0 if all(f.ok for f in findings) else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
