"""Inverters and buffers: a chain of CMOS stages with shared n/p gates (sizes in rules.DEVICE_SIZES).

Layout, left to right: the input pin strip on an li1 track (its poly contact sits
under the strip, a poly bar in the gap row joins the stage's gates) - over the first
gate when the gate is long enough (io-boundary), else in its own column - then
each stage as one diff of `nf` fingers with contact columns S D S D ... (S to the
rails, D joined across the gap; several D columns are joined by an li1 bar in the
gap row).  A later stage takes its input through a poly contact in the diff break,
reached from the previous stage's output by an li1 jog.  The whole device block
is shifted to the narrowest width that puts an output column next to an li1 track.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..geometry import Cell
from ..rules import RuleSet, device_sizes
from ..template import GRID, draw_row, npc_band, row, signal_pin, snap, snap_up
from .mos import col_reach, contact_pitch, endcaps, li_strip, licon_stack, poly_contact


@dataclass
class _Stage:
    nf: int
    wn: float
    wp: float
    c0: float = 0.0          # first contact column centre
    pc_x: float = 0.0        # licon left x of this stage's poly contact


def pin_on_gate(rules: RuleSet) -> bool:
    """True if an li1 pin strip centred on a gate clears the contact strips beside it (long gates)."""
    return rules.gate_length / 2 + rules["licon.11"] - rules["li.1"] / 2 >= rules["li.3"] - 1e-9


def _plan(rules: RuleSet, stages: list[_Stage], shift: float) -> tuple[list[_Stage], float, float]:
    """Place the stages (device block shifted right by `shift`).

    Returns the stages, the right diff edge and the input pin track x.  With
    `pin_on_gate` the input strip runs over the first gate (shift whole tracks),
    else it has its own column on the first track, left of the devices.
    """
    t = rules.template
    lic, li, lis = rules["licon.1"], rules["li.1"], rules["li.3"]
    L = rules.gate_length
    pitch = contact_pitch(rules, L)
    reach = col_reach(rules)
    w = row(rules)
    if pin_on_gate(rules):
        to_gate = lic / 2 + rules["licon.11"] + L / 2      # first contact centre to first gate centre
        k = math.ceil(round((w.diff_inset + reach + to_gate - t.li1_offset) / t.li1_pitch, 6))
        x_in = round(t.li1_offset + (k + round(shift / t.site)) * t.li1_pitch, 3)
        c0 = round(x_in - to_gate, 3)
    else:
        x_in = t.li1_offset
        # left of the first stage: the input pin strip, li spacing to the first contact strip
        c0 = max(x_in + li / 2 + lis + li / 2, w.diff_inset + reach) + shift
    right = 0.0
    for k, st in enumerate(stages):
        if k == 0:
            st.pc_x = snap(x_in - lic / 2)
        else:
            prev = stages[k - 1]
            last_gate_right = prev.c0 + prev.nf * pitch - lic / 2 - rules["licon.11"]
            st.pc_x = snap_up(last_gate_right + rules["poly.2"] + rules["licon.8"])
            c0 = max(right + w.diff_space + reach, c0)
        st.c0 = snap(c0)
        right = round(st.c0 + st.nf * pitch + reach, 3)
        c0 = right  # placeholder, next stage recomputes from `right`
    return stages, right, x_in


def _out_columns(st: _Stage, pitch: float) -> list[float]:
    return [round(st.c0 + j * pitch, 3) for j in range(1, st.nf + 1, 2)]


def logic_cell(name: str, rules: RuleSet, inp: str = "A", out: str = "Y") -> Cell:
    """Build an inverter chain from the stage table of `name` (odd stage count = inverting)."""
    sizes = device_sizes(rules, name)["stages"]
    t = rules.template
    w = row(rules)
    L = rules.gate_length
    pitch = contact_pitch(rules, L)
    lic, li, lis = rules["licon.1"], rules["li.1"], rules["li.3"]
    max_dev = round(pitch - li - lis, 3)   # how far the output pin track may sit off its column
    best = None
    shifts = [round(k * t.site, 3) for k in range(3)] if pin_on_gate(rules) else \
        [round(k * GRID, 3) for k in range(round(t.site / GRID))]
    for shift in shifts:
        stages, right, x_in = _plan(rules, [_Stage(*s) for s in sizes], shift)
        width = round(math.ceil(round((right + w.diff_inset) / t.site, 6)) * t.site, 3)
        cols = _out_columns(stages[-1], pitch)
        tracks = w.tracks_x(width)
        dev, col, trk = min((abs(tk - c), c, tk) for c in cols for tk in tracks)
        if dev > max_dev + 1e-9:
            continue
        key = (width, dev)
        if best is None or key < best[0]:
            best = (key, stages, width, col, trk, x_in)
    if best is None:
        raise ValueError(f"{name}: no placement puts an output column near an li1 track")
    _, stages, width, out_col, out_track, x_in = best

    cell = Cell(name, rules)
    draw_row(cell, rules, width)
    npc_band(cell, rules, width)
    H = t.height
    g_lo, g_hi = endcaps(rules, w)
    pc_pad_y0 = round(w.pc_y - rules["licon.8a"], 3)
    pc_pad_y1 = round(w.pc_y + lic + rules["licon.8a"], 3)
    li_bar = (w.pc_y, round(w.pc_y + lic, 3))
    nets = [inp] + [f"n{k}" for k in range(1, len(stages))] + [out]
    for k, st in enumerate(stages):
        n_y = (w.n_lo, round(w.n_lo + st.wn, 3))
        p_y = (round(w.p_hi - st.wp, 3), w.p_hi)
        reach = col_reach(rules)
        x0, x1 = round(st.c0 - reach, 3), round(st.c0 + st.nf * pitch + reach, 3)
        cell.rect("diff", x0, n_y[0], x1, n_y[1])
        cell.rect("diff", x0, p_y[0], x1, p_y[1])
        drains = []
        for j in range(st.nf + 1):
            c = round(st.c0 + j * pitch, 3)
            nb, nt = licon_stack(cell, rules, c, *n_y)
            pb, pt = licon_stack(cell, rules, c, *p_y)
            e = rules["li.5"]
            if j % 2 == 0:      # source: to the rails
                li_strip(cell, rules, c, 0, round(nt + e, 3))
                li_strip(cell, rules, c, round(pb - e, 3), H)
            else:               # drain: n to p across the gap
                li_strip(cell, rules, c, round(nb - e, 3), round(pt + e, 3))
                drains.append((c, round(nb - e, 3), round(pt + e, 3)))
        gates = []
        for j in range(st.nf):
            g = round(st.c0 + j * pitch + lic / 2 + rules["licon.11"], 3)
            cell.rect("poly", g, g_lo, round(g + L, 3), g_hi)
            gates.append(g)
        # input: poly contact + bar through the gap row to every gate of the stage
        pad = poly_contact(cell, rules, st.pc_x, w.pc_y)
        cell.rect("poly", min(pad[0], gates[0]), pc_pad_y0, max(pad[2], round(gates[-1] + L, 3)), pc_pad_y1)
        if k > 0:   # li jog from the previous stage's last output column to this pc
            prev_col = _out_columns(stages[k - 1], pitch)[-1]
            cell.rect("li1", snap(prev_col - li / 2), li_bar[0],
                      round(st.pc_x + lic + rules["li.5"], 3), li_bar[1])
        if len(drains) > 1:
            cell.rect("li1", snap(drains[0][0] - li / 2), li_bar[0], snap(drains[-1][0] + li / 2), li_bar[1])
        if k == len(stages) - 1:
            _, y0, y1 = next(d for d in drains if d[0] == out_col)
            cell.rect("li1", snap(min(out_col, out_track) - li / 2), y0,
                      snap(max(out_col, out_track) + li / 2), y1)   # column to pin track
            signal_pin(cell, rules, out, out_track, y0, y1)
    # input pin strip over the first poly contact
    y_lo = round(w.li_rail_half + lis, 3)
    signal_pin(cell, rules, inp, x_in, y_lo, round(H - y_lo, 3))
    return cell


def bs_inv_1(rules: RuleSet) -> Cell:
    """Inverter, 1x drive."""
    return logic_cell("bs_inv_1", rules)


def bs_inv_4(rules: RuleSet) -> Cell:
    """Inverter, 4 fingers."""
    return logic_cell("bs_inv_4", rules)


def bs_buf_2(rules: RuleSet) -> Cell:
    """Buffer: inverter into a 2-finger inverter."""
    return logic_cell("bs_buf_2", rules, out="X")


def bs_buf_8(rules: RuleSet) -> Cell:
    """Buffer: 2-finger inverter into an 8-finger inverter."""
    return logic_cell("bs_buf_8", rules, out="X")
