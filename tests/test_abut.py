"""Abutted devices of unequal width (lucar.place.abut): the column opens by poly.4's gap, worked by hand, and that
gap is the least that is clean (one grid step less and the DRC gate refuses the cell for poly.4); widths past a
band, or against the model Magic extracts, are refused naming the instance."""
from pathlib import Path

import pytest

from conftest import CASES, ROOT, build_case, needs
from lucar.checks import sizing
from lucar.errors import LucarError, PlacementError
from lucar.flow import Options, sch2mag
from lucar.place import abut

LIB = "lucar_sc"
BUILT = ROOT / "build" / LIB
CONT = ("ndiffc", "pdiffc")


@pytest.fixture(scope="module")
def tap_built():
    """The library's tap cell (.mag for the sandwich of sch2mag, GDS for the decks), made by make when stale."""
    import subprocess
    subprocess.run(["make", "--no-print-directory", "build/lucar_sc/gds/TAP.gds"], cwd=ROOT, check=True,
                   capture_output=True)
    return BUILT


def sized(tmp_path: Path, cell: str, widths: dict[str, float], tap_built: Path, edits: dict[str, str] = {}):
    """The library cell built with some device widths changed in its schematic (and EDITS: text replaced in it),
    in folders of its own (tmp_path/design, tmp_path/build), as make sizing builds a variant. TAP_BUILT: the
    fixture that has made the tap's .mag and GDS in build/, which the variant copies."""
    design, build = sizing.variant_folders(ROOT, LIB, "TAP", cell, widths, tmp_path)
    sch = design / LIB / f"{cell}.sch"
    text = sch.read_text()
    for a, b in edits.items():
        assert a in text
        text = text.replace(a, b)
    sch.write_text(text)
    return sch2mag(LIB, cell, Options(design_dir=design, build_dir=build, check_connectivity=True))


def test_the_gap_is_poly4_by_hand(tech):
    # the wider end diffusion reaches licon.1/2 + licon.5a past the shared column; the narrower gate starts
    # licon.1/2 + licon.11sc past it; poly.4 between them
    hand = 750 + (850 + 400) - (850 + 500)
    assert hand == tech.rule("poly.4") + tech.rule("licon.5a") - tech.rule("licon.11sc") == 650


@pytest.mark.parametrize("widths, pair", [({"MA1": 0.65}, ("XMA1", "XMB1")),     # wider on the left
                                          ({"MB1": 0.65}, ("XMA1", "XMB1")),     # wider on the right
                                          ({"MA2": 0.58}, ("XMA2", "XMB2"))])    # the p band
def test_unequal_abutment_opens_by_the_gap(tmp_path, tap_built, widths, pair):
    lay = sized(tmp_path, "NAND2_1", widths, tap_built).layout
    assert lay.opened == [(*pair, 650)]
    left, right = lay.inst(pair[0]), lay.inst(pair[1])
    assert right.x - (left.x + left.width) == 650
    wide, narrow = (left, right) if left.view.params["w"] > right.view.params["w"] else (right, left)
    diff = [s for s in wide.placed_shapes() if s.layer in abut.DIFF]
    gate = [s for s in narrow.placed_shapes() if s.layer in abut.GATE]
    assert min(abs(d.x2 - g.x1) if wide is left else abs(g.x2 - d.x1) for d in diff for g in gate) == 750


def test_equal_widths_open_nothing(tmp_path, tap_built):
    assert sized(tmp_path, "NAND2_1", {}, tap_built).layout.opened == []


def test_a_split_column_keeps_one_contact_column(tmp_path, tap_built):
    """The n step opens the p band's shared Y column too: XMA2 keeps its contacts there, XMB2's end goes bare."""
    lay = sized(tmp_path, "NAND2_1", {"MA1": 0.65}, tap_built).layout
    a, b = lay.inst("XMA2"), lay.inst("XMB2")
    assert b.view.params["bare"] == "left" and "bare" not in a.view.params
    xs = {c.centre[0] for i in (a, b) for c in i.placed_shapes() if c.layer in CONT}
    assert a.x + a.width in xs and b.x not in xs
    # the two diffusions still overlap, so Y stays one node (the connectivity check of sch2mag passed too)
    da, db = abut._end_diff(a, "right"), abut._end_diff(b, "left")
    assert db.x1 < da.x2


def test_the_box_takes_another_site_when_the_gap_needs_it(tmp_path, tap_built, tech):
    lay = sized(tmp_path, "NAND2_1", {"MA1": 0.65}, tap_built).layout
    site = tech.row["site_width"]
    # edge margin 0.26 + two devices 0.84 + gap 0.065 + edge margin 0.26 = 1.425 um > 3 sites (1.38 um)
    assert lay.box[2] == 4 * site


def test_refused_where_a_device_spans_the_column(tmp_path):
    with pytest.raises(PlacementError) as e:
        build_case(CASES / "abut", "abut", "STEP", tmp_path)
    text = str(e.value)
    assert "cell STEP" in text and "XMA1 and XMB1" in text and "XMA2 spans" in text and "0.065 um" in text


@pytest.mark.parametrize("dev, fits, past, room", [("MA1", 0.68, 0.685, "0.68 um"), ("MA2", 0.635, 0.64, "0.635 um")])
def test_a_width_past_its_band_is_refused_naming_the_instance(tmp_path, tap_built, dev, fits, past, room):
    assert sized(tmp_path / "in", "INV_1", {dev: fits}, tap_built).layout.inst(f"X{dev}")
    with pytest.raises(LucarError) as e:
        sized(tmp_path / "past", "INV_1", {dev: past}, tap_built)
    assert f"cell INV_1: instance X{dev}" in str(e.value) and f"holds {room}" in str(e.value)


@needs["magic"]
@needs["klayout"]
@needs["netgen"]
def test_the_gap_is_the_least_that_is_clean(tmp_path, tap_built, tech):
    """The case's NAND2_1 (MA1 0.65 um) in its tap sandwich: with the gap, both decks 0 and LVS matches."""
    res = sized(tmp_path, "NAND2_1", {"MA1": 0.65}, tap_built)
    drc, result = sizing.check_variant(res, LIB, "TAP", tmp_path / "design", tmp_path / "build", tech)
    assert drc.ok, drc.line()
    assert result.ok, result.summary


@needs["magic"]
def test_one_grid_step_less_is_refused(tmp_path, tap_built, monkeypatch):
    """The gap 5 nm short: Magic's drc(full) flags poly.4 between XMA1's step and XMB1's endcap, and sch2mag's
    DRC gate refuses the cell, naming the rule, the place and both devices, and writes nothing."""
    step_gap = abut.step_gap
    monkeypatch.setattr(abut, "step_gap", lambda t, a, b: max(0, step_gap(t, a, b) - t.grid))
    with pytest.raises(LucarError) as e:
        sized(tmp_path, "NAND2_1", {"MA1": 0.65}, tap_built)
    text = str(e.value)
    assert "cell NAND2_1" in text and "(poly.4)" in text and "XMA1" in text and "XMB1" in text, text
    assert not (tmp_path / "build" / LIB / "NAND2_1.mag").exists()

@pytest.mark.parametrize("dev, model", [("MA1", "nfet_01v8"), ("MA2", "pfet_01v8_hvt")])
def test_the_model_must_be_what_magic_extracts_at_that_width(tmp_path, tap_built, dev, model):
    """Magic extracts a standard-cell device under 0.42 um as special_*: 0.42 um builds with the plain model and
    0.415 um is refused with it, naming the special model; with that model 0.415 um builds and 0.42 um is refused."""
    assert sized(tmp_path / "a", "INV_1", {dev: 0.42}, tap_built).layout.inst(f"X{dev}")
    with pytest.raises(PlacementError, match=f"instance X{dev}: W=0.415 um .* must name sky130_fd_pr__special_{model}"):
        sized(tmp_path / "b", "INV_1", {dev: 0.415}, tap_built)
    special = {f"model={model}": f"model=special_{model}"}
    assert sized(tmp_path / "c", "INV_1", {dev: 0.415}, tap_built, special).layout.inst(f"X{dev}")
    with pytest.raises(PlacementError, match=f"W=0.42 um .* must name sky130_fd_pr__{model}"):
        sized(tmp_path / "d", "INV_1", {dev: 0.42}, tap_built, special)


@needs["magic"]
@needs["klayout"]
@needs["netgen"]
@pytest.mark.parametrize("cell, dev, w", [(c, d, w) for c, devs in (("NAND2_1", ("MA1", "MB1")), ("NOR2_1", ("MA2", "MB2")))
                                          for d in devs for w in ((0.42, 0.68) if d.endswith("1") else (0.42, 0.635))])
def test_each_series_device_at_its_band_limits_is_clean(tmp_path, tap_built, tech, cell, dev, w):
    """Other sizes than the case's: each device of the series stacks at 0.42 um and at its band's largest width is
    published (the gate's Magic check), clean in both decks between taps, and matches LVS with that W."""
    res = sized(tmp_path, cell, {dev: w}, tap_built)
    assert res.layout.opened, "the stack's widths differ: its shared column must open"
    drc, result = sizing.check_variant(res, LIB, "TAP", tmp_path / "design", tmp_path / "build", tech)
    assert drc.ok, drc.line()
    assert result.ok, result.summary
    extracted = (tmp_path / "build" / LIB / "lvs" / f"{cell}_flat.spice").read_text()
    assert f"w={w:g} " in extracted, extracted


def test_the_sizing_sweep_varies_every_device_and_names_each_outcome():
    """lucar.checks.sizing (make sizing, reports/sizing.md): NAND2_1's four devices each at 0.42, W -/+ 0.05,
    W + 0.07, the band's largest and 0.75 um; and each kind of outcome is told apart, a fault from a refusal."""
    got = sizing.variants(ROOT / "design", LIB, ["NAND2_1"])
    assert {(d, nw) for _, d, _, nw in got if d == "MA1"} == {("MA1", w) for w in (0.42, 0.5, 0.6, 0.62, 0.68, 0.75)}
    assert {(d, nw) for _, d, _, nw in got if d == "MA2"} == {("MA2", w) for w in (0.42, 0.58, 0.68, 0.7, 0.635, 0.75)}
    assert len(got) == 24
    sch = (ROOT / "design" / LIB / "NAND2_1.sch").read_text()
    assert "name=MA1 L=0.15 W=0.6 " in sizing.resize(sch, {"MA1": 0.6}, "NAND2_1.sch")
    with pytest.raises(ValueError, match="NAND2_1.sch: device MZ9 is named 0 times, not once"):
        sizing.resize(sch, {"MZ9": 0.6}, "NAND2_1.sch")
    o = sizing.outcome
    assert o({"error": "cell X: instance XMA1: ... does not fit in the n band"}) == "out of range"
    assert o({"error": "cell X: Magic drc(full) finds 3 error(s) in its tap sandwich"}) == "refused: DRC"
    assert o({"error": "X: short between A and B on locali at (1, 2) um"}) == "refused: short/open"
    assert o({"drc_ok": False, "lvs_ok": True}) == "FAULT: published dirty"
    assert o({"drc_ok": True, "lvs_ok": False}) == "FAULT: LVS"
    assert o({"drc_ok": True, "lvs_ok": True}) == "clean"
