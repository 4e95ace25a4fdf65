from lucar.route.router import cut_array


def test_vertical_2x1_mcon_array_with_table_enclosures(tech):
    cuts, li, m1 = cut_array(tech, "viali", 0, 0, True, "Y")
    # two 0.17 cuts 0.19 apart, centred: y -2650..-950 and 950..2650
    assert [(c.x1, c.y1, c.x2, c.y2) for c in cuts] == [(-850, -2650, 850, -950), (-850, 950, 850, 2650)]
    assert (li.x1, li.y1, li.x2, li.y2) == (-850, -2650, 850, 2650)           # ct.4 = 0
    assert (m1.x1, m1.y1, m1.x2, m1.y2) == (-1150, -3250, 1150, 3250)         # met1.4 0.03 sides, met1.5 0.06 ends


def test_short_2x1_mcon_array_takes_met1_5_on_its_sides(tech):
    cuts, li, m1 = cut_array(tech, "viali", 0, 0, True, "Y", short=True)
    assert [(c.x1, c.y1, c.x2, c.y2) for c in cuts] == [(-850, -2650, 850, -950), (-850, 950, 850, 2650)]
    assert (m1.x1, m1.y1, m1.x2, m1.y2) == (-1450, -2950, 1450, 2950)         # met1.5 0.06 sides, met1.4 0.03 ends


def test_horizontal_1x2_array(tech):
    cuts, _, m1 = cut_array(tech, "via1", 0, 0, False, "Y")
    assert [(c.x1, c.x2) for c in cuts] == [(-2350, -850), (850, 2350)]         # 0.15 cuts, 0.17 apart
    assert (m1.x1, m1.y1, m1.x2, m1.y2) == (-2350 - 850, -750 - 550, 2350 + 850, 750 + 550)


# ---- a terminal's own cut array ------------------------------------------------------------------------------

def _two_terminal_layout(tech):
    from lucar.geometry import Rect
    from lucar.layout.cellview import CellView
    from lucar.layout.instance import Instance
    from lucar.layout.layout import Layout
    column = CellView("col", 1700, 6000, ("P",), (Rect("locali", 0, 0, 1700, 6000, "P"),),
                      access={"P": (Rect("locali", 0, 0, 1700, 6000, "P"),)})
    pad = CellView("pad", 3300, 1700, ("P",), (Rect("locali", 0, 0, 3300, 1700, "P"),),
                   access={"P": (Rect("locali", 0, 0, 3300, 1700, "P"),)})
    insts = [Instance("XA", column, {"P": "n"}, "A", x=0, y=0), Instance("XB", pad, {"P": "n"}, "B", x=20000, y=2000)]
    return Layout("T", tech, ("n",), insts)


def test_terminal_array_and_shift(tech):
    from lucar.route.router import route_request
    ly = _two_terminal_layout(tech)
    ly.route("n", "metal1", track=3000, array="vertical", arrays={("XB", "P"): ("horizontal", 2000)})
    r = route_request(ly, ly.route_requests[0])
    cuts = sorted((c.x1, c.y1, c.x2, c.y2) for c in r.cuts)
    # the column gets the request's upright 2x1 array; the pad a flat 1x2 array centred 0.2 um right of its centre
    assert cuts[:2] == [(0, 350, 1700, 2050), (0, 3950, 1700, 5650)]
    assert cuts[2:] == [(20000 + 1650 + 2000 - 2650 + k * 3600, 2000, 20000 + 1650 + 2000 - 950 + k * 3600, 3700)
                        for k in range(2)]


def test_terminal_array_rejected_off_metal1_or_grid(tech):
    import pytest
    from lucar.errors import PlacementError
    ly = _two_terminal_layout(tech)
    with pytest.raises(PlacementError):
        ly.route("n", "locali", arrays={("XB", "P"): ("horizontal", 0)})
    with pytest.raises(PlacementError):
        ly.route("n", "metal1", arrays={("XB", "P"): ("horizontal", 25)})
    with pytest.raises(PlacementError):
        ly.route("n", "metal1", arrays={("XB", "P"): "sideways"})
