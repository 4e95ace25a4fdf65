"""Magic parasitic R+C extraction of a cell's GDS (the one that ships, build/<LIB>/gds/<CELL>.gds)
-> build/<LIB>/pex/<CELL>_rc.spice.

The extracted subckt must have the same ports, in the same order, as the cell's xschem LVS netlist
(build/<LIB>/netlist/<CELL>.spice), so that an instance line written from either one connects the same nets. A GDS
holds no port order, so Magic's `readspice` takes it from that netlist before extracting.
All intermediate files (.ext, .res.ext, .sim, .nodes) go to a scratch folder under /tmp, removed afterwards.
"""
from __future__ import annotations

import argparse
import os
import platform
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from ..errors import run_main
from ..writers.check_record import check_record, write_check
from .kit import MAGIC_PRELUDE, magic_argv, pdk, pdk_root


@dataclass
class Pex:
    cell: str
    spice: Path
    ports: list[str]
    expected: list[str]
    seconds: float

    @property
    def ok(self) -> bool:
        return self.ports == self.expected

    def record(self) -> dict:
        summary = (f"ports {' '.join(self.ports)}" if self.ok else
                   f"ports {' '.join(self.ports)} != schematic {' '.join(self.expected)}")
        return check_record(self.cell, "pex", self.ok, summary,
                            {"spice": str(self.spice), "ports": self.ports, "expected": self.expected,
                             "seconds": round(self.seconds, 2)})


def rc_commands(out: str) -> list[str]:
    """Magic's R+C extraction of the loaded, selected cell into OUT (in the current folder)."""
    return ["extract do resistance",
            "extract all",
            "ext2sim labels on",
            "ext2sim",
            "extresist tolerance 10",
            "extresist all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            "ext2spice extresist on",
            f"ext2spice -o {{{out}}}"]


def script(cell: str, out: str, order: str) -> str:
    # ext2sim and extresist write into the current folder, so magic runs with cwd = the scratch folder
    return MAGIC_PRELUDE + "\n".join([f"gds read {{{cell}.gds}}", f"load {{{cell}}}", "select top cell",
                                       f"readspice {{{order}}}", *rc_commands(out), "quit -noprompt", ""])


def read_subckt(path: Path, cell: str) -> tuple[list[str], list[str]]:
    """(ports, body lines) of subckt `cell`, continuation lines joined."""
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body: list[str] | None = None
    ports: list[str] = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, body = [w for w in words[2:] if "=" not in w], []
        elif body is not None:
            if words[0].lower() == ".ends":
                return ports, body
            body.append(line)
    raise ValueError(f"{path}: no subckt {cell}")


# Magic orders the coupling capacitors it writes (and sums some of them) by pointer hash, so the netlist follows
# the process's addresses: with address-space randomisation every run differs, and without it the addresses still
# move with the size of the environment and of the paths Magic is given (FA_1, measured: a 37-byte variable more
# gave another netlist, and a clean clone's Liberty moved in its sixth digit). So Magic runs without randomisation,
# with a fixed environment, in a scratch folder of fixed length, on a copy of the cell named by relative path.
FIXED_ADDRESSES = ["setarch", platform.machine(), "-R"] if shutil.which("setarch") else []
SCRATCH = Path("/tmp")


def fixed_environment(home: Path) -> dict[str, str]:
    # the kit's variables always (the magicrc reads PDK_ROOT), so that PDK_ROOT unset gives the bytes PDK_ROOT
    # exported to its default gives; nothing more, as every byte here moves Magic's addresses
    return {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(home), "LANG": "C", "LC_ALL": "C",
            "PDK_ROOT": str(pdk_root()), "PDK": pdk()}


def run_fixed_magic(work: Path, tcl: str, timeout: int) -> subprocess.CompletedProcess:
    """Magic on script WORK/TCL with cwd WORK, at fixed addresses in a fixed environment (above)."""
    return subprocess.run([*FIXED_ADDRESSES, *magic_argv(tcl)],
                          cwd=work, env=fixed_environment(work), capture_output=True, text=True, timeout=timeout)


def extract_rc(gds: Path, out: Path, expected: list[str], order: Path) -> Pex:
    """R+C extraction of the cell of `gds` (named by its stem) into `out` (written whole or not at all), its
    ports ordered as the subckt of the same name in the SPICE file `order` (the cell's LVS netlist)."""
    cell = Path(gds).stem
    out.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"lucar-pex.{cell}.", dir=SCRATCH))
    try:
        tmp = work / f"{cell}_rc.spice"
        shutil.copyfile(gds, work / f"{cell}.gds")
        shutil.copyfile(order, work / "order.spice")
        (work / "pex.tcl").write_text(script(cell, tmp.name, "order.spice"))
        t0 = time.monotonic()
        run = run_fixed_magic(work, "pex.tcl", timeout=300)
        seconds = time.monotonic() - t0
        if not tmp.exists():
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-8:])
            raise RuntimeError(f"magic R+C extraction of {cell} wrote no netlist (rc={run.returncode}):\n{tail}")
        ports, _ = read_subckt(tmp, cell)
        tmp_out = out.with_name(f".{out.name}.tmp")
        shutil.copyfile(tmp, tmp_out)   # scratch may be another file system: copy beside, then rename
        os.replace(tmp_out, out)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return Pex(cell=cell, spice=out, ports=ports, expected=expected, seconds=seconds)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="lucar.checks.pex", description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    root = Path(a.build) / a.lib
    netlist = root / "netlist" / f"{a.cell}.spice"
    expected, _ = read_subckt(netlist, a.cell)
    try:
        pex = extract_rc(root / "gds" / f"{a.cell}.gds", root / "pex" / f"{a.cell}_rc.spice", expected, netlist)
    except RuntimeError as e:
        write_check(root / "pex" / f"{a.cell}.json",
                    check_record(a.cell, "pex", False, str(e).splitlines()[0], {"log": str(e)}))
        print(f"PEX {a.cell} FAIL {e}")
        return 1
    rec = pex.record()
    write_check(root / "pex" / f"{a.cell}.json", rec)
    print(f"PEX {a.cell} {rec['summary']} {pex.seconds:.1f}s {'ok' if pex.ok else 'FAIL'}")
    if not pex.ok:  # no netlist whose ports disagree with the schematic's is left for make to build on
        pex.spice.unlink(missing_ok=True)
    return 0 if pex.ok else 1


if __name__ == "__main__":
    sys.exit(run_main(main))
