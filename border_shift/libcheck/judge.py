"""Waveform reading and judging (pure, plain Python): our own crossings, delays, transitions, energies.

Times in ns, voltages in V, currents in A as ngspice writes them (a source's current flows from its
+ node through it, so a supply delivers -i), energies in pJ.  Crossings interpolate linearly between
the simulator's points (at most one maximum step, 20-50 ps, apart; ngspice refines at every edge).
"""
from __future__ import annotations

from bisect import bisect_left
from dataclasses import dataclass
from typing import Dict, List, Optional, Sequence, Tuple

from . import settings as S


class TraceError(ValueError):
    """A waveform file that is missing, empty or lacks a column."""


@dataclass
class Trace:
    """One window's waveforms: time (ns) and columns by ngspice vector name."""
    t: List[float]
    cols: Dict[str, List[float]]

    def col(self, name: str) -> List[float]:
        try:
            return self.cols[name]
        except KeyError:
            raise TraceError(f"no column {name} (have {', '.join(self.cols)})") from None


def parse_wrdata(text: str) -> Trace:
    """A `wrdata` file written with wr_singlescale and wr_vecnames -> Trace (time in ns)."""
    lines = text.strip().splitlines()
    if len(lines) < 3:
        raise TraceError("waveform file has no data")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise TraceError(f"waveform header {lines[0][:60]!r} does not start with time")
    cols: List[List[float]] = [[] for _ in names]
    try:
        for ln in lines[1:]:
            vals = ln.split()
            if len(vals) != len(names):
                raise TraceError(f"waveform row {ln[:40]!r} does not match the header")
            for c, x in zip(cols, vals):
                c.append(float(x))
    except ValueError as exc:
        raise TraceError(f"waveform file: {exc}") from None
    return Trace([x * 1e9 for x in cols[0]], {n: c for n, c in zip(names[1:], cols[1:])})


def crossings(t: Sequence[float], v: Sequence[float], level: float,
              after: float = float("-inf")) -> List[Tuple[float, int]]:
    """(time ns, +1 rising / -1 falling) where v crosses `level`, at or after `after` (ns)."""
    out = []
    for i in range(len(t) - 1):
        a, b = v[i] >= level, v[i + 1] >= level
        if a != b:
            dv = v[i + 1] - v[i]
            tc = t[i] + (level - v[i]) / dv * (t[i + 1] - t[i])
            if tc >= after:
                out.append((tc, 1 if dv > 0 else -1))
    return out


def value_at(t: Sequence[float], v: Sequence[float], when: float) -> float:
    """v at time `when` (ns), linear between points, held beyond the ends."""
    if when <= t[0]:
        return v[0]
    if when >= t[-1]:
        return v[-1]
    k = bisect_left(t, when)
    if t[k] == when:
        return v[k]
    f = (when - t[k - 1]) / (t[k] - t[k - 1])
    return v[k - 1] + f * (v[k] - v[k - 1])


def level_of(volts: float, swing: float) -> Optional[int]:
    """0 / 1 if within SETTLED_FRAC of a rail, else None."""
    if volts <= S.SETTLED_FRAC * swing:
        return 0
    if volts >= (1 - S.SETTLED_FRAC) * swing:
        return 1
    return None


@dataclass
class Capture:
    """What Q did in a window: ok (right value, stayed), reason if not, clock-to-Q (ns) if it switched."""
    ok: bool
    reason: str
    c2q: Optional[float] = None


def judge_capture(t: Sequence[float], q: Sequence[float], swing: float, before: float, edge: float,
                  old: int, expect: int, threshold_pct: float = 50.0) -> Capture:
    """Q is `old` (settled) at `before`; after it Q must end at `expect` (settled at the end of the
    run) and never cross the threshold the wrong way: one crossing if it switches, none if not.
    Clock-to-Q is that crossing's time less `edge` (ns)."""
    lvl = threshold_pct / 100.0 * swing
    v0 = value_at(t, q, before)
    if level_of(v0, swing) != old:
        return Capture(False, f"Q not settled at {old} before the test ({v0:.3f} V at {before:.3f} ns): "
                              f"the preparing capture failed")
    xs = crossings(t, q, lvl, after=before)
    end_v = q[-1]
    end = level_of(end_v, swing)
    if expect == old:
        if xs:
            return Capture(False, f"Q crosses {threshold_pct:g} % at {xs[0][0] - edge:+.3f} ns from the edge, "
                                  f"must stay {old}")
        if end != old:
            return Capture(False, f"Q ends at {end_v:.3f} V, not settled at {old}")
        return Capture(True, f"Q stays {old}")
    right = 1 if expect == 1 else -1
    if not xs:
        return Capture(False, f"data lost: Q never switches to {expect} (ends at {end_v:.3f} V)")
    wrong = [x for x in xs if x[1] != right]
    if wrong:
        return Capture(False, f"Q switches to {expect} at {xs[0][0] - edge:+.3f} ns from the edge but returns "
                              f"to {old} at {wrong[0][0] - edge:+.3f} ns")
    if end != expect:
        return Capture(False, f"Q ends at {end_v:.3f} V, not settled at {expect} at the end of the run")
    return Capture(True, "", xs[-1][0] - edge)


def pushout_limit(ref_c2q: float) -> float:
    """Largest clock-to-Q (ns) allowed against the relaxed bench's `ref_c2q` (ns)."""
    return (1 + S.PUSHOUT) * ref_c2q + max(S.PUSHOUT_TOL * ref_c2q, S.PUSHOUT_ABS_NS)


def judge_pushout(c2q: float, ref_c2q: float) -> Tuple[bool, str]:
    """Push-out criterion: (ok, text with the ratio to the relaxed clock-to-Q)."""
    limit = pushout_limit(ref_c2q)
    ratio = c2q / ref_c2q if ref_c2q else float("inf")
    return c2q <= limit, f"c2q {c2q:.4f} = {ratio:.3f} x relaxed {ref_c2q:.4f} (limit {limit:.4f})"


def delay_and_transition(t: Sequence[float], v: Sequence[float], swing: float, edge: float, rise: bool,
                         thresholds: Dict[str, float], after: float) -> Tuple[Optional[float], Optional[float]]:
    """Output delay (output threshold from `edge`, ns) and lower-upper transition (ns) of the first
    output edge of the given sense after `after` (ns); None where it does not cross."""
    sense = "rise" if rise else "fall"
    direction = 1 if rise else -1

    def first(pct: float) -> Optional[float]:
        for tc, d in crossings(t, v, pct / 100.0 * swing, after=after):
            if d == direction:
                return tc
        return None
    t_mid = first(thresholds[f"output_{sense}"])
    t_lo = first(thresholds[f"slew_lower_{sense}"])
    t_hi = first(thresholds[f"slew_upper_{sense}"])
    delay = None if t_mid is None else t_mid - edge
    trans = None if t_lo is None or t_hi is None else abs(t_hi - t_lo)
    return delay, trans


def _integral(t: Sequence[float], y: Sequence[float], t0: float, t1: float) -> float:
    """Trapezoidal integral of y over [t0, t1] (units of y x ns)."""
    pts = [(t0, value_at(t, y, t0))] + [(a, b) for a, b in zip(t, y) if t0 < a < t1] + [(t1, value_at(t, y, t1))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))


def supply_energy(t: Sequence[float], i: Sequence[float], volts: float, t0: float, t1: float,
                  quiet: Tuple[float, float]) -> float:
    """Energy (pJ) a rail of `volts` delivers over [t0, t1] (ns) less its static current, the mean
    over the `quiet` interval (ns, the settled end of the run), over the same time.  The supply
    current is -i (A)."""
    if not (t[0] <= t0 < t1 <= t[-1] + 1e-9 and t[0] <= quiet[0] < quiet[1] <= t[-1] + 1e-9):
        raise TraceError(f"energy window {t0:.3f}-{t1:.3f} ns / quiet {quiet} outside the run")
    static = -_integral(t, i, *quiet) / (quiet[1] - quiet[0])
    charge = -_integral(t, i, t0, t1) - static * (t1 - t0)  # A x ns = nC
    return charge * volts * 1e3  # nC x V = nJ -> pJ


def within(found: float, table: float, rel: float, floor: float) -> bool:
    """|table - found| <= max(rel x |found|, floor)."""
    return abs(table - found) <= max(rel * abs(found), floor)


# ---- entry verdicts ----------------------------------------------------------------------------
@dataclass
class Verdict:
    """The judge's word on one entry: passed, and what the simulation found (one line)."""
    passed: bool
    found: str


def _q(tr: Trace, output: str) -> List[float]:
    return tr.col(f"v({output.lower()})")


def _role_load(role: str) -> str:
    return role.split("@", 1)[1] if "@" in role else ""


def verdict(entry, traces: Dict[str, object], output: str, q_swing: float,
            thresholds: Dict[str, float], rails: Dict[str, float]) -> Verdict:
    """Judge one plan.Entry from its windows' traces (role -> Trace, or an error text if the window
    has no waveform)."""
    if "no_bench" in entry.info:
        return Verdict(False, str(entry.info["no_bench"]))
    missing = [f"{r}: {traces.get(r)}" for r in entry.windows if not isinstance(traces.get(r), Trace)]
    if missing:
        return Verdict(False, "no waveform: " + "; ".join(missing))
    kind = entry.kind
    if kind == "constraint":
        return _constraint(entry, traces, output, q_swing)
    if kind == "mpw":
        return _pulse(entry, traces, output, q_swing)
    if kind == "clear":
        return _clear(entry, traces, output, q_swing, thresholds)
    if kind == "power":
        return _power(entry, traces, rails)
    if kind == "comb_power":
        return _comb_power(entry, traces, rails)
    return Verdict(False, f"unknown entry kind {kind}")


def _capture(entry, role: str, tr: Trace, output: str, swing: float, old: int, expect: int) -> Capture:
    w = entry.windows[role]
    return judge_capture(tr.t, _q(tr, output), swing, w.mark("before"), w.mark("edge"), old, expect)


def _constraint(entry, traces, output, swing) -> Verdict:
    old, expect = entry.info["old"], entry.info["expect"]
    notes, ok = [], True
    for role in sorted(r for r in entry.windows if r.startswith("test@")):
        load = _role_load(role)
        cap = _capture(entry, role, traces[role], output, swing, old, expect)
        if not cap.ok:
            ok = False
            notes.append(f"{load}: {cap.reason}")
            continue
        if not entry.info.get("pushout"):
            notes.append(f"{load}: {cap.reason}")
            continue
        ref = _capture(entry, f"ref@{load}", traces[f"ref@{load}"], output, swing, old, expect)
        if not ref.ok:
            ok = False
            notes.append(f"{load}: relaxed bench: {ref.reason}")
            continue
        good, text = judge_pushout(cap.c2q, ref.c2q)
        ok &= good
        notes.append(f"{load}: {text}" + ("" if good else " PUSHED OUT"))
    return Verdict(ok, "; ".join(notes))


def _pulse(entry, traces, output, swing) -> Verdict:
    fails, n = [], 0
    for role in sorted(entry.windows):
        if role.startswith("d"):
            new = int(role[1])
            old, expect, what = 1 - new, new, f"capture {new}"
        else:
            old, expect, what = 1, 0, f"clear with CLK={role[3]}"
        cap = _capture(entry, role, traces[role], output, swing, old, expect)
        n += 1
        if not cap.ok:
            fails.append(f"{what} at {_role_load(role)}: {cap.reason}")
    if fails:
        return Verdict(False, "; ".join(fails))
    return Verdict(True, f"{n} benches ok")


def _clear(entry, traces, output, swing, thresholds) -> Verdict:
    table = entry.info["table"]
    found = {}
    for role in sorted(entry.windows):
        w = entry.windows[role]
        tr = traces[role]
        cap = _capture(entry, role, tr, output, swing, 1, 0)
        if not cap.ok:
            return Verdict(False, f"state {role}: {cap.reason}")
        delay, trans = delay_and_transition(tr.t, _q(tr, output), swing, w.mark("edge"), False, thresholds,
                                            w.mark("before"))
        value = delay if table == "cell_fall" else trans
        if value is None:
            return Verdict(False, f"state {role}: no {table} measured")
        found[role] = value
    text = ", ".join(f"{r} {v:.4f}" for r, v in sorted(found.items()))
    lib = entry.liberty
    if entry.info.get("when"):
        (value,) = found.values()
        ok = within(value, lib, S.CLEAR_WHEN_TOL, S.CLEAR_ABS_NS)
        return Verdict(ok, f"{text} (own state, within {S.CLEAR_WHEN_TOL:.0%})")
    worst_role = max(found, key=found.get)
    worst = found[worst_role]
    low = worst - max(S.CLEAR_LOW_TOL * worst, S.CLEAR_ABS_NS)
    high = worst + max(S.CLEAR_HIGH_TOL * worst, S.CLEAR_ABS_NS)
    ok = low <= lib <= high
    return Verdict(ok, f"{text}; worst {worst_role} {worst:.4f}, allowed {low:.4f}..{high:.4f}")


def power_floor_pj(volts: float) -> float:
    """Absolute floor (pJ) of the input-power tolerance on a rail of `volts`: POWER_ABS_PJ at
    POWER_ABS_VOLTS, scaled with V^2 like the energy of a fixed charge noise."""
    return S.POWER_ABS_PJ * (volts / S.POWER_ABS_VOLTS) ** 2


def _power(entry, traces, rails) -> Verdict:
    from .settings import RAIL_OF
    pg = entry.info["pg_pin"]
    rail = RAIL_OF.get(pg)
    if rail is None or rail == "VGND" or rail not in rails:
        return Verdict(False, f"related_pg_pin {pg!r} is not a benched supply")
    notes, ok = [], True
    for role in sorted(entry.windows):
        w = entry.windows[role]
        tr = traces[role]
        t0, quiet = w.mark("before"), w.mark("quiet")
        e = supply_energy(tr.t, tr.col(f"i(v_{rail.lower()})"), rails[rail], t0, quiet, (quiet, tr.t[-1]))
        good = within(e, entry.liberty, S.POWER_TOL, power_floor_pj(rails[rail]))
        ok &= good
        notes.append(f"{role} {e * 1e3:.2f} fJ" + ("" if good else " (off)"))
    return Verdict(ok, ", ".join(notes) + f" vs {entry.liberty * 1e3:.2f} fJ")


def output_stays(t: Sequence[float], v: Sequence[float], swing: float, start: float, before: float,
                 edge: float, level: int) -> Tuple[bool, str]:
    """An output that must not move: never across 50 % of `swing` (V) from `start` (ns) on, settled
    at `level` at `before` (ns) and at the end of the run.  (ok, reason; times from `edge`)."""
    xs = crossings(t, v, 0.5 * swing, after=start)
    if xs:
        return False, f"crosses 50 % at {xs[0][0] - edge:+.3f} ns from the edge, must stay {level}"
    v0 = value_at(t, v, before)
    if level_of(v0, swing) != level:
        return False, f"is {v0:.3f} V before the edge, not settled at {level}"
    if level_of(v[-1], swing) != level:
        return False, f"ends at {v[-1]:.3f} V, not settled at {level}"
    return True, ""


def _comb_power(entry, traces, rails) -> Verdict:
    """A combinational input-pin power entry: in every side state (role) each output stays at its
    expected level (never across 50 % from the preparing edge on, settled before the measured edge
    and at the end), and `share` x the
    rail's energy over [before, quiet] less its static current is within POWER_TOL / the floor."""
    from .settings import RAIL_OF
    pg = entry.info["pg_pin"]
    rail = RAIL_OF.get(pg)
    if rail is None or rail == "VGND" or rail not in rails:
        return Verdict(False, f"related_pg_pin {pg!r} is not a benched supply")
    share = entry.info["share"]
    floor = power_floor_pj(rails[rail])
    notes, ok = [], True
    for role in sorted(entry.windows):
        w = entry.windows[role]
        tr = traces[role]
        try:
            for o, lvl in sorted(entry.info["expect"][role].items()):
                good, why = output_stays(tr.t, tr.col(f"v({o.lower()})"), entry.info["out_swings"][o],
                                         w.mark("ready"), w.mark("before"), w.mark("edge"), lvl)
                if not good:
                    return Verdict(False, f"state {role}: output {o} {why}")
            t0, quiet = w.mark("before"), w.mark("quiet")
            e = share * supply_energy(tr.t, tr.col(f"i(v_{rail.lower()})"), rails[rail], t0, quiet,
                                      (quiet, tr.t[-1]))
        except TraceError as exc:
            return Verdict(False, f"state {role}: {exc}")
        good = within(e, entry.liberty, S.POWER_TOL, floor)
        ok &= good
        notes.append(f"{role} {e * 1e3:.3f} fJ" + ("" if good else " (off)"))
    half = " (half the pair's edge)" if share < 1 else ""
    return Verdict(ok, ", ".join(notes) + f"{half} vs {entry.liberty * 1e3:.3f} fJ, floor {floor * 1e3:.2f} fJ")
