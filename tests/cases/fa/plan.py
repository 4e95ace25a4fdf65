"""FA_1 plan B: gate order, pad positions, array offsets and break widths along the middle line.
Run: python3 tests/cases/fa/plan.py  (about a minute; 24 sites). design/lucar_sc/FA_1.py draws an earlier run of
this search (breaks 5200 6800 5300 5800 5200 5200 5200 6000 A), with the last break 0.17 um wider so that COUT's
column sits on a site centre (a pin landing); the drawn widths are what DRC measured clean.

Each run is a list of gate nets with its pads; a pad kind says what metal it carries (tests/cases/fa/tracks.py):
  H   1x2 mcon (+ 1x2 via1 150 A below the middle line for A and B): met1 6500 wide, 10450..13050
  Hu  H with its met1 up to t3 (CIN);  Hd  H with its met1 down to t0 (coutb)
  VU  2x1 mcon whose li1 leaves the line upward to t3: met1 2300 wide, 10450..16950
  VD  the same downward to t0: met1 4350..13350
  climb  li1 across the middle line at a column, 2x1 mcon low in the n band to t0;  out  li1 climb only
Rules between different nets at the middle line: li.3 between li1 (a pad's li1 3300 wide, an array's 5300),
poly.2 between pad poly (pads 4800 apart), met1.2 between met1 (Euclidean at corners, as Magic checks).
A beam search over break widths (>= difftap.3's 5200 between contact columns), pad positions and array offsets
keeps the narrowest partial layouts."""
import itertools

P, H = 4200, 2100            # contacted gate pitch, half of it
EDGE = 2600                  # row edge margin
M1 = {"H": (3250, 10450, 13050), "Hu": (3250, 10450, 15850), "Hd": (3250, 4350, 13050),
      "VU": (1150, 10450, 16950), "VD": (1150, 4350, 13350), "climb": (1150, 3100, 9600)}
ARRAY_LI = {"H": 2650, "Hu": 2650, "Hd": 2650}          # half width of a 1x2 array's li1
DX = (-1600, -800, 0, 800, 1600)
# name, gate nets, pads (kind, net, positions: ("c", k) contact column k or ("g", k) gate k), climbs
RUNS = [
    ("MI2", ["sumb"], [("VD", "sumb", [("c", 1)])], [("out", "SUM", 0)]),
    ("S", ["A", "B"], [("H", "A", [("c", 0), ("g", 0)]), ("H", "B", [("c", 2), ("g", 1)])], []),
    ("MS5", ["CIN"], [("VU", "CIN", [("c", 0)])], [("climb", "sumb", 1)]),
    ("MS1", ["coutb"], [("Hd", "coutb", [("g", 0), ("c", 1)])], []),
    ("Rs", ["CIN", "A", "B"], [("Hu", "CIN", [("c", 0), ("g", 0)]), ("H", "A", [("g", 1)]),
                               ("H", "B", [("c", 3), ("g", 2)])], []),
    ("Rc", ["B", "A"], [("H", "B", [("c", 0), ("g", 0)]), ("H", "A", [("c", 2), ("g", 1)])], []),
    ("MC3", ["CIN"], [("VU", "CIN", [("c", 0)])], [("climb", "coutb", 1)]),
    ("K", ["A", "B"], [("H", "A", [("g", 0)]), ("H", "B", [("c", 2), ("g", 1)])], []),
    ("MI1", ["coutb"], [("VD", "coutb", [("c", 0)])], [("out", "COUT", 1)]),
]


def shapes(x, kind, dx):
    li = [(x - 850, x + 850)] if kind in ("climb", "out") else [(x - 1650, x + 1650)]
    if kind in ARRAY_LI:
        li.append((x + dx - ARRAY_LI[kind], x + dx + ARRAY_LI[kind]))
    m = None
    if kind in M1:
        h, y1, y2 = M1[kind]
        c = x + dx if kind in ARRAY_LI else x
        m = (c - h, c + h, y1, y2)
    return li, m


def conflict(a, b):
    (xa, ka, na, da), (xb, kb, nb, db) = a, b
    if na == nb:
        return False
    la, ma = shapes(xa, ka, da)
    lb, mb = shapes(xb, kb, db)
    if any(min(x2, u2) - max(x1, u1) > -1700 for x1, x2 in la for u1, u2 in lb):
        return True
    if ka not in ("climb", "out") and kb not in ("climb", "out") and abs(xa - xb) < 4800:
        return True
    if ma and mb:
        dx = max(mb[0] - ma[1], ma[0] - mb[1])
        dy = max(mb[2] - ma[3], ma[2] - mb[3])
        return not (dx >= 1400 or dy >= 1400 or (dx > 0 and dy > 0 and dx * dx + dy * dy >= 1400 ** 2))
    return False


def main(beam_width=300):
    beam = [(EDGE, [], [], [])]        # (x of the last column, items, breaks, choices)
    for i, (name, gates, pads, climbs) in enumerate(RUNS):
        grown = []
        for x, placed, brks, desc in beam:
            for brk in ([0] if i == 0 else range(5200, 10001, 100)):
                cols = [x + brk + k * P for k in range(len(gates) + 1)]
                fits = False
                for poss in itertools.product(*[pp for _, _, pp in pads]):
                    base = [((cols[k] if w == "c" else cols[k] + H), kind, net)
                            for (kind, net, _), (w, k) in zip(pads, poss)]
                    for dxs in itertools.product(*[DX if k in ARRAY_LI else (0,) for _, k, _ in base]):
                        items = [(p, k, n, d) for (p, k, n), d in zip(base, dxs)]
                        items += [(cols[k], kind, net, 0) for kind, net, k in climbs]
                        if not any(conflict(a, b) for a, b in itertools.combinations(items, 2)) and \
                                not any(conflict(a, b) for a in placed[-8:] for b in items):
                            grown.append((cols[-1], placed + items, brks + ([brk] if i else []),
                                          desc + [(name, poss, dxs)]))
                            fits = True
                    if fits:
                        break
                if fits:
                    break
        grown.sort(key=lambda s: s[0])
        seen, beam = set(), []
        for s in grown:
            key = (s[0], tuple(s[1][-4:]))
            if key not in seen:
                seen.add(key)
                beam.append(s)
            if len(beam) >= beam_width:
                break
    x, _, brks, desc = beam[0]
    print(f"width {x + EDGE} A, {-(-(x + EDGE) // 4600)} sites; breaks {brks}")
    for d in desc:
        print("  ", d)


if __name__ == "__main__":
    main()
