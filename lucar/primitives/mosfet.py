"""Lucar's own MOSFET primitives for the dense row, generated from the rule table.

A device occupies one band of the row: the nfet the lower band (VGND side), the pfet the upper
band (VPWR side), in local coordinates with y = 0 at the band's bottom. Finger i has its gate on
the site centre x = P/2 + i*P; source/drain contacts sit on the site edges x = i*P and overhang the
box by half a contact, so that two devices abutted left-right share that diffusion and contact.
The gate contact is centred on `gate_y` (default: the band edge next to the other band), so an
n and a p device stacked in one column share their gate contact when they share the gate net.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import GeometryError
from ..geometry import Rect
from ..layout.cellview import CellView

PINS = ("D", "G", "S", "B")
PLACES = ("full", "inner", "outer", "none")


@dataclass(frozen=True)
class MosSpec:
    kind: str          # "n" | "p"
    w: int             # width of one finger, angstrom
    l: int
    nf: int = 1
    pad: str = "gate"  # gate contact over the gate(s), or on the "left" / "right" contact column
    s: str = "full"    # source contacts: "full" column, one at the "inner" (middle-line) or "outer" (rail) end, "none"
    d: str = "full"    # drain contacts, the same choices
    pad_dx: int = 0    # gate contact moved this far along the middle line (e.g. past a run end); poly joins it
    bare: str = ""     # "left" / "right" / "both": end column(s) without contacts (a neighbour's has them, place.abut)

    def name(self) -> str:
        dev = "nfet" if self.kind == "n" else "pfet_hvt"
        opts = "".join(f"_{k}{v}" for k, v in (("pad", self.pad), ("s", self.s), ("d", self.d))
                       if v != MosSpec.__dataclass_fields__[k].default)
        if self.pad_dx:
            opts += f"_dx{'m' if self.pad_dx < 0 else ''}{abs(self.pad_dx)}"
        if self.bare:
            opts += f"_bare{self.bare}"
        return f"lucar_{dev}_w{self.w}_l{self.l}_nf{self.nf}{opts}"


def signal_li_floor(tech) -> int:
    """Lowest li1 of a contact column not on a rail net: half of li.3 from the rail line, so the mirrored
    row's li1 keeps li.3. (Rail ties sit on the rail-net columns themselves, see row.rail_tie.)"""
    return tech.rule("li.3") // 2


def gate_pitch(tech, l: int) -> int:
    """Contacted gate pitch: a diffusion contact between two gates at licon.11sc from each."""
    half = tech.rule("licon.1") // 2 + tech.rule("licon.11sc") + l // 2
    return -(-2 * half // tech.grid) * tech.grid


def _contact_column(tech, x: int, lo: int, hi: int, layer: str, what: str) -> list[Rect]:
    """As many licon squares as fit, centred on x, spread over [lo, hi]."""
    c, s = tech.rule("licon.1"), tech.rule("licon.2")
    n = (hi - lo + s) // (c + s)
    if n < 1:
        raise GeometryError(f"{what}: no room for a contact between y={lo} and y={hi} A")
    span = n * c + (n - 1) * s
    y = lo + ((hi - lo - span) // 2) // tech.grid * tech.grid
    return [Rect(layer, x - c // 2, y + k * (c + s), x + c // 2, y + k * (c + s) + c) for k in range(n)]


def band_of(tech, kind: str) -> int:
    """The band's height: n from the VGND rail's middle line up to the implant edge, p from there to VPWR's."""
    row = tech.row
    return row["implant_y"] if kind == "n" else row["height"] - row["implant_y"]


def gate_side_diff(tech, kind: str) -> int:
    """The diffusion's edge nearest the middle line (n: its top, p: its bottom); the finger grows from it toward
    the rail."""
    half = tech.rule("licon.1") // 2
    return band_of(tech, "n") - half - tech.rule("licon.14") if kind == "n" else half + tech.rule("licon.9")


def band_room(tech, kind: str) -> int:
    """The widest finger a band holds: from its gate-side edge to the mirrored row across the rail (that row's
    diffusion, difftap.3, and its gate endcaps, poly.2 past poly.8)."""
    r = tech.rule
    edge = max(r("difftap.3") // 2, r("poly.2") // 2 + r("poly.8"))
    return gate_side_diff(tech, kind) - edge if kind == "n" else band_of(tech, kind) - edge - gate_side_diff(tech, kind)


def make_mosfet(spec: MosSpec, tech) -> CellView:
    r = tech.rule
    row = tech.row
    band = band_of(tech, spec.kind)
    what = f"primitive {spec.name()}"
    half = r("licon.1") // 2
    if spec.w < r("difftap.2sc"):
        raise GeometryError(f"{what}: W={spec.w / 1e4:g} um per finger is below the {r('difftap.2sc') / 1e4:g} um "
                            "minimum (difftap.2sc)")
    if spec.pad not in ("gate", "left", "right"):
        raise GeometryError(f"{what}: pad {spec.pad!r} is not gate, left or right")
    if spec.bare not in ("", "left", "right", "both"):
        raise GeometryError(f"{what}: bare end column {spec.bare!r} is not left, right or both")
    for v in (spec.s, spec.d):
        if v not in PLACES:
            raise GeometryError(f"{what}: contact placement {v!r} is not one of {PLACES}")
    P = gate_pitch(tech, spec.l)
    gate_y = band if spec.kind == "n" else 0          # gate contacts sit on the row's middle line
    pad_x, pad_y = half + r("licon.8"), half + r("licon.8a")
    li_x = half + r("li.5")                           # gate li lies along the middle line: li.5 in x, flat in y
    li_top = gate_y - half - r("li.3")                # contact li stays li.3 clear of the gate-contact line
    li_floor = signal_li_floor(tech)                  # and of the mirrored row's li1 across the rail
    if spec.kind == "n":
        d_top = gate_side_diff(tech, "n")
        d_bot = d_top - spec.w
        c_lo, c_hi = max(d_bot + r("licon.5c"), li_floor + r("li.5")), min(d_top - r("licon.5c"), li_top - r("li.5"))
        diff, cont, gate, well = "ndiff", "ndiffc", "scnmos", None
    else:
        d_bot = gate_side_diff(tech, "p")
        d_top = d_bot + spec.w
        c_lo = max(d_bot + r("licon.5c"), -li_top + r("li.5"))
        c_hi = min(d_top - r("licon.5c"), band - li_floor - r("li.5"))
        diff, cont, gate, well = "pdiff", "pdiffc", "scpmoshvt", "nwell"
    room = band_room(tech, spec.kind)
    if spec.w > room:
        raise GeometryError(f"{what}: W={spec.w / 1e4:g} um per finger does not fit in the {spec.kind} band, which "
                            f"holds {room / 1e4:g} um (more fingers, nf, make each narrower)")
    width = spec.nf * P
    ext = half + r("licon.5a")
    shapes: list[Rect] = []
    access: dict[str, list[Rect]] = {"D": [], "S": [], "G": []}
    gxs = [P // 2 + i * P for i in range(spec.nf)]
    if spec.pad_dx % tech.grid:
        raise GeometryError(f"{what}: pad_dx={spec.pad_dx} A is off the {tech.grid} A grid")
    pcs = {"gate": gxs, "left": [gxs[0] - P // 2], "right": [gxs[-1] + P // 2]}[spec.pad]
    pcs = [x + spec.pad_dx for x in pcs]
    g_lo, g_hi = (d_bot - r("poly.8"), gate_y) if spec.kind == "n" else (gate_y, d_top + r("poly.8"))
    for i in range(spec.nf + 1):
        pin = "S" if i % 2 == 0 else "D"
        x1 = -ext if i == 0 else gxs[i - 1] + spec.l // 2
        x2 = width + ext if i == spec.nf else gxs[i] - spec.l // 2
        shapes.append(Rect(diff, x1, d_bot, x2, d_top, pin))
    if well:
        wy = row["nwell_y"] - row["implant_y"]
        enc = r("difftap.8")
        shapes.insert(0, Rect(well, -ext - enc, wy, width + ext + enc, band, "B"))
    for gx in gxs:
        shapes.append(Rect("poly", gx - spec.l // 2, g_lo, gx + spec.l // 2, g_hi, "G"))
        shapes.append(Rect(gate, gx - spec.l // 2, d_bot, gx + spec.l // 2, d_top))
    x_lo, x_hi = min(pcs[0] - pad_x, gxs[0] - spec.l // 2), max(pcs[-1] + pad_x, gxs[-1] + spec.l // 2)
    shapes.append(Rect("poly", x_lo, gate_y - pad_y, x_hi, gate_y + pad_y, "G"))
    li_g = Rect("locali", pcs[0] - li_x, gate_y - half, pcs[-1] + li_x, gate_y + half, "G")
    shapes.append(li_g)
    shapes.extend(Rect("polycont", x - half, gate_y - half, x + half, gate_y + half, "G") for x in pcs)
    access["G"].append(li_g)
    for i in range(spec.nf + 1):
        pin = "S" if i % 2 == 0 else "D"
        x = i * P
        where = spec.s if pin == "S" else spec.d
        bare = (i == 0 and spec.bare in ("left", "both")) or (i == spec.nf and spec.bare in ("right", "both"))
        if where == "none" or bare:
            continue
        c = r("licon.1")
        inner_high = spec.kind == "n"
        lo, hi = c_lo, c_hi
        if where != "full" and (where == "inner") == inner_high:
            lo = hi - c
        elif where != "full":
            hi = lo + c
        cuts = _contact_column(tech, x, lo, hi, cont, what)
        li = Rect("locali", x - half, cuts[0].y1 - r("li.5"), x + half, cuts[-1].y2 + r("li.5"), pin)
        shapes.append(li)
        shapes.extend(cut.with_net(pin) for cut in cuts)
        access[pin].append(li)
    params = {"kind": spec.kind, "w": str(spec.w), "l": str(spec.l), "nf": str(spec.nf),
              "pad": spec.pad, "s": spec.s, "d": spec.d}
    if spec.pad_dx:         # only when used, so records of cells without it stay as they were
        params["pad_dx"] = str(spec.pad_dx)
    if spec.bare:
        params["bare"] = spec.bare
    return CellView(name=spec.name(), width=width, height=band, pins=PINS, shapes=tuple(shapes),
                    access={k: tuple(v) for k, v in access.items()}, flatten=True, params=params)
