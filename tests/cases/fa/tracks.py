"""FA_1 plan B (one row, up to 24 sites): the horizontal tracks of the dense row, from the rule table and the
geometry Lucar itself draws (rail_tie, side_tie, cut_array, the primitives). Run: python3 tests/cases/fa/tracks.py

It answers, in angstrom: which met1 tracks exist beside the gate-contact row with rail ties and with side ties;
which of them a via stack (mcon + via1 1x2) on a gate pad leaves free; where met2 trunks fit above and below
that via row; how far apart two pads with metal must be; how wide devices must be for an li1 strip to cross a
rail column in the band (the XOR2_1 technique); and how many diffusion breaks 24 sites hold.
"""
from lucar.geometry import Rect
from lucar.primitives.mosfet import MosSpec, make_mosfet
from lucar.route.router import cut_array
from lucar.row import diffusion_break, rail_tie, side_tie
from lucar.tech import load_tech

t = load_tech()
r, row = t.rule, t.row
H, MID = row["height"], row["implant_y"]
GAP1, W1 = r("met1.2"), r("met1.1")


def m1(shapes):
    return [s for s in shapes if s.layer == "metal1"][0]


def track_between(lo, hi):
    """A met1 track met1.2 above lo and below hi, or None."""
    return (lo + GAP1, hi - GAP1) if hi - lo - 2 * GAP1 >= W1 else None


def via_stack(cy):
    """met1 and met2 of a 1x2 mcon + 1x2 via1 stack on a gate pad, centred at cy (x = 0)."""
    _, _, mc = cut_array(t, "viali", 0, MID, False, "n")
    _, v1, v2 = cut_array(t, "via1", 0, cy, False, "n")
    return Rect("metal1", min(mc.x1, v1.x1), min(mc.y1, v1.y1), max(mc.x2, v1.x2), max(mc.y2, v1.y2)), v2


def main():
    _, _, pad = cut_array(t, "viali", 0, MID, False, "n")      # the mcon array on a gate pad
    tie_top = m1(rail_tie(t, 0, "VGND")).y2
    col = Rect("locali", -r("licon.1") // 2, 0, r("licon.1") // 2, 1)
    side_top = m1(side_tie(t, col, "VGND", "right")).y2
    t1, t0 = track_between(tie_top, pad.y1), track_between(side_top, pad.y1)
    print(f"gate-pad mcon met1 y {pad.y1}..{pad.y2}, x width {pad.width} (pads with metal >= {pad.width + GAP1} apart)")
    print(f"rail tie met1 top {tie_top}: n band room {t1} -> one track t1 = {tie_top + GAP1}..{tie_top + GAP1 + W1}")
    lo = side_top + GAP1
    print(f"side tie met1 top {side_top}: room {t0} -> t0 = {lo}..{lo + W1} and t1 = {tie_top + GAP1}.."
          f"{tie_top + GAP1 + W1}: {'both fit' if lo + W1 + GAP1 <= tie_top + GAP1 else 'not both'}")
    t1 = (tie_top + GAP1, tie_top + GAP1 + W1)
    t3 = (H - t1[1], H - t1[0])
    for name, cy in (("centred", MID), ("up 150", MID + 150), ("down 150", MID - 150)):
        v1, v2 = via_stack(cy)
        kills = [n for n, (a, b) in (("t1", t1), ("t3", t3)) if not (b + GAP1 <= v1.y1 or a >= v1.y2 + GAP1)]
        print(f"via stack {name}: met1 {v1.y1}..{v1.y2} x {v1.width}, met2 {v2.y1}..{v2.y2};"
              f" kills {kills or 'none'} over x +-{v1.width // 2 + GAP1}")
    v1, v2 = via_stack(MID)
    edge = r("met2.2") // 2                      # half of met2.2 to the mirrored row's met2
    w2 = r("met2.1")
    print(f"met2 trunks: top {H - edge - w2}..{H - edge}, bottom {edge}..{edge + w2}; the via row's met2 "
          f"{v2.y1}..{v2.y2} leaves {(H - edge - v2.y2 - r('met2.2')) // (w2 + r('met2.2'))} trunk(s) above and "
          f"{(v2.y1 - r('met2.2') - edge) // (w2 + r('met2.2'))} below; a stub to a far trunk crosses the near ones")
    # li1 strip along the inner edge of a band (XOR2_1), over a rail column whose contacts sit at the rail end
    off = r("licon.1") // 2 + r("li.3") + r("li.1") // 2
    for kind, place in (("n", "outer"), ("p", "outer")):
        strip = (MID - off - r("li.1") // 2, MID - off + r("li.1") // 2) if kind == "n" else \
                (MID + off - r("li.1") // 2, MID + off + r("li.1") // 2)
        for w in range(r("difftap.2sc"), 10000, t.grid):
            try:
                dev = make_mosfet(MosSpec(kind, w, 1500, s=place), t)
            except Exception:
                print(f"{kind}: no width lets a strip cross a rail column")
                break
            li = [s for s in dev.access["S"]][0]
            y1, y2 = (li.y1, li.y2) if kind == "n" else (li.y1 + MID, li.y2 + MID)
            if (kind == "n" and y2 + r("li.3") <= strip[0]) or (kind == "p" and y1 - r("li.3") >= strip[1]):
                print(f"{kind} strip {strip[0]}..{strip[1]} crosses a rail column (side tie) from W = {w}")
                break
    # a 2x1 mcon on a gate pad whose li1 leaves the middle line upward (downward): the neighbouring contact
    # columns of that band must keep li.3 from it, i.e. have their contacts at the rail end on wide devices
    _, li, met = cut_array(t, "viali", 0, MID - r("licon.1") // 2 + r("ct.1") + r("ct.2") // 2, True, "g")
    print(f"2x1 mcon on a pad, li1 {li.y1}..{li.y2} up: met1 {met.width} wide ({met.width + GAP1} between pads), "
          f"y {met.y1}..{met.y2}")
    for kind in ("p", "n"):
        edge = li.y2 + r("li.3") if kind == "p" else 2 * MID - li.y2 - r("li.3")
        for w in range(r("difftap.2sc"), 10000, t.grid):
            try:
                a = make_mosfet(MosSpec(kind, w, 1500, s="outer"), t).access["S"][0]
            except Exception:
                print(f"  {kind} neighbours: no width fits")
                break
            if (kind == "p" and a.y1 + MID >= edge) or (kind == "n" and a.y2 <= edge):
                print(f"  {kind} neighbours with contacts at the rail end clear it from W = {w}")
                break
    brk, P = diffusion_break(t), 4200
    base = 14 * P + 2 * row["edge_margin"]
    print(f"14 gate columns: {base}; a break adds {brk}; 24 sites ({24 * row['site_width']}) hold "
          f"{(24 * row['site_width'] - base) // brk} breaks")


if __name__ == "__main__":
    main()
