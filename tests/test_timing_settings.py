"""The timing settings the flows use (SDC, derates, the Liberty's max_transition and max_capacitance, the corner and
RC of each timed result) against the README's table "Timing settings of the flows" (issue 29).

Each value is read from the file the flow reads (the SDC, the Tcl, the Liberty, the module constants by `ast`, not by
import, so a damaged copy of the tree can be read the same way) and must be the README's cell word for word. The
max_capacitance rule is recomputed for every output pin with the independent bench's Liberty reader."""
from __future__ import annotations

import ast
import os
import re
import shutil
from pathlib import Path

import pytest

import liberty_bench as B
from conftest import ROOT, table_rows
from kit_bench import HD

ORFS_PLATFORM = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow") / "platforms" / "sky130hd"   # README default
CORNER_LIBS = {"tt": "lucar_sc__tt_025C_1v80.lib", "ss": "lucar_sc__ss_100C_1v60.lib"}
HD_LIBS = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
MAX_CAP_RULE = ("per output pin: the largest load at which no arc's transition passes max_transition for an input "
                "slew up to max_transition, at most the grid's largest load")


def readme_table(text: str) -> dict[str, str]:
    """setting -> value of the README's "Timing settings of the flows" table."""
    section = text[text.index("## Timing settings of the flows"):].split("\n## ")[0]
    return {cols[0]: cols[1] for cols in table_rows(section.splitlines(), 3)}


def constant(py: Path, name: str):
    """A module-level constant of a Python file, read with ast."""
    for node in ast.parse(py.read_text()).body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == name for t in node.targets):
            return ast.literal_eval(node.value)
    raise KeyError(f"{py}: no constant {name}")


def sdc_settings(sdc: str) -> tuple[str, str]:
    """(clock, input and output delay) of a combinational block's SDC, in the README's words."""
    clocks = re.findall(r"^create_clock\s+(.*)$", sdc, re.M)
    assert len(clocks) == 1, clocks
    name = re.search(r"-name\s+(\S+)", clocks[0]).group(1)
    period = float(re.search(r"-period\s+(\S+)", clocks[0]).group(1))
    kind = "virtual" if "[get_ports" not in clocks[0] and "[get_pins" not in clocks[0] else "on a port"
    delays = {}
    for what, ports in (("input", "all_inputs"), ("output", "all_outputs")):
        found = re.findall(rf"^set_{what}_delay\s+(\S+)\s+-clock\s+{re.escape(name)}\s+\[{ports}\]\s*$", sdc, re.M)
        others = re.findall(rf"^set_{what}_delay\b.*$", sdc, re.M)
        assert len(found) == 1 == len(others), (what, others)
        delays[what] = float(found[0])
    return (f"{kind} `{name}`, period {period:g} ns",
            f"{delays['input']:g} ns on every input, {delays['output']:g} ns on every output")


def derates(root: Path, orfs_platform: Path) -> str:
    """'none', or where a derate is set: any set_timing_derate in the flows' Tcl, SDC and Python, or ORFS's
    platform derate.tcl (ORFS's load.tcl sources it when it exists)."""
    where = []
    files = [*root.glob("blocks/*"), *root.glob("platform/lucar_sc/*"), *root.rglob("lucar/**/*.py"),
             *orfs_platform.glob("*.tcl"), *orfs_platform.glob("*.sdc")]
    for f in sorted(p for p in files if p.is_file()):
        if "set_timing_derate" in f.read_text(errors="replace"):
            where.append(str(f))
    if (orfs_platform / "derate.tcl").exists():
        where.append(str(orfs_platform / "derate.tcl"))
    return "none" if not where else "set in " + ", ".join(where)


def lib_limits(lib: B.Group) -> tuple[set[float], dict[tuple[str, str], float]]:
    """(every max_transition of the library: its default and its input pins'), {(cell, output): max_capacitance}."""
    trans = {float(lib.attrs["default_max_transition"])}
    caps = {}
    for cell in lib.sub("cell"):
        for p in cell.sub("pin"):
            if p.attrs.get("direction") == "input":
                trans.add(float(p.attrs["max_transition"]))
            elif p.attrs.get("direction") == "output" and p.sub("timing"):
                caps[(cell.name, p.name)] = float(p.attrs["max_capacitance"])
    return trans, caps


def transition_limit_load(pin: B.Group, limit: float) -> float:
    """The README's rule, from the tables alone: the largest load (linear between grid loads) at which no
    transition table of the pin exceeds `limit` for an input slew up to `limit`, at most the largest grid load."""
    tabs = [B.table(g) for t in pin.sub("timing") for g in t.groups if g.kind.endswith("_transition")]
    loads = tabs[0].index_2
    slews = [s for s in tabs[0].index_1 if s < limit] + [limit]
    best = loads[-1]
    for tab in tabs:
        for s in slews:
            row = [tab.at(s, c) for c in loads]
            assert row[0] <= limit, f"{pin.name}: {row[0]} ns at the smallest load"
            j = next((j for j in range(1, len(loads)) if row[j] > limit), None)
            if j is not None:
                best = min(best, loads[j - 1] + (limit - row[j - 1]) * (loads[j] - loads[j - 1]) / (row[j] - row[j - 1]))
    return best


def settings(root: Path, orfs_platform: Path = ORFS_PLATFORM) -> dict[str, str]:
    """The table's values as the files under `root` give them."""
    out = {}
    out["block clock"], out["block input and output delay"] = sdc_settings((root / "blocks/block.sdc").read_text())
    hd = root / "lucar/hd_reference.py"
    orfs_sdc = constant(hd, "ORFS_SDC").format(period=constant(hd, "ORFS_PERIOD_NS"))
    out["hd reference clock (ORFS)"], out["hd reference input and output delay"] = sdc_settings(orfs_sdc)
    out["timing derates"] = derates(root, orfs_platform)
    trans = {}
    for corner, name in CORNER_LIBS.items():
        lib = B.parse_liberty((root / "views/lib" / name).read_text())
        t, caps = lib_limits(lib)
        assert len(t) == 1, f"{name}: max_transition {sorted(t)}: one value per corner"
        trans[corner] = t.pop()
        rule = {(c, o): transition_limit_load(lib.one("cell", c).one("pin", o), trans[corner]) for c, o in caps}
        wrong = [f"{c}/{o}: {v} pF, rule {rule[(c, o)]:.7f}" for (c, o), v in caps.items()
                 if abs(v - rule[(c, o)]) > 2e-7]
        if wrong:
            out["max_capacitance"] = f"{corner}: not the rule: " + "; ".join(wrong)
    out["max_transition"] = ", ".join(f"{v:g} ns at {c}" for c, v in trans.items())
    out.setdefault("max_capacitance", MAX_CAP_RULE)
    # the block's worst path: the Liberty corner OpenSTA reads, and the RC its platform's setRC.tcl sources
    corner = constant(root / "lucar/block.py", "STA_CORNER")
    flow = (root / "blocks/flow.tcl").read_text()
    assert re.search(r"source \$::env\(PLATFORM_DIR\)/setRC\.tcl\s.*estimate_parasitics", flow, re.S), \
        "blocks/flow.tcl: setRC.tcl must be read before the parasitics are estimated"
    rc = re.findall(r"^source\s+\$::env\(FLOW_HOME\)/platforms/(\w+)/setRC\.tcl\s*$",
                    (root / "platform/lucar_sc/setRC.tcl").read_text(), re.M)
    out["block worst path: corner and RC"] = f"{corner} with {' and '.join(f'{p} setRC.tcl' for p in rc) or 'no RC'}"
    # the cells' and macros' delays: the committed corners, on Magic's R+C extraction (pex.rc_commands)
    committed = constant(root / "lucar/characterize/corners.py", "COMMITTED")
    magic_rc = "extresist all" in (root / "lucar/checks/pex.py").read_text()
    rc_words = "Magic R+C extraction" if magic_rc else "no R+C extraction"
    # make sim keeps its own corner list (lucar/checks/sim.py); the re-simulation takes the Liberty's
    sim_corners = tuple(re.findall(r'Corner\("(\w+)"', (root / "lucar/checks/sim.py").read_text()))
    cell_corners = committed if sim_corners == committed else committed + sim_corners
    out["Liberty, `make sim`, re-simulation: corners and RC"] = f"{' and '.join(cell_corners)} with {rc_words}"
    macro = (root / "lucar/macro_report.py").read_text()
    uses = "COMMITTED" in macro and "extract_macro" in macro
    out["macro carry delay: corners and RC"] = (f"{' and '.join(committed)} with {rc_words}" if uses
                                                else "not the committed corners on an R+C extraction")
    return out


def mismatches(root: Path, readme: str, orfs_platform: Path = ORFS_PLATFORM) -> dict[str, str]:
    """setting -> what differs, for every row where the README and the files disagree."""
    want, got = readme_table(readme), settings(root, orfs_platform)
    return {k: f"README {want.get(k)!r}, flows {got.get(k)!r}" for k in sorted(set(want) | set(got))
            if want.get(k) != got.get(k)}


def test_the_flows_use_what_the_readme_states():
    bad = mismatches(ROOT, (ROOT / "README.md").read_text())
    assert not bad, "\n".join(f"{k}: {v}" for k, v in bad.items())


def test_max_transition_is_the_kits_own_limit():
    """max_transition at each corner is hd's default_max_transition there (the tables reach further)."""
    for corner, name in HD_LIBS.items():
        hd = re.search(r"default_max_transition\s*:\s*([\d.]+)", (HD / "lib" / name).read_text()[:20000])
        ours, _ = lib_limits(B.parse_liberty((ROOT / "views/lib" / CORNER_LIBS[corner]).read_text()))
        assert ours == {float(hd.group(1))}, (corner, ours, hd.group(1))


# ---- damaged copies ------------------------------------------------------------------------------------------------

@pytest.fixture
def tree(tmp_path) -> Path:
    """A copy of what settings() reads."""
    for rel in ("blocks", "platform", "lucar", "views/lib"):
        shutil.copytree(ROOT / rel, tmp_path / rel, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "README.md", tmp_path / "README.md")
    return tmp_path


def _edit(path: Path, old: str, new: str, count: int = 1) -> None:
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("damage, row", [
    (("blocks/block.sdc", "-period 5", "-period 4.5"), "block clock"),
    (("blocks/block.sdc", "set_output_delay 0", "set_output_delay 0.5"), "block input and output delay"),
    (("lucar/hd_reference.py", "ORFS_PERIOD_NS = 10", "ORFS_PERIOD_NS = 8"), "hd reference clock (ORFS)"),
    (("blocks/flow.tcl", "read_sdc", "set_timing_derate -late 1.05\n  read_sdc"), "timing derates"),
    (("lucar/block.py", 'STA_CORNER = "tt_025C_1v80"', 'STA_CORNER = "ss_100C_1v60"'),
     "block worst path: corner and RC"),
    (("platform/lucar_sc/setRC.tcl", "source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl", "# none"),
     "block worst path: corner and RC"),
    (("lucar/characterize/corners.py", 'COMMITTED = ("tt", "ss")', 'COMMITTED = ("tt",)'),
     "Liberty, `make sim`, re-simulation: corners and RC|macro carry delay: corners and RC"),
    (("lucar/checks/sim.py", 'Corner("ss", 1.60, 100.0)', 'Corner("ff", 1.95, -40.0)'),
     "Liberty, `make sim`, re-simulation: corners and RC"),
])
def test_a_changed_flow_setting_fails(tree, damage, row):
    assert not mismatches(tree, (tree / "README.md").read_text())
    _edit(tree / damage[0], damage[1], damage[2])
    bad = mismatches(tree, (tree / "README.md").read_text())
    assert set(bad) == set(row.split("|")), bad


def test_a_derate_in_the_orfs_platform_fails(tree, tmp_path):
    plat = tmp_path / "sky130hd"
    plat.mkdir()
    assert not mismatches(tree, (tree / "README.md").read_text(), plat)
    (plat / "derate.tcl").write_text("set_timing_derate -early 0.95\n")
    assert set(mismatches(tree, (tree / "README.md").read_text(), plat)) == {"timing derates"}


@pytest.mark.parametrize("scale", [2.0, 0.5, 1.01])
def test_a_max_capacitance_off_the_rule_fails(tree, scale):
    """INV_1's Y limit doubled, halved, or 1 % over where its transition reaches max_transition."""
    lib = tree / "views/lib" / CORNER_LIBS["tt"]
    text = lib.read_text()
    at = text.index('cell ("INV_1")')
    m = re.compile(r"max_capacitance : ([\d.]+);").search(text, at)
    lib.write_text(text[:m.start(1)] + f"{float(m.group(1)) * scale:.7f}" + text[m.end(1):])
    bad = mismatches(tree, (tree / "README.md").read_text())
    assert set(bad) == {"max_capacitance"} and "INV_1/Y" in bad["max_capacitance"], bad


def test_a_max_transition_off_the_kit_fails(tree):
    lib = tree / "views/lib" / CORNER_LIBS["ss"]
    _edit(lib, "max_transition : 1.5000;", "max_transition : 5.0000;", count=-1)
    bad = mismatches(tree, (tree / "README.md").read_text())
    assert "max_transition" in bad, bad


def test_an_edited_readme_row_fails(tree):
    _edit(tree / "README.md", "| virtual `vclk`, period 5 ns |", "| virtual `vclk`, period 10 ns |")
    assert set(mismatches(tree, (tree / "README.md").read_text())) == {"block clock"}
