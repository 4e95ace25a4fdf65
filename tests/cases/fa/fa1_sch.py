"""Write design/lucar_sc/FA_1.sch: the 28 devices of tests/cases/fa/FA_1.sch, one instance pair per gate column
in the plan-B order (group MA..MN left to right, n device <G>1, p device <G>2), with the widths the layout needs:
0.65/0.60 um beside a rail column an li1 strip crosses, 0.61 um pfets beside a pad whose li1 runs up, 0.65 um
nfets under a pad whose li1 runs down (tests/cases/fa/tracks.py). Run: python3 tests/cases/fa/fa1_sch.py"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
# group, schematic device, gate, n (S, D), p (S, D), Wn, Wp
COLUMNS = [
    ("MA", "MI2", "sumb", ("SUM", "VGND"), ("SUM", "VPWR"), 0.65, 0.42),
    ("MB", "MS7", "A", ("VGND", "ns5"), ("VPWR", "ps5"), 0.42, 0.42),
    ("MC", "MS6", "B", ("ns5", "ns4"), ("ps5", "ps4"), 0.42, 0.42),
    ("MD", "MS5", "CIN", ("ns4", "sumb"), ("ps4", "sumb"), 0.42, 0.61),
    ("ME", "MS1", "coutb", ("sumb", "ns3"), ("sumb", "ps3"), 0.42, 0.42),
    ("MF", "MS4", "CIN", ("ns3", "VGND"), ("ps3", "VPWR"), 0.65, 0.60),
    ("MG", "MS2", "A", ("VGND", "ns3"), ("VPWR", "ps3"), 0.65, 0.60),
    ("MH", "MS3", "B", ("ns3", "VGND"), ("ps3", "VPWR"), 0.65, 0.60),
    ("MI", "MC5", "B", ("nc2", "VGND"), ("pc2", "VPWR"), 0.65, 0.60),
    ("MJ", "MC4", "A", ("VGND", "nc2"), ("VPWR", "pc2"), 0.65, 0.60),
    ("MK", "MC3", "CIN", ("nc2", "coutb"), ("pc2", "coutb"), 0.42, 0.61),
    ("ML", "MC1", "A", ("coutb", "nc1"), ("coutb", "pc1"), 0.42, 0.42),
    ("MM", "MC2", "B", ("nc1", "VGND"), ("pc1", "VPWR"), 0.42, 0.42),
    ("MN", "MI1", "coutb", ("VGND", "COUT"), ("VPWR", "COUT"), 0.65, 0.42),
]
PINS = [("ipin", "A"), ("ipin", "B"), ("ipin", "CIN"), ("opin", "SUM"), ("opin", "COUT"),
        ("iopin", "VPWR"), ("iopin", "VGND"), ("iopin", "VPB"), ("iopin", "VNB")]


def device(x, y, name, kind, w, g, s, d, body):
    sym, model = ("nfet_01v8", "nfet_01v8") if kind == "n" else ("pfet_01v8_hvt", "pfet_01v8_hvt")
    if kind == "p":             # the pfet symbol has its source pin on top
        s, d = d, s
    return [f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L=0.15 W={w} nf=1 mult=1 model={model} "
            f"spiceprefix=X}}",
            f"C {{devices/lab_pin.sym}} {x + 20} {y - 30} 0 0 {{name=l_{name}_D sig_type=std_logic lab={d}}}",
            f"C {{devices/lab_pin.sym}} {x + 20} {y + 30} 0 0 {{name=l_{name}_S sig_type=std_logic lab={s}}}",
            f"C {{devices/lab_pin.sym}} {x - 20} {y} 0 1 {{name=l_{name}_G sig_type=std_logic lab={g}}}",
            f"C {{devices/lab_pin.sym}} {x + 20} {y} 0 0 {{name=l_{name}_B sig_type=std_logic lab={body}}}"]


def main():
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out += [f"C {{devices/{k}.sym}} -300 {-300 + 20 * i} 0 0 {{name=p_{n} lab={n}}}" for i, (k, n) in enumerate(PINS)]
    for i, (grp, _, g, ns, ps, wn, wp) in enumerate(COLUMNS):
        x = 300 * i
        out += device(x, 100, f"{grp}1", "n", wn, g, ns[0], ns[1], "VNB")
        out += device(x, -100, f"{grp}2", "p", wp, g, ps[0], ps[1], "VPB")
    (ROOT / "design/lucar_sc/FA_1.sch").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
