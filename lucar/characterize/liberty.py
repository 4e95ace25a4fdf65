"""Liberty view of the library at one corner, from the characterization results in build/<LIB>/char/<corner>/.

Deterministic bytes: cells, pins, arcs and states in a fixed order, every number in a fixed format
(ns and pF and pJ to 1e-6, leakage in nW to 1e-6), no dates or paths. Area from the cell's LEF SIZE.
Tie cells: output pins with their constant function, no arcs. Tap and fill cells: area and power pins only,
dont_use. Units as the kit's hd Liberty: 1 ns, 1 V, 1 mA, 1 pF, 1 nW; energy in pJ.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ..errors import run_main
from ..row import load_cells
from ..views.lef import UM, parse_lef
from ..writers.atomic import write_atomic
from .arcs import liberty_function
from .bench import ROOT, SIDE_LOAD_PF, result_path
from .corners import CORNERS, Corner, max_transition
from .limits import max_load

# what the tables assume of the cell's other outputs (bench.SIDE_LOAD_PF), said where STA users look
COMMENT = (f"Each timing and internal_power table of an output pin: that pin loaded by index_2, every other output "
           f"of the cell at {SIDE_LOAD_PF:g} pF. No output drives a gate inside its cell.")

PG_TYPE = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS = {"VPWR": "VPB", "VGND": "VNB"}


def num(v: float, places: int = 6) -> str:
    s = f"{v:.{places}f}"
    return "0." + "0" * places if float(s) == 0 else s


def lib_name(lib: str, corner: Corner) -> str:
    return f"{lib}__{corner.libname}"


def lib_path(out: Path, lib: str, corner: Corner) -> Path:
    return out / f"{lib_name(lib, corner)}.lib"


class W:
    """Indented Liberty text."""

    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def __call__(self, line: str) -> None:
        self.lines.append("    " * self.depth + line if line else "")

    def open(self, head: str) -> None:
        self(head + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self("}")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def header(w: W, name: str, corner: Corner, max_slew: float) -> None:
    w.open(f'library ("{name}")')
    for line in [f'comment : "{COMMENT}";', 'technology ("cmos");', 'delay_model : "table_lookup";',
                 'time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1mA";', 'leakage_power_unit : "1nW";',
                 'pulling_resistance_unit : "1kohm";', 'capacitive_load_unit (1, "pf");',
                 "input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;",
                 "output_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
                 "slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_fall : 20;",
                 "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_fall : 80;",
                 "slew_derate_from_library : 1;", "nom_process : 1;",
                 f"nom_temperature : {corner.temp:g};", f"nom_voltage : {corner.vdd:g};",
                 "default_cell_leakage_power : 0;", "default_fanout_load : 1;", "default_inout_pin_cap : 0;",
                 "default_input_pin_cap : 0;", "default_output_pin_cap : 0;", "default_leakage_power_density : 0;",
                 f"default_max_transition : {num(max_slew, 4)};",
                 f'default_operating_conditions : "{corner.libname}";']:
        w(line)
    w.open(f'operating_conditions ("{corner.libname}")')
    w("process : 1;")
    w(f"temperature : {corner.temp:g};")
    w(f"voltage : {corner.vdd:g};")
    w.close()
    for pin in ("VGND", "VNB", "VPB", "VPWR"):
        w(f'voltage_map ("{pin}", {corner.vdd if PG_TYPE[pin] in ("primary_power", "nwell") else 0:g});')
    w.open('lu_table_template ("delay_7x7")')
    w('variable_1 : "input_net_transition";')
    w('variable_2 : "total_output_net_capacitance";')
    w('index_1 ("1, 2, 3, 4, 5, 6, 7");')
    w('index_2 ("1, 2, 3, 4, 5, 6, 7");')
    w.close()
    w.open('power_lut_template ("energy_7x7")')
    w('variable_1 : "input_transition_time";')
    w('variable_2 : "total_output_net_capacitance";')
    w('index_1 ("1, 2, 3, 4, 5, 6, 7");')
    w('index_2 ("1, 2, 3, 4, 5, 6, 7");')
    w.close()


def table(w: W, kind: str, template: str, grid: dict, values: list[list[float]]) -> None:
    w.open(f'{kind} ("{template}")')
    w(f'index_1 ("{", ".join(num(v, 7) for v in grid["slews"])}");')
    w(f'index_2 ("{", ".join(num(v, 7) for v in grid["loads"])}");')
    rows = [f'"{", ".join(num(v) for v in row)}"' for row in values]
    w("values (" + (", \\\n" + "    " * w.depth + "        ").join(rows) + ");")
    w.close()


def when(env: dict[str, int], inputs: list[str]) -> str:
    return "&".join(p if env[p] else f"!{p}" for p in inputs)


def pg_pins(w: W, power: list[str]) -> None:
    for p in sorted(power):
        w.open(f'pg_pin ("{p}")')
        w(f'pg_type : "{PG_TYPE[p]}";')
        if BIAS.get(p) in power:
            w(f'related_bias_pin : "{BIAS[p]}";')
        if PG_TYPE[p] in ("nwell", "pwell"):
            w('physical_connection : "device_layer";')
        w(f'voltage_name : "{p}";')
        w.close()


def related(w: W, power: list[str]) -> None:
    w('related_ground_pin : "VGND";')
    w('related_power_pin : "VPWR";')


def cell(w: W, d: dict, area: float, limit: float) -> None:
    """The cell's group; `limit` is the corner's max_transition (ns)."""
    w.open(f'cell ("{d["cell"]}")')
    w(f"area : {num(area, 4)};")
    kind = d["kind"]
    if kind in ("tap", "fill"):
        w("dont_use : true;")
        pg_pins(w, d["power_pins"])
        w.close()
        return
    leak = d["leakage"]
    w(f"cell_leakage_power : {num(sum(x['nw'] for x in leak) / len(leak))};")
    if d["inputs"]:
        for x in leak:
            w.open("leakage_power ()")
            w(f"value : {num(x['nw'])};")
            w(f'when : "{when(x["when"], d["inputs"])}";')
            w.close()
    pg_pins(w, d["power_pins"])
    grid = d.get("grid")
    for p in sorted(d["inputs"]):
        c = d["capacitance"][p]
        w.open(f'pin ("{p}")')
        w(f"capacitance : {num((c['rise'] + c['fall']) / 2)};")
        w('direction : "input";')
        w(f"fall_capacitance : {num(c['fall'])};")
        w(f"max_transition : {num(limit, 4)};")
        related(w, d["power_pins"])
        w(f"rise_capacitance : {num(c['rise'])};")
        w.close()
    for o in sorted(d["outputs"]):
        w.open(f'pin ("{o}")')
        w('direction : "output";')
        w(f'function : "{liberty_function(d["function"][o])}";')
        for pw in (x for x in d.get("power", []) if x["output"] == o):
            w.open("internal_power ()")
            w(f'related_pin : "{pw["pin"]}";')
            table(w, "fall_power", "energy_7x7", grid, pw["fall_power"])
            table(w, "rise_power", "energy_7x7", grid, pw["rise_power"])
            w.close()
        if grid:
            tables = [a[k] for a in d.get("arcs", []) if a["output"] == o for k in ("rise_transition", "fall_transition")]
            w(f"max_capacitance : {num(max_load(d['cell'], o, grid, tables, limit), 7)};")
        related(w, d["power_pins"])
        for arc in (a for a in d.get("arcs", []) if a["output"] == o):
            w.open("timing ()")
            for kind_ in ("cell_fall", "cell_rise", "fall_transition"):
                table(w, kind_, "delay_7x7", grid, arc[kind_])
            w(f'related_pin : "{arc["pin"]}";')
            table(w, "rise_transition", "delay_7x7", grid, arc["rise_transition"])
            w(f'timing_sense : "{arc["timing_sense"]}";')
            w('timing_type : "combinational";')
            w.close()
        w.close()
    w.close()


def lef_areas(lef_texts: list[str]) -> dict[str, float]:
    out = {}
    for text in lef_texts:
        for name, m in parse_lef(text).items():
            out[name] = m.size[0] * m.size[1] / UM ** 2
    return out


def cell_lef(build: Path, lib: str, cell_name: str) -> Path:
    return build / lib / "lef" / f"{cell_name}.lef"


def library(lib: str, corner: Corner, build: Path) -> str:
    cells = load_cells(ROOT / "design" / lib / "cells.toml")
    areas = lef_areas([cell_lef(build, lib, c).read_text() for c in cells])
    results = {}
    for c in sorted(cells):
        path = result_path(build, lib, corner.name, c)
        if not path.exists():
            raise FileNotFoundError(f"{path}: {c} is not characterized at {corner.name} (make liberty)")
        results[c] = json.loads(path.read_text())
    w = W()
    limit = max_transition(corner)
    header(w, lib_name(lib, corner), corner, limit)
    for c, d in results.items():
        w("")
        cell(w, d, areas[c], limit)
    w.close()
    return w.text()


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lucar.characterize.liberty", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default tt and ss")
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--out", type=Path, default=ROOT / "views" / "lib")
    a = ap.parse_args(argv)
    for name in a.corner or ["tt", "ss"]:
        corner = CORNERS[name]
        path = write_atomic(lib_path(a.out, a.lib, corner), library(a.lib, corner, a.build))
        print(f"LIB {path}")
    return 0


if __name__ == "__main__":
    sys.exit(run_main(main))
