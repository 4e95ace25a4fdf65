import time

import pytest

from lucar.checks.connectivity import ConnectivityReport, Open, Short, check_connectivity
from lucar.geometry import Rect
from lucar.tech import load_tech


@pytest.fixture(scope="module")
def tech():
    return load_tech()


def check(tech, *rects):
    return check_connectivity(rects, tech, cell="T")


def test_clean_two_nets(tech):
    rep = check(tech,
                Rect("locali", 0, 0, 1700, 5000, "A"),
                Rect("viali", 0, 3000, 1700, 4700),
                Rect("metal1", -300, 3000, 5000, 4700, "A"),
                Rect("locali", 4000, 0, 5700, 2500, "Y"))
    assert rep.ok and rep.format() == ""


def test_overlap_short(tech):
    rep = check(tech, Rect("locali", 0, 0, 1700, 5000, "A"), Rect("locali", 1000, 2000, 3000, 4000, "Y"))
    # overlap is x 1000..1700, y 2000..4000
    assert rep.shorts == [Short("A", "Y", "locali", 1350, 3000)]
    assert not rep.ok
    assert rep.format() == "T: short between A and Y on locali at (0.135, 0.300) um"


def test_short_through_contact(tech):
    rep = check(tech,
                Rect("metal1", 0, 0, 5000, 1700, "A"),
                Rect("viali", 1000, 0, 2700, 1700),
                Rect("locali", 1000, -500, 2700, 3000, "Y"))
    # the path leaves met1 A into the via: their overlap is x 1000..2700, y 0..1700
    assert rep.shorts == [Short("A", "Y", "viali", 1850, 850)]


def test_contact_needs_both_layers(tech):
    # viali on locali only, metal1 elsewhere: no short
    rep = check(tech,
                Rect("metal1", 0, 0, 5000, 1700, "A"),
                Rect("viali", 1000, 3000, 2700, 4700),
                Rect("locali", 1000, 2500, 2700, 5000, "Y"))
    assert rep.ok


def test_edge_abut_joins_corner_does_not(tech):
    a = Rect("locali", 0, 0, 1000, 1000, "A")
    rep = check(tech, a, Rect("locali", 1000, 0, 2000, 1000, "Y"))
    assert rep.shorts == [Short("A", "Y", "locali", 1000, 500)]
    assert check(tech, a, Rect("locali", 1000, 1000, 2000, 2000, "Y")).ok


def test_different_layers_do_not_join_without_contact(tech):
    assert check(tech, Rect("locali", 0, 0, 1000, 1000, "A"), Rect("metal1", 0, 0, 1000, 1000, "Y")).ok


def test_open_and_fix(tech):
    pieces = [Rect("locali", 0, 0, 1700, 1000, "Y"), Rect("locali", 5000, 0, 6700, 1000, "Y")]
    rep = check(tech, *pieces)
    assert rep.opens == [Open("Y", (("locali", 850, 500), ("locali", 5850, 500)))]
    assert rep.format() == "T: open: net Y in 2 pieces at locali (0.085, 0.050), locali (0.585, 0.050) um"
    fixed = check(tech, *pieces,
                  Rect("metal1", 0, 0, 6700, 1700),
                  Rect("viali", 0, 0, 1700, 1000),
                  Rect("viali", 5000, 0, 6700, 1000))
    assert fixed.ok


def test_gate_layer_does_not_join(tech):
    rep = check(tech,
                Rect("ndiff", 0, 0, 1000, 1000, "A"),
                Rect("scnmos", 1000, 0, 2500, 1000),
                Rect("ndiff", 2500, 0, 3500, 1000, "Y"),
                Rect("poly", 1000, -500, 2500, 1500, "G"))
    assert rep.ok


def test_diff_contact_joins(tech):
    rep = check(tech,
                Rect("ndiff", 0, 0, 3000, 3000, "A"),
                Rect("ndiffc", 500, 500, 2200, 2200),
                Rect("locali", 500, 500, 2200, 4000, "Y"))
    assert rep.shorts == [Short("A", "Y", "ndiffc", 1350, 1350)]


def test_untagged_bridge_shorts(tech):
    rep = check(tech,
                Rect("locali", 0, 0, 1000, 1000, "A"),
                Rect("locali", 1000, 0, 3000, 1000),
                Rect("locali", 3000, 0, 4000, 1000, "Y"))
    assert rep.shorts == [Short("A", "Y", "locali", 1000, 500)]


def test_three_nets_pairs_sorted(tech):
    rep = check(tech,
                Rect("locali", 0, 0, 1000, 1000, "C"),
                Rect("locali", 1000, 0, 2000, 1000, "A"),
                Rect("locali", 2000, 0, 3000, 1000, "B"))
    assert [(s.net_a, s.net_b) for s in rep.shorts] == [("A", "B"), ("A", "C"), ("B", "C")]
    assert rep.shorts[0] == Short("A", "B", "locali", 2000, 500)
    # B and C only meet through A: the shortest path B -> A -> C leaves B at its edge with A, x = 2000
    assert rep.shorts[2] == Short("B", "C", "locali", 2000, 500)


def test_empty():
    assert check_connectivity([], load_tech()) == ConnectivityReport()


def test_performance_grid(tech):
    # 250 rows x 200 abutting locali squares per row, one net per row, plus a met1 strap per row
    rects = []
    for row in range(250):
        y = row * 3000
        rects += [Rect("locali", c * 1000, y, c * 1000 + 1000, y + 1700, f"n{row}") for c in range(200)]
        rects.append(Rect("metal1", 0, y, 200000, y + 1700, f"n{row}"))
        rects.append(Rect("viali", 0, y, 1700, y + 1700))
    assert len(rects) >= 50000
    t = time.perf_counter()
    rep = check_connectivity(rects, tech)
    assert time.perf_counter() - t < 20
    assert rep.ok


def test_met2_joins_met1_islands_through_via1_and_a_missing_via_opens(tech):
    from lucar.route.router import cut_array
    shapes = [Rect("metal1", 0, 0, 6400, 2600, "A"), Rect("metal1", 20000, 0, 26400, 2600, "A"),
              Rect("metal2", 0, 0, 26400, 2600, "A")]
    vias = [c for x in (3200, 23200) for c in cut_array(tech, "via1", x, 1300, False, "A")[0]]
    assert check(tech, *shapes, *vias).ok
    rep = check(tech, *shapes, *vias[:2])
    assert [o.net for o in rep.opens] == ["A"] and len(rep.opens[0].islands) == 2


def test_joined_groups_are_one_node_and_still_short(tech):
    """A subcell's pin shapes join inside it: passed as one group they are one node, not an open; a shape of
    another net touching one of them is still a short."""
    pin = [Rect("locali", 0, 0, 1700, 1700, "A"), Rect("metal1", 5000, 0, 7000, 2300, "A")]
    assert [o.net for o in check_connectivity(pin, tech).opens] == ["A"]
    assert check_connectivity([], tech, joined=[pin]).ok
    touching = [Rect("metal1", 7000, 0, 9000, 2300, "B")]
    rep = check_connectivity(touching, tech, joined=[pin])
    assert [(s.net_a, s.net_b) for s in rep.shorts] == [("A", "B")]
