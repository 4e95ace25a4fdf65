"""Waveform measurements on ngspice `wrdata` tables: threshold crossings (linear interpolation between time
points), values at a time and trapezoidal integrals. Python does these rather than ngspice `meas`, which costs
milliseconds per call and dominated the characterization run."""
from __future__ import annotations

import bisect
from dataclasses import dataclass
from pathlib import Path


@dataclass
class Waves:
    time: list[float]
    data: dict[str, list[float]]      # vector name as written (v(a), i(vvpwr)) -> samples

    def __getitem__(self, key: str) -> list[float]:
        return self.data[key]


def read_wrdata(path: Path) -> Waves:
    """A `wrdata` file written with wr_singlescale and wr_vecnames: a header row, then time and one column per
    vector."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    cols: list[list[float]] = [[] for _ in names]
    for line in lines[1:]:
        f = line.split()
        if len(f) == len(names):
            for c, v in zip(cols, f):
                c.append(float(v))
    return Waves(cols[0], dict(zip(names[1:], cols[1:])))


def cross(t: list[float], v: list[float], level: float, rising: bool, after: float) -> float | None:
    """The first time at or after `after` where v passes `level` going up (rising) or down."""
    k = max(bisect.bisect_left(t, after), 1)
    for n in range(k, len(t)):
        a, b = v[n - 1], v[n]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[n - 1] + (level - a) * (t[n] - t[n - 1]) / (b - a)
    return None


def value_at(t: list[float], v: list[float], x: float) -> float:
    n = min(max(bisect.bisect_left(t, x), 1), len(t) - 1)
    t0, t1 = t[n - 1], t[n]
    return v[n - 1] + (v[n] - v[n - 1]) * (x - t0) / (t1 - t0) if t1 > t0 else v[n]


def integral(t: list[float], v: list[float], lo: float, hi: float) -> float:
    """Trapezoidal integral of v over [lo, hi], the ends interpolated."""
    pts = [(lo, value_at(t, v, lo))]
    pts += [(t[n], v[n]) for n in range(bisect.bisect_right(t, lo), bisect.bisect_left(t, hi))]
    pts.append((hi, value_at(t, v, hi)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
