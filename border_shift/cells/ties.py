"""Tie cell bs_conb_1: HI and LO outputs from a cross-coupled pair (no gate on a rail).

The nfet (gate HI) pulls LO to VGND and the pfet (gate LO) pulls HI to VPWR.  Both
share the column x positions: nmos S=VGND | gate | D=LO, pmos D=HI | gate | S=VPWR.
HI comes down column 0 to the nfet's poly contact (lower pc row), LO goes up
column 1 to the pfet's poly contact (upper pc row).  Sizes: rules.DEVICE_SIZES.
"""
from __future__ import annotations

import math

from ..geometry import Cell
from ..rules import RuleSet, device_sizes
from ..template import GRID, draw_row, npc_band, row, signal_pin, snap, snap_up
from .mos import col_reach, contact_pitch, li_strip, licon_stack, poly_contact


def bs_conb_1(rules: RuleSet) -> Cell:
    """Tie-high (HI) / tie-low (LO) cell."""
    name = "bs_conb_1"
    sz = device_sizes(rules, name)
    t, w = rules.template, row(rules)
    L = rules.gate_length
    lic, li, lis, e5 = rules["licon.1"], rules["li.1"], rules["li.3"], rules["li.5"]
    pitch = contact_pitch(rules, L)
    reach = col_reach(rules)
    base = w.diff_inset + reach
    best = None
    for step in range(round(t.site / GRID)):
        c0 = round(base + step * GRID, 3)
        c1 = round(c0 + pitch, 3)
        width = round(math.ceil(round((c1 + reach + w.diff_inset) / t.site, 6)) * t.site, 3)
        tracks = w.tracks_x(width)
        t0 = min(tracks, key=lambda x: abs(x - c0))
        t1 = min(tracks, key=lambda x: abs(x - c1))
        dev = abs(t0 - c0) + abs(t1 - c1)
        if t0 == t1 or dev > pitch - li - lis + 1e-9:
            continue
        key = (width, dev)
        if best is None or key < best[0]:
            best = (key, c0, c1, t0, t1, width)
    if best is None:
        raise ValueError(f"{name}: no placement puts both pins on li1 tracks")
    _, c0, c1, t0, t1, width = best

    cell = Cell(name, rules)
    draw_row(cell, rules, width)
    H = t.height
    x0, x1 = round(c0 - reach, 3), round(c1 + reach, 3)
    n_y = (w.n_lo, round(w.n_lo + sz["wn"], 3))
    p_y = (round(w.p_hi - sz["wp"], 3), w.p_hi)
    cell.rect("diff", x0, n_y[0], x1, n_y[1])
    cell.rect("diff", x0, p_y[0], x1, p_y[1])
    n0 = licon_stack(cell, rules, c0, *n_y)
    n1 = licon_stack(cell, rules, c1, *n_y)
    p0 = licon_stack(cell, rules, c0, *p_y)
    p1 = licon_stack(cell, rules, c1, *p_y)
    # lower pc row (nfet gate, HI): clear of the n diff and of the VGND strip below it
    l1 = snap_up(max(n_y[1] + rules["licon.14"], n0[1] + e5 + lis + e5))
    # upper pc row (pfet gate, LO): poly spacing to the lower pad
    l2 = snap_up(l1 + lic + 2 * rules["licon.8a"] + rules["poly.2"])
    need = max(l2 + lic + w.pc_pdiff, l2 + lic + e5 + lis + e5 - (p1[0] - p_y[0]))
    if p_y[0] < need - 1e-9:
        raise ValueError(f"{name}: pfet diff bottom {p_y[0]} below {need} (wp too large)")
    npc_band(cell, rules, width, l1, l2)
    g = round(c0 + lic / 2 + rules["licon.11"], 3)
    # nfet gate + tab left to the pad under column 0
    pad_n = poly_contact(cell, rules, snap(c0 - lic / 2), l1)
    cell.rect("poly", g, round(n_y[0] - rules["poly.8"], 3), round(g + L, 3), pad_n[3])
    cell.rect("poly", pad_n[0], pad_n[1], round(g + L, 3), pad_n[3])
    # pfet gate + tab right to the pad under column 1
    pad_p = poly_contact(cell, rules, snap(c1 - lic / 2), l2)
    cell.rect("poly", g, pad_p[1], round(g + L, 3), round(p_y[1] + rules["poly.8"], 3))
    cell.rect("poly", g, pad_p[1], pad_p[2], pad_p[3])
    # li: VGND (col 0, n), LO (col 1, n up to pc_p), HI (col 0, p down to pc_n), VPWR (col 1, p)
    li_strip(cell, rules, c0, 0, round(n0[1] + e5, 3))
    li_strip(cell, rules, c1, round(p1[0] - e5, 3), H)
    lo = (round(n1[0] - e5, 3), round(l2 + lic + e5, 3))
    hi = (round(l1 - e5, 3), round(p0[1] + e5, 3))
    cell.rect("li1", snap(min(c1, t1) - li / 2), lo[0], snap(max(c1, t1) + li / 2), lo[1])
    cell.rect("li1", snap(min(c0, t0) - li / 2), hi[0], snap(max(c0, t0) + li / 2), hi[1])
    signal_pin(cell, rules, "HI", t0, *hi)
    signal_pin(cell, rules, "LO", t1, *lo)
    return cell
