"""Where the kit and the flow lie (lucar.checks.kit): the README's defaults, and that every tool Lucar runs is given
them. The kit's sky130A.magicrc reads $PDK_ROOT from the environment (else ~/.ciel) and the platform's config.tcl
$FLOW_HOME, so a default applied to Lucar's paths alone sent Magic to ~/.ciel (issue 27, case c-pdkroot-unset:
tests/test_case_pdkroot_unset.py).

PDK also picks the rule table, and a kit without one is refused by name, by Lucar, make and the benches alike (issue
29): it was followed into its paths and stopped at the first missing kit file, or mixed with sky130A's rules."""
import ast
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import kit_bench
from conftest import ROOT, make, needs, unexport_kit, with_tap
from lucar import tech as tech_module
from lucar.checks import kit
from lucar.flow import Options
from lucar.tech import TECH_DIR, load_tech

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


def refusal(root: str = "PDK_ROOT unset: default /opt/pdk") -> str:
    """The words a PDK without a rule table is refused with, everywhere; ROOT says where the kit would be."""
    return ("PDK=nokit: Lucar has rule tables only for sky130A (tech/sky130A.toml); set PDK to one of them or unset "
            f"it ({root})")


def no_kit_env(**set_: str) -> dict[str, str]:
    """This environment without PDK_ROOT, PDK and FLOW_HOME, plus `set_`."""
    return {k: v for k, v in os.environ.items() if k not in ("PDK_ROOT", "PDK", "FLOW_HOME")} | set_


def test_a_kit_without_a_rule_table_is_refused_by_name(bare, tmp_path):
    bare.setenv("PDK", "nokit")
    for use in (kit.pdk, lambda: kit.kit_file("libs.tech/magic/nokit.magicrc"), kit.tool_env, kit.magicrc,
                kit.kit_source, load_tech, Options):
        with pytest.raises(kit.KitError) as e:
            use()
        assert str(e.value) == refusal(), use
    bare.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as e:
        kit.tool_env()
    assert str(e.value) == refusal(f"PDK_ROOT={tmp_path}")


@pytest.mark.parametrize("value", ["sky130A", "", None])
def test_the_kit_with_a_rule_table_is_followed_set_empty_or_unset(bare, value):
    if value is not None:
        bare.setenv("PDK", value)
    assert kit.pdk() == "sky130A" and kit.kit_file("x") == Path("/opt/pdk/sky130A/x")
    assert kit.tool_env()["PDK"] == "sky130A"
    assert Options().tech == "sky130A" and load_tech() is load_tech("sky130A")


def test_the_kits_are_the_rule_tables_and_the_rules_follow_the_kit(bare, tmp_path):
    """The kits Lucar knows are the tech/*.toml present when asked, not a list: beside a table named nokit,
    PDK=nokit is a kit, and its table is the one loaded."""
    tables = tmp_path / "tech"
    tables.mkdir()
    for name in ("sky130A", "nokit"):
        shutil.copyfile(TECH_DIR / "sky130A.toml", tables / f"{name}.toml")
    bare.setattr(tech_module, "TECH_DIR", tables)
    assert load_tech().source == str((tables / "sky130A.toml").resolve())
    bare.setenv("PDK", "nokit")
    assert kit.pdk() == "nokit" and Options().tech == "nokit" and kit.kit_file("x") == Path("/opt/pdk/nokit/x")
    assert load_tech().source == str((tables / "nokit.toml").resolve())


def tool_shims(where: Path, log: Path) -> str:
    """A PATH whose first folder has a stand-in for every tool Lucar may run: it logs its name to LOG, then runs
    the real tool (or fails, as a missing one would)."""
    where.mkdir()
    for tool in needs:
        real = shutil.which(tool)
        shim = where / tool
        shim.write_text(f"#!/bin/sh\necho {tool} >> {log}\n" + (f'exec {real} "$@"\n' if real else "exit 127\n"))
        shim.chmod(0o755)
    return f"{where}:{os.environ['PATH']}"


def files(folder: Path) -> dict[str, bytes | None]:
    """Every file under FOLDER with its bytes, and every folder (None): an empty one made is a change too."""
    return {str(p.relative_to(folder)): p.read_bytes() if p.is_file() else None for p in sorted(folder.rglob("*"))}


@needs["xschem"]
@needs["magic"]
def test_sch2mag_refuses_a_kit_without_a_rule_table_before_any_file_or_tool(tmp_path):
    build, log = with_tap(tmp_path / "build"), tmp_path / "tools.log"
    path = tool_shims(tmp_path / "bin", log)
    argv = [sys.executable, "-m", "lucar.cli", "sch2mag", "lucar_sc", "INV_1", "--design", str(ROOT / "design"),
            "--build", str(build)]
    before = files(build)
    run = subprocess.run(argv, cwd=tmp_path, env=no_kit_env(PATH=path, PYTHONPATH=str(ROOT), PDK="nokit"),
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 1 and run.stderr == f"lucar: error: {refusal()}\n" and run.stdout == "", run.stderr
    assert files(build) == before and not log.exists()
    # the other side: the kit Lucar has rules for builds the cell, and the stand-ins see its tools
    run = subprocess.run(argv, cwd=tmp_path, env=no_kit_env(PATH=path, PYTHONPATH=str(ROOT), PDK="sky130A"),
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    assert (build / "lucar_sc" / "INV_1.mag").exists() and {"xschem", "magic"} <= set(log.read_text().split())


MAKE_READS = ("Makefile", "mk", "tech", "lucar", "design", "pyproject.toml")


@pytest.fixture
def tree(tmp_path):
    """A copy of what make reads, as in the working tree, with a build folder holding one file (make clean would
    remove it)."""
    for name in MAKE_READS:
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copyfile(ROOT / name, tmp_path / name)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / ".installed").touch()
    return tmp_path


QUIET = {"PYTHONDONTWRITEBYTECODE": "1"}       # the kit check writes no __pycache__ into the copy


@pytest.mark.parametrize("target", ["all", "cells", "test", "clean"])
def test_make_refuses_a_kit_without_a_rule_table_before_any_step(tree, target):
    before = files(tree)
    for how in (["PDK=nokit", target], [target]):       # on make's command line, then in its environment
        run = make(tree, *how, env=no_kit_env(PDK="nokit", **QUIET))
        assert run.returncode == 2 and run.stdout == "", run.stdout[-2000:]
        assert re.fullmatch(rf"Makefile:\d+: \*\*\* {re.escape(refusal())}.  Stop.\n", run.stderr), run.stderr
        assert files(tree) == before


def test_make_goes_on_with_the_kit_it_has_rules_for(tree):
    for how in (["PDK=sky130A"], []):
        run = make(tree, *how, "-n", "cells", env=no_kit_env(**QUIET))
        assert run.returncode == 0 and "sch2mag lucar_sc INV_1 " in run.stdout, run.stderr[-2000:]


def bench_import(**set_: str) -> subprocess.CompletedProcess:
    """Import the benches' kit module in a fresh interpreter: its paths, and whether Lucar came with it."""
    code = "import sys, kit_bench; print(kit_bench.PDK, kit_bench.MAGICRC, 'lucar' in sys.modules)"
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT / "tests", env=no_kit_env(**set_),
                          capture_output=True, text=True, timeout=60)


def test_the_benches_refuse_a_kit_without_a_rule_table_as_lucar_does(bare, tmp_path):
    run = bench_import(PDK="nokit")
    assert run.returncode == 1 and run.stdout == ""
    assert run.stderr.splitlines()[-1] == f"kit_bench.UnknownKit: {refusal()}", run.stderr[-1500:]
    for env in ({"PDK": "nokit"}, {"PDK": "nokit", "PDK_ROOT": str(tmp_path)}):
        with pytest.raises(kit_bench.UnknownKit) as e:
            kit_bench.kit_name(env)
        for var, value in env.items():
            bare.setenv(var, value)
        with pytest.raises(kit.KitError) as lucar:
            kit.pdk()
        assert str(e.value) == str(lucar.value)
    # the other side, set or unset: the kit, without Lucar
    expected = "sky130A /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc False\n"
    assert bench_import(PDK="sky130A").stdout == bench_import().stdout == expected
