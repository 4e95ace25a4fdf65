"""The technology rule table: loaded once from tech/<name>.toml, validated, then read-only."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

from .errors import TechError

TECH_DIR = Path(__file__).resolve().parent.parent / "tech"

REQUIRED_RULES = (
    "poly.1a", "poly.2", "poly.7", "poly.8", "difftap.2sc", "difftap.3", "difftap.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.8", "licon.8a", "licon.11sc",
    "li.1", "li.3", "li.5", "ct.1", "ct.2", "met1.1", "met1.2", "met1.4", "met1.5",
    "via.1a", "via.2", "via.4a", "via.5a", "met2.1", "met2.2", "met2.4", "met2.5",
)
REQUIRED_ROW = ("height", "site_width", "met1_pitch", "rail_width", "li_rail_width", "nwell_y", "implant_y")


@dataclass(frozen=True)
class Layer:
    name: str
    magic: str
    gds: tuple[int, int]
    pin: tuple[int, int] | None = None
    label: tuple[int, int] | None = None
    magic_border: int = 0   # a contact: Magic's tile is the cut grown by this on each side (its GDS output's
                            # squares border); a smaller tile writes no cut at all


@dataclass(frozen=True)
class CutRule:
    name: str
    bottom: str
    top: str
    size: int
    space: int
    bottom_side: int
    bottom_end: int
    top_side: int
    top_end: int


class Tech:
    """Read-only view of one rule table. Geometry values are integer angstrom on the grid."""

    def __init__(self, data: dict, source: str):
        self.source = source
        try:
            t = data["technology"]
            self.name: str = t["name"]
            self.grid: int = int(t["grid"])
            self.magic_unit: int = int(t["magic_unit"])
        except KeyError as e:
            raise TechError(f"{source}: [technology] lacks {e}") from None
        area = set(data.get("rule_kinds", {}).get("area", ()))
        rules = data.get("rules", {})
        for name in REQUIRED_RULES:
            if name not in rules:
                raise TechError(f"{source}: missing rule {name!r}")
        for name, value in rules.items():
            if not isinstance(value, int):
                raise TechError(f"{source}: rule {name!r} = {value!r} is not an integer in angstrom")
            if name not in area and value % self.grid:
                raise TechError(f"{source}: rule {name!r} = {value} A is off the {self.grid} A grid")
        self._rules = MappingProxyType(dict(rules))
        self.layers = MappingProxyType({
            n: Layer(n, d["magic"], tuple(d["gds"]), tuple(d["pin"]) if "pin" in d else None,
                     tuple(d["label"]) if "label" in d else None,
                     self.rule(d["magic_border"]) if "magic_border" in d else 0)
            for n, d in data.get("layers", {}).items()})
        self.routing_layers: tuple[str, ...] = tuple(data["routing"]["layers"])
        self.directions = MappingProxyType(dict(zip(self.routing_layers, data["routing"]["directions"])))
        for n in self.routing_layers:
            self._layer_check(n, "routing")
        cuts = {}
        for n, d in data.get("cuts", {}).items():
            for k in ("bottom", "top"):
                self._layer_check(d[k], f"cut {n}")
            cuts[n] = CutRule(n, d["bottom"], d["top"], **{k: self.rule(d[k]) for k in
                              ("size", "space", "bottom_side", "bottom_end", "top_side", "top_end")})
        self.cuts = MappingProxyType(cuts)
        self.contacts = MappingProxyType({n: tuple(v) for n, v in data.get("contacts", {}).items()})
        for n, pair in self.contacts.items():
            for layer in (n, *pair):
                self._layer_check(layer, "contact")
        row = data.get("row", {})
        for k in REQUIRED_ROW:
            if k not in row:
                raise TechError(f"{source}: [row] lacks {k!r}")
        for k, v in row.items():
            if isinstance(v, int) and v % self.grid:
                raise TechError(f"{source}: row {k} = {v} A is off the {self.grid} A grid")
        self.row = MappingProxyType(dict(row))
        planes = {}
        for plane, names in data.get("planes", {}).items():
            for n in names:
                self._layer_check(n, f"plane {plane}")
                planes.setdefault(n, []).append(plane)
        self.planes_of = MappingProxyType({n: tuple(p) for n, p in planes.items()})
        for n in self.layers:
            if n not in self.planes_of:
                raise TechError(f"{source}: layer {n!r} is on no plane")
        if row["height"] % row["met1_pitch"]:
            raise TechError(f"{source}: row height {row['height']} is not a whole number of met1 pitches")

    def _layer_check(self, name, where):
        if name not in self.layers:
            raise TechError(f"{self.source}: {where} refers to unknown layer {name!r}")

    def rule(self, name: str) -> int:
        try:
            return self._rules[name]
        except KeyError:
            raise TechError(f"{self.source}: no rule {name!r}") from None

    def cut_between(self, a: str, b: str) -> CutRule:
        for c in self.cuts.values():
            if {c.bottom, c.top} == {a, b}:
                return c
        raise TechError(f"{self.source}: no cut joins {a} and {b}")

    def is_contact(self, layer: str) -> bool:
        return len(self.planes_of.get(layer, ())) > 1

    def on_grid(self, value: int) -> bool:
        return value % self.grid == 0


_loaded: dict[Path, Tech] = {}


def rule_tables() -> list[str]:
    """The kits Lucar has a rule table for: the names of tech/*.toml."""
    return sorted(p.stem for p in TECH_DIR.glob("*.toml"))


def load_tech(name_or_path: str | Path | None = None) -> Tech:
    """Load a rule table by name (tech/<name>.toml) or path, by default the kit's (PDK: checks.kit.pdk, which
    refuses a kit without one); each file is read once per process."""
    if name_or_path is None:
        from .checks.kit import pdk        # here, not at the top: the kit module reads this one's rule_tables
        name_or_path = pdk()
    p = Path(name_or_path)
    if p.suffix != ".toml":
        p = TECH_DIR / f"{name_or_path}.toml"
    p = p.resolve()
    if p not in _loaded:
        try:
            data = tomllib.loads(p.read_text())
        except FileNotFoundError:
            raise TechError(f"rule table {p} not found") from None
        except tomllib.TOMLDecodeError as e:
            raise TechError(f"{p}: {e}") from None
        _loaded[p] = Tech(data, str(p))
    return _loaded[p]
