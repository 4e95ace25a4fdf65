"""reports/macros.md: each macro's area and carry delay next to Yosys's synthesis of the same reference Verilog
onto sky130_fd_sc_hd, and the proof that the macro's schematic implements that Verilog.

The hd figure is the sum of the synthesized cells' areas (Yosys `stat -liberty`, ORFS's sky130hd don't-use cells
left out): no taps, no placement utilisation, so a placed hd block is larger. The Lucar figure is the macro's core,
taps included, from its run record (build/<LIB>/macro/<CELL>/<CELL>.json, `make macros`).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .characterize.corners import COMMITTED
from .checks.equiv import check_equivalence
from .errors import run_main
from .flow import Options, sch2mag
from .hd_reference import hd_spice, orfs, synthesize, to_spice
from .macro import verilog
from .macro_delay import carry_paths, extract_macro, simulate
from .writers.atomic import write_atomic


def rows(lib: str, design: Path, build: Path, models: Path, jobs: int) -> list[dict]:
    out = []
    paths = carry_paths(design / lib)
    for ref in sorted((design / lib).glob("*_ref.v")):
        cell = ref.name[:-len("_ref.v")]
        layout = sch2mag(lib, cell, Options(design_dir=design, build_dir=build)).layout
        eq = check_equivalence(cell, verilog(layout), ref, models)
        rec_path = build / lib / "macro" / cell / f"{cell}.json"
        rec = json.loads(rec_path.read_text()) if rec_path.exists() else None
        tiles = sum(i.width * i.height for i in layout.instances if i.view.name != "TAP") / 1e8
        x1, y1, x2, y2 = layout.cell_box()
        hd = synthesize(ref, cell)
        hd_net = write_atomic(build / lib / "hd" / f"{cell}_gates.spice", to_spice(hd["verilog"], cell))
        out.append({"cell": cell, "ref": ref, "instances": len(layout.instances),
                    "core_um2": (x2 - x1) * (y2 - y1) / 1e8, "tiles_um2": tiles, "equivalent": eq.proved,
                    "checked": rec["summary"] if rec else "not run", "checked_ok": bool(rec and rec["ok"]),
                    "hd": hd, "hd_spice": hd_net, "delay": {}})

    def flow(r):
        r["orfs"] = orfs(r["ref"], r["cell"], build / lib / "hd" / r["cell"])
        print(f"ORFS {r['cell']} core {r['orfs']['core_um2']:.1f} um2, std cells {r['orfs']['stdcell_um2']:.1f} um2, "
              f"route_drc={r['orfs']['route_drc']}", flush=True)

    with ThreadPoolExecutor(max(1, min(jobs, len(out)))) as pool:
        list(pool.map(flow, out))
    # carry delays: every macro, corner and side in parallel (an R+C bench takes minutes)
    benches = []
    for r in out:
        cell, here = r["cell"], build / lib / "macro" / r["cell"]
        if r["checked_ok"]:
            rc = extract_macro(here / f"{cell}.gds", cell, here / f"{cell}_rc.spice")
            benches += [(r, "lucar", c, rc, f"{cell}_flat", ()) for c in COMMITTED]
        rc = extract_macro(r["orfs"]["gds"], cell, build / lib / "hd" / f"{cell}_rc.spice")
        benches += [(r, "orfs", c, rc, f"{cell}_flat", ()) for c in COMMITTED]
        benches += [(r, "gates", c, r["hd_spice"], cell, (hd_spice(),)) for c in COMMITTED]

    def one(job):
        r, side, corner, net, sub, inc = job
        d = simulate(net, sub, paths[r["cell"]], corner, inc)
        print(f"CARRY {r['cell']} {side} {corner} rise {d['rise_ns']:.3f} ns fall {d['fall_ns']:.3f} ns", flush=True)
        return job, d

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for (r, side, corner, *_), d in pool.map(one, benches):
            r["delay"][(side, corner)] = max(d["rise_ns"], d["fall_ns"])
    return out


def markdown(lib: str, table: list[dict]) -> str:
    lines = [f"# Macros of {lib} against sky130_fd_sc_hd", "",
             "Made by `make macro-report` (after `make macros`), from each macro's reference Verilog "
             "(`design/<LIB>/<CELL>_ref.v`). Equivalent: Yosys's SAT proof that the macro schematic's leaf "
             "instances implement it.", "",
             "- Lucar: the macro's core (tiles and taps, the routing lies over them) and its tiles alone.",
             "- hd Yosys: area-mapped synthesis onto hd, summed cell area (no taps, no placement).",
             "- hd ORFS: OpenROAD-flow-scripts on sky130hd (its own timing-driven synthesis against a 10 ns "
             "virtual clock, a square core at 50 % of the synthesized area or the platform's smallest, 32 x 32 um, "
             "for its power straps; taps, timing repair, routing; no port buffers, as the Lucar macros have none): "
             "synthesized cell area, placed standard-cell area (taps and repair buffers included), core area (as ORFS "
             "built it, snapped to its rows) and the utilisation: synthesized area / core.", "",
             "## Area (um2)", "",
             "| macro | Lucar core | Lucar tiles | hd Yosys cells | hd Yosys area | hd ORFS synth | hd ORFS std cells "
             "| hd ORFS core (util %) | Lucar core / ORFS std cells | equivalent | Lucar routed and checked |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in table:
        o = r["orfs"]
        lines.append(f"| {r['cell']} | {r['core_um2']:.1f} | {r['tiles_um2']:.1f} | {r['hd']['cells']} "
                     f"| {r['hd']['area_um2']:.1f} | {o['synth_um2']:.1f} | {o['stdcell_um2']:.1f} "
                     f"| {o['core_um2']:.1f} ({o['utilization']:.0f}) | {r['core_um2'] / o['stdcell_um2']:.2f} | {'proved' if r['equivalent'] else 'FAIL'} "
                     f"| {'ok' if r['checked_ok'] else 'FAIL'} |")

    def delays(r, side):
        d = [r["delay"].get((side, c)) for c in COMMITTED]
        return " / ".join(f"{v:.2f}" if v is not None else "-" for v in d)

    lines += ["", "## Carry delay (ns, tt / ss)", "",
              "The slower of rise and fall from the carry input to the carry output (`design/<LIB>/macros.toml`, "
              "the other inputs held so the step runs the whole chain) at half supply, input slew 0.1 ns, 5 fF on "
              "the output, ngspice. Lucar and hd ORFS: Magic R+C extraction of the routed GDS (neither buffers "
              "its ports). hd gates: the Yosys netlist on the kit's cell netlists without wires. "
              "Yosys builds trees where the Lucar schematics draw ripple chains.", "",
              "| macro | Lucar R+C | hd ORFS R+C | hd Yosys gates |", "|---|---|---|---|"]
    lines += [f"| {r['cell']} | {delays(r, 'lucar')} | {delays(r, 'orfs')} | {delays(r, 'gates')} |" for r in table]
    lines += ["", "Run records:", ""] + [f"- {re.sub(r', [0-9.]+ s ', ' ', r['checked'])}" for r in table]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.macro_report", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--design", type=Path, default=Path("design"))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--models", type=Path, default=Path("views/verilog/lucar_sc.v"))
    ap.add_argument("--out", type=Path, default=Path("reports/macros.md"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    table = rows(a.lib, a.design, a.build, a.models, a.jobs)
    print(f"REPORT {write_atomic(a.out, markdown(a.lib, table))}")
    return 0 if all(r["equivalent"] and r["checked_ok"] for r in table) else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
