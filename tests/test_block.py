"""The routed test block: netlist generation, pin-access diagnosis, and the full OpenROAD -> GDS -> DRC/LVS run,
with damaged copies of the merged GDS that each check must reject."""
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, unexport_kit
from lucar.block import (STA_CORNER, TOP, CellPins, Paths, access_failures, block_lvs, library_cells,
                         make_netlist, mcon_diagnosis, route_violations, run, timing_met, verilog, worst_path)
from lucar.geometry import Rect
from lucar.views.lef import Macro, Pin

LIB = "lucar_sc"
TOOLS = ("openroad", "magic", "netgen", "klayout", "xschem")


def fake_cells():
    return [CellPins("TAP", "tap", [], [], ["VPWR", "VGND"]),
            CellPins("FILL_1", "fill", [], [], ["VPWR", "VGND", "VPB", "VNB"]),
            CellPins("TIEHI", "tie", [], ["HI"], ["HI", "VPWR", "VGND", "VPB", "VNB"]),
            CellPins("INV_1", "logic", ["A"], ["Y"], ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]),
            CellPins("HA_1", "logic", ["A", "B"], ["S", "CO"], ["A", "B", "S", "CO", "VPWR", "VGND", "VPB", "VNB"]),
            CellPins("MAJ3_1", "logic", ["A", "B", "C"], ["Y"], ["A", "B", "C", "Y", "VPWR", "VGND", "VPB", "VNB"])]


def test_netlist_uses_every_logic_and_tie_cell_and_every_net():
    nl = make_netlist(fake_cells(), slices=3)
    masters = [i.cell for i in nl.instances]
    assert {c: masters.count(c) for c in set(masters)} == {"TIEHI": 3, "INV_1": 3, "HA_1": 3, "MAJ3_1": 3}
    cells = {c.name: c for c in fake_cells()}
    driven = [n for i in nl.instances for p, n in i.conns.items() if p in cells[i.cell].outputs]
    read = [n for i in nl.instances for p, n in i.conns.items() if p in cells[i.cell].inputs]
    assert len(driven) == len(set(driven)), "a net with two drivers"
    assert set(read) <= set(driven) | set(nl.inputs), "an input pin on an undriven net"
    assert set(driven) == (set(read) & set(driven)) | set(nl.outputs), "an output nobody reads"
    assert set(nl.inputs) <= set(read) and set(nl.outputs) <= set(driven)
    assert all(set(i.conns) == set(cells[i.cell].inputs + cells[i.cell].outputs) for i in nl.instances)
    text = verilog(nl)
    assert text.startswith(f"module {TOP} (") and text.count("HA_1 s") == 3


def test_tie_outputs_feed_no_logic_input():
    """A constant on a logic input would stop OpenSTA's paths through the chain: ties drive block outputs only."""
    nl = make_netlist(fake_cells(), slices=3)
    ties = {n for i in nl.instances if i.cell == "TIEHI" for n in i.conns.values()}
    read = {n for i in nl.instances if i.cell != "TIEHI" for n in i.conns.values()}
    assert ties and ties <= set(nl.outputs) and not ties & read


def _new_cell_library(root: Path) -> tuple[Path, Path]:
    """A design folder with INV_1 in cells.toml and a new cell, XOR2_1, only in its own XOR2_1.toml, with the
    xschem netlists make cells would write."""
    design, build = root / "design", root / "build"
    (design / LIB).mkdir(parents=True)
    (build / LIB / "netlist").mkdir(parents=True)
    (design / LIB / "cells.toml").write_text('[TAP]\nkind = "tap"\nsites = 2\n[INV_1]\nfunction = { Y = "!A" }\n')
    (design / LIB / "XOR2_1.toml").write_text('[XOR2_1]\nfunction = { X = "A ^ B" }\n')
    pins = {"TAP": ("", ""), "INV_1": ("A", "Y"), "XOR2_1": ("A B", "X")}
    for cell, (ins, outs) in pins.items():
        (design / LIB / f"{cell}.sch").write_text("")
        ports = " ".join(filter(None, (ins, outs, "VPWR VGND")))
        info = " ".join([f"{p}:I" for p in ins.split()] + [f"{p}:O" for p in outs.split()] + ["VPWR:B", "VGND:B"])
        (build / LIB / "netlist" / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n*.PININFO {info}\n.ends\n")
    return design, build


def test_a_new_cell_joins_the_netlist_without_a_block_edit(tmp_path):
    design, build = _new_cell_library(tmp_path)
    cells = library_cells(LIB, design=design, build=build)
    assert {c.name: (c.kind, c.inputs, c.outputs) for c in cells} == {
        "TAP": ("tap", [], []), "INV_1": ("logic", ["A"], ["Y"]), "XOR2_1": ("logic", ["A", "B"], ["X"])}
    nl = make_netlist(cells, slices=2)
    xor = [i for i in nl.instances if i.cell == "XOR2_1"]
    assert len(xor) == 2 and all(set(i.conns) == {"A", "B", "X"} for i in xor)
    assert "TAP" not in {i.cell for i in nl.instances}      # taps come from tapcell, not the netlist


def test_worst_path_from_an_opensta_report():
    text = (ROOT / "tests" / "cases" / "block" / "worst_path.rpt").read_text()
    wp = worst_path(text)
    assert (wp["from"], wp["to"], wp["arrival_ns"], wp["slack_ns"], wp["met"]) == ("i3", "o1", 0.328, 4.672, True)
    assert [c for _, c in wp["stages"]] == ["INV_1", "INV_2", "NAND2_1", "NOR2_1"]
    assert worst_path("No paths found.\n") == {}
    assert worst_path(text.replace("slack (MET)", "slack (VIOLATED)"))["met"] is False


@pytest.mark.parametrize("slack, met", [("-0.001", False), ("0.000", True), ("0.001", True)])
def test_the_timing_gate_at_its_limit(slack, met):
    """The block's timing gate, just either side of zero slack (the case's report with its slack edited)."""
    text = (ROOT / "tests" / "cases" / "block" / "worst_path.rpt").read_text()
    wp = worst_path(text.replace("4.672   slack (MET)", f"{slack}   slack ({'MET' if met else 'VIOLATED'})"))
    assert wp["slack_ns"] == float(slack)
    assert timing_met(wp, True) is met
    assert timing_met({}, True) is False and timing_met({}, False) is True     # no Liberty: nothing to time


def test_netlist_needs_a_logic_cell():
    with pytest.raises(ValueError):
        make_netlist([c for c in fake_cells() if c.kind != "logic"], slices=2)


def test_access_failures_from_router_log():
    log = ("[ERROR DRT-0073] No access point for s0_buf_2/A (BUF_2).\n"
           "[ERROR DRT-0073] No access point for s3_buf_2/A (BUF_2).\n"
           "[ERROR DRT-0073] No access point for s1_aoi21_1/A1 (AOI21_1).\n[INFO DRT-0165] Start pin access.\n")
    assert access_failures(log) == {"AOI21_1": ["A1"], "BUF_2": ["A"]}
    assert access_failures("[INFO DRT-0166] Complete pin access.\n") == {}


def test_route_violations_is_the_last_count():
    log = ("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 3.\n")
    assert route_violations(log) == 3
    assert route_violations(log + "[INFO DRT-0199]   Number of violations = 0.\n") == 0
    assert route_violations("[INFO DRT-0165] Start pin access.\n") == -1


def _macro(met1: list[Rect]) -> Macro:
    pin = Pin("A", direction="INPUT", rects=[Rect("li1", 950, 11050, 4250, 12750)])
    return Macro("X", pins={"A": pin}, obs=met1)


def test_mcon_diagnosis_finds_the_blocking_met1(tech):
    assert "fits" in mcon_diagnosis(_macro([]), "A", tech)
    # met1 of another net right over the pin: no mcon can land (the BUF_2 case)
    over = mcon_diagnosis(_macro([Rect("met1", 0, 11200, 16000, 12600)]), "A", tech)
    assert "no mcon" in over and "met1.2" in over and "best 0.000 um" in over
    # met1 0.10 um above the pin: the thinnest pad (met1.4 = 0.03 um past the cut) stays 0.07 um away
    near = mcon_diagnosis(_macro([Rect("met1", 0, 13750, 16000, 15150)]), "A", tech)
    assert "no mcon" in near and "best 0.070 um" in near


# ---------------------------------------------------------------- the real block

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    missing = [t for t in TOOLS if shutil.which(t) is None]
    assert not missing, f"{missing} not installed: a missing tool fails, it does not skip"
    subprocess.run(["make", "-s", "block-inputs"], cwd=ROOT, check=True, capture_output=True)
    out = tmp_path_factory.mktemp("block") / "block"
    with pytest.MonkeyPatch.context() as mp:        # the README's defaults, unexported (tests/test_kit.py)
        unexport_kit(mp)
        rec = run(Paths(LIB, ROOT / "design", ROOT / "build", out), slices=4, threads=2)
    return rec, out


def test_block_routes_and_passes_drc_and_lvs(block):
    rec, out = block
    d = rec["details"]
    assert rec["ok"], rec["summary"]
    assert d["route"]["drc"] == 0 and d["merge_errors"] == 0
    assert d["drc"]["magic"]["count"] == 0 and d["drc"]["klayout"]["count"] == 0
    assert d["lvs"]["final"] == "Circuits match uniquely." and d["lvs"]["ports_ok"]
    kinds = {c.kind for c in library_cells(LIB, design=ROOT / "design", build=ROOT / "build")
             if c.name in d["masters"]}
    assert kinds == {"logic", "tie", "tap", "fill"}
    assert 0 < d["core"]["used_um2"] < d["core"]["core_um2"]
    for f in (f"{TOP}.gds", f"{TOP}.def", f"{TOP}_routed_pwr.v", f"{TOP}.json"):
        assert (out / f).exists()


def test_block_uses_every_row_cell(block):
    rec, _ = block
    d = rec["details"]
    assert d["excluded"] == {}
    cells = {c.name for c in library_cells(LIB, design=ROOT / "design", build=ROOT / "build")}
    assert cells - set(d["masters"]) == set()


def test_only_cells_without_a_landing_are_left_out(block):
    """The router itself leaves nothing out: every cell that lucar's pin access gives a landing on every signal
    pin routes clean (AOI21_1, OAI21_1, BUF_2 and BUF_4 among them)."""
    rec, _ = block
    d = rec["details"]
    recorded = {c.name for c in library_cells(LIB, design=ROOT / "design", build=ROOT / "build")
                if json.loads((ROOT / "build" / LIB / f"{c.name}.json").read_text()).get("unreachable_pins")}
    assert set(d["excluded"]) == recorded
    assert all("lucar pin access" in r for reasons in d["excluded"].values() for r in reasons)
    used = {c.name for c in library_cells(LIB, design=ROOT / "design", build=ROOT / "build")
            if c.kind in ("logic", "tie")} - recorded
    assert used <= set(d["masters"]) and {"AOI21_1", "OAI21_1", "BUF_2", "BUF_4"} <= used


def test_block_worst_path_on_our_liberty(block):
    rec, out = block
    d = rec["details"]
    assert d["liberty"] == [str(ROOT / "views" / "lib" / f"{LIB}__{STA_CORNER}.lib")]
    wp = d["worst_path"]
    assert wp, (out / "worst_path.rpt").read_text()
    assert wp["from"].startswith("i") and wp["to"].startswith("o") and wp["met"]
    assert 0 < wp["arrival_ns"] < 5 and abs(wp["arrival_ns"] + wp["slack_ns"] - 5.0) < 1e-3    # block.sdc period
    logic = {c.name for c in library_cells(LIB, design=ROOT / "design", build=ROOT / "build") if c.kind == "logic"}
    assert len(wp["stages"]) >= 2 and {c for _, c in wp["stages"]} <= logic
    assert f"worst={wp['arrival_ns']:.3f}ns" in rec["summary"]


def _damaged(src: Path, dst: Path, edit) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    edit(ly, ly.cell(TOP))
    ly.write(str(dst))
    return dst


def _drc(gds: Path, tmp: Path):
    from lucar.checks.drc import check_gds
    return check_gds(TOP, gds, TOP, tmp / f"{gds.stem}.lyrdb")


def test_drc_catches_a_met1_spacing_fault_in_the_block(block, tmp_path):
    rec, out = block
    assert rec["details"]["drc"]["magic"]["count"] == 0

    def spacing(ly, top):    # two met1 bars 0.07 um apart in the empty die corner
        import klayout.db as kdb
        li = ly.layer(68, 20)
        top.shapes(li).insert(kdb.Box(300, 300, 1300, 600))
        top.shapes(li).insert(kdb.Box(300, 670, 1300, 970))
    bad = _drc(_damaged(out / f"{TOP}.gds", tmp_path / "spacing.gds", spacing), tmp_path)
    assert any("met1.2" in r for r in bad.magic.rules), bad.line()
    assert "m1.2" in bad.klayout.rules, bad.line()


def test_drc_catches_missing_taps_in_the_block(block, tmp_path):
    """Without the TAP cells the latch-up and well-tap rules of drc(full) fire: the taps are what makes it clean."""
    rec, out = block

    def no_taps(ly, top):
        for inst in [i for i in top.each_inst() if i.cell.name == "TAP"]:
            inst.delete()
    bad = _drc(_damaged(out / f"{TOP}.gds", tmp_path / "notaps.gds", no_taps), tmp_path)
    assert any(("LU.2" in r or "LU.3" in r or "nwell.4" in r) for r in bad.magic.rules), bad.line()


def test_lvs_catches_an_open_in_the_block(block, tmp_path):
    rec, out = block
    assert rec["details"]["lvs"]["ok"]

    def open_via1(ly, top):   # every routed met1-met2 via removed
        for inst in [i for i in top.each_inst() if i.cell.name.startswith("VIA_M1M2")]:
            inst.delete()
    bad = _damaged(out / f"{TOP}.gds", tmp_path / "open.gds", open_via1)
    netlist = sorted((ROOT / "build" / LIB / "netlist").glob("*.spice"))
    res = block_lvs(bad, out / f"{TOP}_routed_pwr.v", netlist, tmp_path)
    assert not res["ok"] and res["final"] != "Circuits match uniquely."
