"""What Magic checks must be what the GDS holds. Magic's via1 tile is the cut plus via.4a all round (0.26 um for one
cut); a cut-sized 0.15 um tile is legal paint in the .mag, but Magic's DRC flags it ("Via1 width < 0.26um") and its
GDS writer makes no cut in it, so FA_1 once shipped a GDS without via1 while its .mag had them. Three guards:
the .mag writer draws every contact as Magic's tile (checked against the kit's own cifoutput), the GDS writer
fails on anything Magic reports while writing, and Magic's DRC runs on the .mag files in the tap sandwich."""
from __future__ import annotations

import re
import subprocess

import pytest

from conftest import ROOT, needs
from lucar.checks.drc import check_cell
from lucar.checks.kit import pdk_root
from lucar.errors import GeometryError
from lucar.geometry import Rect
from lucar.views.gds import write_cell_gds
from lucar.writers.mag import magic_contacts

BUILD = ROOT / "build" / "lucar_sc"


def kit_squares() -> dict[tuple[int, int], tuple[int, int]]:
    """(GDS layer) -> (border, cut size) in angstrom, from the first squares rule of each layer of the kit's
    Magic cifoutput style gdsii."""
    text = (pdk_root() / "sky130A/libs.tech/magic/sky130A.tech").read_text()
    section = text[text.index("\ncifoutput"):]
    section = section[:section.index("\nstyle", section.index("style gdsii") + 5)]
    found = {}
    for block in re.split(r"\n\s*(?:layer|templayer)\s+", section)[1:]:
        sq = re.search(r"^\s*squares(?:-grid)?\s+(\d+)\s+(\d+)", block, re.M)
        cal = re.search(r"^\s*calma\s+(\d+)\s+(\d+)", block, re.M)
        if sq and cal:
            found.setdefault((int(cal.group(1)), int(cal.group(2))), (10 * int(sq.group(1)), 10 * int(sq.group(2))))
    return found


def test_contact_tiles_are_the_kits(tech):
    """Every contact's Magic border is the kit's squares border, and its cut size the rule the router draws."""
    kit = kit_squares()
    size = {c.name: c.size for c in tech.cuts.values()}
    size.update({n: tech.rule("licon.1") for n in tech.contacts if tech.layers[n].gds == (66, 44)})
    for name in tech.contacts:
        border, cut = kit[tech.layers[name].gds]
        assert tech.layers[name].magic_border == border, name
        if name in size:
            assert size[name] == cut, name
    assert tech.layers["via1"].magic_border == tech.rule("via.4a") == 550


def _via(tech, m1: int, m2: int):
    """A via1 cut at the origin with met1 and met2 around it by m1 / m2 angstrom."""
    c = tech.rule("via.1a")
    return [Rect("metal1", -m1, -m1, c + m1, c + m1, "A"), Rect("via1", 0, 0, c, c, "A"),
            Rect("metal2", -m2, -m2, c + m2, c + m2, "A")]


def test_via1_becomes_magics_tile_when_the_metals_hold_it(tech):
    out = magic_contacts(_via(tech, 550, 550), tech, "T")     # exactly via.4a / met2.4: just inside
    via = [r for r in out if r.layer == "via1"]
    assert via == [Rect("via1", -550, -550, 2050, 2050, "A")]
    assert [r for r in out if r.layer != "via1"] == [r for r in _via(tech, 550, 550) if r.layer != "via1"]


@pytest.mark.parametrize("m1, m2, layer", [(500, 550, "metal1"), (550, 500, "metal2")])
def test_via1_tile_past_its_metal_is_refused(tech, m1, m2, layer):
    with pytest.raises(GeometryError, match=rf"cell T: via1 of net A at \(0.000, 0.000\) um: .* leaves {layer}"):
        magic_contacts(_via(tech, m1, m2), tech, "T")


def test_other_contacts_keep_their_cut(tech):
    shapes = [Rect("locali", 0, 0, 1700, 1700, "A"), Rect("viali", 0, 0, 1700, 1700, "A"),
              Rect("metal1", -300, -600, 2000, 2300, "A")]
    assert magic_contacts(shapes, tech, "T") == shapes


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, check=True, capture_output=True)
    return BUILD


def cut_sized_via1(mag_text: str, tech) -> str:
    """FA_1's .mag as it was: every via1 tile shrunk back to its 0.15 um cut."""
    b, out, section, n = tech.layers["via1"].magic_border // tech.magic_unit, [], None, 0
    for line in mag_text.splitlines():
        if line.startswith("<< "):
            section = line.strip("<> ")
        elif section == "via1" and line.startswith("rect "):
            x1, y1, x2, y2 = map(int, line.split()[1:])
            line, n = f"rect {x1 + b} {y1 + b} {x2 - b} {y2 - b}", n + 1
        out.append(line)
    assert n >= 8
    return "\n".join(out) + "\n"


@needs["magic"]
def test_every_via1_of_fa1_is_at_least_magics_minimum(built, tech):
    text = (built / "FA_1.mag").read_text()
    rects = re.findall(r"^rect (\S+) (\S+) (\S+) (\S+)$", text.split("<< via1 >>")[1].split("<<")[0], re.M)
    assert len(rects) >= 8
    assert all(min(int(x2) - int(x1), int(y2) - int(y1)) * tech.magic_unit >= 2600 for x1, y1, x2, y2 in rects)


@needs["magic"]
def test_gds_writer_refuses_what_magic_cannot_write(built, tech, tmp_path):
    bad = tmp_path / "FA_1.mag"
    bad.write_text(cut_sized_via1((built / "FA_1.mag").read_text(), tech))
    out = tmp_path / "gds" / "FA_1.gds"
    with pytest.raises(RuntimeError, match=r"magic GDS of FA_1: \d+ problem.*VIA1: no room for contacts.* at \("):
        write_cell_gds(bad, out, kind="logic", tech=tech)
    assert not out.exists() and not list(tmp_path.glob("gds/*"))
    write_cell_gds(built / "FA_1.mag", out, kind="logic", tech=tech)     # the good cell, same call
    assert out.exists()


@needs["magic"]
@needs["klayout"]
def test_magic_drc_of_the_mag_catches_a_cut_sized_via1(built, tech, tmp_path):
    """The shipped GDS is clean; the .mag twin of the same sandwich is not: only the .mag deck can see it."""
    bad = tmp_path / "mag" / "FA_1.mag"
    bad.parent.mkdir()
    bad.write_text(cut_sized_via1((built / "FA_1.mag").read_text(), tech))
    gds, tap = built / "gds" / "FA_1.gds", built / "gds" / "TAP.gds"
    r = check_cell("FA_1", gds, "TAP", tap, tmp_path / "bad", tech=tech, cell_mag=bad)
    assert r.magic.count == 0 and r.klayout.count == 0 and not r.ok, r.line()
    assert any("Via1 width < 0.26um" in m for m in r.mag.rules), r.line()
    good = check_cell("FA_1", gds, "TAP", tap, tmp_path / "good", tech=tech)
    assert good.ok and good.mag.count == 0, good.line()
