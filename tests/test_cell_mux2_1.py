"""MUX2_1's pin access: every signal pin lands on a site centre, and round each input's landing the cell's other
met1 keeps met1.2 from the via1 pad a block router stacks on the landing's mcon (met1 closer than that left the
detailed router with spacing faults). With plain arrays in place of its short ones, A1 loses its landing."""
import json
import shutil

import pytest

from conftest import ROOT, needs, with_tap
from lucar.flow import Options, sch2mag
from lucar.geometry import Rect
from lucar.pins import _gap

pytestmark = [needs["xschem"]]

LIB, CELL = "lucar_sc", "MUX2_1"


def build_copy(tmp_path, extra_hook=""):
    d = tmp_path / "design" / LIB
    d.mkdir(parents=True)
    src = ROOT / "design" / LIB
    for f in (f"{CELL}.sch", f"{CELL}.toml", "cells.toml"):
        shutil.copy(src / f, d)
    (d / f"{CELL}.py").write_text((src / f"{CELL}.py").read_text() + extra_hook)
    res = sch2mag(LIB, CELL, Options(design_dir=tmp_path / "design", build_dir=with_tap(tmp_path / "b")))
    return res, json.loads(res.record.read_text())


def via1_pads(tech, x, y):
    """The met1 of a via1 on (x, y), in either orientation (via.5a on one axis, via.4a on the other)."""
    h, lo, hi = tech.rule("via.1a") // 2, tech.rule("via.4a"), tech.rule("via.5a")
    return [Rect("metal1", x - h - hi, y - h - lo, x + h + hi, y + h + lo),
            Rect("metal1", x - h - lo, y - h - hi, x + h + lo, y + h + hi)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_copy(tmp_path_factory.mktemp("mux"))


def test_every_pin_lands_on_a_site_centre(built, tech):
    res, rec = built
    assert rec["unreachable_pins"] == []
    site = tech.row["site_width"]
    ports = {p.name: p.rect for p in res.layout.port_shapes if p.use == "signal"}
    assert set(ports) == {"A0", "A1", "S", "X"}
    for r in ports.values():
        assert r.layer == "locali" and (r.centre[0] - site // 2) % site == 0, r


def via1_clear(layout, tech, pin):
    port = next(p.rect for p in layout.port_shapes if p.name == pin)
    others = [s for s in layout.all_shapes() if s.layer == "metal1" and s.net != pin]
    return max(min(_gap(pad, o) for o in others) for pad in via1_pads(tech, *port.centre)) >= tech.rule("met1.2")


def test_a_stacked_via1_on_each_input_landing_keeps_met1_2(built, tech):
    res, _ = built
    for pin in ("A0", "A1", "S"):
        assert via1_clear(res.layout, tech, pin), pin


def test_plain_arrays_shut_out_a1(tmp_path):
    hook = ("\n_route = beforeRoute\n"
            "def beforeRoute(layout):\n"
            "    _route(layout)\n"
            "    from dataclasses import replace\n"
            "    layout.route_requests = [replace(r, array='vertical' if r.array == 'short' else r.array)\n"
            "                             for r in layout.route_requests]\n")
    _, rec = build_copy(tmp_path, hook)
    assert rec["unreachable_pins"] == ["A1"]
