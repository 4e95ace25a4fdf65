"""Datasheets: one per cell, regenerated equals committed, pictures small, the numbers are the tables' values
at the stated point (ours and the kit's hd cell), and the views check notices an edited page."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import requires

from lucar.characterize import check as V
from lucar.characterize import libread, liberty
from lucar.characterize.corners import CORNERS, REF_LOAD_PF, REF_SLEW_NS
from lucar.row import load_cells
from lucar.views import datasheet as D

ROOT = Path(__file__).resolve().parent.parent
LIB = "lucar_sc"
BUILD = ROOT / "build"
DOCS = ROOT / "docs" / "datasheets"
CELLS = load_cells(ROOT / "design" / LIB / "cells.toml")
LOGIC = sorted(c for c, rc in CELLS.items() if rc.kind == "logic")

needs_spice = requires("ngspice", "magic")


@pytest.fixture(scope="session")
def fresh():
    run = subprocess.run(["make", "--no-print-directory", "views-fresh"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return BUILD / LIB / "views"


def table_rows(text: str) -> dict[str, list[str]]:
    rows = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 5 and cells[0] and not set(cells[1]) <= {"-"}:
            rows[cells[0]] = cells[1:]
    return rows


@needs_spice
@pytest.mark.tools
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_committed_datasheet_equals_regenerated(fresh, cell):
    assert (DOCS / f"{cell}.md").read_text() == (fresh / "datasheets" / f"{cell}.md").read_text(), \
        "run `make datasheets`"


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_page_contents_and_picture(cell):
    text = (DOCS / f"{cell}.md").read_text()
    assert text.startswith(f"# {cell}\n")
    for o, expr in CELLS[cell].function.items():
        assert f"`{o} = {expr}`" in text
    assert "## Pins" in text and "## Size" in text
    if CELLS[cell].hd:
        assert f"| {CELLS[cell].hd} |" in text
    png = DOCS / f"{cell}.png"
    if f"({cell}.png)" in text:
        assert png.exists() and 0 < png.stat().st_size <= D.PNG_LIMIT
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    else:
        assert not png.exists()
    if CELLS[cell].kind in ("logic", "tie"):
        assert f"At input slew {REF_SLEW_NS:g} ns" in text


@pytest.mark.parametrize("cell", LOGIC)
def test_numbers_are_the_tables_at_the_stated_point(cell):
    """Re-read the first arc's tt and ss delays, ours and hd's, straight from the Liberty files."""
    text = (DOCS / f"{cell}.md").read_text()
    rows = table_rows(text)
    label = next(k for k in rows if "delay, output rise" in k)
    pin, _, out, sense = re.match(r"(\w+) (->) (\w+) (\w+):", label).groups()
    got = rows[label]
    for n, c in enumerate(("tt", "ss")):
        ours = libread.read(liberty.lib_path(ROOT / "views" / "lib", LIB, CORNERS[c])).one("cell", cell)
        t = next(t for t in ours.one("pin", out).sub("timing")
                 if t.attrs["related_pin"] == pin and t.attrs["timing_sense"] == sense)
        want = libread.table(t.one("cell_rise")).at(REF_SLEW_NS, REF_LOAD_PF) * 1e3
        assert float(got[2 * n]) == pytest.approx(want, abs=0.051), (c, label)
        hd = libread.hd_cell(CORNERS[c].libname, CELLS[cell].hd)
        hd_t = [t for p in hd.sub("pin", out) for t in p.sub("timing")
                if t.attrs["related_pin"] == pin and t.attrs["timing_sense"] == sense] if hd else []
        if hd_t:
            hd_want = libread.table(hd_t[0].one("cell_rise")).at(REF_SLEW_NS, REF_LOAD_PF) * 1e3
            assert float(got[2 * n + 1]) == pytest.approx(hd_want, abs=0.051), (c, label)
        else:
            assert got[2 * n + 1] == "-"


@needs_spice
@pytest.mark.tools
def test_views_check_catches_an_edited_datasheet(fresh, tmp_path):
    cell = LOGIC[0]
    docs = tmp_path / "datasheets"
    shutil.copytree(DOCS, docs)
    committed = {"lib": ROOT / "views" / "lib", "verilog": ROOT / "views" / "verilog", "datasheets": docs}
    assert V.compare_cell(LIB, cell, fresh, committed, BUILD)["datasheet"] == "same"
    text = (docs / f"{cell}.md").read_text()
    label = next(k for k in table_rows(text) if "delay, output rise" in k)
    value = table_rows(text)[label][0]
    (docs / f"{cell}.md").write_text(text.replace(f"| {label} | {value} |", f"| {label} | {float(value) / 2:.1f} |"))
    assert V.compare_cell(LIB, cell, fresh, committed, BUILD)["datasheet"] == "differs"
