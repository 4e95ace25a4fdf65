"""Timing arcs from the `function` of each output (Verilog subset, evaluated by lucar.checks.sim).

An input `pin` sensitizes output `out` under a side state (values of the other inputs) when toggling `pin`
toggles `out`. The sense of that state is positive when out follows pin. An arc is one (out, pin, sense) with
every side state of that sense; a (out, pin) pair with states of both senses is non_unate and, as in the kit's
hd Liberty, becomes one positive_unate and one negative_unate arc. A bench is one toggling input under one
side state; the characterizer runs it once per output it sensitizes, with that output alone loaded.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..checks.sim import combinations, evaluate, parse

State = tuple[tuple[str, int], ...]          # side inputs and their values, in input order


@dataclass(frozen=True)
class Bench:
    pin: str
    side: State
    outputs: tuple[tuple[str, str], ...]     # (output, "positive" | "negative") sensitized by pin under side


@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    sense: str                               # "positive" | "negative"
    states: tuple[State, ...]

    @property
    def timing_sense(self) -> str:
        return f"{self.sense}_unate"


def benches(inputs: list[str], function: dict[str, str]) -> list[Bench]:
    out = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for side in combinations(others):
            hits = []
            for o in sorted(function):
                lo, hi = (evaluate(function[o], {**side, pin: v}) for v in (0, 1))
                if lo != hi:
                    hits.append((o, "positive" if hi else "negative"))
            if hits:
                out.append(Bench(pin, tuple((p, side[p]) for p in others), tuple(hits)))
    return out


def arcs(inputs: list[str], function: dict[str, str]) -> list[Arc]:
    found: dict[tuple[str, str, str], list[State]] = {}
    for b in benches(inputs, function):
        for o, sense in b.outputs:
            found.setdefault((o, b.pin, sense), []).append(b.side)
    order = {p: i for i, p in enumerate(inputs)}
    keys = sorted(found, key=lambda k: (k[0], order[k[1]], k[2] != "positive"))
    return [Arc(o, p, s, tuple(found[(o, p, s)])) for o, p, s in keys]


def unateness(arc_list: list[Arc], output: str, pin: str) -> str:
    senses = {a.sense for a in arc_list if a.output == output and a.pin == pin}
    return "non_unate" if len(senses) > 1 else f"{senses.pop()}_unate" if senses else ""


# ---- the function as Liberty and Verilog text ---------------------------------------------------------------------

def liberty_function(expr: str) -> str:
    """The same function in Liberty syntax (! & | ^, no ?: — a mux becomes (S&A)|(!S&B))."""
    def lib(t) -> str:
        op = t[0]
        if op == "const":
            return str(t[1])
        if op == "pin":
            return t[1]
        if op == "!":
            return f"!{wrap(t[1])}"
        if op == "?":
            c = wrap(t[1])
            return f"({c}&{wrap(t[2])})|(!{c}&{wrap(t[3])})"
        return f"{wrap(t[1])}{op}{wrap(t[2])}"

    def wrap(t) -> str:
        return lib(t) if t[0] in ("const", "pin", "!") else f"({lib(t)})"
    return lib(parse(expr))


def state_condition(state: State, lang: str = "liberty") -> str:
    """`A&!B` (Liberty) or `(A == 1'b1) && (B == 1'b0)` (Verilog); empty for no side inputs."""
    if lang == "liberty":
        return "&".join(p if v else f"!{p}" for p, v in state)
    return " && ".join(f"({p} == 1'b{v})" for p, v in state)
