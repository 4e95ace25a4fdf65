"""An independent bench for the figures reports/macros.md and the README give of the macros (issue 28), with no
Lucar code: the core and tile areas from the routed DEF and the leaves' LEF, and the carry delay by ngspice on
Magic's R+C extraction of the routed merged GDS, each step as the report defines it (the slower of rise and fall
from the carry input to the carry output at half supply, 0.1 ns 20-80 % input slew, 5 fF on the output; tt =
models tt, 1.80 V, 25 C; ss = models ss, 1.60 V, 100 C), and the hd reference by its own Yosys run (cell count,
area, the gates as SPICE over the kit's hd cell netlists). ORFS's hd block of ARB16 is read from ORFS's own outputs:
its synth stat report, its final DEF against the kit's hd LEF, and its final GDS through the same R+C bench (on
ORFS's rails, VDD and VSS). The bench checks that the output sat at its rail before
each input edge and simulates longer when it did not, so a chain slower than the window is never half measured."""
from __future__ import annotations

import json
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kit_bench import CORNERS, ENV, HD, MODELS, nodes, run_ngspice

SLEW_NS, LOAD_FF = 0.1, 5          # 20-80 % input slew; output load
TMAX_PS = 100                      # RCA16 tt: 7.16 ns against 7.086 at 10 ps (50 ps: 7.10 in 1.5x the time;
                                   # 200 ps: 7.30); up to 4 % long on the incrementers and arbiters
T0_NS = 1.0                        # the input's first edge
SETTLED = 0.05                     # the output within 5 % of supply of its rail before each input edge
# the first window (half period): per bit of a Lucar ripple chain, generous for its slowest tile (FA_1 at ss,
# about 0.77 ns a bit); for Yosys's hd gates, a few levels of a tree. Doubled when the output has not settled.
WINDOW_NS_PER_BIT = {"tt": 0.6, "ss": 1.0}
GATES_WINDOW_NS = {"tt": 6.0, "ss": 10.0}


@dataclass(frozen=True)
class CarryPath:
    input: str
    output: str
    hold: dict[str, int]


def carry_paths(design_lib: Path) -> dict[str, CarryPath]:
    """The carry path of each macro, as design/<LIB>/macros.toml defines it."""
    data = tomllib.loads((Path(design_lib) / "macros.toml").read_text())
    return {m: CarryPath(v["input"], v["output"], dict(v.get("hold", {}))) for m, v in data.items()}


# --- areas -------------------------------------------------------------------------------------------------------

def lef_sizes(lef: Path, kind: str = "MACRO") -> dict[str, tuple[float, float]]:
    """{name: (width, height) um} from a LEF's MACRO (or SITE) ... SIZE w BY h lines."""
    sizes, name = {}, None
    for line in Path(lef).read_text().splitlines():
        if m := re.match(rf"\s*{kind}\s+(\S+)\s*$", line):     # a definition, not a macro's `SITE unithd ;`
            name = m.group(1)
        elif (m := re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", line)) and name:
            sizes[name] = (float(m.group(1)), float(m.group(2)))
            name = None
    return sizes


def lef_classes(lef: Path) -> dict[str, str]:
    """{macro: its CLASS, 'CORE SPACER'} from a LEF."""
    classes, name = {}, None
    for line in Path(lef).read_text().splitlines():
        if m := re.match(r"\s*MACRO\s+(\S+)\s*$", line):
            name = m.group(1)
        elif (m := re.match(r"\s*CLASS\s+([^;]+?)\s*;", line)) and name:
            classes[name] = m.group(1)
            name = None
    return classes


def placed(def_path: Path) -> list[tuple[str, str, int, int, str]]:
    """(instance, master, x, y, orientation) of every placed component of a DEF, in DEF units."""
    text = Path(def_path).read_text()
    body = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    comps = [(m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)) for m in re.finditer(
        r"^\s*-\s+(\S+)\s+(\S+)\s.*?\+\s+(?:FIXED|PLACED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", body.group(2), re.M)]
    if len(comps) != int(body.group(1)):
        raise ValueError(f"{def_path}: {len(comps)} placed components read, the DEF declares {body.group(1)}")
    return comps


def def_units(def_path: Path) -> int:
    return int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", Path(def_path).read_text(), re.M).group(1))


@dataclass(frozen=True)
class Areas:
    core_um: tuple[float, float]     # the placement box: the tiles and taps as placed
    core_um2: float
    tiles_um2: float                 # every leaf but the taps, by its LEF SIZE
    counts: dict[str, int]           # instances per leaf


def areas(def_path: Path, lef: Path) -> Areas:
    size, dbu = lef_sizes(lef), def_units(def_path)
    boxes, counts = [], {}
    for _, master, x, y, orient in placed(def_path):
        if orient not in ("N", "S", "FN", "FS"):     # a rotated leaf would swap its width and height
            raise ValueError(f"{def_path}: {master} placed {orient}")
        w, h = (round(v * dbu) for v in size[master])
        boxes.append((x, y, x + w, y + h))
        counts[master] = counts.get(master, 0) + 1
    x1, y1 = min(b[0] for b in boxes), min(b[1] for b in boxes)
    x2, y2 = max(b[2] for b in boxes), max(b[3] for b in boxes)
    covered = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
    if covered != (x2 - x1) * (y2 - y1):          # a gap or an overlap: the box would not be the leaves' core
        raise ValueError(f"{def_path}: leaves cover {covered} of a {(x2 - x1) * (y2 - y1)} box (DEF units^2)")
    tiles = sum(n * size[m][0] * size[m][1] for m, n in counts.items() if m != "TAP")
    return Areas(((x2 - x1) / dbu, (y2 - y1) / dbu), (x2 - x1) * (y2 - y1) / dbu ** 2, tiles, counts)


@dataclass(frozen=True)
class OrfsAreas:
    core_um2: float                  # the rows' box: ORFS's core
    stdcell_um2: float               # every placed cell but the fillers (LEF CLASS CORE SPACER)
    counts: dict[str, int]           # instances per master, fillers included


def orfs_areas(def_path: Path, lef: Path, tech_lef: Path) -> OrfsAreas:
    """An ORFS block's core and placed standard-cell area from its DEF, the cells' LEF and the sites' tech LEF."""
    text, dbu = Path(def_path).read_text(), def_units(def_path)
    site, size, cls = lef_sizes(tech_lef, "SITE"), lef_sizes(lef), lef_classes(lef)
    rows = []
    for s, x, y, nx, ny, sx in re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \w+ DO (\d+) BY (\d+) STEP (\d+) \d+ ;",
                                         text, re.M):
        if int(ny) != 1:
            raise ValueError(f"{def_path}: a row {ny} sites high")
        w, h = (round(v * dbu) for v in site[s])
        rows.append((int(x), int(y), int(x) + (int(nx) - 1) * int(sx) + w, int(y) + h))
    x1, y1, x2, y2 = (min(r[0] for r in rows), min(r[1] for r in rows), max(r[2] for r in rows),
                      max(r[3] for r in rows))
    if sum((r[2] - r[0]) * (r[3] - r[1]) for r in rows) != (x2 - x1) * (y2 - y1):   # rows not one rectangle
        raise ValueError(f"{def_path}: its rows do not fill their box")
    counts = {}
    for _, master, *_ in placed(def_path):
        counts[master] = counts.get(master, 0) + 1
    cells = sum(n * size[m][0] * size[m][1] for m, n in counts.items() if cls[m] != "CORE SPACER")
    return OrfsAreas((x2 - x1) * (y2 - y1) / dbu ** 2, cells, counts)


def stat_area(stat: Path) -> float:
    """The chip area of a Yosys `stat -liberty` report."""
    return float(re.search(r"Chip area for module '\\?\w+': ([\d.]+)", Path(stat).read_text()).group(1))


# --- carry delay -------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    """One carry path in a deck; PREFIX is put before its port names (several benches share a deck)."""
    path: CarryPath
    prefix: str = ""


RAILS = ("VPWR", "VGND")           # supply, ground: the kit's and Lucar's names
ORFS_RAILS = ("VDD", "VSS")        # ORFS's sky130hd power grid


def deck(netlist: Path, benches: list[Bench], corner: str, window_ns: float, includes: tuple[Path, ...] = (),
         rails: tuple[str, str] = RAILS) -> str:
    """Each bench's input rises at T0_NS and falls window_ns later; the run ends window_ns after that. Its
    measures are named rise<k>, fall<k> and the output's level just before each input edge and at the end."""
    vdd, temp = CORNERS[corner].vdd, CORNERS[corner].temp
    ramp = SLEW_NS / 0.6                     # 20-80 % slew as a 0-100 % ramp
    fall, stop, half = T0_NS + window_ns, T0_NS + 2 * window_ns, vdd / 2
    ports = nodes(netlist)
    if not set(rails) <= ports:              # a misnamed rail would leave the netlist unpowered
        raise ValueError(f"rails {rails}: not both nodes of {netlist}")
    lines = [f"* carry delays at {corner}", f".lib {MODELS} {corner}",
             *(f".include {Path(p).resolve()}" for p in (*includes, netlist)), f".temp {temp:g}",
             f"vp {rails[0]} 0 {vdd:g}", f"vg {rails[1]} 0 0", ".options klu", f".tran {TMAX_PS}p {stop:g}n"]
    for k, b in enumerate(benches):
        i, o = b.prefix + b.path.input, b.prefix + b.path.output
        if not {i, o} <= ports:
            raise ValueError(f"carry ports {i}, {o}: not both nodes of {netlist}")
        held = []
        for name, level in sorted(b.path.hold.items()):
            bus = re.compile(rf"{re.escape(b.prefix + name)}(?:\[(\d+)\])?")
            found = {n: m[1] for n in ports if (m := bus.fullmatch(n))}
            bits = sorted(int(v) for v in found.values() if v is not None)
            # a bus held whole, bits 0 up: a label Magic lost would leave an input floating
            if not found or bits != list(range(len(bits))) or (bits and len(bits) != len(found)):
                raise ValueError(f"held input {b.prefix + name}: nodes {sorted(found)} in {netlist}")
            held += [(n, level) for n in sorted(found)]
        lines += [f"vh{k}_{j} {n} 0 {vdd if level else 0:g}" for j, (n, level) in enumerate(held)]
        lines += [f"vin{k} {i} 0 PWL(0 0 {T0_NS:g}n 0 {T0_NS + ramp:.4f}n {vdd:g} {fall:g}n {vdd:g} "
                  f"{fall + ramp:.4f}n 0)",
                  f"cl{k} {o} 0 {LOAD_FF}f",
                  f".meas tran rise{k} trig v({i}) val={half:g} rise=1 targ v({o}) val={half:g} rise=1",
                  f".meas tran fall{k} trig v({i}) val={half:g} fall=1 targ v({o}) val={half:g} fall=1",
                  f".meas tran vstart{k} find v({o}) at={T0_NS * 0.99:g}n",
                  f".meas tran vhigh{k} find v({o}) at={fall * 0.999:g}n",
                  f".meas tran vend{k} find v({o}) at={stop * 0.999:g}n"]
    return "\n".join(lines + [".end", ""])


@dataclass(frozen=True)
class Delay:
    rise_ns: float
    fall_ns: float
    window_ns: float                 # the half period that let the output settle
    runs: int                        # ngspice runs it took

    @property
    def slower_ns(self) -> float:
        return max(self.rise_ns, self.fall_ns)


def simulate(netlist: Path, benches: list[Bench], corner: str, window_ns: float, work: Path,
             includes: tuple[Path, ...] = (), rails: tuple[str, str] = RAILS) -> dict[str, float]:
    """One ngspice run of the deck: its measures by name (those ngspice could not take left out)."""
    out = run_ngspice(deck(netlist, benches, corner, window_ns, includes, rails), work)
    return {k: float(v) for k, v in re.findall(r"^((?:rise|fall|vstart|vhigh|vend)\d+)\s*=\s*([-+0-9.eE]+)",
                                               out, re.M)}


def carry_delays(netlist: Path, benches: list[Bench], corner: str, window_ns: float, work: Path,
                 includes: tuple[Path, ...] = (), tries: int = 4, rails: tuple[str, str] = RAILS) -> list[Delay]:
    """The carry delay of each bench. The window doubles (TRIES runs in all) until every output has reached its
    rail before each input edge: a window shorter than the chain would time the fall edge against a rise still
    running, or not at all."""
    vdd = CORNERS[corner].vdd
    for run in range(1, tries + 1):
        m = simulate(netlist, benches, corner, window_ns, work / f"w{window_ns:g}", includes, rails)
        for k, b in enumerate(benches):
            if not m.get(f"vstart{k}", vdd) < SETTLED * vdd:    # no chain that follows its input: no window helps
                raise RuntimeError(f"{b.prefix}{b.path.output} of {netlist} starts at {m.get(f'vstart{k}')} V at "
                                   f"{corner}, not low")
        if all(m.get(f"vhigh{k}", 0) > (1 - SETTLED) * vdd and m.get(f"vend{k}", vdd) < SETTLED * vdd
               and f"rise{k}" in m and f"fall{k}" in m for k in range(len(benches))):
            return [Delay(m[f"rise{k}"] * 1e9, m[f"fall{k}"] * 1e9, window_ns, run) for k in range(len(benches))]
        window_ns *= 2
    raise RuntimeError(f"the outputs of {netlist} did not all settle within a {window_ns / 2:g} ns window at "
                       f"{corner} (measured {m})")


def carry_delay(netlist: Path, path: CarryPath, corner: str, window_ns: float, work: Path,
                rails: tuple[str, str] = RAILS) -> Delay:
    """The carry delay of a flat netlist of one macro (its ports by name)."""
    return carry_delays(netlist, [Bench(path)], corner, window_ns, work, rails=rails)[0]


# --- the hd reference: Yosys onto sky130_fd_sc_hd ---------------------------------------------------------------

HD_LIB = HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
HD_SPICE = HD / "spice" / "sky130_fd_sc_hd.spice"
HD_LEF = HD / "lef" / "sky130_fd_sc_hd.lef"
HD_TLEF = HD / "techlef" / "sky130_fd_sc_hd__nom.tlef"
DONT_USE = ("*lpflow*", "*probe*")     # as ORFS's sky130hd platform (config.mk DONT_USE_CELLS)
RAIL = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


@dataclass(frozen=True)
class HdSynthesis:
    cells: int
    area_um2: float
    netlist: Path          # flat SPICE of the gates over the kit's hd cell netlists (no wires)


def hd_synthesis(ref: Path, cell: str, work: Path, prefix: str = "") -> HdSynthesis:
    """Yosys's area-mapped synthesis of a reference Verilog onto hd: `stat -liberty` figures and the gate netlist,
    written from Yosys's JSON with each gate's pins in the order of the kit's .subckt and PREFIX before every node
    but the rails (several macros share a deck)."""
    work.mkdir(parents=True, exist_ok=True)
    dont = " ".join(f"-dont_use {d}" for d in DONT_USE)
    script = (f"read_verilog {Path(ref).resolve()}; synth -top {cell} -flatten; abc -liberty {HD_LIB} {dont}; "
              f"opt_clean; tee -o stat.txt stat -liberty {HD_LIB}; write_json gates.json")
    p = subprocess.run(["yosys", "-q", "-p", script], cwd=work, env=ENV, capture_output=True, text=True, timeout=600)
    if p.returncode:
        raise RuntimeError(f"yosys on {ref} failed:\n{p.stdout[-1500:]}{p.stderr[-1500:]}")
    area = stat_area(work / "stat.txt")
    module = json.loads((work / "gates.json").read_text())["modules"][cell]
    name = {"0": "VGND", "1": "VPWR"}
    # inputs first: an output that is only a wire from an input keeps the input's name
    for port, v in sorted(module["ports"].items(), key=lambda kv: kv[1]["direction"] != "input"):
        for k, bit in enumerate(v["bits"]):
            name.setdefault(bit, prefix + (f"{port}[{k}]" if len(v["bits"]) > 1 else port))
    order = {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$",
                                                                 HD_SPICE.read_text().replace("\n+", " "), re.M)}
    lines, tag = [f"* {cell}: yosys onto hd, no wires"], re.sub(r"\W", "", prefix)
    for k, c in enumerate(module["cells"].values()):
        pins = [RAIL.get(p) or name.get(c["connections"][p][0], f"{prefix}n{c['connections'][p][0]}")
                for p in order[c["type"]]]
        lines.append(f"X{tag}_{k} {' '.join(pins)} {c['type']}")
    out = work / f"{cell}_gates.spice"
    out.write_text("\n".join(lines) + "\n")
    return HdSynthesis(len(module["cells"]), area, out)
