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
from .flow import Options, sch2mag
from .hd_reference import hd_spice, synthesize, to_spice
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
        hd_net = write_atomic(build / lib / "macro" / f"{cell}_hd.spice", to_spice(hd["verilog"], cell))
        out.append({"cell": cell, "instances": len(layout.instances), "core_um2": (x2 - x1) * (y2 - y1) / 1e8,
                    "tiles_um2": tiles, "equivalent": eq.proved, "checked": rec["summary"] if rec else "not run",
                    "checked_ok": bool(rec and rec["ok"]), "hd": hd, "hd_spice": hd_net, "delay": {}})
    # carry delays: every macro, corner and side in parallel (the R+C benches take minutes each)
    jobs_list = []
    for r in out:
        if r["checked_ok"]:
            gds = build / lib / "macro" / r["cell"] / f"{r['cell']}.gds"
            rc = extract_macro(gds, r["cell"], build / lib / "macro" / r["cell"] / f"{r['cell']}_rc.spice")
            jobs_list += [(r, "lucar", c, rc, f"{r['cell']}_flat", ()) for c in COMMITTED]
        jobs_list += [(r, "hd", c, r["hd_spice"], r["cell"], (hd_spice(),)) for c in COMMITTED]

    def one(job):
        r, side, corner, net, sub, inc = job
        d = simulate(net, sub, paths[r["cell"]], corner, inc)
        print(f"CARRY {r['cell']} {side} {corner} rise {d['rise_ns']:.3f} ns fall {d['fall_ns']:.3f} ns", flush=True)
        return job, d

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for (r, side, corner, *_), d in pool.map(one, jobs_list):
            r["delay"][(side, corner)] = max(d["rise_ns"], d["fall_ns"])
    return out


def markdown(lib: str, table: list[dict]) -> str:
    lines = [f"# Macros of {lib} against sky130_fd_sc_hd", "",
             "Made by `make macro-report` (after `make macros`). hd: Yosys synthesis of the same reference Verilog "
             "(`design/<LIB>/<CELL>_ref.v`), sum of cell areas at tt, without taps or placement. Lucar: the macro's "
             "core (tiles and taps) and its tiles alone. Equivalent: Yosys SAT proof that the schematic's "
             "leaf instances implement the reference.", "",
             "Carry delay: the slower of rise and fall from the carry input to the carry output (design/<LIB>/"
             "macros.toml) at half supply, input slew 0.1 ns, 5 fF on the output, ngspice. Lucar: Magic R+C "
             "extraction of the routed macro. hd: the synthesized netlist on the kit's cell netlists with no wires "
             "(not placed or routed here), so a lower bound; Yosys also restructures the chain (a tree where it "
             "can), while the Lucar macros are the ripple chains their schematics draw.", "",
             "| macro | Lucar core um2 | Lucar tiles um2 | hd cells | hd cell area um2 | core / hd | tiles / hd "
             "| Lucar carry tt / ss ns | hd carry tt / ss ns | equivalent | routed and checked |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]

    def delays(r, side):
        d = [r["delay"].get((side, c)) for c in COMMITTED]
        return " / ".join(f"{v:.2f}" if v is not None else "-" for v in d)

    for r in table:
        hd = r["hd"]["area_um2"]
        lines.append(f"| {r['cell']} | {r['core_um2']:.1f} | {r['tiles_um2']:.1f} | {r['hd']['cells']} | {hd:.1f} "
                     f"| {r['core_um2'] / hd:.2f} | {r['tiles_um2'] / hd:.2f} | {delays(r, 'lucar')} "
                     f"| {delays(r, 'hd')} | {'proved' if r['equivalent'] else 'FAIL'} "
                     f"| {'ok' if r['checked_ok'] else 'FAIL'} |")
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
    sys.exit(main())
