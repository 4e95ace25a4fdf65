"""Double-height row cells (`rows = 2` in the cell's .toml): the upper row mirrored about the shared VPWR rail,
VGND rails at both edges joined by a met2 strap. tests/cases/rows2/INV2ROW: one inverter per row."""
from pathlib import Path

import subprocess

import pytest

from conftest import CASES, ROOT, as_gds, build_case, needs
from lucar.errors import LucarError
from lucar.row import load_cells

CASE = CASES / "rows2"
CELL = "INV2ROW"


def build(tmp_path: Path, extra_hook: str = ""):
    return build_case(CASE, "rows2", CELL, tmp_path, extra_hook)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("rows2"))


def test_upper_row_is_mirrored_about_vpwr(built, tech):
    lay, h = built.layout, tech.row["height"]
    assert lay.box == (0, 0, 3 * tech.row["site_width"], 2 * h)
    pos = {i.name: (i.y, i.orient) for i in lay.instances}
    assert pos["XMA1"] == (0, "N") and pos["XMA2"] == (tech.row["implant_y"], "N")
    assert pos["XMB2"] == (h, "FS") and pos["XMB1"] == (2 * h - tech.row["implant_y"], "FS")
    rails = sorted((r.y1 + r.y2) // 2 for r in lay.shapes if r.layer == "metal1" and r.x1 == 0 and r.x2 == lay.box[2])
    assert rails == [0, h, 2 * h]
    assert [p.name for p in lay.port_shapes].count("VGND") == 2
    assert built.report.ok


def test_vgnd_rails_without_the_strap_are_an_open(tmp_path):
    cut = ("\n\ndef afterPaint(layout):\n"
           "    layout.shapes[:] = [r for r in layout.shapes if r.layer not in ('metal2', 'via1')]\n")
    with pytest.raises(LucarError, match="open: net VGND"):
        build(tmp_path, cut)


def test_rows_option_is_checked(tmp_path):
    (tmp_path / "cells.toml").write_text('[X]\nrows = 3\n')
    with pytest.raises(LucarError, match="rows 3"):
        load_cells(tmp_path / "cells.toml")
    (tmp_path / "cells.toml").write_text('[X]\nkind = "tap"\nrows = 2\n')
    with pytest.raises(LucarError, match="rows 2"):
        load_cells(tmp_path / "cells.toml")


@needs["magic"]
@needs["klayout"]
def test_two_row_cell_between_taps_is_drc_clean(built, tmp_path, tech):
    from lucar.checks.drc import check_cell
    from lucar.views.gds import write_cell_gds
    from lucar.checks.arrays import ArrayBuilder
    tap_mag = ROOT / "build/lucar_sc/TAP.mag"
    subprocess.run(["make", "--no-print-directory", "cells"], cwd=ROOT, check=True, capture_output=True)
    gds = write_cell_gds(built.mag, tmp_path / f"{CELL}.gds", kind="logic", tech=tech)
    tap = write_cell_gds(tap_mag, tmp_path / "TAP.gds", kind="tap", tech=tech)
    res = check_cell(CELL, gds, "TAP", tap, tmp_path, tech=tech, cell_mag=built.mag, tap_mag=tap_mag)
    assert res.ok and res.mag.count == 0, res.line()
    b = ArrayBuilder({CELL: gds}, tech=tech, top="t")
    assert b.rows[CELL] == 2
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(res.gds)
    top = ly.cell(res.top)
    names = [ly.cell(i.cell_index).name for i in top.each_inst()]
    assert names.count(CELL) == 4 and names.count("TAP") == 16      # a tap beside each of the 8 rows


@needs["magic"]
@needs["netgen"]
def test_two_row_cell_lvs(built, tmp_path):
    from lucar.checks.lvs import lvs
    res = lvs(as_gds(built.mag), CASE / f"{CELL}.spice", tmp_path, CELL)
    assert res.ok, res.summary


@needs["magic"]
def test_two_row_lef_is_double_height(built, tech):
    from lucar.views import lef as L
    cell = load_cells(CASE / "cells.toml")[CELL]
    m = L.parse_lef(L.magic_lef(built.mag, cell, tech))[CELL]
    assert m.size == (3 * tech.row["site_width"], 2 * tech.row["height"])
    assert L.row_problems(m, tech, rows=2) == []
    assert any("whole sites" in p for p in L.row_problems(m, tech))


@needs["magic"]
@needs["ngspice"]
def test_two_row_cell_simulates_at_tt_and_ss(built, tmp_path):
    from lucar.checks import sim
    from lucar.checks.pex import extract_rc
    rc = extract_rc(as_gds(built.mag), tmp_path / f"{CELL}_rc.spice", [], CASE / f"{CELL}.spice").spice
    spec = sim.cell_spec(CELL, rc, CASE / f"{CELL}.spice", CASE / "cells.toml")
    res = sim.check_cell(spec, rc, tmp_path / "sim")
    assert res.ok and [c.corner.name for c in res.corners] == ["tt", "ss"], [c.failures for c in res.corners]


def test_side_tie_applies_to_its_own_net_only(tmp_path, tech):
    """A side tie asked for an n column leaves the p column above it (same x, other rail) on its rail tie."""
    hook = ("\n\n_route = beforeRoute\n\ndef beforeRoute(layout):\n    _route(layout)\n"
            "    layout.side_ties[('XMA1', 'S')] = 'right'\n")
    lay = build(tmp_path, hook).layout
    x = lay.inst("XMA1").access("S")[0].centre[0]
    assert x == lay.inst("XMA2").access("S")[0].centre[0]

    def cuts(net):
        return sorted((c.x1, c.y1) for r in lay.routes if r.net == net for c in r.cuts
                      if c.y2 < tech.row["height"] and c.x1 <= x + tech.rule("ct.1") + tech.rule("ct.2") and c.x2 >= x)
    (xa, ya), (xb, yb) = cuts("VGND")
    assert ya == yb and xa != xb       # beside the column, along the rail
    (xa, ya), (xb, yb) = cuts("VPWR")
    assert xa == xb and ya != yb       # on the column
