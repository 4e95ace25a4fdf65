"""FA_1 in one row at up to 24 sites: a resource model of the middle line and the bands, searched by annealing.

Unlike columns.py (one pad per gate), gates of one net that follow each other share a poly line along the middle
line (no diffusion there, so poly over the contact columns between them is no transistor) and need one pad.
Per plan (the mirror adder's series orders as in columns.py, any device order, orientation and diffusion breaks):
- every column of coutb, sumb, COUT, SUM crosses the middle line in li1 (n drain to p drain);
- each gate cluster needs a pad (on a gate, or on a column none of whose gates is another net) at least
  PAD_CROSS from another net's crossing; pads of different nets at least PAD_PAD apart;
- an input net split into several clusters needs a met2 trunk and, on each pad, a 1x2 mcon array (met1
  ARRAY_M1 wide): arrays of different nets at least ARRAY_ARRAY apart, their li1 ARRAY_CROSS from crossings;
  at most two inputs may be split (one met2 trunk above the pad row, one below); coutb and sumb pads must reach
  a crossing of their own net along the middle line, or take an array and a band route;
- a net's contact columns on both sides of a break are joined there in li1; other same-net columns need a band
  route (internal nodes in both bands, coutb and sumb in one): in li1 along the band's inner edge where no
  crossing lies between, or on met1; per band at most one li1 and one met1 route over any x (a 2x1 mcon array on
  a column is 6500 A of met1, most of the band's met1 room, so a second met1 track cannot pass it), and the
  met1 routes keep clear of split inputs' pads (their via1 kills the band's middle-line-side track).
Width: 2 edge margins + gate pitch per gate + a diffusion break per break, at most 24 sites.
This is a heuristic (annealing from seeds), not a proof: it reports the best plans found and what they lack.
Run: cd tests/cases/fa && python3 plans.py [seeds] [iterations] [--m1 N] [--single]"""
import random
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from columns import variants  # noqa: E402
from lucar.primitives.mosfet import gate_pitch  # noqa: E402
from lucar.row import diffusion_break  # noqa: E402
from lucar.tech import load_tech  # noqa: E402

T = load_tech("sky130A")
R, C = T.rule, T.cuts["viali"]
P = gate_pitch(T, 1500)                                  # 4200
BREAK = diffusion_break(T)                               # 5200, contact column to contact column
EDGE = T.row["edge_margin"]
MAX_W = 24 * T.row["site_width"]
PAD_LI = R("licon.1") // 2 + R("li.5")                   # pad li1 half width, 1650
CROSS_LI = R("licon.1") // 2                             # a crossing column's li1 half width, 850
ARRAY_LI = (2 * C.size + C.space) // 2                   # 1x2 mcon array li1 half width, 2650
ARRAY_M1 = 2 * C.size + C.space + 2 * C.top_end         # its met1 width, 6500
PAD_CROSS = PAD_LI + R("li.3") + CROSS_LI                # 4200
PAD_PAD = 2 * PAD_LI + R("li.3")                         # 5000
ARRAY_CROSS = ARRAY_LI + R("li.3") + CROSS_LI            # 5200
ARRAY_PAD = ARRAY_LI + R("li.3") + PAD_LI                # 6000
ARRAY_ARRAY = ARRAY_M1 + R("met1.2")                     # 7900
CROSS = {"coutb", "sumb", "COUT", "SUM"}
M1 = ("m1",)            # met1 routes per band over any x; --m1 2 models an access that leaves a second track
INPUTS = ("A", "B", "CIN")


def build(devs, order, flips, brk):
    """Columns [x, net, run, left_end, right_end] and gates (x, net) of a device order."""
    cols, gates, x, run, prev = [], [], EDGE, 0, None
    for k, (d, f) in enumerate(zip(order, flips)):
        g, a, b = devs[d]
        if f:
            a, b = b, a
        if prev is None:
            cols.append([x, a, run, True, False])
        elif prev == a and not brk[k]:
            cols[-1][4] = False
        else:
            cols[-1][4] = True
            run, x = run + 1, x + BREAK
            cols.append([x, a, run, True, False])
        gates.append((x + P // 2, g))
        x += P
        cols.append([x, b, run, False, True])
        prev = b
    return cols, gates, run, x + EDGE


def pad_plan(cols, gates):
    """Clusters, the pads chosen for them (net, x, needs_array) and the faults of the middle line."""
    crossx = [(c[0], c[1]) for c in cols if c[1] in CROSS]
    gat = dict(gates)
    cl = []
    for gx, g in gates:
        if cl and cl[-1][0] == g:
            cl[-1][1].append(gx)
        else:
            cl.append([g, [gx]])
    count = defaultdict(int)
    for g, _ in cl:
        count[g] += 1
    faults, pads = [], []
    for g, xs in cl:
        cands = list(xs) + [c[0] for c in cols if xs[0] - P // 2 <= c[0] <= xs[-1] + P // 2 and c[1] not in CROSS
                            and gat.get(c[0] - P // 2, g) == g and gat.get(c[0] + P // 2, g) == g]
        cands = [p for p in cands if all(abs(p - cx) >= PAD_CROSS or n == g for cx, n in crossx)]
        if not cands:
            faults.append(f"no pad for {g} at {xs[0]}")
            continue
        need = g in INPUTS and count[g] > 1
        if g in ("coutb", "sumb"):
            joined = [p for p in cands for cx, n in crossx if n == g and abs(cx - p) <= P + BREAK and
                      all(not (min(p, cx) < ox < max(p, cx)) or on == g for ox, on in crossx)]
            cands, need = (joined[:1], False) if joined else (cands, True)
        pads.append((g, cands, need))
    chosen = []

    def fits(g, p, need):
        for g2, p2, n2 in chosen:
            d = abs(p - p2)
            if g2 != g and (d < PAD_PAD or (need and n2 and d < ARRAY_ARRAY) or ((need or n2) and d < ARRAY_PAD)):
                return False
        return not need or all(abs(p - cx) >= ARRAY_CROSS or n == g for cx, n in crossx)

    def place(i):
        if i == len(pads):
            return True
        g, cands, need = pads[i]
        for p in cands:
            if fits(g, p, need):
                chosen.append((g, p, need))
                if place(i + 1):
                    return True
                chosen.pop()
        return False
    if not place(0):
        faults.append("pads or arrays too close")
        chosen[:] = [(g, c[0], n) for g, c, n in pads]
    split = [g for g in INPUTS if count[g] > 1]
    if len(split) > 2:
        faults.append(f"three inputs split {split}: one met2 trunk too many")
    return cl, chosen, faults


def band_routes(cols, chosen):
    """Band routes needed, and those that find no li1/met1 room (see the module text)."""
    netcols = defaultdict(list)
    for c in cols:
        netcols[c[1]].append(c)
    need = []
    for n, cs in netcols.items():
        if n in ("VGND", "COUT", "SUM"):
            continue
        cs.sort()
        groups = [[cs[0]]]
        for c in cs[1:]:
            p = groups[-1][-1]
            if p[4] and c[3] and c[0] - p[0] == BREAK:
                groups[-1].append(c)
            else:
                groups.append([c])
        for a, b in zip(groups, groups[1:]):
            x1, x2 = a[-1][0], b[0][0]
            li = not any(x1 < c[0] < x2 and c[1] in CROSS for c in cols)
            need.append((x1, x2, n, li, 1 if n in CROSS else 2))
    for g, p, arr in chosen:
        if arr and g in ("coutb", "sumb") and netcols[g]:
            cx = min((c[0] for c in netcols[g]), key=lambda v: abs(v - p))
            need.append((min(p, cx), max(p, cx), g, False, 1))
    occ = {(b, k): [] for b in (0, 1) for k in ("li", *M1)}
    for g, p, arr in chosen:                     # a split input's via1 on its pad: A up, B and CIN down
        if arr:
            occ[(1 if g == "A" else 0, M1[0])].append((p - ARRAY_M1 // 2, p + ARRAY_M1 // 2))
    margin = ARRAY_M1 // 2 - P // 2              # an array's met1 reaches past its column
    lost = []
    for x1, x2, n, li, bands in sorted(need, key=lambda j: j[1] - j[0]):
        lo, hi = x1 - margin, x2 + margin
        free = [(b, k) for b in (0, 1) for k in (["li"] if li else []) + list(M1)
                if all(hi <= a or e <= lo for a, e in occ[(b, k)])]
        got = ([s for s in free if (1 - s[0], s[1]) in free][:1] if bands == 2 else free[:1])
        if not got:
            lost.append((n, x1, x2))
            continue
        for b, k in ([(0, got[0][1]), (1, got[0][1])] if bands == 2 else got):
            occ[(b, k)].append((lo, hi))
    return need, lost


def evaluate(devs, order, flips, brk):
    cols, gates, breaks, width = build(devs, order, flips, brk)
    cl, chosen, faults = pad_plan(cols, gates)
    need, lost = band_routes(cols, chosen)
    score = 25 * len(faults) + 18 * len(lost) + 0.3 * len(need) + width / 10000 + max(0, width - MAX_W) / 500
    return score, dict(width=width, faults=faults, lost=lost, routes=len(need), clusters=len(cl))


def anneal(devs, iters, seed):
    rnd = random.Random(seed)
    n = len(devs)
    order = list(range(n))
    rnd.shuffle(order)
    flips, brk = [rnd.random() < .5 for _ in range(n)], [False] * n
    cur = evaluate(devs, order, flips, brk)[0]
    best, temp = (cur, order[:], flips[:], brk[:]), 10.0
    for _ in range(iters):
        o, f, b = order[:], flips[:], brk[:]
        m, i, j = rnd.random(), rnd.randrange(n), rnd.randrange(n)
        if m < .3:
            o[i], o[j], f[i], f[j] = o[j], o[i], f[j], f[i]
        elif m < .5:
            f[i] = not f[i]
        elif m < .62:
            b[i] = not b[i]
        elif m < .8:
            i, j = min(i, j), max(i, j)
            o[i:j + 1], f[i:j + 1] = o[i:j + 1][::-1], [not v for v in f[i:j + 1][::-1]]
        else:
            o.insert(j, o.pop(i))
            f.insert(j, f.pop(i))
        s = evaluate(devs, o, f, b)[0]
        if s <= cur or rnd.random() < 2.718 ** ((cur - s) / temp):
            order, flips, brk, cur = o, f, b, s
            if s < best[0]:
                best = (s, o[:], f[:], b[:])
        temp = max(0.05, temp * 0.9993)
    return best


def runs_text(devs, order, flips, brk):
    out, prev = "", None
    for k, (d, f) in enumerate(zip(order, flips)):
        g, a, b = devs[d]
        if f:
            a, b = b, a
        out += (f"[{a} -{g}- {b}" if prev is None else f" -{g}- {b}" if prev == a and not brk[k]
                else f"] [{a} -{g}- {b}")
        prev = b
    return out + "]"


if __name__ == "__main__":
    if "--single" in sys.argv:      # one mcon per access (against the 1x2/2x1 rule): what the rule costs
        sys.argv.remove("--single")
        ARRAY_LI, ARRAY_M1 = C.size // 2, C.size + 2 * C.top_end
        ARRAY_CROSS = ARRAY_LI + R("li.3") + CROSS_LI
        ARRAY_PAD = ARRAY_LI + R("li.3") + PAD_LI
        ARRAY_ARRAY = ARRAY_M1 + R("met1.2")
        M1 = ("m1_0", "m1_1")
    if "--m1" in sys.argv:
        i = sys.argv.index("--m1")
        M1 = tuple(f"m1_{k}" for k in range(int(sys.argv.pop(i + 1))))
        sys.argv.pop(i)
    seeds = int(sys.argv[1]) if len(sys.argv) > 1 else 1
    iters = int(sys.argv[2]) if len(sys.argv) > 2 else 8000
    found = []
    for key, edges in enumerate(variants()):
        devs = dict(enumerate(edges))
        for s in range(seeds):
            sc, o, f, b = anneal(devs, iters, s)
            found.append((sc, key, devs, o, f, b))
    found.sort(key=lambda r: r[0])
    for sc, key, devs, o, f, b in found[:6]:
        _, d = evaluate(devs, o, f, b)
        print(f"{sc:.1f} variant {key}: {d['width'] / T.row['site_width']:.2f} sites, {d['clusters']} gate clusters, "
              f"{d['routes']} band routes, unrouted {d['lost']}, faults {d['faults']}")
        print("   ", runs_text(devs, o, f, b))
