"""Route-short and open check on painted geometry: union-find over touching conductor shapes."""
from __future__ import annotations

from collections import defaultdict, deque
from dataclasses import dataclass, field
from itertools import combinations
from typing import Iterable

from ..geometry import Rect

DEVICE_LAYERS = frozenset({"poly", "ndiff", "pdiff", "psubdiff", "nsubdiff"})


@dataclass(frozen=True, order=True)
class Short:
    net_a: str
    net_b: str
    layer: str
    x: int  # a point inside the touching area, angstrom
    y: int


@dataclass(frozen=True, order=True)
class Open:
    net: str
    islands: tuple[tuple[str, int, int], ...]  # one (layer, x, y) sample point per island


@dataclass
class ConnectivityReport:
    shorts: list[Short] = field(default_factory=list)
    opens: list[Open] = field(default_factory=list)
    cell: str = ""

    @property
    def ok(self) -> bool:
        return not self.shorts and not self.opens

    def format(self, cell: str | None = None) -> str:
        cell = self.cell if cell is None else cell
        pre = f"{cell}: " if cell else ""
        lines = [f"{pre}short between {s.net_a} and {s.net_b} on {s.layer} at {_um(s.x, s.y)} um"
                 for s in self.shorts]
        for o in self.opens:
            parts = ", ".join(f"{layer} {_um(x, y)}" for layer, x, y in o.islands)
            lines.append(f"{pre}open: net {o.net} in {len(o.islands)} pieces at {parts} um")
        return "\n".join(lines)


def _um(x: int, y: int) -> str:
    return f"({x / 10000:.3f}, {y / 10000:.3f})"


class _DSU:
    def __init__(self, n: int):
        self.parent = list(range(n))

    def find(self, i: int) -> int:
        p = self.parent
        while p[i] != i:
            p[i] = p[p[i]]
            i = p[i]
        return i

    def union(self, a: int, b: int) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[max(ra, rb)] = min(ra, rb)


def _layer_pairs(tech, present: set[str]) -> list[tuple[str, str]]:
    """Layer pairs that can join: each layer with itself, each contact with the two layers it lists."""
    pairs = [(l, l) for l in sorted(present)]
    for cut, joined in sorted(tech.contacts.items()):
        pairs += [(cut, l) for l in joined if cut in present and l in present and l != cut]
    return pairs


def _bucket_size(shapes: list[Rect]) -> int:
    sides = sorted(max(r.width, r.height) for r in shapes)
    return max(2 * sides[len(sides) // 2], 100)


def _index(shapes: list[Rect], s: int) -> dict[str, dict[tuple[int, int], list[int]]]:
    grid: dict[str, dict[tuple[int, int], list[int]]] = defaultdict(lambda: defaultdict(list))
    for i, r in enumerate(shapes):
        g = grid[r.layer]
        for bx in range(r.x1 // s, r.x2 // s + 1):
            for by in range(r.y1 // s, r.y2 // s + 1):
                g[(bx, by)].append(i)
    return grid


def _joined(a: Rect, b: Rect) -> bool:
    return a.connects(b) if a.layer == b.layer else a.overlaps(b)


def _edges(shapes: list[Rect], tech) -> list[tuple[int, int]]:
    """All joined shape pairs, each found once: only in the bucket holding its intersection's low corner."""
    s = _bucket_size(shapes)
    grid = _index(shapes, s)
    out = []
    for la, lb in _layer_pairs(tech, set(grid)):
        ga, gb = grid[la], grid[lb]
        for key, ia in ga.items():
            ib = gb.get(key)
            if not ib:
                continue
            cands = combinations(ia, 2) if la == lb else ((i, j) for i in ia for j in ib)
            for i, j in cands:
                a, b = shapes[i], shapes[j]
                if (max(a.x1, b.x1) // s, max(a.y1, b.y1) // s) == key and _joined(a, b):
                    out.append((i, j))
    return out


def _touch_point(a: Rect, b: Rect) -> tuple[int, int]:
    return (max(a.x1, b.x1) + min(a.x2, b.x2)) // 2, (max(a.y1, b.y1) + min(a.y2, b.y2)) // 2


def _short_at(na: str, nb: str, members: list[int], shapes: list[Rect], adj, contacts) -> Short:
    """Shortest path from any net-A shape to a net-B shape; report where it leaves its A shape."""
    starts = [i for i in members if shapes[i].net == na]  # indices follow the canonical shape order
    prev = {i: None for i in starts}
    q = deque(starts)
    while q:
        i = q.popleft()
        if shapes[i].net == nb:
            break
        for j in sorted(adj[i]):
            if j not in prev:
                prev[j] = i
                q.append(j)
    path = [i]
    while prev[path[-1]] is not None:
        path.append(prev[path[-1]])
    a, b = shapes[path[-1]], shapes[path[-2]]
    layer = a.layer if a.layer == b.layer else (a.layer if a.layer in contacts else b.layer)
    return Short(na, nb, layer, *_touch_point(a, b))


def _order(r: Rect) -> tuple:
    return r.layer, r.x1, r.y1, r.x2, r.y2, r.net or ""


def _sample(r: Rect) -> tuple[str, int, int]:
    return (r.layer, *r.centre)


def check_connectivity(shapes: Iterable[Rect], tech, *, cell: str = "",
                       joined: Iterable[Iterable[Rect]] = ()) -> ConnectivityReport:
    """Find shorts (one component, several nets) and opens (one net, several components).

    `joined`: groups of shapes connected where this check cannot see, e.g. the pin shapes of one pin of a
    subcell, joined inside it."""
    conductors = set(tech.routing_layers) | set(tech.contacts) | DEVICE_LAYERS
    groups = [[r for r in g if r.layer in conductors] for g in joined]
    rects = sorted([r for r in shapes if r.layer in conductors] + [r for g in groups for r in g], key=_order)
    if not rects:
        return ConnectivityReport(cell=cell)
    edges = _edges(rects, tech)
    dsu = _DSU(len(rects))
    for i, j in edges:
        dsu.union(i, j)
    where = {r: i for i, r in enumerate(rects)}    # equal shapes join anyway, so any one index serves
    for g in groups:
        for a, b in zip(g, g[1:]):
            dsu.union(where[a], where[b])

    comps: dict[int, list[int]] = defaultdict(list)
    for i in range(len(rects)):
        comps[dsu.find(i)].append(i)

    shorts: list[Short] = []
    adj = None
    for members in comps.values():
        nets = sorted({rects[i].net for i in members if rects[i].net is not None})
        if len(nets) < 2:
            continue
        if adj is None:
            adj = defaultdict(list)
            for i, j in edges:
                adj[i].append(j)
                adj[j].append(i)
        shorts += [_short_at(a, b, members, rects, adj, tech.contacts) for a, b in combinations(nets, 2)]

    islands: dict[str, dict[int, tuple[str, int, int]]] = defaultdict(dict)
    for i, r in enumerate(rects):  # rects are sorted, so the first shape met per island is canonical
        if r.net is not None:
            islands[r.net].setdefault(dsu.find(i), _sample(r))
    opens = [Open(net, tuple(sorted(by_comp.values())))
             for net, by_comp in sorted(islands.items()) if len(by_comp) > 1]
    return ConnectivityReport(sorted(shorts), opens, cell)
