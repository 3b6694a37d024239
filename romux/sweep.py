"""Input states as the points of one DC sweep (the truth-table and standby-leakage benches).

A deck holds one instance of each cell. A swept index source VIDX runs over 0 .. N-1, and each
input is a behavioural source that reads its bit of the index, behind a 0 V source whose
current is the input's current: state k is the k-th of itertools.product((0, 1), ...) over the
cell's input names, the last name changing fastest (a cell with fewer inputs than the deck's
widest repeats its states). A point starts from the solution of the point before; in a circuit
with one DC solution per state this is the solution a fresh operating point finds (romux.leak
re-solves a sample of states from scratch, in other circuits, and the tests hold the two
within 1 %). The reason is cost: ngspice spends about 1 ms per transistor parsing and expanding
each instance (the kit's devices are parameterised subcircuits), so an instance per state made
a mux8's 2048 states cost 4 minutes a corner; one instance swept over them takes 12 s.
"""
from __future__ import annotations

import itertools

SOURCE = "VIDX"
NODE = "idx"


def names_states(names) -> list[dict]:
    """Every state of the input names in sweep order."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def index(names, state: dict) -> int:
    """The sweep point of a state: the point p whose Gray code p ^ (p >> 1) is the state's
    number in itertools.product order."""
    i = sum(state[n] << (len(names) - 1 - j) for j, n in enumerate(names))
    p = 0
    while i:
        p ^= i
        i >>= 1
    return p


def _bit(k: int) -> str:
    x = f"(v({NODE})+0.5)"
    return f"(floor({x}/{2 ** k})-2*floor({x}/{2 ** (k + 1)}))"


def source(name: str, node: str, names, pin_name: str, v0: float, v1: float) -> list[str]:
    """A source driving `node` at v0 when bit `pin_name` of the state at the swept point is 0,
    v1 when it is 1; its current is i(name) (from node into the source, as an ordinary voltage
    source's). The points run through the states in Gray-code order (one input changes from
    one point to the next: a Newton start one edge away instead of up to all of them)."""
    k = len(names) - 1 - list(names).index(pin_name)
    a, b = _bit(k), _bit(k + 1)
    gray = f"({a}+{b}-2*{a}*{b})"
    return [f"B{name} {node}_b 0 V={v0:.6g}+({v1 - v0:.6g})*{gray}", f"{name} {node} {node}_b 0"]


def control(n: int, reads) -> list[str]:
    """Sweep the index over n states (at least two points: ngspice makes a one-point sweep's
    vectors scalars), then echo each (prefix, what, vector expression) of reads as one line
    "RESV <prefix>:<what> v0 v1 ...", which romux.ngspice reads as "<prefix>.<k>:<what>" for
    every state k (one line per vector: indexing a vector in a control loop copies it, so a
    loop over 2048 states took longer than the sweep)."""
    ctrl = [f"dc {SOURCE} 0 {max(n - 1, 1)} 1"]
    for prefix, what, expr in reads:
        ctrl += [f"let a = {expr}", f"echo RESV {prefix}:{what} $&a"]
    return ctrl


POINTS_PER_DECK = 256   # states x cells per deck at most (one cell at least): the iteration
                        # count of a point is the largest of the deck's cells, and decks run in
                        # parallel, so a cell of many states gets a deck of its own


def batches(groups: dict):
    """(n, j, cells) for each deck j of each group {number of states n: cells}."""
    for n, cells in sorted(groups.items()):
        per = max(1, POINTS_PER_DECK // n)
        for j in range(0, len(cells), per):
            yield n, j // per, cells[j:j + per]


def index_source() -> str:
    return f"{SOURCE} {NODE} 0 0"
