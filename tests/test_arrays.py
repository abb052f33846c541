"""Abutment-array construction: every pair of cells abuts, runs between taps stay short."""
import itertools

import pytest

from border_shift import Cell, rules
from border_shift.arrays import adjacency_sequence, adjacent_pairs, with_taps


@pytest.mark.parametrize("n", [1, 2, 5, 8, 9])
def test_every_pair_and_self_pair_is_adjacent(n):
    names = [f"c{i}" for i in range(n)]
    walk = adjacency_sequence(names)
    pairs = {frozenset(p) for p in zip(walk, walk[1:])}
    want = {frozenset(p) for p in itertools.combinations_with_replacement(names, 2)}
    assert want <= pairs


def _cell(name, sites):
    c = Cell(name, rules.core)
    c.rect("prBoundary", 0, 0, 0.48 * sites, 4.07)
    return c


def test_taps_keep_adjacency_and_gap():
    tap = _cell("tap", 1)
    cells = [_cell(f"c{i}", 3 + i % 4) for i in range(9)]
    walk = [cells[int(n[1:])] for n in adjacency_sequence([c.name for c in cells])]
    row = with_taps(walk, tap, max_gap=6.0)
    assert adjacent_pairs(walk) <= adjacent_pairs(row)
    run = 0.0
    for c in row:
        run = 0.0 if c.name == "tap" else run + c.bbox()[2] / 1000
        assert run <= 6.0
