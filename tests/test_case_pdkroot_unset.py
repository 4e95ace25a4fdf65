"""Case c-pdkroot-unset (../shared/cases/c-pdkroot-unset): the README's defaults must hold with PDK_ROOT and PDK
not in the environment and a HOME without ~/.ciel. The kit's sky130A.magicrc reads $PDK_ROOT and falls back to
~/.ciel, so Lucar exports the default to every tool it runs (lucar/checks/kit.py, tests/test_kit.py).

The case: after `make cells`, remove a cell's LEF and run `make lef-cells` without PDK_ROOT/PDK: exit 0 and the LEF
that PDK_ROOT exported to the default gives. Here every cell's LEF, and one cell through the rest of the flow
(sch2mag with its DRC gate, GDS, both DRC decks, LVS, R+C extraction and simulation) in a build folder of its own."""
import json
import os
from pathlib import Path

import pytest

from conftest import ROOT, make, needs
from lucar.checks.kit import DEFAULT_PDK, DEFAULT_PDK_ROOT
from lucar.views.lef import row_cells

LIB = "lucar_sc"
LEF = ROOT / "build" / LIB / "lef"


def bare_env(home: Path, **set_: str) -> dict[str, str]:
    """This environment without PDK_ROOT and PDK, HOME an empty folder (no ~/.ciel), plus `set_`."""
    home.mkdir(parents=True, exist_ok=True)
    env = {k: v for k, v in os.environ.items() if k not in ("PDK_ROOT", "PDK")}
    return env | {"HOME": str(home)} | set_


@pytest.fixture(scope="module")
def exported(tmp_path_factory) -> dict[str, bytes]:
    """Every cell's LEF made with PDK_ROOT and PDK exported to the README's defaults."""
    home = tmp_path_factory.mktemp("home")
    env = bare_env(home, PDK_ROOT=DEFAULT_PDK_ROOT, PDK=DEFAULT_PDK)
    for lef in LEF.glob("*.lef"):
        lef.unlink()
    run = make(ROOT, "lef-cells", env=env)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return {c: (LEF / f"{c}.lef").read_bytes() for c in row_cells(LIB)}


@needs["magic"]
def test_case_every_cell_lef_with_pdk_root_unset(exported, tmp_path):
    for lef in LEF.glob("*.lef"):
        lef.unlink()
    run = make(ROOT, "lef-cells", env=bare_env(tmp_path / "home"))
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert ".ciel" not in run.stdout + run.stderr
    assert not (tmp_path / "home" / ".ciel").exists()
    differ = [c for c, text in exported.items() if (LEF / f"{c}.lef").read_bytes() != text]
    assert not differ and len(exported) == len(row_cells(LIB)) >= 21, differ


@needs["magic"]
def test_a_pdk_root_without_the_kit_stops_the_lef_naming_it(exported, tmp_path):
    """The other side: PDK_ROOT set to a folder without the kit stops with an error naming the file and the
    variable, and leaves no LEF (not one written from ~/.ciel or another kit)."""
    cell = "INV_1"
    (LEF / f"{cell}.lef").unlink()
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    run = make(ROOT, f"build/{LIB}/lef/{cell}.lef", env=bare_env(tmp_path / "home", PDK_ROOT=str(nokit)))
    out = run.stdout + run.stderr
    assert run.returncode != 0
    assert (f"lucar: error: the process kit has no {nokit}/sky130A/libs.tech/magic/sky130A.magicrc "
            f"(PDK_ROOT={nokit}, PDK=sky130A)") in out, out[-2000:]
    assert "Traceback" not in out
    assert not (LEF / f"{cell}.lef").exists() and not [p for p in LEF.iterdir() if cell in p.name and p.suffix != ".json"]
    # and back, unset: the same LEF again
    run = make(ROOT, f"build/{LIB}/lef/{cell}.lef", env=bare_env(tmp_path / "home"))
    assert run.returncode == 0 and (LEF / f"{cell}.lef").read_bytes() == exported[cell], run.stderr[-2000:]


@needs["xschem"]
@needs["magic"]
@needs["klayout"]
@needs["netgen"]
@needs["ngspice"]
def test_one_cell_through_the_flow_with_pdk_root_unset(exported, tmp_path):
    """INV_1 (with the tap it is checked beside) in a build folder of its own, every step without PDK_ROOT/PDK:
    the same .mag and LEF as the library's build, both DRC decks pass, LVS matches, simulation passes."""
    cell, build = "INV_1", tmp_path / "build"
    build.mkdir()
    (build / ".installed").touch()          # this checkout runs from PYTHONPATH: no pip install
    b = build / LIB
    run = make(ROOT, f"BUILD={build}", f"lvs-{cell}", f"sim-{cell}", f"{b}/drc/{cell}.ok", f"{b}/lef/{cell}.lef",
               env=bare_env(tmp_path / "home"))
    out = run.stdout + run.stderr
    assert run.returncode == 0, out[-3000:]
    assert ".ciel" not in out
    assert (b / f"{cell}.mag").read_bytes() == (ROOT / "build" / LIB / f"{cell}.mag").read_bytes()
    assert (b / "lef" / f"{cell}.lef").read_bytes() == exported[cell]
    assert (b / "drc" / f"{cell}.ok").exists()
    for check in ("lvs", "sim"):
        rec = json.loads((b / check / f"{cell}.json").read_text())
        assert rec["ok"], (check, rec["summary"])
