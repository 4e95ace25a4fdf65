"""Where the process kit and OpenROAD-flow-scripts lie, the environment every tool Lucar runs gets, and the
ngspice start-up every bench of Lucar uses.

The start-up files find the kit and the flow through the environment, not through the paths Lucar hands them:
the kit's sky130A.magicrc reads $PDK_ROOT and, without it, loads the tech file from ~/.ciel; the platform's
config.tcl and setRC.tcl read $FLOW_HOME. So the defaults below are not only applied to Lucar's own paths but
exported to every tool (tool_env): a path and the tool that opens it never name two kits."""
from __future__ import annotations

import os
from pathlib import Path

from ..errors import LucarError
from ..writers.atomic import write_atomic

DEFAULT_PDK_ROOT = "/opt/pdk"     # the README's default
DEFAULT_PDK = "sky130A"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"


class KitError(LucarError):
    """The process kit is not where PDK_ROOT (or its default) says."""


def pdk_root() -> Path:
    """$PDK_ROOT, or the default when it is unset or empty."""
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def pdk() -> str:
    return os.environ.get("PDK") or DEFAULT_PDK


def flow_home() -> Path:
    """OpenROAD-flow-scripts' flow folder: $FLOW_HOME, or the default when it is unset or empty."""
    return Path(os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME)


def kit_file(rel: str) -> Path:
    """A file of the kit, e.g. kit_file("libs.tech/magic/sky130A.magicrc")."""
    return pdk_root() / pdk() / rel


def kit_source() -> str:
    """Where the kit was looked for and why there, for error messages."""
    root = (f"PDK_ROOT={os.environ['PDK_ROOT']}" if os.environ.get("PDK_ROOT")
            else f"PDK_ROOT unset: default {DEFAULT_PDK_ROOT}")
    return f"{root}, PDK={pdk()}"


def require(path: Path) -> Path:
    """`path` if it exists; else an error naming it and where the kit was looked for."""
    if not Path(path).exists():
        raise KitError(f"the process kit has no {path} ({kit_source()})")
    return Path(path)


def tool_env(base: dict[str, str] | None = None, **extra: str) -> dict[str, str]:
    """The environment of a tool run: `base` (os.environ by default) with PDK_ROOT, PDK and FLOW_HOME set to what
    Lucar uses, whether or not they were set, plus `extra`."""
    env = dict(os.environ if base is None else base)
    env.update(PDK_ROOT=str(pdk_root()), PDK=pdk(), FLOW_HOME=str(flow_home()), **extra)
    return env


def netgen_setup() -> Path:
    return require(kit_file(f"libs.tech/netgen/{pdk()}_setup.tcl"))


def klayout_deck() -> Path:
    """The kit's KLayout DRC deck for manufacturing rules."""
    return require(kit_file(f"libs.tech/klayout/drc/{pdk()}_mr.drc"))


def magicrc() -> Path:
    return kit_file(f"libs.tech/magic/{pdk()}.magicrc")


# Magic locks every .mag it opens and opens one that another Magic holds read-only, where `property` (and so the
# LEF's CLASS and SITE) silently does nothing: make -j ran LEF writes beside DRC loads of the same cells and wrote
# CLASS BLOCK LEFs. Lucar's batch runs never save a .mag, so each of their scripts starts with locking off.
MAGIC_PRELUDE = "locking disable\n"


def magic_argv(script: Path | str) -> list[str]:
    """Batch Magic with the kit's magicrc on a Tcl script (which starts with MAGIC_PRELUDE). Run it with
    env=tool_env(): the magicrc finds the tech file through $PDK_ROOT."""
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(require(magicrc())), str(script)]


def model_lib() -> Path:
    """The combined model library: loads several times faster than libs.tech/ngspice's."""
    return require(kit_file("libs.tech/combined/sky130.lib.spice"))


def write_spiceinit(rundir: Path) -> None:
    """The kit's spinit, on one thread: cells run in parallel, and a second OpenMP thread only spins
    (twice the CPU time for the same wall time)."""
    spinit = require(kit_file("libs.tech/ngspice/spinit")).read_text()
    write_atomic(Path(rundir) / ".spiceinit", spinit + "set num_threads=1\n")
