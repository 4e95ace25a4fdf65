"""Netlist an xschem schematic in batch mode."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import uuid
from pathlib import Path

from ..checks.kit import kit_file, kit_source, tool_env
from ..errors import SchematicError

TIMEOUT = 60
# xschem exits 0 on most faults; these lines in its output or netlist reveal them.
FAULTS = (
    (re.compile(r"Symbol not found:\s*(\S+)"), "symbol not found: {}"),
    (re.compile(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", re.M), "instance {} of missing symbol {}"),
    (re.compile(r"unable to open file:\s*([^,\s]+)"), "cannot open {}"),
    (re.compile(r"SKIP RECORD\n(?!EOF reached)(.*)"), "unreadable line in schematic: {}"),
    (re.compile(r"malformed .*"), "unreadable schematic: {}"),
)
NOISE = ("Using run time", "Sourcing ", "open_pdks", "SKYWATER_", "setup_tcp_bespice", "problems finding a free")


def _rcfile() -> Path:
    return kit_file("libs.tech/xschem/xschemrc")


def _tail(text: str, lines: int = 15) -> str:
    kept = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith(NOISE)]
    return "\n".join(kept[-lines:]) or "(no output)"


def _command(sch: Path, outdir: Path, name: str, lvs: bool) -> list[str]:
    # Only the last --tcl option counts, so every setting goes in one script.
    lib = f"{sch.parent}:{sch.parent.parent}"
    tcl = f"append XSCHEM_LIBRARY_PATH {{:{lib}}}"
    if lvs:
        tcl += "; set lvs_netlist 1"
    return ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(_rcfile()),
            "--tcl", tcl, "-o", str(outdir), "-N", name, str(sch)]


def _faults(text: str) -> list[str]:
    found: list[str] = []
    for pattern, message in FAULTS:
        for m in pattern.finditer(text):
            fault = message.format(*(m.groups() or (m.group(0),)))
            if fault not in found:
                found.append(fault)
    return found


def _run(cmd: list[str], sch: Path) -> str:
    # xschem creates ~/.xschem at start-up and exits 1 when a parallel xschem made it first (a fresh machine's
    # `make -j cells` lost AOI21_1 so); made here, race-free, it only ever finds it
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    try:
        proc = subprocess.run(cmd, cwd=sch.parent, capture_output=True, text=True, timeout=TIMEOUT,
                              stdin=subprocess.DEVNULL, env=tool_env())
    except FileNotFoundError:
        raise SchematicError(f"{sch}: xschem is not installed (not on PATH)") from None
    except subprocess.TimeoutExpired as exc:
        out = (exc.stdout or b"").decode(errors="replace") if isinstance(exc.stdout, bytes) else (exc.stdout or "")
        raise SchematicError(f"{sch}: xschem timed out after {TIMEOUT} s\n{_tail(out)}") from None
    log = proc.stdout + "\n" + proc.stderr
    if proc.returncode != 0:
        faults = "".join(f"; {f}" for f in _faults(log))   # e.g. the missing symbol that made it fail
        raise SchematicError(f"{sch}: xschem exited with {proc.returncode}{faults}\n{_tail(log)}")
    return log


def _check(netlist: Path, cell: str, sch: Path, log: str) -> None:
    if not netlist.is_file():
        raise SchematicError(f"{sch}: xschem wrote no netlist\n{_tail(log)}")
    text = netlist.read_text(errors="replace")
    faults = _faults(log + "\n" + text)
    if faults:
        raise SchematicError(f"{sch}: " + "; ".join(faults) + f"\n{_tail(log)}")
    if not re.search(rf"^\**\.subckt\s+{re.escape(cell)}(\s|$)", text, re.M | re.I):
        raise SchematicError(f"{sch}: netlist has no .subckt {cell}\n{_tail(log)}")


def netlist_schematic(sch: Path, outdir: Path, *, lvs: bool = True) -> Path:
    """Write OUTDIR/<cell>.spice from SCH; with lvs the top cell is a real `.subckt` for netgen."""
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise SchematicError(f"{sch}: schematic not found")
    if shutil.which("xschem") is None:
        raise SchematicError(f"{sch}: xschem is not installed (not on PATH)")
    if not _rcfile().is_file():
        raise SchematicError(f"{sch}: xschem rc file {_rcfile()} not found ({kit_source()})")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)  # xschem silently writes nothing into a missing folder
    cell = sch.stem  # xschem names the top .subckt after the file, whatever -N says
    tmp = outdir / f".{cell}.{uuid.uuid4().hex}.tmp.spice"
    try:
        log = _run(_command(sch, outdir, tmp.name, lvs), sch)
        _check(tmp, cell, sch, log)
        final = outdir / f"{cell}.spice"
        os.replace(tmp, final)
        return final
    finally:
        tmp.unlink(missing_ok=True)
