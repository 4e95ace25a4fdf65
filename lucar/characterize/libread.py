"""A small Liberty reader: groups, simple and complex attributes; NLDM table lookup as STA tools do it.

Used for the kit's hd tables (grids and reference values) and by the checks; the characterizer never reads
its own output.
"""
from __future__ import annotations

import bisect
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..checks.kit import kit_file, require

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([-+A-Za-z0-9_.!&|^\'\[\]]+)|([{}():;,])|(\\\n))', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)               # simple: name : value ;
    complex: dict[str, list[list[str]]] = field(default_factory=dict)  # name (a, b) ; repeatable
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.sub(kind, name)
        if len(found) != 1:
            raise KeyError(f"{self.kind} {self.name}: {len(found)} {kind} groups named {name!r}")
        return found[0]


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    n = len(text)
    while pos < n:
        m = TOKEN.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                break
            raise ValueError(f"Liberty: bad text at {pos}: {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(2):
            out.append(m.group(2))
        elif m.group(3) or m.group(4):
            out.append(m.group(3) or m.group(4))
    return out


def _unquote(s: str) -> str:
    return s[1:-1] if s.startswith('"') else s


def parse(text: str) -> Group:
    """The first top-level group of `text` (a library, or a cell cut out of one)."""
    toks = _tokens(text)
    i = 0

    def group(kind: str, args: list[str]) -> Group:
        nonlocal i
        g = Group(kind, args)
        while toks[i] != "}":
            name = toks[i]
            i += 1
            if toks[i] == ":":
                g.attrs[name] = _unquote(toks[i + 1])
                i += 2
                if toks[i] == ";":
                    i += 1
            elif toks[i] == "(":
                i += 1
                vals = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        vals.append(_unquote(toks[i]))
                    i += 1
                i += 1
                if toks[i] == "{":
                    i += 1
                    g.groups.append(group(name, vals))
                    i += 1
                else:
                    g.complex.setdefault(name, []).append(vals)
                    if toks[i] == ";":
                        i += 1
            else:
                raise ValueError(f"Liberty: unexpected {toks[i]!r} after {name!r}")
        return g

    kind = toks[0]
    i = 1
    assert toks[i] == "(", f"Liberty: {kind} without arguments"
    i += 1
    args = []
    while toks[i] != ")":
        if toks[i] != ",":
            args.append(_unquote(toks[i]))
        i += 1
    i += 2  # ) {
    return group(kind, args)


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def cell_text(text: str, cell: str) -> str | None:
    """The `cell ("NAME") { ... }` block of a library text, found without parsing the whole library."""
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*{', text)
    if not m:
        return None
    depth, i = 0, m.end() - 1
    while True:
        c = text[i]
        depth += (c == "{") - (c == "}")
        i += 1
        if depth == 0:
            return text[m.start():i]


# ---- tables ------------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def at(self, x: float, y: float) -> float:
        """Bilinear interpolation, linear extrapolation outside the grid (as OpenSTA)."""
        def bracket(axis, v):
            k = min(max(bisect.bisect_right(axis, v) - 1, 0), len(axis) - 2)
            return k, (v - axis[k]) / (axis[k + 1] - axis[k])
        i, fx = bracket(self.index_1, x)
        j, fy = bracket(self.index_2, y)
        v = self.values
        return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
                + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def _floats(s: str) -> tuple[float, ...]:
    return tuple(float(v) for v in s.replace(",", " ").split())


def table(g: Group) -> Table:
    rows = tuple(_floats(r) for r in g.complex["values"][0])
    return Table(_floats(g.complex["index_1"][0][0]), _floats(g.complex["index_2"][0][0]), rows)


# ---- the kit's hd library ----------------------------------------------------------------------------------------

def hd_lib_path(corner_name: str) -> Path:
    return require(kit_file(f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner_name}.lib"))


@functools.lru_cache(maxsize=4)
def _lib_text(path: Path) -> str:
    return path.read_text()


@functools.lru_cache(maxsize=256)
def hd_cell(corner_name: str, cell: str) -> Group | None:
    """The hd cell's group from the kit's Liberty of the same corner, or None."""
    path = hd_lib_path(corner_name)
    if not cell or not path.exists():
        return None
    text = cell_text(_lib_text(path), cell)
    return parse(text) if text else None


def hd_default(corner_name: str, attr: str) -> float:
    """A library-level number of the kit's hd Liberty at that corner, e.g. default_max_transition."""
    text = _lib_text(hd_lib_path(corner_name))
    m = re.search(rf"^\s*{re.escape(attr)}\s*:\s*([-+0-9.eE]+)\s*;", text[:text.index("cell (")], re.M)
    if not m:
        raise KeyError(f"{hd_lib_path(corner_name)}: no library attribute {attr}")
    return float(m.group(1))
