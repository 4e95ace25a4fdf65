"""Issue 26: no dirty layout is published. sch2mag refuses a row cell that Magic drc(full) flags in its tap
sandwich, naming the cell, the rule and the place, and leaves no output of it; `make`'s publishing targets wait
for every cell's sandwich and the array to pass both decks (drc/passed); a DRC failure line gives the place in
the cell's own coordinates. The planted fault (tests/cases/drcgate/poly_near_diff.py) is one raw poly rectangle
a set gap from a diffusion edge, on both sides of poly.4 (0.075 um)."""
import os
import re
import shutil
import subprocess
import time

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT, make, needs
from lucar.checks.arrays import Arrangement, Copy, Slot, sandwich_slots, slot_copy
from lucar.checks.drc import DeckResult, DrcResult
from lucar.cli import main
from lucar.errors import LucarError
from lucar.flow import Options, sch2mag

LIB = "lucar_sc"
POLY4_A = 750           # poly.4: poly spacing to diffusion 0.075 um
PLANT = CASES / "drcgate" / "poly_near_diff.py"


def planted_design(root, gap_a: int):
    """design/lucar_sc with the tap and INV_1 only, INV_1's hooks plus the planted poly gap_a from its drain."""
    d = root / "design" / LIB
    d.mkdir(parents=True, exist_ok=True)
    src = ROOT / "design" / LIB
    for f in ("cells.toml", "TAP.sch", "INV_1.sch"):
        shutil.copy(src / f, d)
    (d / "INV_1.py").write_text((src / "INV_1.py").read_text() + f"\nGAP_A = {gap_a}\n" + PLANT.read_text())
    return root / "design"


def planted_poly(layout):
    return next(r for r in layout.shapes if r.layer == "poly" and r.net is None)


def box_distance(a, b) -> float:
    return max(a[0] - b[2], b[0] - a[2], 0) + max(a[1] - b[3], b[1] - a[3], 0)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The tap, then INV_1 with the poly at the poly.4 limit, built into one build folder."""
    root = tmp_path_factory.mktemp("drcgate")
    design, build = planted_design(root, POLY4_A), root / "build"
    opts = Options(design_dir=design, build_dir=build, check_connectivity=True)
    tap = sch2mag(LIB, "TAP", opts)             # the tap is checked between copies of its own new layout
    return root, opts, tap, sch2mag(LIB, "INV_1", opts)


@needs["xschem"]
@needs["magic"]
def test_poly_at_the_limit_is_published_and_magic_clean(clean, tech):
    from lucar.checks.gate import sandwich_drc
    root, opts, tap, res = clean
    poly = planted_poly(res.layout)
    assert res.mag.exists() and res.record.exists() and tap.mag.exists()
    mag = res.mag.read_text()
    assert f"rect {poly.x1 // 50} {poly.y1 // 50} {poly.x2 // 50} {poly.y2 // 50}" in mag     # the poly is there
    drc, arr = sandwich_drc(res.layout, mag, "TAP", tap.mag)
    assert drc.count == 0 and arr.top == "INV_1_taps" and len(arr.copies) == 9, drc.rules


@needs["xschem"]
@needs["magic"]
def test_poly_inside_the_limit_is_refused_and_unpublished(clean, capsys, tmp_path):
    src, _, _, res = clean
    root = tmp_path / "root"
    shutil.copytree(src, root, symlinks=True)          # the clean INV_1 published there: a stale layout now
    opts = Options(design_dir=root / "design", build_dir=root / "build")
    poly = planted_poly(res.layout)
    edge = poly.x1 - POLY4_A           # the drain's right edge
    gap = 700
    fault = (edge / 1e4, poly.y1 / 1e4, (edge + gap) / 1e4, poly.y2 / 1e4)   # the gap, um
    out = opts.build_dir / LIB
    for stale in (out / "gds" / "INV_1.gds", out / "lef" / "INV_1.lef"):         # older outputs of the clean cell
        stale.parent.mkdir(exist_ok=True)
        stale.write_text("old")
    assert (out / "INV_1.mag").exists() and (out / "INV_1.json").exists()
    planted_design(root, gap)
    rc = main(["sch2mag", LIB, "INV_1", "--design", str(opts.design_dir), "--build", str(opts.build_dir),
               "--check-connectivity"])
    err = capsys.readouterr().err
    assert rc == 1, err
    m = re.search(r"cell INV_1: .*\n  .*\(poly\.4\) x\d+: first at \(([-\d.]+), ([-\d.]+)\)-\(([-\d.]+), ([-\d.]+)\) "
                  r"um in INV_1, touching (.+)", err)
    assert m, err
    place = tuple(float(v) for v in m.groups()[:4])
    assert box_distance(place, fault) <= 0.01, (place, fault)
    assert "XMA1" in m[5].split(", ")           # the device whose drain the poly faces
    assert not [p.name for p in (out / "INV_1.mag", out / "INV_1.json", out / "gds" / "INV_1.gds",
                                 out / "lef" / "INV_1.lef") if p.exists()]
    assert (out / "TAP.mag").exists()


@needs["xschem"]
def test_a_missing_tap_is_named(tmp_path):
    opts = Options(design_dir=planted_design(tmp_path, POLY4_A), build_dir=tmp_path / "build")
    with pytest.raises(LucarError, match=r"cell INV_1: the tap cell's layout .*TAP\.mag is missing: build it first"):
        sch2mag(LIB, "INV_1", opts)
    assert not (tmp_path / "build" / LIB / "INV_1.mag").exists()



def test_the_tap_is_the_first_cell_of_kind_tap(tmp_path):
    """One lookup (row.tap_cell) for the gate, make drc and make sizing: the first tap by name, or an error naming
    the cells.toml when the library has none."""
    from lucar.row import tap_cell
    toml = tmp_path / "cells.toml"
    toml.write_text('[INV_1]\n[TAPB]\nkind = "tap"\n[TAPA]\nkind = "tap"\n')
    assert tap_cell(toml) == "TAPA"
    toml.write_text("[INV_1]\n")
    with pytest.raises(LucarError, match=r"no cell of kind 'tap' in .*cells\.toml"):
        tap_cell(toml)

# ---- the failure line's places -------------------------------------------------------------------

def test_failure_line_maps_places_back_into_the_cell():
    """A sandwich of C (1.38 um wide) between T (0.92): a KLayout item in the top, in the mirrored copy above,
    and a Magic box in the copy in row 0 map to C's own coordinates; an item KLayout gives in C's own frame
    stays; the array names the cells that meet on an edge between them."""
    h, widths = 2380, {"T": 920, "C": 1380}
    copies = tuple(slot_copy(k, x, s, width=widths[s.cell], rows=1, height=h)
                   for k, x, s in sandwich_slots("C", "T", widths=widths, rows=1))
    arr = Arrangement("C_taps", copies, "C")
    kl = DeckResult("klayout", 2, {"m1.1": 1, "li.3": 1},
                    {"m1.1": [["C_taps", "edge-pair: (2.2,3.6;2.2,4)|(2.3,4;2.3,3.6)"]],
                     "li.3": [["C", "(0.1,0.2;0.3,0.2;0.3,0.4;0.1,0.4)"]]})
    mg = DeckResult("magic", 1, {"poly spacing (poly.4)": 1}, {"poly spacing (poly.4)": [[1.72, 0.365, 1.725, 0.44]]})
    line = DrcResult("C", "C_taps", "x.gds", mg, kl, arrangement=arr).line()
    assert "poly spacing (poly.4) x1 at (0.800, 0.365)-(0.805, 0.440) um in C" in line, line
    assert "m1.1 x1 at (1.280, 1.160) um in C" in line, line          # y: 2 * 2.38 - 3.6
    assert "li.3 x1 at (0.100, 0.200) um in C" in line, line
    # a sample in a tap copy when none is in the cell: named as the tap's
    tap_only = DeckResult("magic", 1, {"r": 1}, {"r": [[0.1, 0.5, 0.2, 0.6]]})
    assert "r x1 at (0.100, 0.500)-(0.200, 0.600) um in T" in DrcResult("C", "C_taps", "x", tap_only, kl,
                                                                       arrangement=arr).line()
    # the array: a flipped copy, and a point on the edge where two cells meet
    array = Arrangement("A", (slot_copy(0, 0, Slot("C", True), width=1380, rows=1, height=h),
                              slot_copy(0, 1380, Slot("T"), width=920, rows=1, height=h)))
    deck = DeckResult("klayout", 2, {"a": 1, "b": 1}, {"a": [["A", "(0.3,0.5;0.4,0.5)"]], "b": [["A", "(1.38,1)"]]})
    line = DrcResult("A", "A", "a.gds", deck, deck, arrangement=array).line()
    assert "a x1 at (1.080, 0.500) um in C ((0.300, 0.500) um of A)" in line, line
    assert "b x1 at (1.380, 1.000) um of A, where C | T meet" in line, line


def test_copy_maps_back_through_every_orientation():
    for a in (1, -1):
        for e in (1, -1):
            c = Copy("C", a, e, 5000 if a < 0 else 1000, 7000 if e < 0 else 2000, 4000, 5000)
            x1, y1, x2, y2 = c.box
            assert (x2 - x1, y2 - y1) == (4000, 5000)
            t = c.trans()
            for p in ((0, 0), (300, 4000), (4000, 5000)):
                q = t * kdb.Point(*p)
                assert c.local(q.x, q.y, q.x, q.y)[:2] == p        # the .mag and GDS transform, inverted


# ---- make: nothing is published before every cell passes DRC -------------------------------------

def _trim_library(repo, keep=("TAP", "INV_1")):
    """The clone's library cut to the tap and INV_1 (every other cell's DRC is tests/test_drc.py's)."""
    d = repo / "design" / LIB
    for p in d.iterdir():
        if p.name != "cells.toml" and p.stem not in keep:
            p.unlink()
    blocks = re.split(r"(?m)^(?=\[)", (d / "cells.toml").read_text())
    (d / "cells.toml").write_text("".join(b for b in blocks if not b.startswith("[") or
                                          b[1:b.index("]")] in keep))


@pytest.fixture(scope="module")
def published(tmp_path_factory):
    """A clone of HEAD with the library cut to TAP and INV_1, after make cells gds and a clean make lef."""
    repo = tmp_path_factory.mktemp("makegate") / "repo"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(repo)], check=True)
    _trim_library(repo)
    (repo / "build").mkdir()
    (repo / "build" / ".installed").touch()       # Lucar runs from the clone (PYTHONPATH): no pip install
    built = make(repo, "cells", "gds")
    assert built.returncode == 0, built.stdout[-3000:] + built.stderr[-3000:]
    return repo, make(repo, "lef")


def _damage_met1(gds, box_nm=(900, 800, 1000, 1800)):
    """A met1 sliver 0.10 um wide (met1.1: 0.14), 1 um long (above met1.6's area) where INV_1 has no met1."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.cell("INV_1").shapes(ly.layer(68, 20)).insert(kdb.Box(*box_nm))
    tmp = gds.with_name(".damaged.gds")
    ly.write(str(tmp))
    os.replace(tmp, gds)


@needs["xschem"]
@needs["magic"]
@needs["klayout"]
def test_make_publishes_once_every_cell_passes(published):
    repo, run = published
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert "DRC INV_1 magic=0 klayout=0 mag=0 ok" in run.stdout and "DRC lucar_sc_abut" in run.stdout
    assert (repo / "build" / LIB / "drc" / "passed").exists()
    assert "INV_1" in (repo / "views" / "lef" / f"{LIB}.lef").read_text()


@needs["xschem"]
@needs["magic"]
@needs["klayout"]
def test_make_refuses_to_publish_after_a_gds_fails_drc(published, tmp_path):
    src, first = published
    assert first.returncode == 0, first.stdout[-3000:]
    repo = tmp_path / "repo"
    shutil.copytree(src, repo, symlinks=True)          # times kept: the stamp is as the clean run left it
    stamp = repo / "build" / LIB / "drc" / "passed"
    gds = repo / "build" / LIB / "gds" / "INV_1.gds"
    _damage_met1(gds)
    later = stamp.stat().st_mtime + 2
    os.utime(gds, (later, later))                      # newer than the stamp, still newer than its .mag
    views = {p.name: p.read_bytes() for p in (repo / "views" / "lef").iterdir()}
    run = make(repo, "lef")
    out = run.stdout + run.stderr
    assert run.returncode != 0, out[-3000:]
    m = re.search(r"DRC INV_1 .*FAIL .*klayout: m1\.1 x\d+ at \(([-\d.]+), ([-\d.]+)\) um in INV_1", out)
    assert m, out[-3000:]
    x, y = float(m[1]), float(m[2])
    assert 0.9 - 0.01 <= x <= 1.0 + 0.01 and 0.8 - 0.01 <= y <= 1.8 + 0.01, (x, y)
    assert not stamp.exists()
    assert {p.name: p.read_bytes() for p in (repo / "views" / "lef").iterdir()} == views
