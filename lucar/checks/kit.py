"""Where the process kit lies, and the ngspice start-up every bench of Lucar uses."""
from __future__ import annotations

import os
from pathlib import Path

from ..writers.atomic import write_atomic


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def magicrc() -> Path:
    return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


# Magic locks every .mag it opens and opens one that another Magic holds read-only, where `property` (and so the
# LEF's CLASS and SITE) silently does nothing: make -j ran LEF writes beside DRC loads of the same cells and wrote
# CLASS BLOCK LEFs. Lucar's batch runs never save a .mag, so each of their scripts starts with locking off.
MAGIC_PRELUDE = "locking disable\n"


def magic_argv(script: Path | str) -> list[str]:
    """Batch Magic with the kit's magicrc on a Tcl script (which starts with MAGIC_PRELUDE)."""
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]


def model_lib() -> Path:
    """The combined model library: loads several times faster than libs.tech/ngspice's."""
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def write_spiceinit(rundir: Path) -> None:
    """The kit's spinit, on one thread: cells run in parallel, and a second OpenMP thread only spins
    (twice the CPU time for the same wall time)."""
    spinit = (pdk_root() / "sky130A/libs.tech/ngspice/spinit").read_text()
    write_atomic(Path(rundir) / ".spiceinit", spinit + "set num_threads=1\n")
