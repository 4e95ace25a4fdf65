"""Where the process kit and OpenROAD-flow-scripts lie, the environment every tool Lucar runs gets, and the
ngspice start-up every bench of Lucar uses.

The start-up files find the kit and the flow through the environment, not through the paths Lucar hands them:
the kit's sky130A.magicrc reads $PDK_ROOT and, without it, loads the tech file from ~/.ciel; the platform's
config.tcl and setRC.tcl read $FLOW_HOME. So the defaults below are not only applied to Lucar's own paths but
exported to every tool (tool_env): a path and the tool that opens it never name two kits.

PDK also picks Lucar's rule table (tech/<PDK>.toml): a kit without one is refused by name before any path is made
from it, so no run follows an unknown kit into its files or pairs one kit's files with another kit's rules."""
from __future__ import annotations

import os
from pathlib import Path

from ..errors import LucarError
from ..tech import TECH_DIR, rule_tables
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
    """$PDK, or the default when it is unset or empty; a kit Lucar has no rule table for is refused."""
    name = os.environ.get("PDK") or DEFAULT_PDK
    known = rule_tables()
    if name not in known:
        tables = ", ".join(f"{TECH_DIR.name}/{k}.toml" for k in known)
        raise KitError(f"{_pdk_source()}: Lucar has rule tables only for {', '.join(known)} ({tables}); "
                       f"set PDK to one of them or unset it ({_root_source()})")
    return name


def _pdk_source() -> str:
    return f"PDK={os.environ['PDK']}" if os.environ.get("PDK") else f"PDK unset: default {DEFAULT_PDK}"


def _root_source() -> str:
    return (f"PDK_ROOT={os.environ['PDK_ROOT']}" if os.environ.get("PDK_ROOT")
            else f"PDK_ROOT unset: default {DEFAULT_PDK_ROOT}")


def flow_home() -> Path:
    """OpenROAD-flow-scripts' flow folder: $FLOW_HOME, or the default when it is unset or empty."""
    return Path(os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME)


def kit_file(rel: str) -> Path:
    """A file of the kit, e.g. kit_file("libs.tech/magic/sky130A.magicrc")."""
    return pdk_root() / pdk() / rel


def kit_source() -> str:
    """Where the kit was looked for and why there, for error messages."""
    return f"{_root_source()}, PDK={pdk()}"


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


def main() -> int:
    """`python -m lucar.checks.kit`: silent when PDK names a kit Lucar has rules for, else the refusal on stdout
    (exit 1). The Makefile runs it at parse time, so make refuses with Lucar's own words."""
    try:
        pdk()
    except KitError as e:
        print(e)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
