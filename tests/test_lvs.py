"""LVS (Magic extraction + netgen) of every built cell, and damaged copies that must fail."""
import json
import re
import subprocess

import pytest

from conftest import ROOT, as_gds, needs
from lucar.checks.lvs import MATCH, lvs

pytestmark = [needs["magic"], needs["netgen"], needs["xschem"]]

BUILD = ROOT / "build" / "lucar_sc"
MAG_UNIT = 50  # angstrom per .mag unit (magscale 1 2)


@pytest.fixture(scope="session")
def cells():
    subprocess.run(["make", "cells"], cwd=ROOT, check=True, capture_output=True)
    return sorted(p.stem for p in BUILD.glob("*.mag"))


def subtract(a, b):
    """Parts of rect a outside rect b (up to 4 rects)."""
    ax1, ay1, ax2, ay2 = a
    bx1, by1, bx2, by2 = b
    if bx1 >= ax2 or bx2 <= ax1 or by1 >= ay2 or by2 <= ay1:
        return [a]
    parts = [(ax1, ay1, ax2, max(ay1, by1)), (ax1, min(ay2, by2), ax2, ay2),
             (ax1, max(ay1, by1), max(ax1, bx1), min(ay2, by2)), (min(ax2, bx2), max(ay1, by1), ax2, min(ay2, by2))]
    return [p for p in parts if p[0] < p[2] and p[1] < p[3]]


def cut(mag_text, layer, box):
    """Remove `box` (mag units) from every rect of `layer`; the box must hit something."""
    out, section, hit = [], None, False
    for line in mag_text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            section = m.group(1)
        if section == layer and line.startswith("rect "):
            rect = tuple(int(v) for v in line.split()[1:])
            parts = subtract(rect, box)
            hit |= parts != [rect]
            out += [f"rect {' '.join(map(str, p))}" for p in parts]
        else:
            out.append(line)
    assert hit, f"nothing of {layer} under {box}"
    return "\n".join(out) + "\n"


def view_shapes(record, want):
    """Shapes (layer, x1, y1, x2, y2, net) of instance views in cell coordinates (mag units), instance net names."""
    shapes = []
    for inst in record["instances"]:
        assert inst["orient"] == "N", "transform only written for orient N"
        for layer, x1, y1, x2, y2, pin in record["views"][inst["cell"]]["shapes"]:
            r = (layer, *(v // MAG_UNIT for v in (x1 + inst["x"], y1 + inst["y"], x2 + inst["x"], y2 + inst["y"])),
                 inst["nets"].get(pin), pin, inst)
            if want(*r):
                shapes.append(r)
    return shapes


def copy_cell(tmp_path, cell, mag_text=None, spice_text=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    mag = tmp_path / f"{cell}.mag"
    sch = tmp_path / f"{cell}.spice"
    mag.write_text(mag_text if mag_text is not None else (BUILD / f"{cell}.mag").read_text())
    sch.write_text(spice_text if spice_text is not None else (BUILD / "netlist" / f"{cell}.spice").read_text())
    return lvs(as_gds(mag), sch, tmp_path / "lvs", cell)


def good_and_bad(tmp_path, cell, **damage):
    good = copy_cell(tmp_path / "good", cell)
    bad = copy_cell(tmp_path / "bad", cell, **damage)
    assert good.ok, good.summary
    assert not bad.ok, bad.summary
    return bad


def test_every_cell_matches(cells, tmp_path):
    assert {"TAP", "FILL_1", "INV_1", "TIEHI"} <= set(cells)
    out = subprocess.run(["make", "--no-print-directory", "lvs"], cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    for cell in cells:
        rec = json.loads((BUILD / "lvs" / f"{cell}.json").read_text())
        assert rec["ok"] and rec["check"] == "lvs", rec["summary"]
        assert f"LVS {cell} " in out.stdout


def test_no_ext_beside_mag(cells, tmp_path):
    res = copy_cell(tmp_path, "INV_1")
    assert res.ok, res.summary
    assert sorted(p.name for p in tmp_path.iterdir()) == ["INV_1.mag", "INV_1.spice", "gds", "lvs"]
    assert sorted(p.name for p in (tmp_path / "gds").iterdir()) == ["INV_1.gds"]


def test_drain_contact_removed_fails(cells, tmp_path):
    record = json.loads((BUILD / "INV_1.json").read_text())
    contacts = view_shapes(record, lambda layer, *r: layer == "ndiffc" and r[4] == "Y" and r[5] == "D")
    assert contacts
    text = (BUILD / "INV_1.mag").read_text()
    for _, x1, y1, x2, y2, *_ in contacts:
        text = cut(text, "ndiffc", (x1, y1, x2, y2))
    bad = good_and_bad(tmp_path, "INV_1", mag_text=text)
    assert bad.details["netgen_final"] != MATCH


@pytest.mark.parametrize("which", ["nfet", "all"])
def test_schematic_a_y_swapped_fails(cells, tmp_path, which):
    """Swap A and Y on the nfet only (a miswired device), or on every device (a relabelled inverter)."""
    text = (BUILD / "netlist" / "INV_1.spice").read_text()
    swapped = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and (which == "all" or "nfet" in line):
            words[1:5] = [{"A": "Y", "Y": "A"}.get(w, w) for w in words[1:5]]
            line = " ".join(words)
        swapped.append(line)
    assert swapped != text.splitlines()
    good_and_bad(tmp_path, "INV_1", spice_text="\n".join(swapped) + "\n")


def test_tiehi_x_cut_fails(cells, tmp_path):
    """Cut the li1 between the diode-connected nfet's drain contact and its gate contact pad."""
    record = json.loads((BUILD / "TIEHI.json").read_text())
    diode = [i for i in record["instances"] if i["nets"]["D"] == i["nets"]["G"]]
    assert len(diode) == 1
    name = diode[0]["name"]
    own = view_shapes(record, lambda *r: r[-1]["name"] == name)
    drain = next(s for s in own if s[0] == "ndiffc" and s[6] == "D")
    gate = next(s for s in own if s[0] == "polycont")
    assert (drain[1], drain[3]) == (gate[1], gate[3]) and drain[4] < gate[2], "gate contact not above the drain"
    text = cut((BUILD / "TIEHI.mag").read_text(), "locali", (drain[1], drain[4], drain[3], gate[2]))
    bad = good_and_bad(tmp_path, "TIEHI", mag_text=text)
    assert bad.details["netgen_final"] != MATCH


def test_w_change_gives_property_errors(cells, tmp_path):
    text = (BUILD / "netlist" / "INV_1.spice").read_text()
    assert text.count("W=0.55") == 1
    bad = good_and_bad(tmp_path, "INV_1", spice_text=text.replace("W=0.55", "W=0.60"))
    assert bad.details["netgen_final"] == MATCH  # topology still matches: only the property check fails
    assert any("0.55" in p and "0.6" in p for p in bad.details["property_errors"]), bad.details


def test_ports_only_missing_port_fails(cells, tmp_path):
    """A device-less cell: netgen says "Not checked" and "pin lists are equivalent" even with VPB gone."""
    text = (BUILD / "FILL_1.mag").read_text()
    lines = text.splitlines()
    i = next(k for k, line in enumerate(lines) if line.startswith("flabel nwell") and line.endswith(" VPB"))
    bad = good_and_bad(tmp_path, "FILL_1", mag_text="\n".join(lines[:i] + lines[i + 2:]) + "\n")
    assert bad.details["mode"] == "ports"
    assert any("missing" in e and "VPB" in e for e in bad.details["errors"])


def test_ports_only_rails_shorted_fails(cells, tmp_path):
    """TAP with a met1 strap from VGND to VPWR: the extraction joins the two ports."""
    record = json.loads((BUILD / "TAP.json").read_text())
    rails = {p["name"]: [v // MAG_UNIT for v in p["rect"][1:5]] for p in record["ports"]}
    x1, y = rails["VGND"][0], rails["VGND"][3]
    strap = f"rect {x1} {y} {x1 + 28} {rails['VPWR'][1]}"
    text = (BUILD / "TAP.mag").read_text().replace("<< metal1 >>\n", f"<< metal1 >>\n{strap}\n", 1)
    bad = good_and_bad(tmp_path, "TAP", mag_text=text)
    assert bad.details["mode"] == "ports"
    assert ["VGND", "VPWR"] in bad.details["layout_port_nets"]


def test_port_with_several_labels_is_one_port_and_joined_ports_still_fail(tmp_path):
    # B is labelled on li1 and on met1 (one port, twice in the .ext); Y and Z are two ports on one net
    from lucar.checks.lvs import compare_ports, ext_port_nets
    ext = tmp_path / "port_labels.ext"
    ext.write_text('port "A" 1 0 0 34 34 li\nport "B" 2 100 0 134 34 li\nport "B" 2 80 40 160 70 m1\n'
                   'port "Y" 3 200 0 234 34 li\nport "Z" 4 300 0 334 34 li\nequiv "Z" "Y"\n')
    nets = ext_port_nets(ext)
    assert nets.ports == ["A", "B", "Y", "Z"]
    assert compare_ports(nets, ["A", "B", "Y", "Z"]) == ["ports joined in layout: Y Z"]
