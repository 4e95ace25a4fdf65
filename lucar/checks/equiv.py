"""Formal equivalence of a macro's schematic with its reference Verilog (Yosys miter + SAT).

The macro side is the structural Verilog of its placed leaf instances (lucar.macro.verilog) over the leaf cells'
behavioural models (views/verilog/<LIB>.v, specify blocks dropped); the reference is design/<LIB>/<CELL>_ref.v.
LVS shows the layout is the schematic; this shows the schematic is the function.
"""
from __future__ import annotations

import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .kit import tool_env


@dataclass(frozen=True)
class Equivalence:
    cell: str
    proved: bool
    log: str


def _script(models: Path, gate: Path, ref: Path, cell: str) -> str:
    # the reference module is renamed so that both can be read into one design
    return "\n".join([
        f"read_verilog -specify {models}",
        f"read_verilog {gate}",
        f"read_verilog {ref}",
        "prep",
        "flatten",
        "delete t:$specify*",
        f"miter -equiv -flatten -make_assert ref_{cell} {cell} miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -set-init-zero miter", ""])


def check_equivalence(cell: str, gate_verilog: str, ref: Path, models: Path) -> Equivalence:
    with tempfile.TemporaryDirectory(prefix=f"lucar-equiv.{cell}.") as tmp:
        t = Path(tmp)
        (t / "gate.v").write_text(gate_verilog)
        text = ref.read_text()
        (t / "ref.v").write_text(text.replace(f"module {cell} ", f"module ref_{cell} ", 1))
        if f"module ref_{cell} " not in (t / "ref.v").read_text():
            raise ValueError(f"{ref}: no `module {cell} (` to compare with")
        (t / "equiv.ys").write_text(_script(models.resolve(), t / "gate.v", t / "ref.v", cell))
        p = subprocess.run(["yosys", "-q", "-s", "equiv.ys"], cwd=t, env=tool_env(), capture_output=True, text=True,
                           timeout=600)
    log = p.stdout + p.stderr
    return Equivalence(cell, p.returncode == 0 and "proof did fail" not in log, log)
