from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import requires

from lucar.errors import SchematicError
from lucar.netlist.spice import read_spice
from lucar.schematic.xschem import netlist_schematic

CASES = Path(__file__).parent / "cases" / "xschem"
PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
needs_xschem = requires("xschem")


@needs_xschem
def test_inverter(tmp_path):
    out = netlist_schematic(CASES / "inv.sch", tmp_path / "net")
    assert out == tmp_path / "net" / "inv.spice"
    assert [p.name for p in out.parent.iterdir()] == ["inv.spice"]
    inv = read_spice(out).get("inv")
    assert inv.ports == PORTS
    devices = {i.name: i for i in inv.instances}
    assert set(devices) == {"XM1", "XM2"}
    assert devices["XM1"].cell == "sky130_fd_pr__nfet_01v8"
    assert devices["XM1"].nets == ("Y", "A", "VGND", "VNB")
    assert (devices["XM1"].params["w"], devices["XM1"].params["l"]) == ("0.42", "0.15")
    assert devices["XM2"].cell == "sky130_fd_pr__pfet_01v8_hvt"
    assert (devices["XM2"].params["w"], devices["XM2"].params["l"]) == ("1", "0.15")


def test_home_config_folder_exists_before_xschem_starts(tmp_path, monkeypatch):
    # xschem creates ~/.xschem at start-up and exits 1 when a parallel run made it first (8 runs on a fresh HOME:
    # 2 of 5 trials lost one), so the folder must be there before any xschem starts
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    (tmp_path / "home").mkdir()
    _fake_xschem(tmp_path, monkeypatch, 'test -d "$HOME/.xschem" || { echo "no ~/.xschem" >&2; exit 1; }\n')
    with pytest.raises(SchematicError, match=r"inv\.sch: xschem wrote no netlist"):   # past the check
        netlist_schematic(CASES / "inv.sch", tmp_path / "out")


@needs_xschem
def test_parallel_runs_on_a_fresh_home(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    (tmp_path / "home").mkdir()
    with ThreadPoolExecutor(8) as pool:
        outs = list(pool.map(lambda k: netlist_schematic(CASES / "inv.sch", tmp_path / f"net{k}"), range(8)))
    assert all(o.is_file() for o in outs)


@needs_xschem
def test_simulation_netlist_has_commented_subckt(tmp_path):
    out = netlist_schematic(CASES / "inv.sch", tmp_path, lvs=False)
    assert "**.subckt inv A Y" in out.read_text()


@needs_xschem
def test_hierarchy_finds_sibling_symbol(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)  # the library path, not the caller's folder, must find inv.sym
    lib = read_spice(netlist_schematic(CASES / "buf.sch", tmp_path))
    buf = lib.get("buf")
    assert buf.ports == PORTS
    assert [(i.cell, i.nets[:2]) for i in buf.instances] == [("inv", ("A", "MID")), ("inv", ("MID", "Y"))]
    assert len(lib.get("inv").instances) == 2


@needs_xschem
def test_missing_symbol(tmp_path):
    with pytest.raises(SchematicError, match=r"missing_symbol\.sch: symbol not found: sky130_fd_pr/nfet_nosuch\.sym"):
        netlist_schematic(CASES / "missing_symbol.sch", tmp_path)
    assert list(tmp_path.iterdir()) == []


@needs_xschem
def test_garbage(tmp_path):
    with pytest.raises(SchematicError, match=r"garbage\.sch: unreadable"):
        netlist_schematic(CASES / "garbage.sch", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match=r"nope\.sch: schematic not found"):
        netlist_schematic(tmp_path / "nope.sch", tmp_path)


def test_xschem_not_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SchematicError, match=r"inv\.sch: xschem is not installed"):
        netlist_schematic(CASES / "inv.sch", tmp_path)


def _fake_xschem(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin" / "xschem"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")


def test_nonzero_exit_reports_output_tail(tmp_path, monkeypatch):
    _fake_xschem(tmp_path, monkeypatch, "echo 'setup_tcp_bespice: noise'\necho 'boom: bad thing' >&2\nexit 3\n")
    with pytest.raises(SchematicError, match=r"(?s)inv\.sch: xschem exited with 3.*boom: bad thing") as info:
        netlist_schematic(CASES / "inv.sch", tmp_path / "out")
    assert "setup_tcp_bespice" not in str(info.value)


def test_no_output_file(tmp_path, monkeypatch):
    _fake_xschem(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(SchematicError, match=r"inv\.sch: xschem wrote no netlist"):
        netlist_schematic(CASES / "inv.sch", tmp_path / "out")


def test_output_without_subckt(tmp_path, monkeypatch):
    # The fake writes to the file named after -N, as xschem does.
    script = 'while [ "$1" != -N ]; do shift; done\necho "* empty" > "$OUT/$2"\n'
    _fake_xschem(tmp_path, monkeypatch, script)
    monkeypatch.setenv("OUT", str(tmp_path / "out"))
    with pytest.raises(SchematicError, match=r"inv\.sch: netlist has no \.subckt inv"):
        netlist_schematic(CASES / "inv.sch", tmp_path / "out")
    assert list((tmp_path / "out").iterdir()) == []
