"""Test placements of built cells: a cell between two taps, and abutment arrays.

The abutment array puts every cell of a configuration next to every other
(and next to itself) at least once, in two rows: the first in R0, the second
flipped about X so that both share the VPWR rail, as OpenROAD places rows.
"""
from __future__ import annotations

from .geometry import Cell

TAP_CELL = "bs_tap_1"


def cell_width(cell: Cell) -> float:
    """Placement width of a cell (um): its prBoundary, else its areaid.standardc box."""
    for layer in ("prBoundary", "areaid.standardc"):
        try:
            x0, _, x1, _ = cell.bbox(layer)
            return (x1 - x0) / 1000
        except ValueError:
            continue
    raise ValueError(f"cell {cell.name} has no prBoundary or areaid.standardc to take its width from")


def _row(parent: Cell, cells: list[Cell], y: float, orient: str) -> None:
    x = 0.0
    for i, c in enumerate(cells):
        parent.instance(c, round(x, 3), y, orient, name=f"{c.name}_{orient}_{i}")
        x += cell_width(c)


def tapped(cell: Cell, tap: Cell) -> Cell:
    """`tap | cell | tap` in one row (the placement the per-cell DRC checks)."""
    top = Cell(f"{cell.name}_tapped", cell.rules)
    _row(top, [tap, cell, tap], 0.0, "R0")
    return top


def adjacency_sequence(names: list[str]) -> list[str]:
    """A walk through `names` in which every unordered pair, and every name with itself, is adjacent.

    The complete graph with a loop on every vertex has an Euler circuit when the
    number of names is odd; with an even number, the missing pairs are appended.
    """
    names = sorted(names)
    edges = {frozenset((a, b)) if a != b else frozenset((a,)) for a in names for b in names}
    adjacency = {n: sorted(names) for n in names}
    used: set[frozenset] = set()
    # Hierholzer's algorithm; pairs the walk misses (even count) are appended.
    stack, walk = [names[0]], []
    while stack:
        v = stack[-1]
        nxt = next((w for w in adjacency[v] if frozenset((v, w)) not in used), None)
        if nxt is None:
            walk.append(stack.pop())
        else:
            used.add(frozenset((v, nxt)))
            stack.append(nxt)
    walk.reverse()
    present = {frozenset(p) for p in zip(walk, walk[1:])}
    for edge in sorted(edges - present, key=sorted):
        pair = sorted(edge)
        walk += pair if len(pair) == 2 else pair * 2
    return walk


def with_taps(walk: list[Cell], tap: Cell, max_gap: float) -> list[Cell]:
    """Cut `walk` into runs of at most `max_gap` um between tap cells, keeping every adjacency.

    Consecutive runs overlap by one cell (the last cell of a run starts the next),
    so each neighbouring pair of the walk still sits side by side somewhere.
    """
    runs: list[list[Cell]] = [[]]
    for c in walk:
        run = runs[-1]
        if run and sum(map(cell_width, run)) + cell_width(c) > max_gap:
            runs.append([run[-1]])
        runs[-1].append(c)
    out = [tap]
    for run in runs:
        out += run + [tap]
    return out


def adjacent_pairs(row: list[Cell]) -> set[frozenset]:
    """Unordered name pairs that abut in a row."""
    return {frozenset((a.name, b.name)) for a, b in zip(row, row[1:])}


def abutment_array(cells: dict[str, Cell], rules) -> Cell:
    """Two rows (R0, then MX sharing VPWR) in which every cell abuts every other at least once."""
    tap = cells[TAP_CELL]
    order = [cells[n] for n in adjacency_sequence(list(cells))]
    max_gap = rules.template.tap_pitch_max
    row0 = with_taps(order, tap, max_gap)
    row1 = with_taps(list(reversed(order)), tap, max_gap)
    top = Cell(f"abut_{rules.name.replace('-', '_')}", rules)
    _row(top, row0, 0.0, "R0")
    _row(top, row1, 2 * rules.template.height, "MX")
    return top
