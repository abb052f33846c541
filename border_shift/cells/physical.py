"""Physical-only cells: well tap, fillers and a decoupling capacitor (sizes: rules.DEVICE_SIZES)."""
from __future__ import annotations

from ..geometry import Cell
from ..rules import RuleSet, device_sizes
from ..template import draw_row, npc_band, row, snap
from .mos import col_reach, li_strip, licon_stack, poly_contact

DECAP_SITES = 4


def bs_tap_1(rules: RuleSet) -> Cell:
    """Well tap: n tap under VPWR (nwell), p tap under VGND (substrate), one site."""
    cell = Cell("bs_tap_1", rules)
    draw_row(cell, rules, rules.template.site, tap=True)
    return cell


def _fill(name: str, sites: int, rules: RuleSet) -> Cell:
    cell = Cell(name, rules)
    draw_row(cell, rules, round(sites * rules.template.site, 3))
    return cell


def bs_fill_1(rules: RuleSet) -> Cell:
    """Filler, one site: rails and bands only."""
    return _fill("bs_fill_1", 1, rules)


def bs_fill_2(rules: RuleSet) -> Cell:
    """Filler, two sites."""
    return _fill("bs_fill_2", 2, rules)


def bs_decap_4(rules: RuleSet) -> Cell:
    """Decap, four sites: nfet gate on VPWR over S/D on VGND, pfet gate on VGND over S/D on VPWR.

    Each gate has its own poly contact in the gap row; an li1 strip takes the nfet
    gate up to VPWR across the pfet, and the pfet gate down to VGND across the nfet.
    """
    name = "bs_decap_4"
    sz = device_sizes(rules, name)
    t, w = rules.template, row(rules)
    H = t.height
    width = round(DECAP_SITES * t.site, 3)
    lic, li, lis, e5 = rules["licon.1"], rules["li.1"], rules["li.3"], rules["li.5"]
    reach = col_reach(rules)
    L = sz["l"]
    span = round(L + 2 * (rules["licon.11"] + reach + lic / 2), 3)
    x0 = snap((width - span) / 2)
    x1 = round(x0 + span, 3)
    if x0 < w.diff_inset - 1e-9:
        raise ValueError(f"{name}: gate length {L} too long for {DECAP_SITES} sites")
    cl, cr = round(x0 + reach, 3), round(x1 - reach, 3)
    g0, g1 = round(cl + lic / 2 + rules["licon.11"], 3), round(cr - lic / 2 - rules["licon.11"], 3)
    n_y = (w.n_lo, round(w.n_lo + sz["wn"], 3))
    p_y = (round(w.p_hi - sz["wp"], 3), w.p_hi)
    ly = w.pc_y
    pad_lo, pad_hi = round(ly - rules["licon.8a"], 3), round(ly + lic + rules["licon.8a"], 3)
    if n_y[1] + rules["poly.8"] + rules["poly.2"] > pad_lo + 1e-9:
        raise ValueError(f"{name}: wn {sz['wn']} too wide for the gap row")
    if p_y[0] - rules["poly.8"] - rules["poly.2"] < pad_hi - 1e-9:
        raise ValueError(f"{name}: wp {sz['wp']} too wide for the gap row")
    cell = Cell(name, rules)
    draw_row(cell, rules, width)
    npc_band(cell, rules, width)
    for y in (n_y, p_y):
        cell.rect("diff", x0, y[0], x1, y[1])
    for c in (cl, cr):
        nb, nt = licon_stack(cell, rules, c, *n_y)
        pb, pt = licon_stack(cell, rules, c, *p_y)
        li_strip(cell, rules, c, 0, round(nt + e5, 3))
        li_strip(cell, rules, c, round(pb - e5, 3), H)
    lx_n = round(cl + li / 2 + lis + li / 2 - lic / 2, 3)
    lx_p = round(cr - li / 2 - lis - li / 2 - lic / 2, 3)
    pad_n = poly_contact(cell, rules, lx_n, ly)
    pad_p = poly_contact(cell, rules, lx_p, ly)
    if pad_n[0] < g0 or pad_p[2] > g1 or pad_p[0] - pad_n[2] < rules["poly.2"]:
        raise ValueError(f"{name}: gate length {L} too short for two poly contacts")
    e8 = rules["poly.8"]
    cell.rect("poly", g0, round(n_y[0] - e8, 3), g1, round(n_y[1] + e8, 3))
    cell.rect("poly", pad_n[0], round(n_y[0] - e8, 3), pad_n[2], pad_n[3])
    cell.rect("poly", g0, round(p_y[0] - e8, 3), g1, round(p_y[1] + e8, 3))
    cell.rect("poly", pad_p[0], pad_p[1], pad_p[2], round(p_y[1] + e8, 3))
    li_strip(cell, rules, round(lx_n + lic / 2, 3), round(ly - e5, 3), H)
    li_strip(cell, rules, round(lx_p + lic / 2, 3), 0, round(ly + lic + e5, 3))
    return cell
