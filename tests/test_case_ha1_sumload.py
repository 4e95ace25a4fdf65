"""Case c-ha1-cout-sumload (../shared/cases/c-ha1-cout-sumload): a Liberty arc must hold whatever load the cell's other
output carries. Its own steps, with no Lucar code but the paths: a plain ngspice deck on the cell's R+C extraction and
a bilinear look-up in the committed tt Liberty, read here with a few regular expressions.

- HA_1: B at VDD, A a 0.1 ns (20-80 %) ramp, COUT at 5 fF, SUM at 60 fF and at 5 fF; A 50 % -> COUT 50 %, both
  edges, within 10 % of the A->COUT table at (0.1 ns, 5 fF). At 5132e48 (COUT = NOR(SUM, nor)) it gave 0.834 / 1.977
  ns against 0.358 / 0.472 ns in the table.
- GP_1: A->PN and B->PN (positive_unate) cell_fall at (0.023 ns, 60 fF) with GN unloaded and at 60 fF. At 5132e48
  (PN = OAI21(A, B; GN)) the table gave 1.63-1.71 ns against 0.50-0.52 ns with GN unloaded.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, rc_spice, requires

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
TT_LIB = ROOT / "views/lib/lucar_sc__tt_025C_1v80.lib"
VDD = 1.8
TOL = 0.10


def _block(text: str, head: str) -> str:
    """The text of the group that starts with `head` (up to its closing brace)."""
    at = text.index(head)
    depth, k = 0, text.index("{", at)
    for k in range(k, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[at:k + 1]
    raise ValueError(head)


def _table(cell: str, out: str, pin: str, sense: str, kind: str) -> tuple[list[float], list[float], list[list[float]]]:
    pin_text = _block(_block(TT_LIB.read_text(), f'cell ("{cell}")'), f'pin ("{out}")')
    at = pin_text.find("timing () {")
    while at >= 0:
        t = _block(pin_text[at:], "timing () {")
        at = pin_text.find("timing () {", at + len(t))
        if f'related_pin : "{pin}";' in t and f'timing_sense : "{sense}";' in t:
            g = _block(t, f"{kind} (")
            num = lambda s: [float(x) for x in s.split(",")]
            i1 = num(re.search(r'index_1 \("([^"]*)"\)', g).group(1))
            i2 = num(re.search(r'index_2 \("([^"]*)"\)', g).group(1))
            rows = [num(r) for r in re.findall(r'"([^"]*)"', g[g.index("values"):])]
            return i1, i2, rows
    raise KeyError(f"{cell} {out} {pin} {sense}")


def _lookup(cell, out, pin, sense, kind, slew, load) -> float:
    i1, i2, v = _table(cell, out, pin, sense, kind)
    k = max(0, min(len(i1) - 2, sum(x <= slew for x in i1) - 1))
    m = max(0, min(len(i2) - 2, sum(x <= load for x in i2) - 1))
    fx, fy = (slew - i1[k]) / (i1[k + 1] - i1[k]), (load - i2[m]) / (i2[m + 1] - i2[m])
    return ((1 - fx) * (1 - fy) * v[k][m] + fx * (1 - fy) * v[k + 1][m] + (1 - fx) * fy * v[k][m + 1]
            + fx * fy * v[k + 1][m + 1])


def bench(tmp: Path, cell: str, held: dict[str, float], toggled: str, out: str, loads: list[dict[str, float]],
           slew_ns: float) -> list[dict[str, float]]:
    """50 % delays toggled -> out, rise and fall of out, for each load set (pF per output pin): one DUT each."""
    rc, = rc_spice(cell)
    ports = re.search(rf"^\.subckt {cell} (.*)$", rc.read_text(), re.M | re.I).group(1).split()
    ramp = slew_ns / 0.6
    lines = [f"* case c-ha1-cout-sumload {cell}", f".lib {MODELS} tt", f".include {rc}", ".temp 25",
             f"vdd vdd 0 {VDD}", f"vin a_in 0 pwl(0 0 1n 0 {1 + ramp}n {VDD} 11n {VDD} {11 + ramp}n 0)"]
    meas = []
    for s, load in enumerate(loads):
        node = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", toggled: "a_in"}
        node.update({p: f"h{s}_{p}" for p in held})
        node.update({p: f"o{s}_{p}" for p in load})
        lines.append(f"x{s} {' '.join(node[p] for p in ports)} {cell}")
        lines += [f"v{s}_{p} {node[p]} 0 {v * VDD}" for p, v in held.items()]
        lines += [f"c{s}_{p} {node[p]} 0 {c}p" for p, c in load.items() if c]
        for edge, td in (("rise", 0), ("fall", 10)):
            meas.append(f".meas tran d{s}_{edge} trig v(a_in) val={VDD / 2} {edge}=1 td={td}n "
                        f"targ v({node[out]}) val={VDD / 2} cross=1 td={td}n")
    deck = "\n".join(lines + meas + [".tran 2p 20n 0 2p", ".end", ""])
    (tmp / "deck.spice").write_text(deck)
    (tmp / ".spiceinit").write_text((PDK_ROOT / "sky130A/libs.tech/ngspice/spinit").read_text()
                                    + "set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp, capture_output=True, text=True, timeout=900)
    got = {k.lower(): float(v) * 1e9 for k, v in re.findall(r"^(d\d+_\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)}
    assert run.returncode == 0 and len(got) == 2 * len(loads), run.stdout[-2000:] + run.stderr[-2000:]
    return [{e: got[f"d{s}_{e}"] for e in ("rise", "fall")} for s in range(len(loads))]


@requires("ngspice", "magic")
@pytest.mark.tools
def test_ha1_a_to_cout_holds_with_sum_loaded(tmp_path):
    table = {e: _lookup("HA_1", "COUT", "A", "positive_unate", f"cell_{e}", 0.1, 0.005) for e in ("rise", "fall")}
    heavy, light = bench(tmp_path, "HA_1", {"B": 1}, "A", "COUT",
                          [{"COUT": 0.005, "SUM": 0.060}, {"COUT": 0.005, "SUM": 0.005}], 0.1)
    for name, got in (("SUM 60 fF", heavy), ("SUM 5 fF", light)):
        for e in ("rise", "fall"):
            err = (table[e] - got[e]) / got[e]
            print(f"HA_1 A->COUT {e} {name}: bench {got[e]:.4f} ns, Liberty {table[e]:.4f} ns ({100 * err:+.1f} %)")
            assert abs(err) <= TOL, f"{name} {e}: bench {got[e]:.4f} ns vs Liberty {table[e]:.4f} ns"


@requires("ngspice", "magic")
@pytest.mark.tools
@pytest.mark.parametrize("pin, other", [("A", "B"), ("B", "A")])
def test_gp1_pn_fall_holds_with_gn_unloaded_or_loaded(tmp_path, pin, other):
    slew, load = 0.0230506, 0.060
    table = _lookup("GP_1", "PN", pin, "positive_unate", "cell_fall", slew, load)
    unloaded, loaded = bench(tmp_path, "GP_1", {other: 1}, pin, "PN",
                              [{"PN": load, "GN": 0.0}, {"PN": load, "GN": 0.060}], slew)
    for name, got in (("GN unloaded", unloaded), ("GN 60 fF", loaded)):
        err = (table - got["fall"]) / got["fall"]
        print(f"GP_1 {pin}->PN fall {name}: bench {got['fall']:.4f} ns, Liberty {table:.4f} ns ({100 * err:+.1f} %)")
        assert abs(err) <= TOL, f"{name}: bench {got['fall']:.4f} ns vs Liberty {table:.4f} ns"
