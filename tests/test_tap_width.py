"""TAP width: the fewest sites whose tap diffusions satisfy the rules beside any logic cell, derived from
tech/sky130A.toml, is the width cells.toml gives TAP (1 site, as hd's tapvpwrvgnd_1, does not fit a 2.38 um row)."""
import tomllib

from conftest import ROOT
from lucar.tech import load_tech


def tap_fits(tech, sites: int) -> bool:
    r, row = tech.rule, tech.row
    lic = r("licon.1")
    # a logic neighbour's diffusion ends this far from the shared edge: its first contact column at edge_margin
    neighbour = row["edge_margin"] - lic // 2 - r("licon.5a")
    width = sites * row["site_width"] - 2 * (r("difftap.3") - neighbour)
    if width < max(lic, r("difftap.1")):
        return False
    # licon.7 wants its 0.12 on two opposite sides: across x if the width allows, else along y
    height = lic if width >= lic + 2 * r("licon.7") else lic + 2 * r("licon.7")
    # the p tap's implant island: above the mirrored row's nsdm band (it ends 0.19 past the rail line) and a
    # full nsd.2 (corner spacing) below a logic neighbour's nsdm edge at implant_y (the n tap's is the mirror)
    low = -row["bands"]["logic"]["nsdm"][0]
    high = row["implant_y"] - r("nsd.2")
    return height + 2 * r("psd.5b") <= high - low


def test_tap_sites_are_the_fewest_the_rules_allow():
    tech = load_tech()
    cells = tomllib.loads((ROOT / "design/lucar_sc/cells.toml").read_text())
    fewest = next(n for n in range(1, 5) if tap_fits(tech, n))
    assert cells["TAP"]["sites"] == fewest


def test_one_site_fails_on_licon7_in_the_implant_island():
    """1 site: 0.19 um of tap between difftap.3 keep-outs (< 0.41 for licon.7 across x), so licon.7 goes along y:
    0.41 + 2 * 0.125 = 0.66 > 1.19 - 0.38 - 0.19 = 0.62 um."""
    tech = load_tech()
    assert not tap_fits(tech, 1)
    assert tap_fits(tech, 2)
