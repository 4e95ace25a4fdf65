"""Case c-nand2-w065 (../shared/cases/c-nand2-w065): the library's NAND2_1 with one legal sizing change, MA1
W 0.55 -> 0.65 um, in place of design/lucar_sc/NAND2_1.sch in a scratch copy. `make cells`, then the cell in its
tap sandwich and in the abutment array through Magic drc(full) and the kit's KLayout deck, must be clean (or the
build must stop naming cell, rule and place): here it is clean, and LVS and the extracted simulation pass too.
The case's schematic is committed as tests/fixtures/c-nand2-w065/NAND2_1.sch (the shared copy, unchanged)."""
import json
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, make, needs

FIXTURE = ROOT / "tests" / "fixtures" / "c-nand2-w065" / "NAND2_1.sch"
SHARED = ROOT.parent / "shared" / "cases" / "c-nand2-w065" / "NAND2_1.sch"
LIB = "lucar_sc"


def test_fixture_is_the_shared_case():
    if SHARED.exists():         # beside the shared folder the fixture must be its copy
        assert FIXTURE.read_bytes() == SHARED.read_bytes()
    text = FIXTURE.read_text()
    assert "name=MA1 L=0.15 W=0.65" in text
    assert text.replace("W=0.65", "W=0.55") == (ROOT / "design" / LIB / "NAND2_1.sch").read_text()


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    """A copy of this checkout's sources and built cells, with the case's NAND2_1.sch put in last, so that make
    rebuilds NAND2_1 alone."""
    assert make(ROOT, "gds").returncode == 0
    where = tmp_path_factory.mktemp("w065") / "repo"
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for f in files.split():
        if (ROOT / f).is_file():
            (where / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / f, where / f)
    # newer than the sources; not the characterization runs (hundreds of MB) nor the sizing sweep's folders,
    # which no target run here reads
    shutil.copytree(ROOT / "build", where / "build", copy_function=shutil.copy,
                    ignore=shutil.ignore_patterns("char", "sizing"))
    shutil.copy(FIXTURE, where / "design" / LIB / "NAND2_1.sch")
    return where


@needs["xschem"]
@needs["magic"]
@needs["klayout"]
@needs["netgen"]
@needs["ngspice"]
def test_case_nand2_w065_builds_clean(scratch):
    cells = make(scratch, "cells")
    assert cells.returncode == 0, cells.stdout[-3000:] + cells.stderr[-3000:]
    assert "NAND2_1: XMA1 and XMB1 differ in width where they abut: their column opened 0.065 um" in cells.stdout
    run = make(scratch, "-k", "drc-NAND2_1", "drc-array", "lvs-NAND2_1", "sim-NAND2_1")
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr[-3000:]
    build = scratch / "build" / LIB
    drc = json.loads((build / "drc" / "NAND2_1.json").read_text())
    array = json.loads((build / "drc" / f"{LIB}_abut.json").read_text())
    for rec in (drc, array):
        d = rec["details"]
        assert rec["ok"] and d["magic"]["count"] == d["klayout"]["count"] == d["magic_mag"]["count"] == 0, rec
    lvs = json.loads((build / "lvs" / "NAND2_1.json").read_text())
    assert lvs["ok"] and lvs["details"]["property_errors"] == [], lvs["summary"]
    sim = json.loads((build / "sim" / "NAND2_1.json").read_text())
    assert sim["ok"], sim["summary"]
    # the sized device is in the layout: the extraction from the GDS holds the 0.65 um nfet on A
    extracted = (build / "lvs" / "NAND2_1_flat.spice").read_text()
    nfets = sorted(re.search(r"\bw=([\d.]+)", l).group(1) for l in extracted.splitlines() if "nfet_01v8" in l)
    assert nfets == ["0.55", "0.65"], extracted
