"""An independent bench for the Liberty files and the datasheets (case c-liberty-independent), with no Lucar code:
its own Liberty reader, its own Magic R+C extraction of the cell's GDS, its own ngspice decks measured with
ngspice's `meas`, and the conventions stated in the README (Views) and the Liberty's header.

- One operating-point deck per corner holds a copy of every cell per input state, each with its own VPWR source:
  output levels (the truth table the Liberty's `function` and `timing_sense` must give) and VPWR leakage power.
- One transient deck per cell and corner: per copy (an input toggling under a side state that toggles an output,
  found from that truth table; per output it toggles, that output alone loaded; per point of input slew and
  load) the sources and the load are set and a transient of the copy's own length runs: the input rises at T1 and
  falls half a period later, each window running to the next edge. Per window: the 50 % delay and 20-80 %
  transition of the loaded output, the VPWR supply energy and the input source's charge. A copy whose outputs are
  not at their rails at the end of a window runs again with longer windows.

From those: a delay or transition table entry is the worst (max) over the arc's side states; an internal energy
entry is supply energy less 1/2 C VDD^2 of the load, the mean over the pin's benches and windows in which the output
makes that edge, and where a bench toggles n outputs, (n - 1) / n of its energy at the grid's smallest load is
shared out (the README's convention); a pin capacitance is the input charge / VDD, the mean over its runs.
Every figure must lie within 10 % of the bench (plus its printed resolution; an internal energy also within 2 % of
C VDD^2 of its load: energy_floor).
"""
from __future__ import annotations

import itertools
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from kit_bench import MODELS, Corner, extract_rc, nodes, run_ngspice

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
REF = (0.1, 0.005)                   # the datasheets' point: input slew ns (20-80 %), load pF
T1 = 0.2e-9                          # first input edge (s)
LEVEL = 0.1                          # a logic level within 10 % of its rail at the operating point
SETTLE = 0.02                        # the bench's outputs within 2 % of their rails at the end of a window


# ---- Liberty -----------------------------------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    name: str
    attrs: dict[str, str] = field(default_factory=dict)
    lists: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = [g for g in self.sub(kind) if name is None or g.name == name]
        if len(found) != 1:
            raise KeyError(f"{self.kind} {self.name}: {len(found)} groups {kind} {name or ''}")
        return found[0]


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]')


def parse_liberty(text: str) -> Group:
    """The first group of TEXT, with its attributes (a : b;), complex attributes (a (x, y);) and groups."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = TOKEN.findall(text)
    k = 0

    def unq(s: str) -> str:
        return s[1:-1] if s.startswith('"') else s

    def group(kind: str, args: list[str]) -> Group:
        nonlocal k
        g = Group(kind, args[0] if args else "")
        while toks[k] != "}":
            name = toks[k]
            k += 1
            if toks[k] == ":":
                g.attrs[name] = unq(toks[k + 1])
                k += 3 if toks[k + 2] == ";" else 2
                continue
            assert toks[k] == "(", f"Liberty: unexpected {toks[k]!r} after {name}"
            k += 1
            args = []
            while toks[k] != ")":
                if toks[k] != ",":
                    args.append(unq(toks[k]))
                k += 1
            k += 1
            if k < len(toks) and toks[k] == "{":
                k += 1
                g.groups.append(group(name, args))
                k += 1
            else:
                g.lists[name] = args
                k += 1 if k < len(toks) and toks[k] == ";" else 0
        return g

    name = toks[0]
    assert toks[1] == "("
    end = toks.index(")")
    args = [unq(t) for t in toks[2:end] if t != ","]
    k = end + 2
    return group(name, args)


def liberty_cell(path: Path, cell: str) -> Group:
    """The group of CELL in the Liberty at PATH."""
    return liberty_cell_from_text(path.read_text(), cell, str(path))


def liberty_cell_from_text(text: str, cell: str, where: str = "Liberty") -> Group:
    """The group of CELL in TEXT (cut at that cell, so the kit's large files read fast)."""
    at = text.find(f'cell ("{cell}")')
    if at < 0:
        at = text.find(f"cell ({cell})")
    if at < 0:
        raise KeyError(f"{where}: no cell {cell}")
    depth, k = 0, text.index("{", at)
    for k in range(k, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
    return parse_liberty(text[at:k + 1])


@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def at(self, x: float, y: float) -> float:
        """Bilinear in both indexes (linear past the ends)."""
        def seg(ix, v):
            i = max(0, min(len(ix) - 2, sum(a <= v for a in ix) - 1))
            return i, (v - ix[i]) / (ix[i + 1] - ix[i])
        (i, fx), (j, fy) = seg(self.index_1, x), seg(self.index_2, y)
        v = self.values
        return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j] + (1 - fx) * fy * v[i][j + 1]
                + fx * fy * v[i + 1][j + 1])


def table(g: Group) -> Table:
    nums = lambda s: tuple(float(x) for x in s.split(","))
    return Table(nums(g.lists["index_1"][0]), nums(g.lists["index_2"][0]),
                 tuple(nums(r) for r in g.lists["values"]))


# ---- Boolean expressions (Liberty syntax: ! & | ^ and parentheses, 0 / 1) ----------------------------------------

def evaluate(expr: str, env: dict[str, int]) -> int:
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[!&|^()*+']", expr)
    k = 0

    def peek():
        return toks[k] if k < len(toks) else None

    def take():
        nonlocal k
        k += 1
        return toks[k - 1]

    def atom() -> int:
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = disj()
            assert take() == ")", expr
            return v
        return int(t) if t in "01" else env[t]

    def conj() -> int:
        v = atom()
        while peek() in ("&", "*"):
            take()
            v &= atom()
        return v

    def xor() -> int:
        v = conj()
        while peek() == "^":
            take()
            v ^= conj()
        return v

    def disj() -> int:
        v = xor()
        while peek() in ("|", "+"):
            take()
            v |= xor()
        return v

    v = disj()
    assert k == len(toks), f"{expr}: unread {toks[k:]}"
    return v


# ---- the cell's pins and extraction ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pins:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    power: tuple[str, ...]


def pins(cell: Group) -> Pins:
    ins = tuple(p.name for p in cell.sub("pin") if p.attrs.get("direction") == "input")
    outs = tuple(p.name for p in cell.sub("pin") if p.attrs.get("direction") == "output")
    return Pins(ins, outs, tuple(p.name for p in cell.sub("pg_pin")))


def extract(gds: Path, cell: str, ports: list[str], work: Path) -> Path:
    """Magic's R+C extraction of the cell's GDS (the independent benches' one recipe, kit_bench.extract_rc) as a
    subckt with PORTS (the label names), in WORK."""
    flat = extract_rc(gds, cell, work)
    body = [ln for ln in flat.read_text().splitlines()
            if ln.strip() and not ln.startswith("*") and not ln.lower().startswith(".end")]
    missing = sorted(set(ports) - nodes(flat))
    assert not missing, f"{cell}: the extraction has no net {missing} (its labels)"
    out = work / f"{cell}_sub.spice"
    out.write_text("\n".join([f".subckt {cell}_ind {' '.join(ports)}", *body, ".ends", ""]))
    return out


# ---- the bench ---------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Copy:
    n: int
    pin: str                          # toggling input
    side: tuple[tuple[str, int], ...]
    toggled: tuple[tuple[str, str], ...]   # (output, "positive" | "negative") that this bench toggles
    output: str                       # the loaded output
    slew: float                       # ns
    load: float                       # pF
    limit: bool = False               # a run at the output's max_capacitance, not a table point


def benches(tt: dict[tuple[int, ...], dict[str, int]], pins_: Pins):
    """(pin, side state, toggled outputs with their sense) for every input and side state that toggles an output."""
    out = []
    for pin in pins_.inputs:
        others = [p for p in pins_.inputs if p != pin]
        for side in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, side))
            lo = tt[tuple(env.get(p, 0) if p != pin else 0 for p in pins_.inputs)]
            hi = tt[tuple(env.get(p, 0) if p != pin else 1 for p in pins_.inputs)]
            hits = tuple((o, "positive" if hi[o] else "negative") for o in pins_.outputs if lo[o] != hi[o])
            if hits:
                out.append((pin, tuple(zip(others, side)), hits))
    return out


def _ramp(slew_ns: float) -> float:
    return slew_ns / 0.6 * 1e-9          # a linear 0-100 % ramp whose 20-80 % time is the slew


def window(c: Copy, stretch: float) -> float:
    """Half period (s) of a copy: its ramp plus a settling time that grows with its load (checked: SETTLE)."""
    return _ramp(c.slew) + stretch * (1e-9 + 150e-9 * c.load)


def dc_deck(cells: dict[str, tuple[Path, list[str], Pins]], corner: Corner) -> str:
    """One operating point for every input state of every cell (one copy each, its own VPWR source)."""
    vdd = corner.vdd
    lines = [f"* independent bench: operating points at {corner.name}", f".lib {MODELS} {corner.name}",
             f".temp {corner.temp:g}", f"vhi vdd 0 {vdd:g}"]
    prints = []
    for cell, (sub, ports, pins_) in cells.items():
        lines.append(f".include {sub}")
        for k, state in enumerate(itertools.product((0, 1), repeat=len(pins_.inputs))):
            tag = f"{cell}_{k}".lower()
            node = {p: ("vdd" if v else "0") for p, v in zip(pins_.inputs, state)}
            node.update({o: f"o_{tag}_{o}".lower() for o in pins_.outputs})
            node.update({p: f"p_{tag}" if POWER[p] == "vdd" else "0" for p in pins_.power})
            lines += [f"x_{tag} {' '.join(node[p] for p in ports)} {cell}_ind", f"vp_{tag} p_{tag} 0 {vdd:g}"]
            prints.append(f"print i(vp_{tag}) {' '.join(f'v(o_{tag}_{o.lower()})' for o in pins_.outputs)}")
    return "\n".join(lines + [".control", "set noaskquit", "op", *prints, ".endc", ".end", ""])


def tran_deck(cell: str, sub: Path, ports: list[str], pins_: Pins, corner: Corner, copies: list[Copy],
              stretch: float, step: float) -> str:
    """One instance of the cell, every input on its own source and every output on its own capacitor; per copy the
    sources and loads are set (`alter`) and a transient of the copy's own length runs: the input rises at T1 and
    falls at T1 + half."""
    vdd, vh = corner.vdd, corner.vdd / 2
    node = {p: p.lower() for p in (*pins_.inputs, *pins_.outputs)}
    node.update({p: "vdd" if POWER[p] == "vdd" else "0" for p in pins_.power})
    lines = [f"* independent bench of {cell} at {corner.name}", f".lib {MODELS} {corner.name}", f".include {sub}",
             f".temp {corner.temp:g}", f"vp vdd 0 {vdd:g}", f"x1 {' '.join(node[p] for p in ports)} {cell}_ind"]
    lines += [f"vi_{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in pins_.inputs]
    lines += [f"cl_{o.lower()} {o.lower()} 0 1f" for o in pins_.outputs]
    ctl = [".control", "set noaskquit"]
    for c in copies:
        n, r, half = c.n, _ramp(c.slew), window(c, stretch)
        t2, t3 = T1 + half, T1 + 2 * half
        for p in pins_.inputs:
            if p == c.pin:
                wave = f"0 0 {T1:.6g} 0 {T1 + r:.6g} {vdd:g} {t2:.6g} {vdd:g} {t2 + r:.6g} 0"
            else:
                v = vdd * dict(c.side)[p]
                wave = f"0 {v:g} 1 {v:g}"
            ctl.append(f"alter @vi_{p.lower()}[pwl] = [ {wave} ]")
        ctl += [f"alter @cl_{o.lower()}[capacitance] = {(c.load if o == c.output else 0.0) * 1e-12:.6g}"
                for o in pins_.outputs]
        ctl.append(f"tran {step:.3g} {t3:.6g} 0 {step:.3g}")
        sense = dict(c.toggled)[c.output]
        o, i = f"v({c.output.lower()})", f"v({c.pin.lower()})"
        for w, (a, b) in enumerate(((T1, t2), (t2, t3))):
            in_rise = w == 0
            out_rise = in_rise == (sense == "positive")
            e_in, e_out = ("rise" if in_rise else "fall"), ("rise" if out_rise else "fall")
            lo, hi = (0.2 * vdd, 0.8 * vdd) if out_rise else (0.8 * vdd, 0.2 * vdd)
            ctl += [f"meas tran d{n}w{w} trig {i} val={vh:g} td={a:.6g} {e_in}=1 "
                    f"targ {o} val={vh:g} td={a:.6g} {e_out}=1",
                    f"meas tran t{n}w{w} trig {o} val={lo:g} td={a:.6g} {e_out}=1 "
                    f"targ {o} val={hi:g} td={a:.6g} {e_out}=1",
                    f"meas tran e{n}w{w} integ i(vp) from={a:.6g} to={b:.6g}",
                    f"meas tran q{n}w{w} integ i(vi_{c.pin.lower()}) from={a:.6g} to={b:.6g}"]
            ctl += [f"meas tran s{n}w{w}_{x.lower()} find v({x.lower()}) at={b - 1e-12:.6g}" for x, _ in c.toggled]
        ctl.append("destroy all")
    return "\n".join(lines + [".options klu", *ctl, ".endc", ".end", ""])


VALUE = re.compile(r"^\s*([\w()]+)\s*=\s*([-+0-9.eE]+)", re.M)


def run_deck(text: str, work: Path) -> dict[str, float]:
    """One ngspice run: every `name = value` it prints."""
    return {k.lower(): float(v) for k, v in VALUE.findall(run_ngspice(text, work))}


@dataclass
class Result:
    cell: str
    corner: Corner
    pins: Pins
    truth: dict
    leakage_nw: dict               # input state -> VPWR power (nW)
    copies: list[Copy]
    vals: dict[str, float]
    min_load: float                # the grid's smallest load (pF)

    def get(self, key: str) -> float:
        if key not in self.vals:
            raise KeyError(f"{self.cell} {self.corner.name}: {key} was not measured (see ngspice.log)")
        return self.vals[key]

    # the quantities of one copy and window
    def delay(self, c: Copy, w: int) -> float:
        return self.get(f"d{c.n}w{w}") * 1e9

    def transition(self, c: Copy, w: int) -> float:
        return self.get(f"t{c.n}w{w}") * 1e9

    def internal(self, c: Copy, w: int) -> float:
        """Supply energy less the load's 1/2 C VDD^2 (pJ)."""
        vdd = self.corner.vdd
        return -self.get(f"e{c.n}w{w}") * vdd * 1e12 - 0.5 * c.load * vdd ** 2

    def charge_cap(self, c: Copy, w: int) -> float:
        return abs(self.get(f"q{c.n}w{w}")) / self.corner.vdd * 1e12

    # table entries
    def out_rises(self, c: Copy, w: int, output: str) -> bool:
        return (w == 0) == (dict(c.toggled)[output] == "positive")

    def arc(self, output: str, pin: str, sense: str, kind: str, edge: str, point: tuple[float, float],
            worst=max) -> float:
        """cell_<edge> (kind 'delay') or <edge>_transition (kind 'transition') of the arc at POINT: the worst over
        its side states."""
        got = [getattr(self, kind)(c, w) for c in self.at(point) for w in (0, 1)
               if c.output == output and c.pin == pin and dict(c.toggled)[output] == sense
               and self.out_rises(c, w, output) == (edge == "rise")]
        if not got:
            raise KeyError(f"{self.cell}: no {pin}->{output} {sense} bench")
        return worst(got)

    def energy(self, output: str, pin: str, edge: str, point: tuple[float, float]) -> float:
        """<edge>_power of OUTPUT related to PIN at POINT (pJ): the mean over the pin's benches and the windows in
        which the output makes that edge; a bench toggling n outputs gives up (n - 1) / n of its energy at the
        grid's smallest load, the part shared between them."""
        got = []
        for c in self.at(point):
            if c.output != output or c.pin != pin:
                continue
            share = (len(c.toggled) - 1) / len(c.toggled)
            base = self.base(c) if share else None
            for w in (0, 1):
                if self.out_rises(c, w, output) == (edge == "rise"):
                    got.append(self.internal(c, w) - (share * self.internal(base, w) if share else 0.0))
        if not got:
            raise KeyError(f"{self.cell}: no {pin}->{output} bench")
        return statistics.fmean(got)

    def capacitance(self, pin: str, edge: str) -> float:
        """Input charge / VDD over the pin's runs at every point (rise: the input's rising window)."""
        w = 0 if edge == "rise" else 1
        got = [self.charge_cap(c, w) for c in self.copies if c.pin == pin and c.load != self.min_load and not c.limit]
        return statistics.fmean(got)

    def points(self) -> list[tuple[float, float]]:
        """The bench's points (the grid's smallest load is only the base of the shared energy)."""
        return sorted({(c.slew, c.load) for c in self.copies if c.load != self.min_load and not c.limit})

    def at(self, point: tuple[float, float]) -> list[Copy]:
        return [c for c in self.copies if (c.slew, c.load) == point and not c.limit]

    def limit_transition(self, output: str) -> tuple[float, float, float]:
        """(slew, load, the worst transition in ns of every bench toggling OUTPUT, both edges) of its limit runs."""
        runs = [c for c in self.copies if c.limit and c.output == output]
        if not runs:
            raise KeyError(f"{self.cell}: no max_capacitance run of {output}")
        return runs[0].slew, runs[0].load, max(self.transition(c, w) for c in runs for w in (0, 1))

    def base(self, c: Copy) -> Copy:
        """The same bench and output at the same slew and the grid's smallest load."""
        return next(b for b in self.copies if (b.pin, b.side, b.output, b.slew, b.load)
                    == (c.pin, c.side, c.output, c.slew, self.min_load))


def max_transition(cell: Group) -> float:
    """The cell's max_transition (ns), as its first input pin states it."""
    return float(next(p for p in cell.sub("pin") if p.attrs.get("direction") == "input").attrs["max_transition"])


def limit_point(pin: Group, limit: float) -> tuple[float, float, float]:
    """(slew, load, transition) where the output PIN's tables put its worst transition at its max_capacitance, over
    input slews up to `limit`, the cell's max_transition (the grid's slews below it, and it)."""
    load = float(pin.attrs["max_capacitance"])
    tabs = [table(g) for t in pin.sub("timing") for g in t.groups if g.kind.endswith("_transition")]
    return max(((s, load, tab.at(s, load)) for tab in tabs
                for s in [x for x in tab.index_1 if x < limit] + [limit]), key=lambda x: x[2])


def points(grid_slews, grid_loads) -> list[tuple[float, float]]:
    """The datasheets' point and two grid points: a fast input into a heavy load, a slow input into a light one."""
    return [REF, (grid_slews[1], grid_loads[4]), (grid_slews[5], grid_loads[2])]


@dataclass(frozen=True)
class Prepared:
    cell: str
    sub: Path
    ports: list[str]
    pins: Pins


def prepare(cell: str, lib_cell: Group, gds: Path, work: Path) -> Prepared:
    """The cell's pins from its Liberty and its own R+C extraction."""
    pins_ = pins(lib_cell)
    ports = [*pins_.inputs, *pins_.outputs, *pins_.power]
    return Prepared(cell, extract(gds, cell, ports, work / cell / "extract"), ports, pins_)


def operating_points(cells: list[Prepared], corner: Corner, work: Path) -> dict[str, tuple[dict, dict]]:
    """Per cell: (input state -> VPWR leakage power in nW, input state -> output levels), one ngspice run."""
    vals = run_deck(dc_deck({c.cell: (c.sub, c.ports, c.pins) for c in cells}, corner), work / f"dc_{corner.name}")
    out = {}
    for c in cells:
        leak, levels = {}, {}
        for k, state in enumerate(itertools.product((0, 1), repeat=len(c.pins.inputs))):
            tag = f"{c.cell}_{k}".lower()
            leak[state] = -vals[f"i(vp_{tag})"] * corner.vdd * 1e9
            lv = {}
            for o in c.pins.outputs:
                v = vals[f"v(o_{tag}_{o.lower()})"]
                assert v < LEVEL * corner.vdd or v > (1 - LEVEL) * corner.vdd, \
                    f"{c.cell}: output {o} at {v:.3f} V for {dict(zip(c.pins.inputs, state))}: not a logic level"
                lv[o] = int(v > corner.vdd / 2)
            levels[state] = lv
        out[c.cell] = (leak, levels)
    return out


def simulate(p: Prepared, lib_cell: Group, corner: Corner, op: tuple[dict, dict], work: Path,
             step: float = 4e-12) -> Result:
    """Every bench of the cell (from its simulated truth table) at every point (grid from the cell's tables)."""
    leak, tt = op
    bs = benches(tt, p.pins) if p.pins.inputs and p.pins.outputs else []
    copies: list[Copy] = []
    min_load = 0.0
    if bs:
        timing = next(t for x in lib_cell.sub("pin") for t in x.sub("timing"))
        g = table(next(x for x in timing.groups if x.kind in ("cell_rise", "cell_fall")))
        min_load = g.index_2[0]
        for pin, side, hits in bs:
            for o, _ in hits:
                for slew, load in points(g.index_1, g.index_2):
                    copies.append(Copy(len(copies), pin, side, hits, o, slew, load))
                    if len(hits) > 1:
                        copies.append(Copy(len(copies), pin, side, hits, o, slew, min_load))
        # every bench of each output once more, where its tables reach their worst transition at max_capacitance
        limit = max_transition(lib_cell)
        for x in lib_cell.sub("pin"):
            if x.attrs.get("direction") == "output" and x.sub("timing"):
                slew, load, _ = limit_point(x, limit)
                copies += [Copy(len(copies) + k, pin, side, hits, x.name, slew, load, True)
                           for k, (pin, side, hits) in enumerate(b for b in bs if x.name in dict(b[2]))]
    vals: dict[str, float] = {}
    todo, stretch, vdd = copies, 1.0, corner.vdd
    for attempt in range(3):
        if not todo:
            break
        vals.update(run_deck(tran_deck(p.cell, p.sub, p.ports, p.pins, corner, todo, stretch, step),
                             work / p.cell / f"tran_{corner.name}_{attempt}"))
        # a copy whose toggled outputs are not at their rails at the end of each window runs again, longer
        todo = [c for c in todo if any(
            abs(vals.get(f"s{c.n}w{w}_{x}".lower(), -1) - (vdd if (w == 0) == (sense == "positive") else 0))
            > SETTLE * vdd for w in (0, 1) for x, sense in c.toggled)]
        stretch *= 3
    assert not todo, f"{p.cell} {corner.name}: outputs never settled (e.g. {todo[0]})"
    return Result(p.cell, corner, p.pins, tt, leak, copies, vals, min_load)


# ---- the comparisons ---------------------------------------------------------------------------------------------

TOL = 0.10              # every Liberty and datasheet figure within 10 % of the bench
SETTLED = 0.02          # the characterizer ends a window when its outputs are within 2 % of VDD of their rails


def energy_floor(load_pf: float, vdd: float) -> float:
    """What a window's internal energy (pJ) is known to, beyond 10 %: a window that ends with its output 2 % of VDD
    short of the rail leaves up to 2 % of C VDD^2 of its load's energy to the next window (the characterizer's
    settling rule, README Views). Near-zero entries (a falling output's supply energy is about 1/2 C VDD^2, less
    1/2 C VDD^2) are held to that, the others to 10 %."""
    return SETTLED * load_pf * vdd ** 2 + 0.5e-6


@dataclass(frozen=True)
class Row:
    what: str
    table: float
    bench: float
    floor: float = 0.0  # an absolute allowance: the printed resolution of the figure

    @property
    def error(self) -> float:
        if self.bench:
            return (self.table - self.bench) / abs(self.bench)
        return 0.0 if self.table == 0 else float("inf")

    @property
    def ok(self) -> bool:
        return abs(self.table - self.bench) <= TOL * abs(self.bench) + self.floor

    def __str__(self) -> str:
        return (f"{self.what}: table {self.table:.6g}, bench {self.bench:.6g} "
                f"({100 * self.error:+.1f} %){'' if self.ok else '  <-- past 10 %'}")


def compare_liberty(r: Result, cell: Group) -> list[Row | str]:
    """Every entry type of CELL's Liberty against the bench: function and timing_sense (str: a fault), leakage per
    state and its mean, pin capacitance (rise, fall, mean), every arc's delay and transition tables and every
    internal_power table at the bench's grid points (exact) and at the datasheets' point (interpolated)."""
    out: list[Row | str] = []
    ins, outs = r.pins.inputs, r.pins.outputs
    states = list(itertools.product((0, 1), repeat=len(ins)))
    for p in cell.sub("pin"):
        if p.attrs.get("direction") == "output":
            fn = p.attrs.get("function")
            for s in states:
                env = dict(zip(ins, s))
                if fn is None or evaluate(fn, env) != r.truth[s][p.name]:
                    out.append(f"{p.name} = {fn} gives {fn and evaluate(fn, env)} at {env}, simulated "
                               f"{r.truth[s][p.name]}")
    # leakage: per `when` state and the cell's mean
    leaks = cell.sub("leakage_power")
    for g in leaks:
        hit = [s for s in states if evaluate(g.attrs["when"], dict(zip(ins, s)))]
        if len(hit) != 1:
            out.append(f"leakage_power when {g.attrs['when']} is {len(hit)} states")
            continue
        out.append(Row(f"leakage_power when {g.attrs['when']} (nW)", float(g.attrs["value"]), r.leakage_nw[hit[0]],
                       0.5e-6))
    if "cell_leakage_power" in cell.attrs:
        out.append(Row("cell_leakage_power (nW)", float(cell.attrs["cell_leakage_power"]),
                       statistics.fmean(r.leakage_nw.values()), 0.5e-6))
    if r.pins.inputs and not leaks:
        out.append("no leakage_power per state")
    # pin capacitance
    for p in cell.sub("pin"):
        if p.attrs.get("direction") != "input":
            continue
        rise, fall = r.capacitance(p.name, "rise"), r.capacitance(p.name, "fall")
        out += [Row(f"{p.name} rise_capacitance (pF)", float(p.attrs["rise_capacitance"]), rise, 0.5e-6),
                Row(f"{p.name} fall_capacitance (pF)", float(p.attrs["fall_capacitance"]), fall, 0.5e-6),
                Row(f"{p.name} capacitance (pF)", float(p.attrs["capacitance"]), (rise + fall) / 2, 0.5e-6)]
    # arcs: the Liberty's timing groups against the simulated senses, then their tables
    sim_arcs = {(o, c.pin, sense) for c in r.copies for o, sense in c.toggled}
    lib_arcs = set()
    for p in cell.sub("pin"):
        for t in p.sub("timing"):
            sense = t.attrs.get("timing_sense", "").replace("_unate", "")
            key = (p.name, t.attrs.get("related_pin"), sense)
            lib_arcs.add(key)
            if key not in sim_arcs:
                out.append(f"timing {key[1]}->{key[0]} {t.attrs.get('timing_sense')}: no such arc in the simulation")
                continue
            for g in t.groups:
                kind, edge = ("delay", g.kind[5:]) if g.kind.startswith("cell_") else ("transition", g.kind[:4])
                tab = table(g)
                for pt in r.points():
                    out.append(Row(f"{key[1]}->{key[0]} {t.attrs['timing_sense']} {g.kind} at {pt[0]:g} ns "
                                   f"{pt[1]:g} pF (ns)", tab.at(*pt), r.arc(p.name, key[1], sense, kind, edge, pt),
                                   0.5e-6))
        for ip in p.sub("internal_power"):
            pin = ip.attrs.get("related_pin")
            for g in ip.groups:
                tab, edge = table(g), g.kind[:4]
                for pt in r.points():
                    out.append(Row(f"{pin}->{p.name} {g.kind} at {pt[0]:g} ns {pt[1]:g} pF (pJ)", tab.at(*pt),
                                   r.energy(p.name, pin, edge, pt), energy_floor(pt[1], r.corner.vdd)))
    # max_capacitance: the worst transition its tables give there (max_transition, unless the pin's limit is the
    # grid's largest load) against the bench's worst over every bench and edge of the output at that point
    for p in cell.sub("pin"):
        if p.attrs.get("direction") != "output" or not p.sub("timing"):
            continue
        limit = max_transition(cell)
        slew, load, claimed = limit_point(p, limit)
        grid_end = table(p.sub("timing")[0].one("cell_rise")).index_2[-1]
        if claimed > limit + 1e-4 or (load < grid_end and claimed < limit - 1e-4):
            out.append(f"{p.name} max_capacitance {load:g} pF: its tables give {claimed:.4f} ns there, not "
                       f"max_transition {limit:g} ns")
        out.append(Row(f"{p.name} worst transition at max_capacitance {load:g} pF, slew {slew:g} ns (ns)", claimed,
                       r.limit_transition(p.name)[2], 0.5e-6))
    for key in sorted(sim_arcs - lib_arcs):
        out.append(f"simulated arc {key[1]}->{key[0]} {key[2]}_unate has no timing group")
    return out
