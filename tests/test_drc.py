"""DRC: every cell between taps and the abutment array clean in Magic drc(full) and KLayout; a damaged
INV_1 (li1 spacing cut below li.3) fails in both; the cell GDS carries full-width bands."""
import itertools
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from conftest import ROOT, needs
from lucar.checks.arrays import PAIR_PITCH_NM, TAP_PITCH_NM, Slot, abutment_sequence, split_rows, taps_sandwich
from lucar.checks.drc import Library, check_array, check_cell
from lucar.views.gds import BAND_SET, add_bands, band_ranges, fixed_bbox, gds_only, magic_gds, write_cell_gds

LIB = Library("lucar_sc", ROOT / "build", ROOT / "design")
CELLS = LIB.cells()
tools = [needs["magic"], needs["klayout"]]


@pytest.fixture(scope="session")
def gds():
    """The cell GDSs, built by make (idempotent)."""
    subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, check=True, capture_output=True)
    return {c: LIB.gds(c) for c in CELLS}


@pytest.fixture(scope="session")
def tech_():
    from lucar.tech import load_tech
    return load_tech()


@pytest.fixture(scope="session")
def sandwiches(gds, tech_):
    """Every cell's taps sandwich through both decks, in parallel."""
    tap = LIB.tap()
    with ThreadPoolExecutor(max(1, (os.cpu_count() or 2) // 2)) as pool:
        futs = {c: pool.submit(check_cell, c, gds[c], tap, gds[tap], LIB.out, tech=tech_) for c in CELLS}
        return {c: f.result() for c, f in futs.items()}


@needs["magic"]
@needs["klayout"]
@pytest.mark.parametrize("cell", CELLS)
def test_cell_between_taps_is_drc_clean(sandwiches, cell):
    """Both decks on the GDS and Magic on the .mag files, the same sandwich, nothing filtered."""
    r = sandwiches[cell]
    assert r.ok and r.mag is not None, r.line()


@needs["magic"]
@needs["klayout"]
def test_abutment_array_is_drc_clean(gds, tech_):
    r, info = check_array(LIB, tech=tech_)
    n = 2 * len(CELLS)
    assert info["abutments"] >= n * n
    assert r.ok and r.mag is not None, r.line()


# ---- the check catches a fault -------------------------------------------------------------------

MAG_RECT = re.compile(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)")


def _mag_rects(text):
    layer, out = None, []
    for i, line in enumerate(text.splitlines()):
        if line.startswith("<< "):
            layer = line.strip("<> ")
        elif (m := MAG_RECT.fullmatch(line)):
            out.append((i, layer, tuple(map(int, m.groups()))))
    return out


def cut_li_spacing(text, tech, gap=24):
    """Widen one locali rect toward its right neighbour so that gap (magic units, 24 = 0.12 um < li.3)
    is left, where the widening hits nothing else on the locali plane."""
    li_plane = {tech.layers[n].magic for n, planes in tech.planes_of.items() if "locali" in planes}
    rects = _mag_rects(text)
    plane = [r for _, l, r in rects if l in li_plane]
    for (i, la, a), (_, lb, b) in itertools.permutations([r for r in rects if r[1] == "locali"], 2):
        y1, y2 = max(a[1], b[1]), min(a[3], b[3])
        if y2 - y1 < 16 or b[0] - a[2] <= gap:
            continue
        strip = (a[2], y1, b[0] - gap, y2)
        if any(r[0] < strip[2] and strip[0] < r[2] and r[1] < strip[3] and strip[1] < r[3] for r in plane):
            continue
        lines = text.splitlines()
        lines[i] = f"rect {a[0]} {a[1]} {b[0] - gap} {a[3]}" if (a[1], a[3]) == (y1, y2) else lines[i]
        if lines[i] == text.splitlines()[i]:
            lines.insert(i + 1, "rect {} {} {} {}".format(*strip))
        return "\n".join(lines) + "\n", strip
    raise AssertionError("no locali pair to bring together")


def _li3(r):
    return r.klayout.rules.get("li.3", 0), sum(n for m, n in r.magic.rules.items() if m.endswith("(li.3)"))


@needs["magic"]
@needs["klayout"]
def test_damaged_li_spacing_fails_both_decks(tmp_path, gds, sandwiches, tech_):
    good = LIB.build / LIB.lib / "INV_1.mag"
    text, strip = cut_li_spacing(good.read_text(), tech_)
    (tmp_path / "INV_1.mag").write_text(text)
    bad_gds = write_cell_gds(tmp_path / "INV_1.mag", tmp_path / "gds" / "INV_1.gds", kind="logic", tech=tech_)
    tap = LIB.tap()
    bad = check_cell("INV_1", bad_gds, tap, gds[tap], tmp_path, tech=tech_)
    k, m = _li3(bad)
    assert k > 0 and m > 0, f"li.3 cut at {strip} not reported: {bad.line()}"
    assert _li3(sandwiches["INV_1"]) == (0, 0), sandwiches["INV_1"].line()     # the good cell in the same run


# ---- the band post-process -----------------------------------------------------------------------

def _region(path, ld):
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    li = ly.find_layer(*ld)
    return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()


def band_faults(path, *, kind, box, tech):
    """Bands of the cell's kind not covered edge to edge, and 81/4 not equal to the box."""
    x1, y1, x2, y2 = (v // 10 for v in box)
    layers = gds_only(tech)
    out = []
    for name, r in tech.row["bands"][BAND_SET[kind]].items():
        if name == "npc":
            continue
        band = kdb.Region()
        for b1, b2 in band_ranges(r):
            band.insert(kdb.Box(x1, b1 // 10, x2, b2 // 10))
        if not (band - _region(path, layers[name])).is_empty():
            out.append(name)
    if not (_region(path, layers["areaid_sc"]) ^ kdb.Region(kdb.Box(x1, y1, x2, y2))).is_empty():
        out.append("areaid_sc")
    return out


@needs["magic"]
@pytest.mark.parametrize("cell", CELLS)
def test_cell_gds_has_full_width_bands(gds, tech_, cell):
    from lucar.views.gds import cell_kind
    kind = cell_kind(LIB.lib, cell, LIB.design)
    box = fixed_bbox(LIB.build / LIB.lib / f"{cell}.mag", tech_)
    assert band_faults(gds[cell], kind=kind, box=box, tech=tech_) == []
    npc = _region(gds[cell], gds_only(tech_)["npc"])
    poly_licon = _region(gds[cell], tech_.layers["polycont"].gds) & _region(gds[cell], tech_.layers["poly"].gds)
    assert npc.is_empty() == poly_licon.is_empty()


@needs["magic"]
def test_raw_magic_gds_lacks_the_bands(tmp_path, gds, tech_):
    """Magic's own implants stop inside the cell: the band check fails on it, passes after add_bands."""
    mag = LIB.build / LIB.lib / "INV_1.mag"
    raw = magic_gds(mag, tmp_path / "raw.gds")
    box = fixed_bbox(mag, tech_)
    assert {"nsdm", "psdm", "hvtp"} <= set(band_faults(raw, kind="logic", box=box, tech=tech_))
    done = add_bands(raw, tmp_path / "banded.gds", kind="logic", box=box, tech=tech_)
    assert band_faults(done, kind="logic", box=box, tech=tech_) == []
    for name in ("nsdm", "psdm", "hvtp"):       # Magic's own implants are kept (union)
        ld = gds_only(tech_)[name]
        assert (_region(raw, ld) - _region(done, ld)).is_empty()


# ---- the arrays ----------------------------------------------------------------------------------

def test_abutment_walk_covers_every_oriented_pair():
    cells = ["A", "B", "C"]
    walk = abutment_sequence(cells)
    pairs = set(itertools.pairwise(walk))
    assert len(walk) == 37 and len(pairs) == 36
    assert pairs == set(itertools.product([Slot(c, f) for c in cells for f in (False, True)], repeat=2))


def test_rows_keep_taps_close_and_every_pair():
    widths = {"T": 920, "A": 1380, "B": 4600}
    walk = abutment_sequence(list(widths))
    rows = split_rows(walk, widths=widths, tap="T", row_nm=30000)
    assert set(itertools.pairwise(walk)) <= {p for r in rows for p in itertools.pairwise(r)}
    for r in rows:
        assert r[0].cell == r[-1].cell == "T"
        x = list(itertools.accumulate([0] + [widths[s.cell] for s in r]))
        taps = [x[i] for i, s in enumerate(r) if s.cell == "T"]
        assert max(b - a for a, b in itertools.pairwise(taps)) <= TAP_PITCH_NM
        assert x[-1] <= 30000


def test_rows_put_a_pair_wider_than_the_tap_pitch_alone_between_taps():
    widths = {"T": 920, "A": 4140, "W": 11040}         # W: FA_1, wider than a tap pitch with any neighbour
    walk = abutment_sequence(["A", "W"])
    rows = split_rows(walk, widths=widths, tap="T", row_nm=60000)
    assert set(itertools.pairwise(walk)) <= {p for r in rows for p in itertools.pairwise(r)}
    for r in rows:
        x = list(itertools.accumulate([0] + [widths[s.cell] for s in r]))
        taps = [i for i, s in enumerate(r) if s.cell == "T"]
        for a, b in itertools.pairwise(taps):
            gap = x[b] - x[a]
            assert gap <= TAP_PITCH_NM or (b - a == 3 and gap <= PAIR_PITCH_NM), (r, gap)
    with pytest.raises(ValueError, match="tap every 28.0 um"):
        split_rows(abutment_sequence(["W", "X"]), widths={"T": 920, "W": 11040, "X": 16000}, tap="T", row_nm=60000)


@needs["magic"]
def test_taps_sandwich_shares_both_rails(tmp_path, gds, tech_):
    top = taps_sandwich("INV_1", gds["INV_1"], LIB.tap(), gds[LIB.tap()], tmp_path / "s.gds", tech=tech_).top
    ly = kdb.Layout()
    ly.read(str(tmp_path / "s.gds"))
    t = ly.cell(top)
    insts = list(t.each_inst())
    assert len(insts) == 9
    sc = kdb.Region(t.begin_shapes_rec(ly.layer(*gds_only(tech_)["areaid_sc"]))).merged()
    h = tech_.row["height"] // 10
    assert sc.bbox().top == 2 * h and sc.bbox().bottom == -h and sc.count() == 1
    assert sorted({i.trans.is_mirror() for i in insts}) == [False, True]
