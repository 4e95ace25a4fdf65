"""Default placement, pinned with coordinates computed by hand from the rules.

Every case is an xschem schematic in tests/cases/place/ netlisted by xschem. All devices are
nfet_01v8 W=0.42 L=0.15 per finger. One finger is one contacted gate pitch wide:
licon 0.17/2 + licon.11sc 0.05 + L/2 0.075 on each side = 0.42 um (4200 A). The n band is
1.19 um tall (11900 A), so a stack of k devices is k * 11900 A tall.
"""
import pytest

from conftest import CASES, needs
from lucar.errors import HookError, PlacementError
from lucar.flow import Options, build_layout, run_flow
from lucar.schematic.xschem import netlist_schematic

pytestmark = needs["xschem"]

W, H = 4200, 11900


def place(tmp_path, case, hooks=None, **opts):
    spice = netlist_schematic(CASES / "place" / f"{case}.sch", tmp_path / "netlist")
    o = Options(build_dir=tmp_path / "build", **opts)
    layout = build_layout(spice, "T", case, o)
    run_flow(layout, hooks, o)
    return {i.name: (i.x, i.y) for i in layout.instances}, layout


def test_one_group_stacks_upward_without_gap(tmp_path):
    pos, _ = place(tmp_path, "stack")
    assert pos == {"XMA1": (0, 0), "XMA2": (0, H), "XMA3": (0, 2 * H)}


def test_groups_in_name_order_step_right(tmp_path):
    pos, _ = place(tmp_path, "groups")
    assert pos == {"XMA1": (0, 0), "XMA2": (0, H), "XMB1": (W, 0), "XMC1": (2 * W, 0)}


def test_natural_order_puts_2_before_10(tmp_path):
    pos, layout = place(tmp_path, "natural")
    assert pos == {"XMA1": (0, 0), "XMA2": (0, H), "XMA10": (0, 2 * H)}
    assert [i.name for i in layout.group("MA")] == ["XMA1", "XMA2", "XMA10"]


def test_one_x_space_for_every_gap(tmp_path):
    pos, _ = place(tmp_path, "groups", xspace=[1000])
    assert pos["XMB1"] == (W + 1000, 0)
    assert pos["XMC1"] == (W + 1000 + W + 1000, 0)


def test_x_space_per_gap(tmp_path):
    pos, _ = place(tmp_path, "groups", xspace=[1000, 2500])
    assert pos["XMB1"] == (4200 + 1000, 0)            # 5200
    assert pos["XMC1"] == (5200 + 4200 + 2500, 0)     # 11900


def test_wrong_number_of_x_spaces_is_an_error(tmp_path):
    with pytest.raises(PlacementError, match="3 x spacings given for 2 gaps"):
        place(tmp_path, "groups", xspace=[100, 200, 300])


def test_new_group_steps_past_the_widest_instance(tmp_path):
    pos, _ = place(tmp_path, "widest", xspace=[500])
    # MA1 has two fingers (8400 A wide), MA2 one: MB starts right of the wider one.
    assert pos == {"XMA1": (0, 0), "XMA2": (0, H), "XMB1": (8400 + 500, 0)}


def test_one_group_break_with_y_space(tmp_path):
    # groups MA (2 stacked), MB, MC, MD; break after group 1 (MB)
    pos, _ = place(tmp_path, "four", gbreak=[1], yspace=3000, xspace=[700])
    row2 = 2 * H + 3000                                 # above the tallest stack (MA) + y space
    assert pos == {"XMA1": (0, 0), "XMA2": (0, H), "XMB1": (W + 700, 0),
                   "XMC1": (0, row2), "XMD1": (W + 700, row2)}


def test_two_group_breaks(tmp_path):
    pos, _ = place(tmp_path, "four", gbreak=[0, 2], yspace=1000)
    row2 = 2 * H + 1000          # MA alone in row 1
    row3 = row2 + H + 1000       # MB, MC in row 2
    assert pos == {"XMA1": (0, 0), "XMA2": (0, H), "XMB1": (0, row2), "XMC1": (W, row2), "XMD1": (0, row3)}


def test_group_break_out_of_range(tmp_path):
    with pytest.raises(PlacementError, match="group break 3"):
        place(tmp_path, "four", gbreak=[3])


def test_instance_without_group_prefix_forms_the_empty_group_first(tmp_path):
    pos, layout = place(tmp_path, "noprefix")
    assert {i.name: i.group for i in layout.instances} == {"XMA1": "MA", "XM1": "M", "XM2": "M"}
    assert pos == {"XM1": (0, 0), "XM2": (0, H), "XMA1": (W, 0)}


def test_off_grid_spacing_is_an_error(tmp_path):
    with pytest.raises(PlacementError, match="off the 50 A grid"):
        place(tmp_path, "groups", xspace=[1234])


def test_hooks_run_in_order_around_the_default_steps(tmp_path):
    hooks = tmp_path / "hooks.py"
    hooks.write_text("".join(f"def {h}(layout):\n    layout.trace.append('{h}:ran')\n" for h in
                             ("afterPaint", "beforePlace", "afterRoute", "afterPlace", "beforePaint", "beforeRoute")))
    _, layout = place(tmp_path, "groups", hooks=hooks)
    steps = [s for s in layout.trace if not s.endswith(":ran")]
    ran = [s[:-4] for s in layout.trace if s.endswith(":ran")]
    assert steps == ["beforePlace", "place", "afterPlace", "beforeRoute", "route", "afterRoute",
                     "beforePaint", "paint", "afterPaint", "ports"]
    assert ran == ["beforePlace", "afterPlace", "beforeRoute", "afterRoute", "beforePaint", "afterPaint"]


def test_hook_moves_a_group(tmp_path):
    hooks = tmp_path / "hooks.py"
    hooks.write_text("def afterPlace(layout):\n    layout.move_group('MB', 2000, 500)\n")
    pos, _ = place(tmp_path, "groups", hooks=hooks)
    assert pos["XMB1"] == (W + 2000, 500)
    assert pos["XMC1"] == (2 * W, 0)


def test_before_place_sets_policy(tmp_path):
    hooks = tmp_path / "hooks.py"
    hooks.write_text("def beforePlace(layout):\n    layout.place_xspace = [1500]\n")
    pos, _ = place(tmp_path, "groups", hooks=hooks)
    assert pos["XMC1"] == (2 * (W + 1500), 0)


def test_hook_error_names_cell_and_hook(tmp_path):
    hooks = tmp_path / "hooks.py"
    hooks.write_text("def beforeRoute(layout):\n    layout.route('nosuch')\n")
    with pytest.raises(HookError, match="cell groups: hook beforeRoute failed.*nosuch"):
        place(tmp_path, "groups", hooks=hooks)
    assert not (tmp_path / "build" / "T" / "groups.mag").exists()


def test_sibling_loads_another_cells_hooks_and_names_a_missing_one(tmp_path):
    from lucar.hooks import sibling
    (tmp_path / "A_1.py").write_text("def beforePlace(layout):\n    layout.place_yspace = 7\n")
    (tmp_path / "B_1.py").write_text("")
    assert sibling(str(tmp_path / "B_1.py"), "A_1").beforePlace is not None
    with pytest.raises(HookError, match="B_1.*no C_1.py"):
        sibling(str(tmp_path / "B_1.py"), "C_1")
