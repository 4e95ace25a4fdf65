"""Case c-ha1-cout-sumload (../shared/cases/c-ha1-cout-sumload): a Liberty arc must hold whatever load the cell's other
output carries. Its own steps, with no Lucar code but the paths: a plain ngspice deck on the cell's R+C extraction and
a bilinear look-up in the committed tt Liberty, read by the independent benches' reader (tests/liberty_bench.py).

- HA_1: B at VDD, A a 0.1 ns (20-80 %) ramp, COUT at 5 fF, SUM at 60 fF and at 5 fF; A 50 % -> COUT 50 %, both
  edges, within 10 % of the A->COUT table at (0.1 ns, 5 fF). At 5132e48 (COUT = NOR(SUM, nor)) it gave 0.834 / 1.977
  ns against 0.358 / 0.472 ns in the table.
- GP_1: A->PN and B->PN (positive_unate) cell_fall at (0.023 ns, 60 fF) with GN unloaded and at 60 fF. At 5132e48
  (PN = OAI21(A, B; GN)) the table gave 1.63-1.71 ns against 0.50-0.52 ns with GN unloaded.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import ROOT, rc_spice, requires
from kit_bench import MODELS, ports, run_ngspice
from liberty_bench import liberty_cell, table

TT_LIB = ROOT / "views/lib/lucar_sc__tt_025C_1v80.lib"
VDD = 1.8
TOL = 0.10


def _lookup(cell, out, pin, sense, kind, slew, load) -> float:
    """The table KIND of CELL's PIN -> OUT arc of that sense in the committed tt Liberty, bilinear at the point."""
    timing = [t for t in liberty_cell(TT_LIB, cell).one("pin", out).sub("timing")
              if t.attrs.get("related_pin") == pin and t.attrs.get("timing_sense") == sense]
    if not timing:
        raise KeyError(f"{cell} {out} {pin} {sense}")
    return table(timing[0].one(kind)).at(slew, load)


def bench(tmp: Path, cell: str, held: dict[str, float], toggled: str, out: str, loads: list[dict[str, float]],
           slew_ns: float) -> list[dict[str, float]]:
    """50 % delays toggled -> out, rise and fall of out, for each load set (pF per output pin): one DUT each."""
    rc, = rc_spice(cell)
    order = ports(rc.read_text(), cell)
    ramp = slew_ns / 0.6
    lines = [f"* case c-ha1-cout-sumload {cell}", f".lib {MODELS} tt", f".include {rc}", ".temp 25",
             f"vdd vdd 0 {VDD}", f"vin a_in 0 pwl(0 0 1n 0 {1 + ramp}n {VDD} 11n {VDD} {11 + ramp}n 0)"]
    meas = []
    for s, load in enumerate(loads):
        node = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", toggled: "a_in"}
        node.update({p: f"h{s}_{p}" for p in held})
        node.update({p: f"o{s}_{p}" for p in load})
        lines.append(f"x{s} {' '.join(node[p] for p in order)} {cell}")
        lines += [f"v{s}_{p} {node[p]} 0 {v * VDD}" for p, v in held.items()]
        lines += [f"c{s}_{p} {node[p]} 0 {c}p" for p, c in load.items() if c]
        for edge, td in (("rise", 0), ("fall", 10)):
            meas.append(f".meas tran d{s}_{edge} trig v(a_in) val={VDD / 2} {edge}=1 td={td}n "
                        f"targ v({node[out]}) val={VDD / 2} cross=1 td={td}n")
    deck = "\n".join(lines + meas + [".tran 2p 20n 0 2p", ".end", ""])
    out = run_ngspice(deck, tmp, timeout=900)
    got = {k.lower(): float(v) * 1e9 for k, v in re.findall(r"^(d\d+_\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    assert len(got) == 2 * len(loads), out[-2000:]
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
