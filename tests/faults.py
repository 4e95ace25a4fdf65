"""Damaged copies of a built cell for the planted-fault tests: port labels moved, schematic nets exchanged,
cuts removed, Liberty entries set."""
import re
import subprocess

from conftest import ROOT, as_gds
from lucar.characterize import libread, liberty
from lucar.checks import pex, sim

BUILD = ROOT / "build" / "lucar_sc"
CELLS_TOML = ROOT / "design" / "lucar_sc" / "cells.toml"


def netlist(cell: str):
    return BUILD / "netlist" / f"{cell}.spice"


def build_cells():
    subprocess.run(["make", "cells"], cwd=ROOT, check=True, capture_output=True)


def swap_label_places(mag_text: str, a: str, b: str) -> str:
    """Exchange where the port labels a and b sit; names, indices and directions stay."""
    lines = mag_text.splitlines()
    at = {}
    for i, line in enumerate(lines):
        f = line.split()
        if f[:1] == ["flabel"] and f[-1] in (a, b):
            at[f[-1]] = (i, f[3:7])
    assert set(at) == {a, b}
    (ia, ra), (ib, rb) = at[a], at[b]
    assert ra != rb
    for i, r in ((ia, rb), (ib, ra)):
        f = lines[i].split()
        f[3:7] = r
        lines[i] = " ".join(f)
    return "\n".join(lines) + "\n"


def remove_rects(mag_text: str, layer: str, rects: list[tuple[int, int, int, int]], unit: int) -> str:
    """Delete the given rects (angstrom; `unit` angstrom per Magic unit) from the layer's section of a .mag."""
    want = {" ".join(str(v // unit) for v in r) for r in rects}
    out, section, hits = [], None, 0
    for line in mag_text.splitlines():
        if line.startswith("<< "):
            section = line[3:-3].strip()
        elif section == layer and line.startswith("rect ") and line[5:] in want:
            hits += 1
            continue
        out.append(line)
    assert hits == len(want), f"{hits} of {len(want)} {layer} rects found"
    return "\n".join(out) + "\n"


def swap_nets_in_devices(spice_text: str, a: str, b: str) -> str:
    """Exchange nets a and b on the device lines of the schematic netlist, leaving the port list alone."""
    out = []
    for line in spice_text.splitlines():
        if line[:1].upper() in "XM":
            line = re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, line)
        out.append(line)
    return "\n".join(out) + "\n"


def set_checked_entries(text: str, cell: str, case, values: dict[str, float]) -> str:
    """The Liberty text with the entry at the checked point (lucar.characterize.resim.pick's case: the first
    timing group of case.output, at case.slew and case.load) of each table kind in `values` set to that value,
    written as the characterizer writes (liberty.num)."""
    block = libread.cell_text(text, cell)
    timing = libread.parse(block).one("pin", case.output).sub("timing")[0]
    t_at = block.index("timing ()", block.index(f'pin ("{case.output}")'))
    new = block
    for kind, value in values.items():
        g = libread.table(timing.one(kind))
        i, j = g.index_1.index(case.slew), g.index_2.index(case.load)
        v_at = new.index("values (", new.index(f"{kind} (", t_at))     # edits lie after t_at: it stays valid
        end = new.index(");", v_at)
        row = list(re.finditer(r'"([^"]*)"', new[v_at:end]))[i]        # by position: two rows may read alike
        vals = row.group(1).split(", ")
        vals[j] = liberty.num(value)
        a, b = v_at + row.start(1), v_at + row.end(1)
        new = new[:a] + ", ".join(vals) + new[b:]
    return text.replace(block, new)


def run_sim(cell: str, mag, tmp):
    """Extract mag with R and C and check it against the cell's function at every corner."""
    p = pex.extract_rc(as_gds(mag), tmp / f"{cell}_rc.spice", pex.read_subckt(netlist(cell), cell)[0], netlist(cell))
    assert p.ok, p.record()["summary"]
    spec = sim.cell_spec(cell, p.spice, netlist(cell), CELLS_TOML)
    return sim.check_cell(spec, p.spice, tmp / "sim")


def failures(res) -> list[str]:
    return [f"{c.corner.name}: {f}" for c in res.corners for f in c.failures]
