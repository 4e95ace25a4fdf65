"""What the independent benches (gds_lvs_case, liberty_bench, macro_bench: no Lucar code) share: the kit's paths
with the README's defaults (a PDK the repository has no rule table for is refused), the corners, one ngspice run,
Magic's flat R+C extraction of a GDS and a subcircuit's port order."""
from __future__ import annotations

import os
import re
import subprocess
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

TABLES = Path(__file__).resolve().parent.parent / "tech"      # the repository's rule tables: one per kit it is for


class UnknownKit(RuntimeError):
    """PDK names a kit the repository has no rule table for."""


def kit_name(env: Mapping[str, str]) -> str:
    """PDK, or the README's default when unset or empty; a kit without a tech/<PDK>.toml is refused (as Lucar
    refuses it, in its words) rather than followed into its paths."""
    name = env.get("PDK") or "sky130A"
    known = sorted(p.stem for p in TABLES.glob("*.toml"))
    if name not in known:
        pdk = f"PDK={env['PDK']}" if env.get("PDK") else "PDK unset: default sky130A"
        root = f"PDK_ROOT={env['PDK_ROOT']}" if env.get("PDK_ROOT") else "PDK_ROOT unset: default /opt/pdk"
        tables = ", ".join(f"{TABLES.name}/{k}.toml" for k in known)
        raise UnknownKit(f"{pdk}: Lucar has rule tables only for {', '.join(known)} ({tables}); "
                         f"set PDK to one of them or unset it ({root})")
    return name


PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")      # the README's defaults
PDK = kit_name(os.environ)
TECH = PDK_ROOT / PDK / "libs.tech"
MODELS = TECH / "combined" / "sky130.lib.spice"
MAGICRC = TECH / "magic" / f"{PDK}.magicrc"
HD = TECH.parent / "libs.ref" / "sky130_fd_sc_hd"              # the kit's cells the figures are set beside
# the kit's magicrc reads $PDK_ROOT; one thread per ngspice run, as the benches run in parallel
ENV = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK, OMP_NUM_THREADS="1")


@dataclass(frozen=True)
class Corner:
    name: str       # models corner
    vdd: float
    temp: float


CORNERS = {"tt": Corner("tt", 1.80, 25.0), "ss": Corner("ss", 1.60, 100.0)}


def run_ngspice(deck: str, work: Path, timeout: int = 3600) -> str:
    """ngspice -b on DECK in WORK (the kit's spinit, one thread); its output, also kept in WORK/ngspice.log."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text((TECH / "ngspice" / "spinit").read_text() + "\nset num_threads=1\n")
    (work / "deck.spice").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, env=ENV, capture_output=True, text=True,
                       timeout=timeout)
    (work / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"ngspice failed (rc={p.returncode}) in {work}:\n{p.stdout[-1500:]}{p.stderr[-1500:]}")
    return p.stdout


MAGIC_RC = """\
locking disable
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}_rc.spice
quit -noprompt
"""


def extract_rc(gds: Path, cell: str, work: Path) -> Path:
    """Magic's flat R+C netlist of a GDS (no .subckt: the top cell's port labels name their nets, the leaves'
    labels come prefixed, FA_1_0.COUT). Substrate caps are marked `**FLOATING`, which ngspice refuses: the mark is
    dropped."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "x.tcl").write_text(MAGIC_RC.format(gds=Path(gds).resolve(), cell=cell))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "x.tcl"],
                       cwd=work, env=ENV, capture_output=True, text=True, timeout=1200)
    out = work / f"{cell}_rc.spice"
    if p.returncode or not out.exists():
        raise RuntimeError(f"magic R+C extraction of {gds} failed (rc={p.returncode}):\n{p.stdout[-1500:]}"
                           f"{p.stderr[-1500:]}")
    text = out.read_text()
    if ".subckt" in text.lower():
        raise RuntimeError(f"{out}: expected a flat netlist")
    out.write_text(text.replace(" **FLOATING", ""))
    return out


def ports(text: str, cell: str) -> list[str]:
    """The port order of `cell`'s .subckt line in a netlist's text."""
    return re.search(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M | re.I).group(1).split()


def nodes(netlist: Path) -> set[str]:
    """Every node of a flat netlist's R, C and X lines but the sub-nodes of its resistor networks (name.t3, name.n0)."""
    found = set()
    for line in Path(netlist).read_text().splitlines():
        words = [w for w in line.split() if "=" not in w]
        if line[:1] in "RC":
            found.update(words[1:3])
        elif line[:1] == "X":
            found.update(words[1:-1])        # the last word is the subcircuit
    return {n for n in found if not re.search(r"\.[tn]\d+$", n)}
