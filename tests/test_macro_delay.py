"""Carry-delay benches of the macros: the hd gate netlist as SPICE, and a bench that measures a chain and refuses
one that does not switch."""
from __future__ import annotations

import pytest

from conftest import ROOT, needs
from lucar.hd_reference import _subckt_ports, hd_spice, synthesize, to_spice
from lucar import macro_delay
from lucar.macro_delay import CarryPath, carry_paths, simulate

GATES = """
module T(A, B, Y, Z);
  input [1:0] A;
  input B;
  output Y;
  output Z;
  wire _1_;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(A[1]),
    .B(B),
    .Y(_1_)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_1_),
    .Y(Y)
  );
  sky130_fd_sc_hd__and2_0 _4_ (.A(A[0]), .B(1'h1), .X(Z));
  assign _9_ = A[0];
endmodule
"""


def test_gate_netlist_as_spice_follows_the_kit_pin_order():
    text = to_spice(GATES, "T")
    lines = text.splitlines()
    assert lines[0] == ".subckt T A[1] A[0] B Y Z VPWR VGND" and lines[-1] == ".ends"
    kit = _subckt_ports(hd_spice().read_text())
    assert kit["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "X2 A[1] B VGND VGND VPWR VPWR _1_ sky130_fd_sc_hd__nand2_1" in lines
    assert "X3 _1_ VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1" in lines
    assert "X4 A[0] VPWR VGND VGND VPWR VPWR Z sky130_fd_sc_hd__and2_0" in lines   # 1'h1 tied to VPWR


@needs["yosys"]
@needs["ngspice"]
@pytest.mark.tools
def test_hd_arbiter_chain_is_timed_and_a_stuck_chain_is_refused(tmp_path, monkeypatch):
    """The carry bench on the hd arbiter's gates, and its settling check on both sides: the chain (2.8 ns at tt,
    its falling edge) in a 3 ns period is refused when the bench may not lengthen it, and measured as in 40 ns when
    it may double it (3, 6 ns); a chain that never switches is refused."""
    hd = synthesize(ROOT / "design" / "lucar_mac" / "ARB16_ref.v", "ARB16")
    net = tmp_path / "ARB16_hd.spice"
    net.write_text(to_spice(hd["verilog"], "ARB16"))
    path = carry_paths(ROOT / "design" / "lucar_mac")["ARB16"]
    d = simulate(net, "ARB16", path, "tt", (hd_spice(),))
    assert 0.05 < d["rise_ns"] < 5 and 0.05 < d["fall_ns"] < 5
    monkeypatch.setattr(macro_delay, "PERIOD_NS", 3.0)
    monkeypatch.setattr(macro_delay, "PERIODS", 1)
    with pytest.raises(RuntimeError, match="had not settled"):
        simulate(net, "ARB16", path, "tt", (hd_spice(),))
    monkeypatch.setattr(macro_delay, "PERIODS", 3)
    assert simulate(net, "ARB16", path, "tt", (hd_spice(),)) == pytest.approx(d, rel=0.01)
    # a request held present: ANY stays high and never settles low (at once: a longer period would not help)
    monkeypatch.setattr(macro_delay, "PERIOD_NS", 40.0)
    monkeypatch.setattr(macro_delay, "PERIODS", 1)
    with pytest.raises(RuntimeError, match="had not settled"):
        simulate(net, "ARB16", CarryPath(path.input, path.output, {"REQ": 1}), "tt", (hd_spice(),))


@needs["yosys"]
@needs["openroad"]
@pytest.mark.tools
def test_orfs_routes_the_hd_reference_of_the_arbiter(orfs_arb16):
    """The hd side of the comparison: ORFS's whole flow on the reference Verilog gives a routed GDS and areas in
    the order synthesis <= placed standard cells <= core, with no port buffers."""
    r, work = orfs_arb16
    assert r["gds"].exists() and r["route_drc"] == 0
    assert 0 < r["synth_um2"] <= r["stdcell_um2"] <= r["core_um2"] < r["die_um2"]
    # no port buffers (RSZ-0027/0028), as the Lucar macros have none
    place = (work / "logs" / "sky130hd" / "ARB16" / "base" / "3_3_place_gp.log").read_text()
    assert "RSZ-0027" not in place and "RSZ-0028" not in place

