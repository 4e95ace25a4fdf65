"""Where the kit and the flow lie (lucar.checks.kit): the README's defaults, and that every tool Lucar runs is given
them. The kit's sky130A.magicrc reads $PDK_ROOT from the environment (else ~/.ciel) and the platform's config.tcl
$FLOW_HOME, so a default applied to Lucar's paths alone sent Magic to ~/.ciel (issue 27, case c-pdkroot-unset:
tests/test_case_pdkroot_unset.py)."""
import ast
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, needs, unexport_kit
from lucar.checks import kit

README = (ROOT / "README.md").read_text()


@pytest.fixture
def bare(monkeypatch):
    return unexport_kit(monkeypatch)


def test_the_readme_states_the_defaults_lucar_uses():
    assert re.search(r"`\$PDK_ROOT` \(default `([^`]+)`", README).group(1) == kit.DEFAULT_PDK_ROOT
    assert re.search(r"`PDK` \(default `([^`]+)`", README).group(1) == kit.DEFAULT_PDK
    assert re.search(r"`\$FLOW_HOME` \(default `([^`]+)`", README).group(1) == kit.DEFAULT_FLOW_HOME


def test_unset_or_empty_means_the_default(bare):
    assert str(kit.pdk_root()) == "/opt/pdk" and kit.pdk() == "sky130A" and str(kit.flow_home()) == "/opt/orfs/flow"
    bare.setenv("PDK_ROOT", "")
    bare.setenv("FLOW_HOME", "")
    assert str(kit.pdk_root()) == "/opt/pdk" and str(kit.flow_home()) == "/opt/orfs/flow"
    assert kit.magicrc() == kit.pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def test_a_set_variable_is_followed(bare, tmp_path):
    bare.setenv("PDK_ROOT", str(tmp_path))
    bare.setenv("FLOW_HOME", str(tmp_path / "flow"))
    assert kit.pdk_root() == tmp_path and kit.flow_home() == tmp_path / "flow"
    assert kit.magicrc() == tmp_path / "sky130A/libs.tech/magic/sky130A.magicrc"


def test_every_tool_gets_the_values_lucar_uses(bare, tmp_path):
    env = kit.tool_env()
    assert (env["PDK_ROOT"], env["PDK"], env["FLOW_HOME"]) == ("/opt/pdk", "sky130A", "/opt/orfs/flow")
    bare.setenv("PDK_ROOT", str(tmp_path))
    assert kit.tool_env()["PDK_ROOT"] == str(tmp_path)
    # a fixed base (the R+C extraction's) gets them too, and the extras
    env = kit.tool_env({"PATH": "/usr/bin"}, THREADS="2")
    assert env == {"PATH": "/usr/bin", "PDK_ROOT": str(tmp_path), "PDK": "sky130A", "FLOW_HOME": "/opt/orfs/flow",
                   "THREADS": "2"}


def test_a_missing_kit_file_is_named_with_where_the_kit_was_looked_for(bare, tmp_path):
    with pytest.raises(kit.KitError, match=r"no /nowhere/x \(PDK_ROOT unset: default /opt/pdk, PDK=sky130A\)"):
        kit.require(Path("/nowhere/x"))
    bare.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=rf"no {tmp_path}/sky130A/libs.tech/magic/sky130A.magicrc "
                                           rf"\(PDK_ROOT={tmp_path}, PDK=sky130A\)"):
        kit.magic_argv("x.tcl")


def _tool_runs_without_env(text: str) -> list[int]:
    """Lines of subprocess calls that do not pass env=."""
    return [n.lineno for n in ast.walk(ast.parse(text))
            if isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute)
            and n.func.attr in ("run", "Popen", "call", "check_call", "check_output")
            and isinstance(n.func.value, ast.Name) and n.func.value.id == "subprocess"
            and not any(k.arg == "env" for k in n.keywords)]


def test_every_tool_run_of_lucar_passes_the_environment():
    missing = [f"{f.relative_to(ROOT)}:{line}" for f in sorted((ROOT / "lucar").rglob("*.py"))
               for line in _tool_runs_without_env(f.read_text())]
    assert not missing, f"tool runs without env=tool_env(): {missing}"
    # the scan itself: a run without env is found, one with it is not
    assert _tool_runs_without_env("import subprocess\nsubprocess.run(['magic'])\n"
                                  "subprocess.run(['magic'], env={})\nsubprocess.Popen(['x'])\n") == [2, 4]


@needs["magic"]
def test_magic_finds_the_tech_with_pdk_root_unset_and_a_home_without_ciel(bare, tmp_path):
    """Magic as Lucar runs it, from an environment without PDK_ROOT and a HOME without ~/.ciel: the kit's tech."""
    (tmp_path / "home").mkdir()
    bare.setenv("HOME", str(tmp_path / "home"))
    (tmp_path / "t.tcl").write_text(kit.MAGIC_PRELUDE + 'puts "TECH [tech name]"\nquit -noprompt\n')
    out = subprocess.run(kit.magic_argv(tmp_path / "t.tcl"), cwd=tmp_path, env=kit.tool_env(), capture_output=True,
                         text=True, timeout=120)
    assert "TECH sky130A" in out.stdout and ".ciel" not in out.stdout + out.stderr, out.stdout[-1500:]
    # the other side: the same run with the environment the tool got before (PDK_ROOT not exported) misses the kit
    old = subprocess.run(kit.magic_argv(tmp_path / "t.tcl"), cwd=tmp_path, env=dict(os.environ),
                         capture_output=True, text=True, timeout=120)
    assert "TECH sky130A" not in old.stdout and ".ciel" in old.stdout + old.stderr


def test_the_extraction_environment_is_the_same_with_pdk_root_unset_or_exported(bare, tmp_path):
    """Magic's R+C extraction runs in a fixed environment, whose size moves its addresses and so its netlist:
    PDK_ROOT unset must give the environment that PDK_ROOT exported to its default gives, byte for byte."""
    from lucar.checks.pex import fixed_environment
    unset = fixed_environment(tmp_path)
    bare.setenv("PDK_ROOT", "/opt/pdk")
    bare.setenv("PDK", "sky130A")
    assert list(fixed_environment(tmp_path).items()) == list(unset.items())
    assert unset["PDK_ROOT"] == "/opt/pdk" and unset["PDK"] == "sky130A"
    bare.setenv("PDK_ROOT", str(tmp_path))
    assert fixed_environment(tmp_path)["PDK_ROOT"] == str(tmp_path)
