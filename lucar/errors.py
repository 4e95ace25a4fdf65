"""Errors that name the cell, net and place of a fault."""
import sys


class LucarError(Exception):
    """Base of every error Lucar reports to the user."""


class TechError(LucarError):
    """The rule table is incomplete or off-grid."""


class SpiceError(LucarError):
    def __init__(self, path, line, message):
        self.path, self.line = str(path), line
        super().__init__(f"{path}:{line}: {message}")


class SchematicError(LucarError):
    """xschem could not netlist a schematic."""


class PlacementError(LucarError):
    pass


class HookError(LucarError):
    def __init__(self, cell, hook, cause):
        self.cell, self.hook = cell, hook
        super().__init__(f"cell {cell}: hook {hook} failed: {type(cause).__name__}: {cause}")


class RouteError(LucarError):
    pass


class GeometryError(LucarError):
    pass


def run_main(main) -> int:
    """A module's command line: an uncaught LucarError ends it with its one-line message (exit 1), not a
    traceback."""
    try:
        return main()
    except LucarError as e:
        print(f"lucar: error: {e}", file=sys.stderr)
        return 1
