"""Level-shifting buffers: a DCVSL converter (VDDL-swing A -> VDDH) and a VDDH output stage.

Circuit (sizes in rules.DEVICE_SIZES, gate lengths um):
  MN1 nb A VGND        pull-down of nb, gate at VDDL swing
  MN2 nt VDDL A        pull-down of nt: on when A = 0 (gate at VDDL, source at A), so no VDDL nwell
  MP1 nb nt VPWR, MP2 nt nb VPWR   cross-coupled, weak (long) VDDH loads
  output: inverter of nb (X = A), or for the isolation cell NOR(nb, SLEEP) (X = A & !SLEEP).
VDDL-swing nets (A, VDDL) reach NMOS only; every PMOS gate is at VDDH swing.

Layout, left to right: region L (output stage), then region M bounded by the nb drain
column (left) and the nt drain column (right).  The cross-coupling is planar: both load
gates and both pull-downs lie between the two drain columns, so no li1 crosses another.
  N row in M, one finger:  nb |A| VGND  ||  A |VDDL| nt
              two fingers: nb |A| VGND |A| nb'  ||  nt' |VDDL| A |VDDL| nt
              (nb', nt': li1 in the n band only, joined to nb / nt on one met1 track)
  P row in M: nb |nt| VPWR |nb| nt; with long loads the p row sets the nb-nt span and the
              n row leaves its slack in the break between MN1 and MN2.
Gap rows in M (bottom up): pc row (A to MN1's gate, output-stage gate), VDDL gate contact,
nb bar (MP2 gate), nt bar (MP1 gate); the loads are narrow so the p diffs start above them.
VDDL comes down from the template strap (met2) by a via onto a met1 bar to the VDDL gate contact.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..geometry import Cell
from ..rules import RuleSet, device_sizes
from ..template import GRID, draw_row, npc_band, row, signal_pin, snap, vddl_strap
from .mos import col_reach, contact_pitch, endcaps, li_strip, licon_stack


@dataclass
class _Plan:
    """x positions (um) of one placement."""

    shift: float
    cols: list = field(default_factory=list)   # L-region contact columns
    m0: float = 0.0      # nb drain column (leftmost MN1 column)
    ma: float = 0.0      # A column (MN2 source, next to mt)
    mt: float = 0.0      # nt drain column (rightmost MN2 column)
    width: float = 0.0
    a_pin: float = 0.0
    x_col: float = 0.0   # X column the pin joins
    x_pin: float = 0.0
    s_pin: float = 0.0   # SLEEP pin track (nor)


def _r(v: float) -> float:
    return round(v, 3)


def _clear(rules) -> float:
    """Strip centre to the near edge of a poly licon whose li1 pad runs sideways beside it (um)."""
    return _r(rules["li.1"] / 2 + rules["li.3"] + rules["li.5"])


def load_span(rules: RuleSet, lp: float) -> float:
    """nb to nt column distance the p row needs: two loads of length lp around a VPWR contact (um)."""
    lic, l11 = rules["licon.1"], rules["licon.11"]
    return _r(2 * lp + 2 * lic + 4 * l11)


def _plan(rules: RuleSet, kind: str, nf_out: int, nf_pd: int, lp: float, shift: float) -> _Plan | None:
    """Place the columns with the whole device block shifted right by `shift` (None if pins miss tracks)."""
    t, w = rules.template, row(rules)
    L = rules.gate_length
    pitch = contact_pitch(rules, L)
    reach = col_reach(rules)
    li, lis = rules["li.1"], rules["li.3"]
    brk = _r(2 * reach + w.diff_space)
    p = _Plan(shift)
    c0 = w.diff_inset + reach
    if kind == "nor":
        p.s_pin = t.li1_offset
        c0 = max(c0, p.s_pin + li + lis)
    c0 = _r(c0 + shift)
    ncols = 3 if kind == "nor" else nf_out + 1
    p.cols = [_r(c0 + k * pitch) for k in range(ncols)]
    last_x, q_nb = _nb_pad(rules, kind, nf_out, p.cols)
    pad_right = last_x + q_nb + rules["licon.1"] + rules["licon.8"]
    p.m0 = _r(max(p.cols[-1] + brk,
                  pad_right + rules["poly.2"] - rules["licon.1"] / 2 - rules["licon.11"]))
    # n row: MN1 columns from m0 (nb | VGND | nb ...), a break, MN2 columns ending at mt
    # (... nt | A | nt); the p row (two loads of length lp and a VPWR contact) may need more
    p.mt = _r(max(p.m0 + 2 * nf_pd * pitch + brk, p.m0 + load_span(rules, lp)))
    p.ma = _r(p.mt - pitch)
    p.width = _r(math.ceil(round((p.mt + reach + w.diff_inset) / t.site, 6)) * t.site)
    tracks = w.tracks_x(p.width)
    # A pin: on the A column or jogged within the room between its neighbour strips
    left = brk if nf_pd == 1 else pitch
    lo, hi = _r(p.ma - left + li + lis), _r(p.ma + pitch - li - lis)
    cand = [x for x in tracks if lo - 1e-9 <= x <= hi + 1e-9]
    if not cand:
        return None
    p.a_pin = min(cand, key=lambda x: abs(x - p.ma))
    # X pin
    if kind == "nor":
        c0_, c1, c2 = p.cols
        lo, hi = _r(c0_ + li + lis), _r(p.m0 - li - lis)
        cand = [x for x in tracks if lo - 1e-9 <= x <= hi + 1e-9]
        if not cand:
            return None
        p.x_col = c2
        p.x_pin = min(cand, key=lambda x: abs(x - c2))
    else:
        xcols = p.cols[0::2] if nf_out == 1 else p.cols[1::2]
        dev = pitch - li - lis
        best = None
        for k, c in enumerate(xcols):
            for x in tracks:
                d = x - c
                last = k == len(xcols) - 1
                if abs(d) <= dev + 1e-9 and not (last and d > 1e-9) and x - li / 2 >= 0:
                    if best is None or abs(d) < abs(best[1] - best[0]):
                        best = (c, x)
        if best is None:
            return None
        p.x_col, p.x_pin = best
    return p


def _nb_pad(rules, kind: str, nf_out: int, cols: list) -> tuple[float, float]:
    """(X column left of the output stage's nb contact, strip-to-licon distance of that contact).

    The nor stage's contact has its li1 enclosure up/down (narrow, it sits between the X strip
    and the nb strip); the inverter's has it sideways (a VPWR strip lies above).
    """
    if kind == "nor":
        return cols[2], _r(rules["li.1"] / 2 + rules["li.3"])
    xcols = cols[0::2] if nf_out == 1 else cols[1::2]
    return xcols[-1], _clear(rules)


def _best_plan(rules: RuleSet, kind: str, nf_out: int, nf_pd: int, lp: float) -> _Plan:
    best = None
    for k in range(round(rules.template.site / GRID)):
        p = _plan(rules, kind, nf_out, nf_pd, lp, _r(k * GRID))
        if p and (best is None or p.width < best.width - 1e-9):
            best = p
    if best is None:
        raise ValueError(f"{kind} level shifter: no placement puts the pins on li1 tracks")
    return best


def _pc(cell: Cell, rules, lx: float, ly: float, side: bool = False) -> tuple:
    """Poly licon at lower-left (lx, ly) with its poly pad; `side`: the 0.08 enclosure left/right."""
    lic = rules["licon.1"]
    ex, ey = (rules["licon.8a"], rules["licon.8"]) if side else (rules["licon.8"], rules["licon.8a"])
    cell.rect("licon1", lx, ly, _r(lx + lic), _r(ly + lic))
    box = (_r(lx - ex), _r(ly - ey), _r(lx + lic + ex), _r(ly + lic + ey))
    cell.rect("poly", *box)
    return box


def _column(cell, rules, c, y0, y1):
    """Licon stack in a diff y0..y1 at x centre c; returns (lowest bottom, highest top)."""
    return licon_stack(cell, rules, c, y0, y1)


def _met1_link(cell: Cell, rules, x0: float, x1: float) -> None:
    """Join two li1 columns at x0 < x1 on the met1 track across the middle of the n band (mcon each end)."""
    w = row(rules)
    tracks = rules.template.met1_tracks
    y = min(tracks, key=lambda v: abs(v - (w.n_lo + w.n_hi) / 2))
    mc = rules["ct.1"] / 2
    for x in (x0, x1):
        cell.rect("mcon", snap(x - mc), _r(y - mc), snap(x + mc), _r(y + mc))
    cell.rect("met1", _r(x0 - mc - rules["m1.5"]), _r(y - mc - rules["m1.4"]),
              _r(x1 + mc + rules["m1.5"]), _r(y + mc + rules["m1.4"]))


def level_shifter(name: str, rules: RuleSet, kind: str) -> Cell:
    """Build a DCVSL level-shifting buffer; kind 'inv' (X = A) or 'nor' (X = A & !SLEEP)."""
    sz = device_sizes(rules, name)
    t, w = rules.template, row(rules)
    H = t.height
    L = rules.gate_length
    lic, li, lis, e5 = rules["licon.1"], rules["li.1"], rules["li.3"], rules["li.5"]
    l11 = rules["licon.11"]
    pitch = contact_pitch(rules, L)
    reach = col_reach(rules)
    q = _clear(rules)
    nf_out, wn_out, wp_out = sz["out"]
    nf_pd, wn_pd = sz["pulldown"]
    if nf_pd not in (1, 2):
        raise ValueError(f"{name}: {nf_pd} pulldown fingers; the layout has one or two")
    wp_ld, lp = sz["load"]
    p = _best_plan(rules, kind, nf_out, nf_pd, lp)
    W = p.width

    cell = Cell(name, rules)
    draw_row(cell, rules, W)
    npc_band(cell, rules, W)
    g_lo, g_hi = endcaps(rules, w)
    pc_y = w.pc_y
    ea = rules["licon.8a"]
    pc_pad = (_r(pc_y - ea), _r(pc_y + lic + ea))
    bar = (pc_y, _r(pc_y + lic))                # li bars in the pc row
    y_lo = _r(w.li_rail_half + lis)             # lowest li y clear of the VGND li rail

    def ndiff(x0, x1, wn):
        cell.rect("diff", x0, w.n_lo, x1, _r(w.n_lo + wn))
        return (w.n_lo, _r(w.n_lo + wn))

    def pdiff(x0, x1, wp):
        cell.rect("diff", x0, _r(w.p_hi - wp), x1, w.p_hi)
        return (_r(w.p_hi - wp), w.p_hi)

    def gate(x, y0, y1, length=L):
        cell.rect("poly", x, y0, _r(x + length), y1)

    # ---------------- region L: output stage ----------------
    cols = p.cols
    n_y = ndiff(_r(cols[0] - reach), _r(cols[-1] + reach), wn_out)
    p_y = pdiff(_r(cols[0] - reach), _r(cols[-1] + reach), wp_out)
    gates = [_r(c + lic / 2 + l11) for c in cols[:-1]]
    ncon = {c: _column(cell, rules, c, *n_y) for c in cols}
    if kind == "nor":
        c0, c1, c2 = cols
        pcon = {c: _column(cell, rules, c, *p_y) for c in (c0, c2)}
    else:
        pcon = {c: _column(cell, rules, c, *p_y) for c in cols}
    for g in gates:
        gate(g, g_lo, g_hi)
    if kind == "nor":
        # rails at c0; X: c1 (n) and c2 (p) joined in the pc row; VGND at c2 (n)
        li_strip(cell, rules, c0, 0, _r(ncon[c0][1] + e5))
        li_strip(cell, rules, c0, _r(pcon[c0][0] - e5), H)
        li_strip(cell, rules, c2, 0, _r(ncon[c2][1] + e5))
        li_strip(cell, rules, c1, _r(ncon[c1][0] - e5), bar[1])
        li_strip(cell, rules, c2, bar[0], _r(pcon[c2][1] + e5))
        cell.rect("li1", snap(c1 - li / 2), bar[0], snap(c2 + li / 2), bar[1])
        # SLEEP: pin strip on the first track, its pc under it, poly bar to gate 0
        pad = _pc(cell, rules, snap(p.s_pin - lic / 2), pc_y)
        cell.rect("poly", pad[0], pc_pad[0], _r(gates[0] + L), pc_pad[1])
        signal_pin(cell, rules, "SLEEP", p.s_pin, y_lo, _r(H - y_lo))
        # X pin strip on its track from the pc row up to the p contacts
        top = _r(pcon[c2][1] + e5)
        yb = bar[0] if p.x_pin <= c2 + 1e-9 else _r(bar[1] + e5 + lis)
        cell.rect("li1", snap(min(p.x_pin, c2) - li / 2), yb, snap(max(p.x_pin, c2) + li / 2), top)
        signal_pin(cell, rules, "X", p.x_pin, yb, top)
        in_gates = [gates[1]]
    else:
        xcols = cols[0::2] if nf_out == 1 else cols[1::2]
        for c in cols:
            if c in xcols:
                li_strip(cell, rules, c, _r(ncon[c][0] - e5), _r(pcon[c][1] + e5))
            else:
                li_strip(cell, rules, c, 0, _r(ncon[c][1] + e5))
                li_strip(cell, rules, c, _r(pcon[c][0] - e5), H)
        if len(xcols) > 1:
            cell.rect("li1", snap(xcols[0] - li / 2), bar[0], snap(xcols[-1] + li / 2), bar[1])
        y0, y1 = _r(ncon[p.x_col][0] - e5), _r(pcon[p.x_col][1] + e5)
        y0 = min(y0, y_lo)
        cell.rect("li1", snap(min(p.x_pin, p.x_col) - li / 2), y0, snap(max(p.x_pin, p.x_col) + li / 2), y1)
        signal_pin(cell, rules, "X", p.x_pin, y0, y1)
        in_gates = gates
    # output-stage input nb: pc right of the last X column, poly bar to its gates
    last_x, q_nb = _nb_pad(rules, kind, nf_out, cols)
    nb_lx = _r(last_x + q_nb)
    pad = _pc(cell, rules, nb_lx, pc_y)
    cell.rect("poly", in_gates[0], pc_pad[0], pad[2], pc_pad[1])
    if kind == "nor":
        cell.rect("li1", nb_lx, _r(pc_y - e5), snap(p.m0), _r(pc_y + lic + e5))
    else:
        cell.rect("li1", _r(nb_lx - e5), bar[0], snap(p.m0), bar[1])

    # ---------------- region M: DCVSL ----------------
    m0, ma, mt = p.m0, p.ma, p.mt
    # MN1 fingers nb | A | VGND | A | nb ...; MN2 fingers ... nt | VDDL | A | VDDL | nt
    mn1 = [_r(m0 + k * pitch) for k in range(nf_pd + 1)]
    mn2 = [_r(mt - k * pitch) for k in range(nf_pd, -1, -1)]
    nA = ndiff(_r(mn1[0] - reach), _r(mn1[-1] + reach), wn_pd)
    nB = ndiff(_r(mn2[0] - reach), _r(mn2[-1] + reach), wn_pd)
    # gap rows above the pc row
    pc8, pc8a = rules["licon.8"], rules["licon.8a"]
    yv = _r(bar[1] + lis)                                      # VDDL gate contact row
    y1 = _r(max(yv + lic + lis, yv + lic + pc8 + rules["poly.2"] + pc8))   # nb bar / MP2 gate
    y2 = _r(y1 + lic + lis)                                    # nt bar / MP1 gate
    p_lo_m = _r(y2 + lic + w.pc_pdiff)
    if w.p_hi - wp_ld < p_lo_m - 1e-9:
        raise ValueError(f"{name}: load pfet width {wp_ld} leaves no room for the gap rows")
    pM = pdiff(_r(m0 - reach), _r(mt + reach), wp_ld)
    con = {}
    for cols_, ny in ((mn1, nA), (mn2, nB)):
        for c in cols_:
            con[("n", c)] = _column(cell, rules, c, *ny)
    gp_nt = _r(m0 + lic / 2 + l11)                             # MP1 gate (nt) left edge
    gp_nb = _r(mt - lic / 2 - l11 - lp)                        # MP2 gate (nb) left edge
    mv = _r((gp_nt + lp + gp_nb) / 2)                          # VPWR contact between them
    if gp_nb - (gp_nt + lp) < lic + 2 * l11 - 1e-9:
        raise ValueError(f"{name}: load gates of length {lp} do not fit between nb and nt")
    mv = snap(mv)
    for c in (m0, mv, mt):
        con[("p", c)] = _column(cell, rules, c, *pM)
    # li: nb and nt drain columns full height, VGND down, VPWR up, A column = A pin; the inner
    # drain columns of two-finger pulldowns stay in the n band and join m0 / mt on met1
    li_strip(cell, rules, m0, _r(con[("n", m0)][0] - e5), _r(con[("p", m0)][1] + e5))
    li_strip(cell, rules, mt, _r(con[("n", mt)][0] - e5), _r(con[("p", mt)][1] + e5))
    for c in mn1[1::2]:
        li_strip(cell, rules, c, 0, _r(con[("n", c)][1] + e5))
    for c in mn1[2::2] + mn2[:-2:2]:
        li_strip(cell, rules, c, _r(con[("n", c)][0] - e5), _r(con[("n", c)][1] + e5))
    for ends in ((m0, mn1[-1 - (nf_pd % 2)]), (mn2[nf_pd % 2], mt)):
        if abs(ends[1] - ends[0]) > 1e-9:
            _met1_link(cell, rules, *ends)
    li_strip(cell, rules, mv, _r(con[("p", mv)][0] - e5), H)
    a_lo = y_lo
    cell.rect("li1", snap(min(ma, p.a_pin) - li / 2), a_lo, snap(max(ma, p.a_pin) + li / 2), bar[1])
    signal_pin(cell, rules, "A", p.a_pin, a_lo, bar[1])
    # MN1 gates (A): pc right of the nb strip, poly bar along the pc row over every MN1 gate,
    # A bar (li1) along the pc row to the A column
    gas = [_r(c + lic / 2 + l11) for c in mn1[:-1]]
    for g in gas:
        gate(g, g_lo, pc_pad[1])
    a_lx = _r(m0 + q)
    pad = _pc(cell, rules, a_lx, pc_y)
    cell.rect("poly", gas[0], pc_pad[0], max(pad[2], _r(gas[-1] + L)), pc_pad[1])
    cell.rect("li1", _r(a_lx - e5), bar[0], snap(ma + li / 2), bar[1])
    # MN2 gates (VDDL): poly up to a pc left of the nt strip, above the A bar, joined at that row
    gvs = [_r(c + lic / 2 + l11) for c in mn2[:-1]]
    v_lx = _r(mt - q - lic)
    vpad = _pc(cell, rules, v_lx, yv, side=True)
    for g in gvs:
        gate(g, g_lo, vpad[3])
    cell.rect("poly", min(vpad[0], gvs[0]), vpad[1], max(vpad[2], _r(gvs[-1] + L)), vpad[3])
    area_x0 = snap(v_lx + lic + e5 - rules["li.6"] / lic - 2 * lic / 2)   # comfortably above li.6
    cell.rect("li1", min(_r(v_lx - e5), area_x0), yv, _r(v_lx + lic + e5), _r(yv + lic))
    # VDDL: strap via down to a met1 bar, mcon onto the pc
    sx0, sx1 = vddl_strap(cell, rules)
    ct, via = rules["ct.1"], rules["via.1a"]
    cell.rect("mcon", v_lx, yv, _r(v_lx + ct), _r(yv + ct))
    yc = _r(yv + ct / 2)
    vx = snap(min(max((sx0 + sx1) / 2, sx0 + rules["m2.5"] + via / 2), sx1 - rules["m2.5"] - via / 2))
    cell.rect("via", _r(vx - via / 2), _r(yc - via / 2), _r(vx + via / 2), _r(yc + via / 2))
    mh = _r(max(via / 2 + rules["via.4a"], ct / 2 + rules["m1.4"]))
    mx0 = _r(min(vx - via / 2 - rules["via.5a"], v_lx - rules["m1.5"]))
    mx1 = _r(max(vx + via / 2 + rules["via.5a"], v_lx + ct + rules["m1.5"]))
    min_len = _r(rules["m1.6"] / (2 * mh))
    if mx1 - mx0 < min_len:
        mx1 = snap(mx0 + min_len + GRID)
    cell.rect("met1", mx0, _r(yc - mh), mx1, _r(yc + mh))
    # MP2 gate (nb): pc left of the nt strip on row y1, nb bar from the nb strip
    b_lx = _r(mt - q - lic)
    pad = _pc(cell, rules, b_lx, y1, side=True)
    gate(gp_nb, pad[1], g_hi, lp)
    cell.rect("poly", min(pad[0], gp_nb), pad[1], max(pad[2], _r(gp_nb + lp)), pad[3])
    cell.rect("li1", snap(m0 - li / 2), y1, _r(b_lx + lic + e5), _r(y1 + lic))
    # MP1 gate (nt): pc right of the nb strip on row y2, nt bar from the nt strip
    t_lx = _r(m0 + q)
    pad2 = _pc(cell, rules, t_lx, y2, side=True)
    gate(gp_nt, pad2[1], g_hi, lp)
    cell.rect("poly", min(pad2[0], gp_nt), pad2[1], max(pad2[2], _r(gp_nt + lp)), pad2[3])
    if pad2[2] > gp_nb - rules["poly.2"] + 1e-9 and pad2[1] < pad[3] + rules["poly.2"]:
        raise ValueError(f"{name}: MP1 gate contact too close to the MP2 gate")
    cell.rect("li1", _r(t_lx - e5), y2, snap(mt + li / 2), _r(y2 + lic))
    # npc over the extra contact rows of M (merged with the template band): it ends npc.2 clear
    # of a cell edge or runs onto it, so any neighbour's npc is either merged or far enough
    ext = rules["licon.15"]
    nx0, nx1 = _r(m0 - li / 2), _r(mt + li / 2)
    nx0 = 0.0 if nx0 < rules["npc.2"] else nx0
    nx1 = W if W - nx1 < rules["npc.2"] else nx1
    cell.rect("npc", nx0, _r(pc_y - ext), nx1, _r(y2 + lic + ext))
    return cell


def bs_lsbuf_dcvsl_1(rules: RuleSet) -> Cell:
    """Level-shifting buffer VDDL -> VDDH, X = A, 1x output."""
    return level_shifter("bs_lsbuf_dcvsl_1", rules, "inv")


def bs_lsbuf_dcvsl_4(rules: RuleSet) -> Cell:
    """Level-shifting buffer VDDL -> VDDH, X = A, 4-finger output."""
    return level_shifter("bs_lsbuf_dcvsl_4", rules, "inv")


def bs_lsbufiso_1(rules: RuleSet) -> Cell:
    """Level-shifting buffer with isolation: X = A & !SLEEP (SLEEP active high, VDDH domain)."""
    return level_shifter("bs_lsbufiso_1", rules, "nor")
