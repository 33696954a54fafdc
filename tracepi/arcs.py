"""A cell's function, senses and side states, from DC runs of its transistor netlist
(architecture, section 4).

A truth table maps each input vector (a tuple of 0/1 in input order) to the outputs' values. An
output within 10% of a rail is a 0 or 1; anything else means the cell does not work at that supply.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product


class ArcError(Exception):
    """A truth table that cannot be read: an output off both rails, an input with no effect."""


RAIL_SHARE = 0.10   # the rule of signoff's logic check: within 10% of a rail


def logic_value(v: float, vdd: float, where: str) -> int:
    if v <= RAIL_SHARE * vdd:
        return 0
    if v >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise ArcError(f"{where}: output at {v:.4g} V is not within 10% of either rail at {vdd:g} V")


def vectors(n: int) -> list[tuple]:
    return list(product((0, 1), repeat=n))


def truth_table(inputs: list[str], outputs: list[str], volts: dict, vdd: float, cell: str) -> dict:
    """volts[(vector, output)] -> V. Returns {vector: {output: 0/1}}; off-rail values fail, naming
    the vector."""
    table = {}
    for vec in vectors(len(inputs)):
        where = f"{cell} " + " ".join(f"{p}={b}" for p, b in zip(inputs, vec))
        table[vec] = {o: logic_value(volts[(vec, o)], vdd, f"{where} {o}") for o in outputs}
    return table


def _implicants(ones: list[tuple], n: int) -> list[tuple]:
    """Prime implicants by Quine-McCluskey; a term is a tuple of 0, 1 or None (don't care)."""
    terms = {tuple(v) for v in ones}
    primes = set()
    while terms:
        merged, used = set(), set()
        tl = sorted(terms, key=lambda t: tuple(-1 if x is None else x for x in t))
        for i, a in enumerate(tl):
            for b in tl[i + 1:]:
                diff = [k for k in range(n) if a[k] != b[k]]
                if len(diff) == 1 and a[diff[0]] is not None and b[diff[0]] is not None:
                    c = list(a)
                    c[diff[0]] = None
                    merged.add(tuple(c))
                    used.update((a, b))
        primes |= terms - used
        terms = merged
    return sorted(primes, key=lambda t: tuple(-1 if x is None else x for x in t))


def _covers(term, vec) -> bool:
    return all(t is None or t == v for t, v in zip(term, vec))


def minimal_cover(ones: list[tuple], n: int) -> list[tuple]:
    """A smallest set of prime implicants covering the ones (exhaustive: n <= 5 inputs here)."""
    if not ones:
        return []
    primes = _implicants(ones, n)
    from itertools import combinations
    for size in range(1, len(primes) + 1):
        best = None
        for combo in combinations(primes, size):
            if all(any(_covers(t, v) for t in combo) for v in ones):
                lits = sum(x is not None for t in combo for x in t)
                if best is None or lits < best[0]:
                    best = (lits, combo)
        if best:
            return list(best[1])
    raise ArcError("no cover found")


def sop(names: list[str], terms: list[tuple], neg="!", conj=" * ", disj=" + ") -> str:
    if not terms:
        return "0"
    parts = []
    for t in terms:
        lits = [(n if b else f"{neg}{n}") for n, b in zip(names, t) if b is not None]
        parts.append("(" + conj.join(lits) + ")" if lits else "1")
    return disj.join(parts)


def function(inputs: list[str], table: dict, output: str) -> str:
    """Liberty `function` of one output: a minimal sum of products."""
    ones = [v for v, outs in table.items() if outs[output] == 1]
    if len(ones) == 2 ** len(inputs):
        return "1"
    return sop(inputs, minimal_cover(ones, len(inputs)))


@dataclass
class Arc:
    """One timing arc: related pin, output, sense, and the side states (values of the other inputs,
    a dict) under which the pair is sensitised with this sense. `when` is set only for a split
    non-unate pair (DR9)."""
    pin: str
    out: str
    sense: str
    states: list
    when: str | None = None
    sdf_cond: str | None = None
    side: list = field(default_factory=list)


def derive_arcs(inputs: list[str], outputs: list[str], table: dict) -> list[Arc]:
    arcs = []
    for out in outputs:
        for i, pin in enumerate(inputs):
            side = [p for p in inputs if p != pin]
            by_sense = {"positive_unate": [], "negative_unate": []}
            for vec in vectors(len(side)):
                lo = list(vec[:i]) + [0] + list(vec[i:])
                hi = list(vec[:i]) + [1] + list(vec[i:])
                a, b = table[tuple(lo)][out], table[tuple(hi)][out]
                if a != b:
                    by_sense["positive_unate" if b == 1 else "negative_unate"].append(dict(zip(side, vec)))
            senses = [s for s, st in by_sense.items() if st]
            if not senses:
                continue    # the output does not depend on this input
            if len(senses) == 1:
                arcs.append(Arc(pin, out, senses[0], by_sense[senses[0]], side=side))
                continue
            for s in senses:
                terms = minimal_cover([tuple(st[p] for p in side) for st in by_sense[s]], len(side))
                arcs.append(Arc(pin, out, s, by_sense[s],
                                when=sop(side, terms), sdf_cond=sop(side, terms, "~", "&", "|"),
                                side=side))
    return arcs


def worst_side_state(values: list[tuple]) -> tuple:
    """The slowest of (state_key, value) pairs: the greatest value; a tie goes to the first listed.
    A missing value is an error, never a default."""
    if not values:
        raise ArcError("worst_side_state: no side state measured")
    best = None
    for key, v in values:
        if v is None or v != v:
            raise ArcError(f"worst_side_state: side state {key!r} has no value")
        if best is None or v > best[1]:
            best = (key, v)
    return best
