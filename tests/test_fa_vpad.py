"""FA_1 plan B premise (tests/cases/fa/NOTES.md): a gate pad can carry a 2x1 mcon whose li1 runs up into the p
band when the neighbouring p contact columns have their contacts at the rail end on wide pfets; with
full-length contact columns beside it the same array breaks li.3 (sch2mag refuses it)."""
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT, build_case, needs
from lucar.errors import LucarError

CASE = CASES / "fa" / "vpad"
CELL = "VPAD"


def build(tmp_path: Path, extra_hook: str = ""):
    return build_case(CASE, "vpad", CELL, tmp_path, extra_hook)


def drc(built, tmp_path, tech):
    from lucar.checks.drc import check_cell
    from lucar.views.gds import write_cell_gds
    tap_mag = ROOT / "build/lucar_sc/TAP.mag"
    subprocess.run(["make", "--no-print-directory", "cells"], cwd=ROOT, check=True, capture_output=True)
    gds = write_cell_gds(built.mag, tmp_path / f"{CELL}.gds", kind="logic", tech=tech)
    tap = write_cell_gds(tap_mag, tmp_path / "TAP.gds", kind="tap", tech=tech)
    return check_cell(CELL, gds, "TAP", tap, tmp_path, tech=tech, cell_mag=built.mag, tap_mag=tap_mag)


@needs["magic"]
@needs["klayout"]
def test_vertical_pad_array_is_drc_clean(tmp_path, tech):
    res = drc(build(tmp_path / "ok"), tmp_path / "ok", tech)
    assert res.ok and res.mag.count == 0, res.line()


@needs["magic"]
def test_vertical_pad_array_beside_full_contact_columns_fails(tmp_path):
    full = ("\n\ndef afterPlace(layout):\n"
            "    for name, pad in (('XMA', 'left'), ('XMB', 'gate'), ('XMC', 'right')):\n"
            "        for k in '12':\n"
            "            layout.reshape(name + k, pad=pad)\n")
    with pytest.raises(LucarError, match=r"cell VPAD: .*\n(.*\n)*.*\(li\.3\) x\d+: first at .* um in VPAD"):
        build(tmp_path / "bad", full)        # sch2mag refuses it: Magic drc(full) between taps
