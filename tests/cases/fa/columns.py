"""Column orders for FA_1 on one gate-contact line: which diffusion runs can give every gate a pad?

Model (units of half the 0.42 um gate pitch, from tech/sky130A.toml): in a run of k gates, gate i sits at
2i+1 and contact column c at 2c. A gate's pad sits on the gate, or on a contact column next to it when every
gate beside that column is on the same net (else the pad poly meets the other gate's poly). Pads of different
nets need 3 units (li1 pad 0.33 + li.3 0.17 = 0.50 um > 2 units). The p network is the mirror of the n
network, so one n trail fixes both. A column of an output node can take an li1 crossing of the middle line
only with no pad within 2 units (li.3). Run: python3 tests/cases/fa/columns.py [breaks]
"""
import itertools
import sys

CROSS = {"coutb", "sumb", "COUT", "SUM"}


def variants():
    """Every n network of the mirror adder: series orders and which side of each stage the shared node is on."""
    for p, q in (("A", "B"), ("B", "A")):
        for cv in (1, 2):
            carry = [(p, "coutb", "x1"), (q, "x1", "VGND")]
            carry += ([("CIN", "coutb", "x2"), ("A", "x2", "VGND"), ("B", "x2", "VGND")] if cv == 1 else
                      [("A", "coutb", "x2"), ("B", "coutb", "x2"), ("CIN", "x2", "VGND")])
            for ch in itertools.permutations(["CIN", "B", "A"]):
                for sv in (1, 2):
                    s = [(ch[0], "sumb", "x4"), (ch[1], "x4", "x5"), (ch[2], "x5", "VGND")]
                    s += ([("coutb", "sumb", "x3")] + [(g, "x3", "VGND") for g in ("A", "B", "CIN")] if sv == 1 else
                          [(g, "sumb", "x3") for g in ("A", "B", "CIN")] + [("coutb", "x3", "VGND")])
                    yield carry + s + [("coutb", "COUT", "VGND"), ("sumb", "SUM", "VGND")]


def pad_plans(seq):
    """Every pad placement of a run (node, gate, node, ..., node) under the model above."""
    gates, k, plans = seq[1::2], len(seq) // 2, []
    options = []
    for i, g in enumerate(gates):
        own = [(2 * i + 1, g)]
        for c in (i, i + 1):
            if all(gates[j] == g for j in (c - 1, c) if 0 <= j < k):
                own.append((2 * c, g))
        options.append(own)

    def walk(i, pads):
        if i == k:
            plans.append(sorted(set(pads)))
            return
        for p in options[i]:
            if all(abs(p[0] - q[0]) >= 3 or q[1] == p[1] for q in pads):
                walk(i + 1, pads + [p])
    walk(0, [])
    return plans


def runs(edges):
    """Every trail over a subset of the edges that has a pad plan, by the set of edges it uses."""
    adj = {}
    for i, (_, u, v) in enumerate(edges):
        adj.setdefault(u, []).append((i, v))
        adj.setdefault(v, []).append((i, u))
    out = {}

    def walk(node, used, seq):
        if len(seq) >= 5 and not pad_plans(seq[:-2]):     # a run without a plan has none when extended
            return
        if used and pad_plans(seq):
            out.setdefault(used, []).append(seq)
        for i, v in adj[node]:
            if i not in used:
                walk(v, used | {i}, seq + [edges[i][0], v])
    for s in adj:
        walk(s, frozenset(), [s])
    return out


def crossings(seq, pads):
    return {n for c, n in enumerate(seq[0::2]) if n in CROSS and all(abs(p - 2 * c) >= 2 for p, _ in pads)}


def main(breaks: int) -> None:
    best, count = None, 0
    for edges in variants():
        found, full = runs(edges), frozenset(range(len(edges)))
        for parts in itertools.combinations(sorted(found, key=sorted), breaks):
            rest = full.difference(*parts)
            if rest not in found or any(p & q for p, q in itertools.combinations([*parts, rest], 2)):
                continue
            count += 1
            for seqs in itertools.product(*(found[p][:2] for p in (*parts, rest))):
                for plans in itertools.product(*(pad_plans(s)[:4] for s in seqs)):
                    got = set().union(*(crossings(s, p) for s, p in zip(seqs, plans)))
                    if best is None or len(got) > len(best[0]):
                        best = (got, seqs, plans)
    print(f"{breaks} break(s): {count} decompositions with a pad plan")
    if best:
        print(f"most output nodes with an li1 crossing: {sorted(best[0])}")
        for s, p in zip(best[1], best[2]):
            print("   ", " ".join(s), p)


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 1)
