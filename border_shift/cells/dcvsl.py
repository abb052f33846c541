"""DCVSL gates: differential NMOS trees on VDDL-swing true/complement inputs, cross-coupled VDDH PMOS
loads and two VDDH output inverters (X from node nf, X_N from node nfb).  Sizes: rules.DEVICE_SIZES.

The cells carry their own well taps under the rails (io-boundary cells are wider than the tap
pitch), so the bodies are VGND / VPWR and there are no VNB / VPB pins.

Node nf is pulled low when the function f is true (X = f), node nfb when it is false.  The inputs
drive only NMOS gates, so the cells draw no VDDL current and have no VDDL pin.

Layout, left to right (all x in um):
  left block   inverter X (D | gate nf | S, gate contact in the gap row over S),
               P1 (VPWR | long gate nfb | D = nf)          - p band only
  tree         NMOS chains in the n band, gates on li1 tracks; each gate has a poly contact in the
               "high row" (above the gap row, in the empty p band) whose li1 rises as the input pin
               strip or to a met1 link; spare tracks hold further pin strips
  right block  P2 (VPWR | long gate nf | D = nfb), inverter X_N (S | gate nfb | D)
Horizontal wiring is met1 on the template's met1 tracks: tree nodes on the low n-band tracks,
nf / nfb on the tracks named by the cell's routing scheme, duplicate input gates joined to their
pin by met1 links on the p-band tracks (short joins between neighbouring tracks are li1 bars in
the high row).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..geometry import Cell
from ..rules import RuleSet, device_sizes
from ..template import draw_row, row, signal_pin, snap, snap_up
from .columns import _well_taps, tap_columns
from .mos import col_reach, li_strip, licon_stack, poly_contact

BRK = None   # chain break marker

# met1 track indices (rules.template.met1_tracks): 1..4 in/under the n band and gap, 5..9 in the p band
T_N1, T_N2, T_N3, T_GAP = 1, 2, 3, 4
P_TRACKS = (9, 8, 7, 6, 5)

#: routing schemes for the nf / nfb nodes: which met1 track index each terminal uses.
#:   tree: tracks of the tree's nf / nfb contacts; p1pad: P1 gate (nfb); p1d: P1 drain (nf);
#:   p2pad: P2 gate (nf); p2d: P2 drain (nfb); internal: tracks for tree-internal nodes;
#:   links: p-band tracks free for input links.
SCHEMES = {
    # nfb crosses on track 3, nf on track 5 (p band)
    "s1": {"tree": {"nf": (T_GAP,), "nfb": (T_N3,)}, "p1pad": (T_N3,), "p1d": (T_GAP, 5),
           "p2pad": (5,), "p2d": (T_N3, T_GAP), "internal": (T_N1, T_N2), "links": (9, 8, 7, 6)},
    # nfb crosses on track 2, nf on track 3: every p-band track stays free for input links
    "s2": {"tree": {"nf": (T_GAP, T_N3), "nfb": (T_N2,)}, "p1pad": (T_N2,), "p1d": (T_GAP,),
           "p2pad": (T_N3,), "p2d": (T_N2, T_GAP), "internal": (T_N1,), "links": (9, 8, 7, 6, 5)},
}


@dataclass
class Spec:
    """One DCVSL cell: chains of contact/gate nets (BRK between chains), pins by track index
    relative to the first gate's track, per configuration, and the routing scheme."""

    chains: dict            # config -> list of tokens: contact, gate, contact, ..., BRK, contact, ...
    pins: dict              # config -> {input: track index}
    scheme: object = "s1"    # a SCHEMES key, or {config: key}


def _io(*tokens):
    return list(tokens)


#: io-boundary trees have two fingers per transistor (W 2 x 0.75 um; maj3's shared C / C_N foot three):
#: one 0.75 um g5v0d10v5 finger on a 1.8 V gate cannot flip the 3.3 V cross-coupled loads within a
#: vector at ss.  The fingers of a
#: transistor sit side by side (x -G- y -G- x) so their poly pads join with an li1 bar.
SPECS = {
    "bs_dcvsl_nand2_1": Spec(
        chains={"core-boundary": ["nfb", "B", "m", "A", "VGND", "A_N", "nf", "B_N", "VGND"],
                "io-boundary": _io("VGND", "B_N", "nf", "B_N", "VGND", "A", "m", "B", "nfb", "B", "m", "A",
                                   "VGND", "A_N", "nf", "A_N", "VGND")},
        pins={"core-boundary": {"B_N": -1, "B": 0, "A": 1, "A_N": 2},
              "io-boundary": {"B_N": 2, "B": 3, "A": 10, "A_N": 11}}),
    "bs_dcvsl_xor2_1": Spec(
        chains={"core-boundary": ["a1", "B_N", "nf", "B", "a2", "A_N", "VGND", "A", "a1", "B", "nfb", "B_N", "a2"],
                "io-boundary": _io("a1", "B", "nfb", "B", "a1", "B_N", "nf", "B_N", "a1", "A", "VGND", "A", "a1",
                                   BRK, "a2", "A_N", "VGND", "A_N", "a2", "B", "nf", "B", "a2",
                                   "B_N", "nfb", "B_N", "a2")},
        pins={"core-boundary": {"B_N": 0, "B": 1, "A_N": 2, "A": 3},
              "io-boundary": {"B": 2, "B_N": 3, "A": 10, "A_N": 11}}),
    "bs_dcvsl_mux2_1": Spec(
        chains={"core-boundary": ["s1", "A1", "nf", "A0", "s0", "A0_N", "nfb", "A1_N", "s1", "S", "VGND", "S_N", "s0"],
                "io-boundary": _io("s1", "A1", "nf", "A1", "s1", "A1_N", "nfb", "A1_N", "s1", "S", "VGND", "S", "s1",
                                   BRK, "s0", "S_N", "VGND", "S_N", "s0", "A0_N", "nfb", "A0_N", "s0",
                                   "A0", "nf", "A0", "s0")},
        pins={"core-boundary": {"A1_N": -1, "A1": 0, "A0": 1, "A0_N": 2, "S": 4, "S_N": 5},
              "io-boundary": {"A1": 2, "A1_N": 3, "S": 10, "S_N": 11, "A0_N": 20, "A0": 21}}),
    "bs_dcvsl_maj3_1": Spec(
        chains={
            "core-boundary": ["pb", "B_N", "nfb", "A_N", "pb", "C_N", "VGND", "C", "p", "B", "nf", "A", "p", BRK,
                              "nf", "B", "q", "A", "VGND", "A_N", "qb", "B_N", "nfb"],
            # C / C_N carry the current of both branches above them: three fingers each
            "io-boundary": _io("q", "A", "nf", "A", "q", "B", "VGND", "B", "q",
                               BRK, "p", "B", "nf", "B", "p", "A", "nf", "A", "p", "C", "VGND", "C", "p", "C", "VGND",
                               "C_N", "pb", "C_N", "VGND", "C_N", "pb", "A_N", "nfb", "A_N", "pb", "B_N", "nfb", "B_N", "pb",
                               BRK, "qb", "B_N", "VGND", "B_N", "qb", "A_N", "nfb", "A_N", "qb")},
        pins={"core-boundary": {"B": -1, "B_N": 0, "C_N": 2, "C": 3, "A": 9, "A_N": 10},
              "io-boundary": {"C": 22, "C_N": 23, "A": 29, "A_N": 30, "B": 33, "B_N": 34}},
        scheme={"core-boundary": "s2", "io-boundary": "s1"}),
}


@dataclass
class _Term:
    """A connection point of a net: li1 column at x spanning y0..y1 (um), extendable to met1 tracks."""
    net: str
    x: float
    y0: float
    y1: float
    tracks: list = field(default_factory=list)   # met1 track indices this terminal lands on


class _Builder:
    """Shared geometry helpers for one cell."""

    def __init__(self, name: str, rules: RuleSet):
        self.r, self.t, self.w = rules, rules.template, row(rules)
        self.name = name
        self.lic = rules["licon.1"]
        self.li = rules["li.1"]
        self.lis = rules["li.3"]
        self.e5 = rules["li.5"]
        self.reach = col_reach(rules)
        self.tracks = self.t.met1_tracks
        self.terms: list[_Term] = []
        self.cell = Cell(name, rules)

    # x distance from a contact column centre to the centre of a gate of length L
    def c2g(self, L: float) -> float:
        return round(self.lic / 2 + self.r["licon.11"] + L / 2, 3)

    def diff_break(self) -> float:
        """Contact-to-contact distance across a diffusion break (um)."""
        sp = self.r["hvdifftap.15a"] if self.w.hv else self.r["difftap.3"]
        return round(2 * self.reach + sp, 3)

    def mcon_reach(self, k: int) -> tuple[float, float]:
        """li1 y range that covers an mcon on met1 track k."""
        y = self.tracks[k]
        h = self.r["ct.1"] / 2
        return round(y - h, 3), round(y + h, 3)


def _track_x(rules: RuleSet, k: int) -> float:
    t = rules.template
    return round(t.li1_offset + k * t.li1_pitch, 3)


def build_dcvsl(name: str, rules: RuleSet) -> Cell:
    """Build DCVSL cell `name` for `rules` (see the module docstring)."""
    spec = SPECS[name]
    sch = SCHEMES[spec.scheme if isinstance(spec.scheme, str) else spec.scheme[rules.name]]
    sz = device_sizes(rules, name)
    b = _Builder(name, rules)
    r, t, w = rules, b.t, b.w
    H = t.height
    L = rules.gate_length
    Lp = sz["cross"][1]
    lic, li, lis, e5 = b.lic, b.li, b.lis, b.e5
    reach = b.reach
    half = li / 2
    mc = r["ct.1"] / 2

    # -- y levels ------------------------------------------------------------------------------
    exit_top = b.mcon_reach(T_GAP)[1]                     # tree li may rise to cover an mcon on the gap track
    hi_li0 = snap_up(exit_top + lis)                      # bottom of high-row pad li
    y_h = round(hi_li0 + max(e5, r["licon.8a"]), 3)      # high-row licon bottom
    pad_lo, pad_hi = round(y_h - r["licon.8a"], 3), round(y_h + lic + r["licon.8a"], 3)
    hi_li = (round(y_h - e5, 3), round(y_h + lic + e5, 3))
    pin_top = round(H - w.li_rail_half - lis, 3)

    # -- tree: relative x (gate 0 at x = 0) --------------------------------------------------------
    site = t.site
    cg = math.ceil(round(b.c2g(L) / (site / 2), 6)) * (site / 2)   # contact-gate offset on the half-track grid
    cg = round(cg, 3)
    if w.hv:
        cg = round(math.ceil(round(b.c2g(L) / site, 6)) * site, 3)  # contacts on tracks as well
    brk = math.ceil(round(b.diff_break() / (2 * cg), 6)) * 2 * cg   # break: contact to contact
    tokens = spec.chains[rules.name]
    contacts, gates, chains_x = [], [], []
    x = round(-cg, 3)
    first = True
    for tok in tokens:
        if tok is BRK:
            x = round(x + brk, 3)
            first = True
            continue
        if first:
            contacts.append((x, tok))
            chains_x.append([x, x])
            first = False
            state = "gate"
            continue
        if state == "gate":
            gates.append((round(x + cg, 3), tok))
            x = round(x + 2 * cg, 3)
            state = "contact"
        else:
            contacts.append((x, tok))
            chains_x[-1][1] = x
            state = "gate"
    pins_rel = {p: round(k * site, 3) for p, k in spec.pins[rules.name].items()}
    rel_min = min([c for c, _ in contacts] + list(pins_rel.values()) + [g for g, _ in gates])
    rel_max = max([c for c, _ in contacts] + list(pins_rel.values()) + [g for g, _ in gates])

    # -- left block ------------------------------------------------------------------------------
    wn_i, wp_i = sz["inv"]
    wp_x = sz["cross"][0]
    x_X = snap_up(w.diff_inset + reach)
    x_S1 = round(x_X + 2 * b.c2g(L), 3)
    x_P1s = snap_up(x_S1 + b.diff_break())
    x_P1g = round(x_P1s + b.c2g(Lp), 3)
    x_P1d = round(x_P1s + 2 * b.c2g(Lp), 3)
    # tree origin: on a track, its leftmost li clear of the P1 drain li
    need = x_P1d + half + lis + half - rel_min
    k0 = math.ceil(round((need - t.li1_offset) / site, 6))
    X0 = _track_x(rules, k0)
    x_P2s = snap_up(X0 + rel_max + half + lis + half)
    x_P2g = round(x_P2s + b.c2g(Lp), 3)
    x_P2d = round(x_P2s + 2 * b.c2g(Lp), 3)
    x_S2 = snap_up(x_P2d + b.diff_break())
    x_XN = round(x_S2 + 2 * b.c2g(L), 3)
    width = round(math.ceil(round((x_XN + reach + w.diff_inset) / site, 6)) * site, 3)

    cell = b.cell
    draw_row(cell, rules, width)

    n_lo = w.n_lo
    inv_n = (n_lo, round(n_lo + wn_i, 3))
    inv_p = (round(w.p_hi - wp_i, 3), w.p_hi)
    x_p = (round(w.p_hi - wp_x, 3), w.p_hi)
    tree_n = (n_lo, round(n_lo + sz["tree"], 3))
    g_lo_n = round(n_lo - r["poly.8"], 3)
    g_hi_p = round(w.p_hi + r["poly.8"], 3)

    terms: list[_Term] = []

    def contact(xc: float, yb: tuple, net: str, rail: str | None = None) -> _Term:
        lo, hi = licon_stack(cell, rules, xc, *yb)
        y0, y1 = round(lo - e5, 3), round(hi + e5, 3)
        if rail == "VGND":
            y0 = 0.0
        if rail == "VPWR":
            y1 = H
        term = _Term(net, xc, y0, y1)
        terms.append(term)
        return term

    # inverters: (drain x, source x, gate centre, out net, gate net)
    wires: dict[tuple[str, int], list[float]] = {}

    def land(term: _Term, k: int):
        term.tracks.append(k)
        wires.setdefault((term.net, k), []).append(term.x)

    pc_pad_y = (round(w.pc_y - r["licon.8a"], 3), round(w.pc_y + lic + r["licon.8a"], 3))
    npc = []
    for xd, xs, gnet, onet in ((x_X, x_S1, "nf", "X"), (x_XN, x_S2, "nfb", "X_N")):
        x0, x1 = min(xd, xs), max(xd, xs)
        cell.rect("diff", x0 - reach, inv_n[0], x1 + reach, inv_n[1])
        cell.rect("diff", x0 - reach, inv_p[0], x1 + reach, inv_p[1])
        gx = round((xd + xs) / 2 - L / 2, 3)
        cell.rect("poly", gx, g_lo_n, round(gx + L, 3), g_hi_p)
        # source: VGND / VPWR
        contact(xs, inv_n, "VGND", "VGND")
        contact(xs, inv_p, "VPWR", "VPWR")
        # drain: n to p
        dn = contact(xd, inv_n, onet)
        dp = contact(xd, inv_p, onet)
        terms.remove(dp)
        dn.y1 = dp.y1
        # gate contact in the gap row over the source, poly bar to the gate
        pad = poly_contact(cell, rules, snap(xs - lic / 2), w.pc_y)
        cell.rect("poly", min(pad[0], gx), pad[1], max(pad[2], round(gx + L, 3)), pad[3])
        npc.append((round(xs - lic / 2 - r["licon.15"], 3), round(w.pc_y - r["licon.15"], 3),
                    round(xs + lic / 2 + r["licon.15"], 3), round(w.pc_y + lic + r["licon.15"], 3)))
        # its li1 encloses the licon sideways (li.5), so it keeps li.3 to the source li below
        cell.rect("li1", round(xs - lic / 2 - e5, 3), w.pc_y, round(xs + lic / 2 + e5, 3), round(w.pc_y + lic, 3))
        gp = _Term(gnet, xs, w.pc_y, round(w.pc_y + lic, 3))
        terms.append(gp)
        land(gp, T_GAP)
        # output pin on the nearest track outside the drain (left cell edge for X, right for X_N)
        tr = [_track_x(rules, k) for k in range(round(width / site))]
        pin_x = max(v for v in tr if v <= xd + 1e-9) if onet == "X" else min(v for v in tr if v >= xd - 1e-9)
        dn.pin = (onet, pin_x)
    # cross-coupled PMOS: (source x, gate x, drain x, gate net, drain net)
    for xs, xg, xd, gnet, dnet, padk, dk in ((x_P1s, x_P1g, x_P1d, "nfb", "nf", sch["p1pad"], sch["p1d"]),
                                             (x_P2s, x_P2g, x_P2d, "nf", "nfb", sch["p2pad"], sch["p2d"])):
        cell.rect("diff", min(xs, xd) - reach, x_p[0], max(xs, xd) + reach, x_p[1])
        gx = round(xg - Lp / 2, 3)
        cell.rect("poly", gx, pad_lo, round(gx + Lp, 3), g_hi_p)
        pad = poly_contact(cell, rules, snap(xg - lic / 2), y_h)
        contact(xs, x_p, "VPWR", "VPWR")
        d = contact(xd, x_p, dnet)
        for k in dk:
            land(d, k)
        gp = _Term(gnet, xg, hi_li[0], hi_li[1])
        terms.append(gp)
        for k in padk:
            land(gp, k)

    # -- tree ---------------------------------------------------------------------------------------
    for cx0, cx1 in chains_x:
        cell.rect("diff", round(X0 + cx0 - reach, 3), tree_n[0], round(X0 + cx1 + reach, 3), tree_n[1])
    internal = {}
    nets_at = {}
    for cx, net in contacts:
        nets_at.setdefault(net, []).append(round(X0 + cx, 3))
    # internal nodes with more than one contact need a met1 track (greedy over the scheme's list)
    used: dict[int, list[tuple[float, float]]] = {}
    for net, xs in sorted(nets_at.items(), key=lambda kv: min(kv[1])):
        if net in ("VGND", "nf", "nfb") or len(xs) < 2:
            continue
        lo, hi = min(xs), max(xs)
        for k in sch["internal"]:
            if all(hi + 2 * 0.145 + r["m1.2"] <= a or lo - 2 * 0.145 - r["m1.2"] >= bb
                   for a, bb in used.get(k, [])):
                used.setdefault(k, []).append((lo, hi))
                internal[net] = k
                break
        else:
            raise ValueError(f"{name}: no n-band met1 track left for node {net}")
    for cx, net in contacts:
        xc = round(X0 + cx, 3)
        term = contact(xc, tree_n, net, "VGND" if net == "VGND" else None)
        if net in ("nf", "nfb"):
            for k in sch["tree"][net]:
                land(term, k)
        elif net in internal:
            land(term, internal[net])
    hi_terms: dict[str, list[_Term]] = {}
    for gx_rel, net in gates:
        gxc = round(X0 + gx_rel, 3)
        gx = round(gxc - L / 2, 3)
        cell.rect("poly", gx, g_lo_n, round(gx + L, 3), pad_hi)
        poly_contact(cell, rules, snap(gxc - lic / 2), y_h)
        term = _Term(net, gxc, hi_li[0], hi_li[1])
        hi_terms.setdefault(net, []).append(term)
    # input pins: spare-track strips or the pad li itself
    pin_terms = {}
    for p, rel in pins_rel.items():
        px = round(X0 + rel, 3)
        own = next((tm for tm in hi_terms.get(p, []) if abs(tm.x - px) < 1e-6), None)
        if own is None:
            own = _Term(p, px, hi_li[0], hi_li[1])
            hi_terms.setdefault(p, []).append(own)
        pin_terms[p] = own
    # joins: li bars between neighbouring high-row terminals of a net with nothing between, else met1
    occupied = sorted((tm.x, tm.net) for lst in hi_terms.values() for tm in lst)
    links = []
    for net, lst in hi_terms.items():
        lst.sort(key=lambda tm: tm.x)
        groups = [[lst[0]]]
        for tm in lst[1:]:
            prev = groups[-1][-1]
            between = [o for o in occupied if prev.x + 1e-6 < o[0] < tm.x - 1e-6]
            if between:
                groups.append([tm])
            else:
                groups[-1].append(tm)
                cell.rect("li1", snap(prev.x - half), hi_li[0], snap(tm.x + half), hi_li[1])
        if len(groups) > 1:
            links.append((lst[0].x, lst[-1].x, net, [g[0] for g in groups]))
    links.sort()
    link_used: dict[int, list[tuple[float, float]]] = {}
    gap_m1 = round(2 * (mc + r["m1.5"]) + r["m1.2"], 3)
    for lo, hi, net, reps in links:
        for k in sch["links"]:
            if all(hi + gap_m1 <= a or lo - gap_m1 >= bb for a, bb in link_used.get(k, [])):
                link_used.setdefault(k, []).append((lo, hi))
                for tm in reps:
                    land(tm, k)
                break
        else:
            raise ValueError(f"{name}: no p-band met1 track left for the {net} link")
    for lst in hi_terms.values():
        terms.extend(lst)

    # -- draw li1 of every terminal, mcons, met1 wires ------------------------------------------------
    for tm in terms:
        y0, y1 = tm.y0, tm.y1
        for k in tm.tracks:
            a, c = b.mcon_reach(k)
            y0, y1 = min(y0, a), max(y1, c)
            cell.rect("mcon", snap(tm.x - mc), a, snap(tm.x + mc), c)
        if any(tm is v for v in pin_terms.values()):
            pname = next(p for p, v in pin_terms.items() if v is tm)
            li_strip(cell, rules, tm.x, y0, min(y1, pin_top) if y1 > pin_top else y1)
            signal_pin(cell, rules, pname, tm.x, hi_li[0], pin_top)
            continue
        li_strip(cell, rules, tm.x, y0, y1)
        if hasattr(tm, "pin"):
            onet, px = tm.pin
            if abs(px - tm.x) > 1e-6:
                cell.rect("li1", snap(min(px, tm.x) - half), y0, snap(max(px, tm.x) + half), y1)
            signal_pin(cell, rules, onet, px, y0, y1)
    wh = round(mc + r["m1.4"], 3)
    we = round(mc + r["m1.5"], 3)
    for (net, k), xs in wires.items():
        if len(xs) < 2:
            raise ValueError(f"{name}: net {net} has a single terminal on met1 track {k}")
        y = b.tracks[k]
        cell.rect("met1", round(min(xs) - we, 3), round(y - wh, 3), round(max(xs) + we, 3), round(y + wh, 3))
    # npc: gap-row pads of the inverters, one band over every high-row pad
    for box in npc:
        cell.rect("npc", *box)
    e15 = r["licon.15"]
    cell.rect("npc", round(x_P1g - lic / 2 - e15, 3), round(y_h - e15, 3),
              round(x_P2g + lic / 2 + e15, 3), round(y_h + lic + e15, 3))
    _self_tap(cell, rules, width)
    return cell


def _self_tap(cell: Cell, rules: RuleSet, width: float) -> None:
    """Own well taps under the rails (bodies are VGND / VPWR, no VNB / VPB pins).

    The io-boundary cells are wider than the tap pitch, so tap cells beside them cannot keep every
    diff within LU.2 / LU.3 reach; both configurations tap themselves so the ports are the same.
    """
    site = rules.template.site
    cols = tap_columns(round(width / site), site, rules)
    _well_taps(cell, rules, [_track_x(rules, k) for k in cols])
    cell.labels = [lab for lab in cell.labels if lab.text not in ("VNB", "VPB")]
    cell.rects = [q for q in cell.rects if q.layer not in ("nwell.pin", "pwell.pin")]


def bs_dcvsl_nand2_1(rules: RuleSet) -> Cell:
    """DCVSL NAND2: X = !(A & B), X_N = A & B; inputs A, A_N, B, B_N at VDDL swing."""
    return build_dcvsl("bs_dcvsl_nand2_1", rules)


def bs_dcvsl_xor2_1(rules: RuleSet) -> Cell:
    """DCVSL XOR2: X = A ^ B, X_N = !(A ^ B)."""
    return build_dcvsl("bs_dcvsl_xor2_1", rules)


def bs_dcvsl_mux2_1(rules: RuleSet) -> Cell:
    """DCVSL MUX2: X = S ? A1 : A0, X_N its complement."""
    return build_dcvsl("bs_dcvsl_mux2_1", rules)


def bs_dcvsl_maj3_1(rules: RuleSet) -> Cell:
    """DCVSL MAJ3: X = majority(A, B, C), X_N its complement."""
    return build_dcvsl("bs_dcvsl_maj3_1", rules)
