"""FA_1 as a double-height cell of 9 sites: split the mirror adder into diffusion runs (columns.py's model:
every gate padded on its row's middle line) and put the runs into two rows of at most 9 sites each.
A row of g gates in b+1 runs is 2 x 0.26 + 0.42 g + 0.55 b um (difftap.3 break as in MUX2_1), so a 9-site
row (4.14 um) holds 8 gates in one run, 7 in two, 6 in three. Reports, per number of runs, how many splits fit
and the one with the most li1 crossings of output nodes (COUT, SUM, coutb, sumb), then the fewest nets
that must cross between the rows (diffusion nodes first: an n node needs met2 from n band to n band).
Run: cd tests/cases/fa && python3 rows2.py [--sites N] [runs ...]  (LIMIT: trails per run and pad plans tried)"""
import itertools
import sys

from columns import crossings, pad_plans, runs, variants

SITES, SITE, EDGE, PITCH, BREAK = 9, 4600, 2600, 4200, 5500
LIMIT = 6      # trails per run and pad plans per trail tried for the crossings


def row_fits(gate_counts) -> bool:
    w = 2 * EDGE + PITCH * sum(gate_counts) + BREAK * (len(gate_counts) - 1)
    return w <= SITES * SITE


def two_rows(sizes):
    """A split of the runs (by index) into two rows that each fit, or None."""
    idx = range(len(sizes))
    for k in range(1, len(sizes)):
        for top in itertools.combinations(idx, k):
            bot = [i for i in idx if i not in top]
            if row_fits([sizes[i] for i in top]) and row_fits([sizes[i] for i in bot]):
                return list(top), bot
    return None


def cross_row(seqs, split):
    """Nets used in both rows: diffusion nodes (contact columns) and gate-only nets."""
    rows = [[seqs[i] for i in part] for part in split]
    nodes = [set().union(*(s[0::2] for s in r)) for r in rows]
    gates = [set().union(*(s[1::2] for s in r)) for r in rows]
    common_nodes = (nodes[0] & nodes[1]) - {"VGND"}
    common_gates = ((gates[0] | nodes[0]) & (gates[1] | nodes[1])) - common_nodes - {"VGND"}
    return common_nodes, common_gates


def main(nruns: int) -> None:
    best, count = None, 0
    for edges in variants():
        found, full = runs(edges), frozenset(range(len(edges)))
        keys = [k for k in found if len(k) <= 8]
        for parts in itertools.combinations(sorted(keys, key=sorted), nruns - 1):
            if any(p & q for p, q in itertools.combinations(parts, 2)):
                continue
            rest = full.difference(*parts)
            if rest not in found:
                continue
            split = two_rows([len(p) for p in (*parts, rest)])
            if split is None:
                continue
            count += 1
            for seqs in itertools.product(*(found[p][:LIMIT] for p in (*parts, rest))):
                across = cross_row(seqs, split)
                for plans in itertools.product(*(pad_plans(s)[:LIMIT] for s in seqs)):
                    got = set().union(*(crossings(s, p) for s, p in zip(seqs, plans)))
                    score = (len(got), -len(across[0]), -len(across[1]))
                    if best is None or score > best[0]:
                        best = (score, got, seqs, plans, split, across)
    print(f"{nruns} runs in two {SITES}-site rows: {count} splits with a pad plan")
    if best:
        _, got, seqs, plans, split, across = best
        print(f"most output nodes with an li1 crossing: {sorted(got)}; rows {split}")
        print(f"    diffusion nodes in both rows (n and p each, met2 for n): {sorted(across[0])}; "
              f"gate nets in both rows: {sorted(across[1])}")
        for s, p in zip(seqs, plans):
            print("   ", " ".join(s), p)


if __name__ == "__main__":
    args = sys.argv[1:]
    if args[:1] == ["--sites"]:
        SITES, args = int(args[1]), args[2:]
    for n in map(int, args or ["2", "3"]):
        main(n)
