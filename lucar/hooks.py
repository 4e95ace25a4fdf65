"""Physical intent: the optional design/<LIB>/<CELL>.py and its six hooks."""
from __future__ import annotations

import importlib.util
from pathlib import Path
from types import ModuleType

from .errors import HookError

HOOKS = ("beforePlace", "afterPlace", "beforeRoute", "afterRoute", "beforePaint", "afterPaint")


def load_hooks(path: Path | None, cell: str) -> ModuleType | None:
    if path is None or not path.exists():
        return None
    spec = importlib.util.spec_from_file_location(f"lucar_cell_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as e:  # a broken cell file is the user's error, reported with its name
        raise HookError(cell, f"import of {path}", e) from e
    unknown = [n for n in vars(module) if n[:1].islower() and n.endswith(("Place", "Route", "Paint")) and n not in HOOKS]
    if unknown:
        raise HookError(cell, f"import of {path}", NameError(f"unknown hook(s) {unknown}; hooks are {HOOKS}"))
    return module


def sibling(here: str, cell: str) -> ModuleType:
    """Another cell's physical-intent file beside `here`, for cells that share a plan (XNOR2_1 uses XOR2_1's)."""
    module = load_hooks(Path(here).with_name(f"{cell}.py"), cell)
    if module is None:
        raise HookError(Path(here).stem, "import", FileNotFoundError(f"no {cell}.py beside {here}"))
    return module


def run_hook(module: ModuleType | None, name: str, layout) -> None:
    layout.trace.append(name)
    fn = getattr(module, name, None) if module else None
    if fn is None:
        return
    try:
        fn(layout)
    except Exception as e:
        raise HookError(layout.name, name, e) from e
