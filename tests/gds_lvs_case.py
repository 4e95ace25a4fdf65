"""The check of the case c-fa1-gds-lvs (../shared/cases/), step by step as its README gives it and with no Lucar
code: Magic reads the GDS that ships (not the .mag), flattens it and extracts it with `extract unique`, so a net
that is two islands joined only by a shared label shows as two nets (A, A_uq0); netgen compares that with the
xschem LVS netlist under the kit's setup."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from kit_bench import ENV, MAGICRC, PDK, TECH

SCRIPT = """\
locking disable
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
extract unique
extract all
ext2spice lvs
ext2spice -o {cell}.spice
quit -noprompt
"""


@dataclass
class CaseResult:
    final: str
    nets: tuple[int, int]        # layout, schematic (netgen's own counts)
    devices: tuple[int, int]
    split: list[str]             # nets that extract unique had to name apart
    ports: list[str]             # of the flat layout subckt

    @property
    def match(self) -> bool:
        return self.final == "Circuits match uniquely." and self.nets[0] == self.nets[1]


def _pair(text: str, what: str) -> tuple[int, int]:
    lines = [l for l in text.splitlines() if l.startswith(f"Number of {what}:")]
    if not lines:
        return (-1, -1)
    a, b = (int(v) for v in re.findall(rf"Number of {what}: (\d+)", lines[-1]))
    return a, b


def gds_lvs(gds: Path, cell: str, netlist: Path, work: Path) -> CaseResult:
    work.mkdir(parents=True, exist_ok=True)
    (work / "x.tcl").write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "x.tcl"],
                   cwd=work, env=ENV, capture_output=True, text=True, timeout=1800, check=True)
    spice = (work / f"{cell}.spice").read_text()
    report = work / "lvs.out"
    subprocess.run(["netgen", "-batch", "lvs", f"{cell}.spice {cell}_flat", f"{Path(netlist).resolve()} {cell}",
                    str(TECH / "netgen" / f"{PDK}_setup.tcl"), str(report)],
                   cwd=work, env=ENV, capture_output=True, text=True, timeout=1800, check=True)
    text = report.read_text()
    finals = re.findall(r"Final result:\s*(.*)", text)
    head = re.search(rf"^\.subckt {re.escape(cell)}_flat (.*(?:\n\+.*)*)", spice, re.M)
    ports = head.group(1).replace("\n+", " ").split() if head else []
    return CaseResult(final=finals[-1].strip() if finals else "", nets=_pair(text, "nets"),
                      devices=_pair(text, "devices"), split=sorted(set(re.findall(r"\S+_uq\d+", spice))),
                      ports=ports)
