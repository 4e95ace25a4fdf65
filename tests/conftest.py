import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

needs = {t: pytest.mark.skipif(shutil.which(t) is None, reason=f"{t} not installed")
         for t in ("xschem", "magic", "netgen", "klayout", "ngspice", "openroad", "yosys")}


@pytest.fixture(scope="session")
def tech():
    from lucar.tech import load_tech
    return load_tech()


def build_case(case: Path, lib: str, cell: str, tmp_path: Path, extra_hook: str = ""):
    """Build a test-case cell from a copy of its folder, with `extra_hook` appended to its hooks file."""
    from lucar.flow import Options, spi2mag
    design = tmp_path / "design"
    shutil.copytree(case, design / lib)
    if extra_hook:
        hook = design / lib / f"{cell}.py"
        hook.write_text(hook.read_text() + extra_hook)
    return spi2mag(design / lib / f"{cell}.spice", lib, cell,
                   Options(design_dir=design, build_dir=tmp_path / "b", check_connectivity=True))
