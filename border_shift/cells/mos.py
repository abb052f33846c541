"""Transistor-level drawing helpers shared by the cell generators (um, rules from rules.py).

A *contact column* is a stack of licons in a diff at x centre `c`; a *gate* is a
vertical poly of length L; a *poly contact* (pc) is a licon on a poly pad in the
gap row of the template.  Nothing here knows a DRC number: all come from `rules`.
"""
from __future__ import annotations

import math

from ..geometry import Cell
from ..template import Row, snap


def contact_pitch(rules, length: float) -> float:
    """Centre distance of two diff contact columns with one gate of `length` between (um)."""
    return round(rules["licon.1"] + 2 * rules["licon.11"] + length, 3)


def col_reach(rules) -> float:
    """Diff extent beyond a contact column centre (um): half licon + licon.5a."""
    return round(rules["licon.1"] / 2 + rules["licon.5a"], 3)


def licon_stack(cell: Cell, rules, c: float, y0: float, y1: float) -> tuple[float, float]:
    """Licons at x centre `c` in a diff spanning y0..y1; returns (lowest bottom, highest top)."""
    lic, sp, enc = rules["licon.1"], rules["licon.2"], rules["licon.5c"]
    avail = y1 - y0 - 2 * enc
    n = max(1, int(math.floor((avail - lic) / (lic + sp) + 1e-9)) + 1)
    used = n * lic + (n - 1) * sp
    b = snap(y0 + enc + (avail - used) / 2)
    for i in range(n):
        yb = round(b + i * (lic + sp), 3)
        cell.rect("licon1", c - lic / 2, yb, c + lic / 2, yb + lic)
    return b, round(b + used, 3)


def li_strip(cell: Cell, rules, c: float, y0: float, y1: float) -> None:
    """Vertical li1 strip of width li.1 centred on x = c."""
    h = rules["li.1"] / 2
    cell.rect("li1", snap(c - h), y0, snap(c + h), y1)


def poly_contact(cell: Cell, rules, lx: float, ly: float) -> tuple[float, float, float, float]:
    """A licon at lower-left (lx, ly) on a poly pad (licon.8 sideways, licon.8a up/down).

    Returns the pad box (x0, y0, x1, y1).
    """
    lic, e, ea = rules["licon.1"], rules["licon.8"], rules["licon.8a"]
    cell.rect("licon1", lx, ly, lx + lic, ly + lic)
    box = (round(lx - e, 3), round(ly - ea, 3), round(lx + lic + e, 3), round(ly + lic + ea, 3))
    cell.rect("poly", *box)
    return box


def endcaps(rules, w: Row) -> tuple[float, float]:
    """Gate poly y range spanning both device bands with the poly.8 endcap (um)."""
    return round(w.n_lo - rules["poly.8"], 3), round(w.p_hi + rules["poly.8"], 3)
