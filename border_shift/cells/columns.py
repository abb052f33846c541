"""Column compiler: transistor strips on the li1 track grid, li1 verticals, met1 horizontal trunks.

Every geometric feature sits on a *column* x = li1_offset + k * li1_pitch (um, the li1 tracks):
a diff contact stack, a gate (poly centred on the column, its poly contact in the template's gap
row), or nothing.  The n band and the p band each hold a sequence of *strips* (one diff each):
alternating contacts and gates, e.g. ``[C("X"), G("D", "N1"), G("CLK", "N3"), C("VGND")]``.
`expand` turns a strip into columns and inserts diff-only columns ('-') where a gate is too long
for its neighbours (licon.11, poly.2); `merge` aligns the two bands so that a column never holds
an n gate and a p gate of different nets (one poly contact per column).

Routing (`route`): li1 runs vertically on each column, met1 horizontally on the template's met1
tracks.  Each net with terminals in more than one column gets one met1 trunk; each terminal's li1
is stretched to the trunk and an mcon drops there.  The router searches track choices so that
different-net li1 in one column keeps li.3 and met1 trunks on one track keep m1.2 (one column
apart is enough).  Supply nets (VGND/VPWR) go by li1 straight to the rails; VDDL gets a via to
the template's met2 strap.  Pins sit in their own columns and keep two met1 tracks free.
All numbers come from the rule tables (um).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..geometry import Cell
from ..rules import RuleSet
from ..template import draw_row, npc_band, row, snap, vddl_strap

RAILS = {"VGND": "down", "VPWR": "up"}


@dataclass(frozen=True)
class C:
    """A diff contact column on `net`."""
    net: str


@dataclass(frozen=True)
class G:
    """A gate on `net`; `dev` names the device (its w, l come from the size table)."""
    net: str
    dev: str


@dataclass(frozen=True)
class Slot:
    """One band of one column: kind 'c' contact, 'g' gate, '-' diff only, '.' empty."""
    kind: str
    net: str = ""
    dev: str = ""
    strip: int = -1       # strip index in its band (diff rect), -1 for '.'


EMPTY = Slot(".")


class LayoutError(ValueError):
    """The column plan cannot be drawn or routed."""


# -- geometry constants derived from the rules ------------------------------------------------
@dataclass(frozen=True)
class Geo:
    rules: RuleSet
    pitch: float          # column pitch (li1 pitch)
    x0: float             # column 0 centre
    lic: float
    li_w: float
    li_sp: float
    li_enc: float
    reach: float          # diff beyond a contact column centre
    pad_lo: float         # poly contact li1 pad bottom (y)
    pad_hi: float
    n_con_hi: float       # highest licon top allowed in the n band
    p_con_lo: float       # lowest licon bottom allowed in the p band
    tracks: tuple         # met1 track centres usable for routing (rails excluded)
    height: float

    def x(self, k: int) -> float:
        return round(self.x0 + k * self.pitch, 3)


def geo(rules: RuleSet) -> Geo:
    r, t, w = rules, rules.template, row(rules)
    lic, e = r["licon.1"], r["li.5"]
    pad_lo = round(w.pc_y - e, 3)
    pad_hi = round(w.pc_y + lic + e, 3)
    return Geo(rules=rules, pitch=t.li1_pitch, x0=t.li1_offset, lic=lic, li_w=r["li.1"], li_sp=r["li.3"],
               li_enc=e, reach=round(lic / 2 + r["licon.5a"], 3),
               pad_lo=pad_lo, pad_hi=pad_hi,
               n_con_hi=round(pad_lo - r["li.3"] - e, 3), p_con_lo=round(pad_hi + r["li.3"] + e, 3),
               tracks=tuple(t.met1_tracks[1:-1]), height=t.height)


# -- strips -> columns ---------------------------------------------------------------------------
def _gate_l(sizes: dict, dev: str, rules: RuleSet) -> float:
    try:
        return sizes[dev][1]
    except KeyError:
        raise LayoutError(f"no size for device {dev}") from None


def _cols_needed(dist: float, pitch: float) -> int:
    return max(1, math.ceil(round(dist / pitch, 6)))


def expand(strip: list, sizes: dict, rules: RuleSet, index: int) -> list[Slot]:
    """Columns of one strip: contacts at its ends, '-' padding where gates need room."""
    if not strip or not isinstance(strip[0], C) or not isinstance(strip[-1], C):
        raise LayoutError(f"strip {strip} must start and end with a contact")
    g = geo(rules)
    to_con = rules["licon.11"] + g.lic / 2
    out: list[Slot] = []
    prev = None
    for item in strip:
        if isinstance(item, C):
            slot = Slot("c", item.net, "", index)
            need = 1 if prev is None or prev[0] == "c" else _cols_needed(prev[1] / 2 + to_con, g.pitch)
            if prev is not None and prev[0] == "c":
                raise LayoutError(f"two contacts in a row in strip {strip}")
        else:
            L = _gate_l(sizes, item.dev, rules)
            slot = Slot("g", item.net, item.dev, index)
            if prev is None:
                raise LayoutError(f"strip {strip} starts with a gate")
            if prev[0] == "c":
                need = _cols_needed(L / 2 + to_con, g.pitch)
            else:
                need = _cols_needed(prev[1] / 2 + L / 2 + rules["poly.2"], g.pitch)
        if prev is not None:
            out += [Slot("-", "", "", index)] * (need - 1)
        out.append(slot)
        prev = ("c", 0.0) if isinstance(item, C) else ("g", L)
    return out


def band_columns(strips: list, sizes: dict, rules: RuleSet) -> list[Slot]:
    """All strips of one band, one empty column between neighbours (diff spacing)."""
    out: list[Slot] = []
    for i, s in enumerate(strips):
        if i:
            out.append(EMPTY)
        out += expand(s, sizes, rules, i)
    return out


def _clash(a: Slot, b: Slot) -> bool:
    """Can n slot a and p slot b not share a column?  Two gates of different nets (one poly contact
    per column), or a rail-tied gate (its li1 runs to the rail) over/under a foreign contact or gate."""
    if a.kind == "g" and b.kind == "g":
        return a.net != b.net
    for gate, other in ((a, b), (b, a)):
        if gate.kind == "g" and gate.net in RAILS and other.kind in "cg" and other.net != gate.net:
            return True
    return False


def column_poly(g: Geo, a: Slot, b: Slot, widths: dict, sizes: dict) -> list[tuple]:
    """Poly rects (x0, y0, x1, y1 um, x relative to the column centre) of one column."""
    rw = row(g.rules)
    r = g.rules
    out = []
    gates = [(band, s) for band, s in (("n", a), ("p", b)) if s.kind == "g"]
    if not gates:
        return out
    pad = (-g.lic / 2 - r["licon.8"], rw.pc_y - r["licon.8a"], g.lic / 2 + r["licon.8"],
           rw.pc_y + g.lic + r["licon.8a"])
    out.append(pad)
    e8 = r["poly.8"]
    for band, s in gates:
        L, w = sizes[s.dev][1], widths[(band, s.strip)]
        if band == "n":
            y0, y1 = rw.n_lo - e8, rw.n_lo + w + e8
        else:
            y0, y1 = rw.p_hi - w - e8, rw.p_hi + e8
        out.append((-L / 2, y0, L / 2, y1))
        nk = min(L, pad[2] - pad[0]) / 2
        ny0, ny1 = (y1, pad[1]) if band == "n" else (pad[3], y0)
        if ny1 > ny0:
            out.append((-nk, ny0, nk, ny1))
    return out


def _poly_too_close(ra: list, rb: list, dx: float, space: float) -> bool:
    """Is any rect of ra (at x=0) closer than `space` to a rect of rb shifted by dx (and not touching)?"""
    for a in ra:
        for b in rb:
            bx0, bx1 = b[0] + dx, b[2] + dx
            gx = max(bx0 - a[2], a[0] - bx1, 0)
            gy = max(b[1] - a[3], a[1] - b[3], 0)
            if (gx ** 2 + gy ** 2) ** 0.5 < space - 1e-9:
                return True
    return False


def merge(n: list[Slot], p: list[Slot], g: Geo | None = None, sizes: dict | None = None
          ) -> tuple[list[Slot], list[Slot]]:
    """Align the bands: where two columns cannot coexist, delay one band (or both).

    A column may not hold an n gate and a p gate of different nets (one poly contact per column);
    with `g` and `sizes`, a column's poly must also keep poly.2 to the poly of earlier columns
    (long or wide gates reach into their neighbours' poly-contact row).
    """
    n, p = list(n), list(p)
    widths = strip_widths(n, p, sizes) if sizes else {}

    def filler(band, k):
        prev = band[k - 1] if k else EMPTY
        cur = band[k] if k < len(band) else EMPTY
        return Slot("-", "", "", prev.strip) if prev.strip >= 0 and prev.strip == cur.strip else EMPTY

    k = 0
    while k < max(len(n), len(p)):
        a = n[k] if k < len(n) else EMPTY
        b = p[k] if k < len(p) else EMPTY
        if _clash(a, b):
            target = p if len(p) - k <= len(n) - k else n
            target.insert(k, filler(target, k))
            continue
        if g is not None and (a.kind == "g" or b.kind == "g"):
            mine = column_poly(g, a, b, widths, sizes)
            reach = 6
            bad = False
            for kk in range(max(0, k - reach), k):
                aa = n[kk] if kk < len(n) else EMPTY
                bb = p[kk] if kk < len(p) else EMPTY
                other = column_poly(g, aa, bb, widths, sizes)
                # same-strip gates are spaced by `expand`; only check pads and other-band bodies
                if other and _poly_too_close(mine, other, (kk - k) * g.pitch, g.rules["poly.2"]):
                    bad = True
                    break
            if bad:
                fn, fp = filler(n, k), filler(p, k)
                n.insert(k, fn)
                p.insert(k, fp)
                continue
        k += 1
    size = max(len(n), len(p))
    n += [EMPTY] * (size - len(n))
    p += [EMPTY] * (size - len(p))
    return n, p


# -- routing ---------------------------------------------------------------------------------
@dataclass
class Term:
    net: str
    col: int
    lo: float
    hi: float
    kind: str        # 'n', 'p', 'pc'


@dataclass
class Plan:
    """Everything needed to draw: columns, li1 intervals, met1 runs, mcons, pins, the VDDL via."""
    n: list
    p: list
    li: dict = field(default_factory=dict)       # (col, net) -> [(lo, hi)] um
    met1: dict = field(default_factory=dict)     # (track y, net) -> [(col a, col b)]
    mcons: set = field(default_factory=set)      # {(col, track y)}
    pins: dict = field(default_factory=dict)     # pin net -> column
    vddl: tuple | None = None                    # (col, track y) of the via to the strap
    taps: list = field(default_factory=list)     # columns of the cell's own well taps


def _licon_region(g: Geo, band: str, w: float) -> tuple[float, float]:
    """y range (bottom of lowest, top of highest licon allowed) in a contact of a strip w wide."""
    rw = row(g.rules)
    enc = g.rules["licon.5c"]
    if band == "n":
        lo, hi = rw.n_lo + enc, min(rw.n_lo + w - enc, g.n_con_hi)
    else:
        lo, hi = max(rw.p_hi - w + enc, g.p_con_lo), rw.p_hi - enc
    if hi - lo < g.lic - 1e-9:
        raise LayoutError(f"{band} contact of a {w} um strip has no room for a licon")
    return round(lo, 3), round(hi, 3)


def _licons(g: Geo, lo: float, hi: float) -> list[float]:
    """Bottoms of the licons stacked in [lo, hi] (licon.2 spacing), centred."""
    sp = g.rules["licon.2"]
    n = int(math.floor((hi - lo - g.lic) / (g.lic + sp) + 1e-9)) + 1
    used = n * g.lic + (n - 1) * sp
    b = snap(lo + (hi - lo - used) / 2)
    return [round(b + i * (g.lic + sp), 3) for i in range(n)]


def strip_widths(n: list[Slot], p: list[Slot], sizes: dict, rules: RuleSet | None = None) -> dict:
    """{(band, strip): w} - every gate of a strip must have the same w and, given `rules`, fit its
    band (n: n_lo..n_hi, p: p_lo..p_hi of the row template); a wider device needs fingers."""
    out = {}
    rw = row(rules) if rules is not None else None
    room = {"n": rw.n_hi - rw.n_lo, "p": rw.p_hi - rw.p_lo} if rw else {}
    for band, slots in (("n", n), ("p", p)):
        for s in slots:
            if s.kind == "g":
                w = sizes[s.dev][0]
                key = (band, s.strip)
                if out.setdefault(key, w) != w:
                    raise LayoutError(f"{band} strip {s.strip} mixes widths {out[key]} and {w}")
                if room and w > room[band] + 1e-9:
                    raise LayoutError(f"{s.dev}: w {w} um does not fit the {band} band "
                                      f"({room[band]:.3f} um); draw it in fingers")
    return out


def terminals(g: Geo, n: list[Slot], p: list[Slot], sizes: dict) -> list[Term]:
    """Fixed li1 intervals: every contact stack and every poly-contact pad (rails stretched to the rail)."""
    widths = strip_widths(n, p, sizes, g.rules)
    out = []
    for k, (a, b) in enumerate(zip(n, p)):
        if _clash(a, b):
            raise LayoutError(f"column {k}: n gate {a.net} and p gate {b.net}")
        gate = a if a.kind == "g" else (b if b.kind == "g" else None)
        if gate:
            out.append(Term(gate.net, k, g.pad_lo, g.pad_hi, "pc"))
        for band, s in (("n", a), ("p", b)):
            if s.kind == "c":
                if (band, s.strip) not in widths:
                    raise LayoutError(f"{band} strip {s.strip} has no gate")
                lo, hi = _licon_region(g, band, widths[(band, s.strip)])
                bots = _licons(g, lo, hi)
                out.append(Term(s.net, k, round(bots[0] - g.li_enc, 3), round(bots[-1] + g.lic + g.li_enc, 3), band))
    for t in out:
        if t.net == "VGND":
            t.lo = 0.0
        elif t.net == "VPWR":
            t.hi = g.height
    return out


def _sep_ok(a: tuple, b: tuple, sp: float) -> bool:
    return a[1] + sp <= b[0] + 1e-9 or b[1] + sp <= a[0] + 1e-9


import heapq


def route(g: Geo, n: list[Slot], p: list[Slot], terms: list[Term], pins: dict, vddl_col: int | None,
          attempts: int = 60) -> Plan:
    """Maze-route every net on a two-layer grid: li1 nodes move vertically in a column, met1 nodes
    move horizontally along a track, an mcon joins them.  Nets are routed one at a time (Dijkstra,
    growing a tree from the first terminal); a net that fails moves to the front and all are redone.
    Pins reserve two met1-free tracks in their column; VDDL lands on a via at (vddl_col, top track)."""
    ys = list(g.tracks)
    nt = len(ys)
    ncols = len(n)
    half = g.rules["ct.1"] / 2
    sp = g.li_sp
    node_iv = [(round(y - half, 3), round(y + half, 3)) for y in ys]
    for i, t in enumerate(terms):
        for u in terms[i + 1:]:
            if t.col == u.col and t.net != u.net and not _sep_ok((t.lo, t.hi), (u.lo, u.hi), sp):
                raise LayoutError(f"column {t.col}: {t.net} and {u.net} li1 clash")
    by_col: dict[int, list[Term]] = {}
    for t in terms:
        by_col.setdefault(t.col, []).append(t)
    nets: dict[str, list[Term]] = {}
    for t in terms:
        if t.net not in RAILS:
            nets.setdefault(t.net, []).append(t)
    for m in pins:
        nets.setdefault(m, [])
    if vddl_col is not None:
        nets.setdefault("VDDL", [])
    # li1 node j of column k is blocked for net m by another net's fixed interval
    def fixed_block(k, j, m):
        return any(t.net != m and not _sep_ok(node_iv[j], (t.lo, t.hi), sp) for t in by_col.get(k, []))

    # pin reservations: two tracks in the middle of the row, met1-free, li1 owned by the pin net
    pin_tracks = [nt // 2 - 1, nt // 2]
    vddl_j = nt - 1

    def attempt(order):
        li_own: dict[tuple[int, int], str] = {}
        m1_own: dict[tuple[int, int], str] = {}
        reserved: set = set()
        for m, k in pins.items():
            for j in range(pin_tracks[0], pin_tracks[1] + 1):
                li_own[(k, j)] = m
                reserved.add((k, j))
        if vddl_col is not None:
            m1_own[(vddl_col, vddl_j)] = "VDDL"
            reserved.add((vddl_col, vddl_j - 1))
        used_edges: dict[str, set] = {}
        hulls: dict[str, list] = {}     # net -> [(col, lo, hi)] li1 from a terminal to a node

        def term_nodes(t):
            """{node j: (lo, hi) li1 hull} reachable by stretching terminal t's li1 in its column."""
            out = {}
            for j in range(nt):
                lo, hi = min(t.lo, node_iv[j][0]), max(t.hi, node_iv[j][1])
                ok = True
                for u in by_col.get(t.col, []):
                    if u.net != t.net and not _sep_ok((lo, hi), (u.lo, u.hi), sp):
                        ok = False
                        break
                if not ok:
                    continue
                # nodes covered by the hull must be free or ours
                for jj in range(nt):
                    if not _sep_ok((lo, hi), node_iv[jj], sp - 1e-6) or (lo <= node_iv[jj][0] and node_iv[jj][1] <= hi):
                        own = li_own.get((t.col, jj))
                        if own is not None and own != t.net:
                            ok = False
                            break
                if ok:
                    out[j] = (lo, hi)
            return out

        for m in order:
            ts = nets[m]
            groups = []   # each group: set of ('L'|'M', k, j) start nodes
            for t in ts:
                tn = term_nodes(t)
                if not tn:
                    return m
                groups.append({("L", t.col, j): ("T", t, iv) for j, iv in tn.items()})
            if m in pins:
                k = pins[m]
                groups.append({("L", k, j): ("P",) for j in range(pin_tracks[0], pin_tracks[1] + 1)})
            if m == "VDDL":
                groups.append({("M", vddl_col, vddl_j): ("V",)})
            if len(groups) < 2:
                if len(groups) == 1:
                    # single terminal: nothing to route but its stub must not clash (already checked)
                    pass
                continue
            sources = dict(groups[0])
            remaining = groups[1:]
            net_nodes: set = set()
            while remaining:
                targets = {node: gi for gi, grp in enumerate(remaining) for node in grp}
                dist, prev, heap = {}, {}, []
                for node in set(sources) | net_nodes:
                    dist[node] = 0
                    heap.append((0, node))
                heapq.heapify(heap)
                found = None
                while heap:
                    d, node = heapq.heappop(heap)
                    if d > dist.get(node, 1e9):
                        continue
                    if node in targets:
                        found = node
                        break
                    lay, k, j = node
                    if lay == "L":
                        nbrs = [(("L", k, jj), 2) for jj in (j - 1, j + 1) if 0 <= jj < nt] + [(("M", k, j), 3)]
                    else:
                        nbrs = [(("M", kk, j), 1) for kk in (k - 1, k + 1) if 0 <= kk < ncols] + [(("L", k, j), 3)]
                    for nb, c in nbrs:
                        l2, k2, j2 = nb
                        if l2 == "L":
                            own = li_own.get((k2, j2))
                            if (own is not None and own != m) or fixed_block(k2, j2, m):
                                continue
                        else:
                            own = m1_own.get((k2, j2))
                            if (own is not None and own != m) or (k2, j2) in reserved:
                                continue
                        nd = d + c
                        if nd < dist.get(nb, 1e9):
                            dist[nb] = nd
                            prev[nb] = node
                            heapq.heappush(heap, (nd, nb))
                if found is None:
                    return m
                grp = remaining.pop(targets[found])
                path = [found]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                for node in path:
                    net_nodes.add(node)
                    lay, k, j = node
                    (li_own if lay == "L" else m1_own)[(k, j)] = m
                for a_, b_ in zip(path, path[1:]):
                    used_edges.setdefault(m, set()).add(frozenset((a_, b_)))
                for how in (grp.get(found), sources.get(path[-1])):
                    if how and how[0] == "T":
                        _, t, iv = how
                        hulls.setdefault(m, []).append((t.col, iv[0], iv[1]))
                        for jj in range(nt):
                            if iv[0] <= node_iv[jj][0] and node_iv[jj][1] <= iv[1]:
                                li_own[(t.col, jj)] = m
                sources.update(grp)
            # single-terminal groups that were never routed (e.g. the first group unused) are fine
        return {"li": li_own, "m1": m1_own, "edges": used_edges, "hulls": hulls}

    order = sorted(nets, key=lambda m: (-len(nets[m]), m))
    for _ in range(attempts):
        res = attempt(order)
        if isinstance(res, dict):
            break
        order.remove(res)
        order.insert(0, res)
    else:
        raise LayoutError(f"router failed; last net {res}")
    return _plan(g, n, p, terms, pins, vddl_col, vddl_j, res, pin_tracks)


def _plan(g, n, p, terms, pins, vddl_col, vddl_j, res, pin_tracks) -> Plan:
    ys = list(g.tracks)
    half = g.rules["ct.1"] / 2
    plan = Plan(n, p, pins=dict(pins))
    if vddl_col is not None:
        plan.vddl = (vddl_col, ys[vddl_j])
    ivs: dict[tuple[int, str], list] = {}
    for t in terms:
        ivs.setdefault((t.col, t.net), []).append((t.lo, t.hi))
    for m, hs in res["hulls"].items():
        for k, lo, hi in hs:
            ivs.setdefault((k, m), []).append((lo, hi))
    for (k, j), m in res["li"].items():
        ivs.setdefault((k, m), []).append((round(ys[j] - half, 3), round(ys[j] + half, 3)))
    for m, k in pins.items():   # the pin strip covers its reserved tracks
        ivs.setdefault((k, m), []).append((round(ys[pin_tracks[0]] - half, 3), round(ys[pin_tracks[1]] + half, 3)))
    for m, edges in res["edges"].items():
        for e in edges:
            a, b = tuple(e)
            if a[0] == b[0] == "L":
                j0, j1 = sorted((a[2], b[2]))
                ivs.setdefault((a[1], m), []).append((round(ys[j0] - half, 3), round(ys[j1] + half, 3)))
            elif a[0] == b[0] == "M":
                k0, k1 = sorted((a[1], b[1]))
                plan.met1.setdefault((ys[a[2]], m), []).append((k0, k1))
            else:
                plan.mcons.add((a[1], ys[a[2]]))
    # merge li1 pieces of one net in a column that are closer than li.3
    for key, lst in ivs.items():
        lst.sort()
        out = [list(lst[0])]
        for lo, hi in lst[1:]:
            if lo < out[-1][1] + g.li_sp - 1e-9:
                out[-1][1] = max(out[-1][1], hi)
            else:
                out.append([lo, hi])
        plan.li[key] = [tuple(v) for v in out]
    if vddl_col is not None:
        plan.met1.setdefault((ys[vddl_j], "VDDL"), []).append((vddl_col, vddl_col))
    return plan


# -- drawing ---------------------------------------------------------------------------------
def draw(name: str, rules: RuleSet, n_strips: list, p_strips: list, sizes: dict,
         pins_left: list, pins_right: list, vddl: bool = False, lead: int = 0, taps: bool = True) -> Cell:
    """Build the cell: pins_left in the first columns, strips, pins_right in the last columns.

    `lead` adds empty columns between the left pins and the devices (room for the VDDL via).
    With `taps` the cell carries its own well taps (bodies tied to VGND / VPWR): a cell wider than
    the tap pitch cannot rely on tap cells beside it.
    """
    g = geo(rules)
    n = band_columns(n_strips, sizes, rules)
    p = band_columns(p_strips, sizes, rules)
    n, p = merge(n, p, g, sizes)
    # pin columns (empty bands) and one empty column at each device edge (diff inset from the cell edge)
    left = len(pins_left) + 1 + lead
    n = [EMPTY] * left + n + [EMPTY] * (1 + len(pins_right))
    p = [EMPTY] * left + p + [EMPTY] * (1 + len(pins_right))
    ncols = len(n)
    pins = {m: i for i, m in enumerate(pins_left)}
    pins.update({m: ncols - len(pins_right) + i for i, m in enumerate(pins_right)})
    vddl_col = None
    if vddl:
        vddl_col = round((rules.template.vddl_strap_x - g.x0) / g.pitch)
        if vddl_col >= ncols:
            raise LayoutError("cell narrower than the VDDL strap")
    terms = terminals(g, n, p, sizes)
    plan = route(g, n, p, terms, pins, vddl_col)
    if taps:
        plan.taps = tap_columns(ncols, g.pitch, rules)
    return render(name, rules, plan, sizes)


def _merge_runs(runs):
    """Join column runs [(a, b)] that touch or overlap."""
    out = []
    for a, b in sorted(runs):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return out


def render(name: str, rules: RuleSet, plan: Plan, sizes: dict) -> Cell:
    g = geo(rules)
    rw = row(rules)
    r = rules
    ncols = len(plan.n)
    width = round(ncols * g.pitch, 3)
    cell = Cell(name, rules)
    draw_row(cell, rules, width)
    npc_band(cell, rules, width)
    widths = strip_widths(plan.n, plan.p, sizes)
    # diffs
    for band, slots in (("n", plan.n), ("p", plan.p)):
        spans: dict[int, list[int]] = {}
        for k, s in enumerate(slots):
            if s.strip >= 0:
                spans.setdefault(s.strip, []).append(k)
        for idx, ks in spans.items():
            w = widths[(band, idx)]
            y0, y1 = (rw.n_lo, rw.n_lo + w) if band == "n" else (rw.p_hi - w, rw.p_hi)
            cell.rect("diff", round(g.x(min(ks)) - g.reach, 3), round(y0, 3),
                      round(g.x(max(ks)) + g.reach, 3), round(y1, 3))
            for k in ks:
                s = slots[k]
                if s.kind == "c":
                    lo, hi = _licon_region(g, band, w)
                    for b in _licons(g, lo, hi):
                        cell.rect("licon1", round(g.x(k) - g.lic / 2, 3), b, round(g.x(k) + g.lic / 2, 3),
                                  round(b + g.lic, 3))
    # gates and poly contacts
    e8 = r["poly.8"]
    for k, (a, b) in enumerate(zip(plan.n, plan.p)):
        gates = [(band, s) for band, s in (("n", a), ("p", b)) if s.kind == "g"]
        if not gates:
            continue
        x = g.x(k)
        lx = round(x - g.lic / 2, 3)
        cell.rect("licon1", lx, rw.pc_y, round(lx + g.lic, 3), round(rw.pc_y + g.lic, 3))
        pad = (round(lx - r["licon.8"], 3), round(rw.pc_y - r["licon.8a"], 3),
               round(lx + g.lic + r["licon.8"], 3), round(rw.pc_y + g.lic + r["licon.8a"], 3))
        cell.rect("poly", *pad)
        for band, s in gates:
            L, w = sizes[s.dev][1], widths[(band, s.strip)]
            if band == "n":
                y0, y1 = rw.n_lo - e8, rw.n_lo + w + e8
            else:
                y0, y1 = rw.p_hi - w - e8, rw.p_hi + e8
            cell.rect("poly", snap(x - L / 2), round(y0, 3), snap(x - L / 2) + L, round(y1, 3))
            # neck from the gate body to the pad (never wider than either)
            nk = min(L, pad[2] - pad[0]) / 2
            ny0, ny1 = (y1, pad[1]) if band == "n" else (pad[3], y0)
            if ny1 > ny0:
                cell.rect("poly", snap(x - nk), round(ny0, 3), snap(x - nk) + round(2 * nk, 3), round(ny1, 3))
    # li1 (pins on their column), mcons, met1 runs, the VDDL via
    half = r["ct.1"] / 2
    hw = g.li_w / 2
    for (k, m), ivs in sorted(plan.li.items()):
        x = g.x(k)
        for lo, hi in ivs:
            if plan.pins.get(m) == k:
                cell.pin("li1", m, snap(x - hw), lo, snap(x + hw), hi)
            else:
                cell.rect("li1", snap(x - hw), lo, snap(x + hw), hi)
    for k, y in sorted(plan.mcons):
        x = g.x(k)
        cell.rect("mcon", round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))
    enc_along, enc_across = r["m1.5"], r["m1.4"]
    for (y, m), runs in sorted(plan.met1.items()):
        for a, b in _merge_runs(runs):
            cell.rect("met1", round(g.x(a) - half - enc_along, 3), round(y - half - enc_across, 3),
                      round(g.x(b) + half + enc_along, 3), round(y + half + enc_across, 3))
    if plan.vddl is not None:
        vddl_strap(cell, rules)
        k, y = plan.vddl
        x = g.x(k)
        v = r["via.1a"] / 2
        cell.rect("via", round(x - v, 3), round(y - v, 3), round(x + v, 3), round(y + v, 3))
        cell.rect("met1", round(x - v - r["via.5a"], 3), round(y - v - r["via.4a"], 3),
                  round(x + v + r["via.5a"], 3), round(y + v + r["via.4a"], 3))
    if plan.taps:
        _well_taps(cell, rules, [g.x(k) for k in plan.taps])
        # bodies are the rails now: no separate VNB / VPB pins
        cell.labels = [lab for lab in cell.labels if lab.text not in ("VNB", "VPB")]
        cell.rects = [q for q in cell.rects if q.layer not in ("nwell.pin", "pwell.pin")]
    cell.width = width
    return cell


def tap_columns(ncols: int, pitch: float, rules: RuleSet) -> list[int]:
    """Columns of the cell's own well taps: every diff within half the tap pitch of one (LU.2/LU.3)."""
    width = ncols * pitch
    n = max(1, math.ceil(round(width / rules.template.tap_pitch_max / 2, 6)))
    return [min(ncols - 1, max(0, round((2 * i + 1) * ncols / (2 * n) - 0.5))) for i in range(n)]


def _well_taps(cell: Cell, rules: RuleSet, xs: list[float]) -> None:
    """p tap under VGND and n tap under VPWR at each x (the tap cell's geometry, one site wide)."""
    w = row(rules)
    t = rules.template
    half = t.site / 2 - w.diff_inset
    for x in xs:
        for y in (0.0, t.height):
            cell.rect("tap", round(x - half, 3), y - w.tap_half, round(x + half, 3), y + w.tap_half)
            cell.rect("licon1", round(x - w.lic / 2, 3), round(y - w.lic / 2, 3),
                      round(x + w.lic / 2, 3), round(y + w.lic / 2, 3))
