"""What to check (pure): the entries of a sequential cell's Liberty and of a combinational cell's
input-pin power, and the bench windows of each.

An `Entry` is one table value or attribute at one index point (or a missing group); its `windows`
map roles ("test@<load>", "ref@<load>", "clk0d1" ...) to bench windows.  Windows with the same
stimulus are the same window (a relaxed reference shared by setup and hold runs once).
"""
from __future__ import annotations

import fnmatch
import itertools
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Sequence, Tuple

from . import benches as B
from . import settings as S
from .liberty import CombCell, LibertyError, Library, Pin, SeqCell, Table, eval_function, when_state

#: constraint timing types the checker simulates, by constrained pin role
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")


@dataclass
class Entry:
    """One checked Liberty value: cell, id (pin:group:table@index), kind, index text, Liberty value,
    bench windows by role and what the judge needs (`info`)."""
    cell: str
    id: str
    kind: str
    index: str
    liberty: Optional[float]
    windows: Dict[str, B.Window] = field(default_factory=dict)
    info: Dict[str, object] = field(default_factory=dict)


@dataclass
class Context:
    """Cell-wide facts for benches and judge: pins, swings (V), rails (V), thresholds (%), loads (pF)."""
    cell: SeqCell
    inputs: Tuple[str, ...]
    swings: Dict[str, float]
    output: str
    q_swing: float
    rails: Dict[str, float]
    thresholds: Dict[str, float]
    loads: Tuple[float, float]
    timing: B.Timing
    clk: str
    data: str
    clear: Optional[str]

    @property
    def outputs(self) -> Tuple[str, ...]:
        return (self.output,)


def _fmt(x: float) -> str:
    return f"{x:g}"


def _pin_of(expr: Optional[str], cell: str, what: str) -> Optional[str]:
    if expr is None:
        return None
    name = expr.strip().lstrip("!")
    if not name.replace("_", "").isalnum():
        raise LibertyError(f"cell {cell}: {what} {expr!r} is not a single pin")
    return name


def context(lib: Library, cell: SeqCell, config: str) -> Context:
    """Pins and levels of a sequential cell; the loads are the smallest and largest of Q's delay index."""
    clk = _pin_of(cell.clocked_on, cell.name, "clocked_on")
    data = _pin_of(cell.next_state, cell.name, "next_state")
    clear = _pin_of(cell.clear, cell.name, "clear")
    if cell.clear and not cell.clear.strip().startswith("!"):
        raise LibertyError(f"cell {cell.name}: only an active-low clear is benched, found {cell.clear!r}")
    if cell.preset:
        raise LibertyError(f"cell {cell.name}: preset {cell.preset!r} has no bench")
    out = cell.output()
    inputs = tuple(sorted(p.name for p in cell.pins.values() if p.direction == "input"))
    for p in (clk, data) + ((clear,) if clear else ()):
        if p not in inputs:
            raise LibertyError(f"cell {cell.name}: ff pin {p} is not an input pin")
    swings = {p: lib.swing(cell.pins[p]) for p in inputs}
    q_rail = out.related_power or "VPWR"
    delay = [t for t in out.timings if t.related_pin == clk and t.timing_type == "rising_edge"]
    if not delay or "cell_rise" not in delay[0].tables:
        raise LibertyError(f"cell {cell.name}: no rising_edge cell_rise table on {out.name} (loads unknown)")
    loads = delay[0].tables["cell_rise"].index_2
    if not loads:
        raise LibertyError(f"cell {cell.name}: {out.name}'s cell_rise has no load index")
    if not lib.delay_index:
        raise LibertyError("no 2-D delay template (the slew index of scalar pulse widths)")
    slowest_q = max(t.maximum() for t in delay[0].tables.values() if t.index_2)
    tm = B.Timing.of(config, lib.full_ramp(lib.delay_index[0]), slowest_q)
    return Context(cell, inputs, swings, out.name, lib.voltages[q_rail], dict(lib.voltages),
                   dict(lib.thresholds), (min(loads), max(loads)), tm, clk, data, clear)


def _tables(pin: Pin, related: str, timing_type: str) -> Dict[str, Table]:
    out: Dict[str, Table] = {}
    for t in pin.timings:
        if t.related_pin == related and t.timing_type == timing_type and not t.when:
            out.update(t.tables)
    return out


def _at(tables: Dict[str, Table], ref: Table, i: int, j: int) -> List[float]:
    """Values of the tables at point (i, j) of `ref`'s index (tables with another index are left out)."""
    return [t.at(i, j) for t in tables.values()
            if t.index_1 == ref.index_1 and t.index_2 == ref.index_2 and len(t.values) > i]


def _loads(ctx: Context) -> Tuple[Tuple[str, float], ...]:
    lo, hi = ctx.loads
    return ((f"{_fmt(lo)}pF", lo), (f"{_fmt(hi)}pF", hi))


def _middle_power_points(pin_name: str, pw):
    """(middle slew ns, rising, entry id, Liberty value pJ) of each rise/fall table of an input-pin
    internal_power group."""
    for tname in ("rise_power", "fall_power"):
        if tname in pw.tables:
            tab = pw.tables[tname]
            k = len(tab.index_1) // 2
            when = f"[{pw.when}]" if pw.when else ""
            yield (tab.index_1[k], tname == "rise_power",
                   f"{pin_name}:internal_power:{pw.pg_pin}{when}:{tname}@{_fmt(tab.index_1[k])}", tab.at(k, 0))


def constraint_entries(lib: Library, ctx: Context) -> List[Entry]:
    """Setup / hold on D, recovery / removal on the clear pin: 3 x 3 points, both loads, test + relaxed."""
    out: List[Entry] = []
    tm = ctx.timing
    groups = [(ctx.data, "setup_rising", "hold_rising")]
    if ctx.clear:
        groups.append((ctx.clear, "recovery_rising", "removal_rising"))
    for pin_name, before_type, after_type in groups:
        pin = ctx.cell.pins[pin_name]
        before = _tables(pin, ctx.clk, before_type)
        after = _tables(pin, ctx.clk, after_type)
        for ttype, tables in ((before_type, before), (after_type, after)):
            for tname, table in sorted(tables.items()):
                if tname not in ("rise_constraint", "fall_constraint"):
                    continue
                for i, s_clk in enumerate(table.index_1):
                    for j, s_pin in enumerate(table.index_2 or (table.index_1[0],)):
                        value = table.at(i, j)
                        e = Entry(ctx.cell.name, f"{pin_name}:{ttype}:{tname}@{_fmt(s_clk)},{_fmt(s_pin)}",
                                  "constraint", f"({_fmt(s_clk)}, {_fmt(s_pin)})", value)
                        rise = tname == "rise_constraint"
                        b = _at(before, table, i, j) or [0.0]
                        a = _at(after, table, i, j) or [0.0]
                        rc = lib.full_ramp(s_clk, True)
                        rpin = lib.full_ramp(s_pin, rise)
                        pt = B.ConstraintPoint(rc, rpin, B.constraint_offset(tm, rc, rpin, max(b), min(a)))
                        if pin_name == ctx.data:
                            _data_windows(e, ctx, pt, ttype, rise, value)
                        elif rise:
                            _release_windows(e, ctx, pt, ttype, value)
                        else:
                            e.info["no_bench"] = f"{ttype} {tname} on {pin_name}: the clear pin is released rising"
                        out.append(e)
    return out


def _data_windows(e: Entry, ctx: Context, pt: B.ConstraintPoint, ttype: str, rise: bool, value: float) -> None:
    tm = ctx.timing
    args = (ctx.inputs, ctx.clk, ctx.data, ctx.clear, tm, pt)
    if ttype == "setup_rising":
        new = 1 if rise else 0
        for tag, load in _loads(ctx):
            e.windows[f"test@{tag}"] = B.data_bench(*args, new, load, data_at=-value)
            e.windows[f"ref@{tag}"] = B.data_bench(*args, new, load)
    else:
        new = 0 if rise else 1  # the value held at the edge; the rising / falling D arrives at the hold time
        for tag, load in _loads(ctx):
            e.windows[f"test@{tag}"] = B.data_bench(*args, new, load, back_at=value)
            e.windows[f"ref@{tag}"] = B.data_bench(*args, new, load)
    e.info.update(old=1 - new, expect=new, pushout=True)


def _release_windows(e: Entry, ctx: Context, pt: B.ConstraintPoint, ttype: str, value: float) -> None:
    tm = ctx.timing
    args = (ctx.inputs, ctx.clk, ctx.data, ctx.clear, tm, pt)
    for tag, load in _loads(ctx):
        if ttype == "recovery_rising":
            e.windows[f"test@{tag}"] = B.release_bench(*args, load, release_at=-value)
            e.windows[f"ref@{tag}"] = B.release_bench(*args, load)
        else:
            e.windows[f"test@{tag}"] = B.release_bench(*args, load, release_at=value)
    recovery = ttype == "recovery_rising"
    e.info.update(old=0, expect=1 if recovery else 0, pushout=recovery)


def _mpw_values(lib: Library, pin: Pin) -> Dict[str, List[Tuple[float, float]]]:
    """{'high'|'low': [(slew ns, width ns)]} from scalar attributes and min_pulse_width groups."""
    out: Dict[str, List[Tuple[float, float]]] = {}
    for sense, width in pin.mpw_scalar.items():
        slews = [lib.delay_index[k] for k in S.SCALAR_MPW_SLEW_POSITIONS if k < len(lib.delay_index)]
        out.setdefault(sense, []).extend((s, width) for s in slews)
    for t in pin.timings:
        if t.timing_type != "min_pulse_width":
            continue
        for tname, sense in (("rise_constraint", "high"), ("fall_constraint", "low")):
            if tname in t.tables:
                tab = t.tables[tname]
                out.setdefault(sense, []).extend((s, tab.at(k, 0)) for k, s in enumerate(tab.index_1))
    return out


def _setup_offset(ctx: Context, lib: Library, clk_ramp: float) -> float:
    """Data change before a pulse's capturing edge (ns): past every setup value and both ramps."""
    setups = [t.maximum() for t in _tables(ctx.cell.pins[ctx.data], ctx.clk, "setup_rising").values()]
    return max(setups + [0.0]) + (clk_ramp + ctx.timing.prep_ramp) / 2 + ctx.timing.relax


def hold_back(ctx: Context) -> float:
    """D returns this long (ns) after a pulse's capturing edge: the largest hold value, else a margin."""
    holds = [t.maximum() for t in _tables(ctx.cell.pins[ctx.data], ctx.clk, "hold_rising").values()]
    return max(holds + [0.0]) if holds else ctx.timing.hold_margin


def pulse_entries(lib: Library, ctx: Context) -> List[Entry]:
    """Clock high and low pulses (both data values) and clear-pin low pulses (both clock levels)."""
    out: List[Entry] = []
    tm = ctx.timing
    back = hold_back(ctx)
    for pin_name in (ctx.clk,) + ((ctx.clear,) if ctx.clear else ()):
        for sense, points in sorted(_mpw_values(lib, ctx.cell.pins[pin_name]).items()):
            for slew, width in points:
                e = Entry(ctx.cell.name, f"{pin_name}:min_pulse_width:{sense}@{_fmt(slew)}", "mpw",
                          f"({_fmt(slew)})", width)
                ramp = lib.full_ramp(slew, sense == "high")
                if pin_name == ctx.clk:
                    off = _setup_offset(ctx, lib, ramp)
                    for new in (0, 1):
                        for tag, load in _loads(ctx):
                            e.windows[f"d{new}@{tag}"] = B.clock_pulse_bench(
                                ctx.inputs, ctx.clk, ctx.data, ctx.clear, tm, sense == "high", width, ramp,
                                new, off, back, load)
                elif sense == "low":
                    for level in (0, 1):
                        for tag, load in _loads(ctx):
                            e.windows[f"clk{level}@{tag}"] = B.clear_pulse_bench(
                                ctx.inputs, ctx.clk, ctx.data, ctx.clear, tm, width, ramp, level, load)
                else:
                    e.info["no_bench"] = f"a {sense} pulse of the active-low {pin_name} has no bench"
                out.append(e)
    return out


def clear_arc_entries(lib: Library, ctx: Context) -> List[Entry]:
    """The clear pin -> Q arc (cell_fall, fall_transition) at three points, Q = 1 stored, every
    clock / data side state; `when` groups at their own state."""
    if not ctx.clear:
        return []
    out: List[Entry] = []
    q = ctx.cell.pins[ctx.output]
    for t in q.timings:
        if t.related_pin != ctx.clear or t.timing_type != "clear":
            continue
        own = when_state(t.when) if t.when else None
        if own is not None and own.get(ctx.output, 1) != 1:
            raise LibertyError(f"cell {ctx.cell.name}: clear arc when {t.when!r} with Q low has no Q edge")
        states = ([{ctx.clk: c, ctx.data: d} for c in (0, 1) for d in (0, 1)] if own is None
                  else [{k: v for k, v in own.items() if k in (ctx.clk, ctx.data)}])
        for tname in ("cell_fall", "fall_transition"):
            if tname not in t.tables:
                continue
            tab = t.tables[tname]
            for k in S.CLEAR_POINT_POSITIONS:
                if k >= len(tab.index_1) or k >= len(tab.index_2):
                    continue
                slew, load = tab.index_1[k], tab.index_2[k]
                when = f"[{t.when}]" if t.when else ""
                e = Entry(ctx.cell.name, f"{ctx.output}:clear{when}:{tname}@{_fmt(slew)},{_fmt(load)}", "clear",
                          f"({_fmt(slew)}, {_fmt(load)})", tab.at(k, k))
                ramp = lib.full_ramp(slew, False)
                for st in states:
                    full = {ctx.clk: st.get(ctx.clk, 0), ctx.data: st.get(ctx.data, 0)}
                    role = f"clk{full[ctx.clk]}d{full[ctx.data]}"
                    e.windows[role] = B.state_bench(ctx.inputs, ctx.clk, ctx.data, ctx.clear, ctx.timing, 1, full,
                                                    ctx.clear, 0, ramp, load)
                e.info.update(table=tname, when=t.when)
                out.append(e)
    return out


def power_entries(lib: Library, ctx: Context) -> List[Entry]:
    """Pin-level internal power of D and the clear pin at the middle slew, clock held (per `when`, or
    both levels); a D pin without it is a failing entry."""
    out: List[Entry] = []
    for pin_name in (ctx.data,) + ((ctx.clear,) if ctx.clear else ()):
        pin = ctx.cell.pins[pin_name]
        if pin_name == ctx.data and not pin.powers:
            out.append(Entry(ctx.cell.name, f"{pin_name}:internal_power:missing", "missing", "-", None,
                             info={"no_bench": "no D-pin power: the D pin has no internal_power group"}))
        for pw in pin.powers:
            st = when_state(pw.when)
            st.pop(pin_name, None)
            q = st.pop(ctx.output, 0)
            levels = [st[ctx.clk]] if ctx.clk in st else [0, 1]
            for slew, rise, entry_id, value in _middle_power_points(pin_name, pw):
                e = Entry(ctx.cell.name, entry_id, "power", f"({_fmt(slew)})", value)
                e.info.update(pg_pin=pw.pg_pin)
                if pin_name == ctx.clear and q:
                    e.info["no_bench"] = "clear-pin power with Q = 1 is the clear arc's, not the pin's"
                    out.append(e)
                    continue
                for c in levels:
                    state = {ctx.clk: c}
                    state.update({p: v for p, v in st.items() if p != ctx.clk})
                    if pin_name != ctx.data:
                        state.setdefault(ctx.data, q)
                    elif ctx.clear:
                        state.setdefault(ctx.clear, 1)
                    e.windows[f"clk{c}"] = B.state_bench(ctx.inputs, ctx.clk, ctx.data, ctx.clear, ctx.timing, q,
                                                         state, pin_name, 1 if rise else 0,
                                                         lib.full_ramp(slew, rise), ctx.loads[0])
                out.append(e)
    return out


def entries(lib: Library, ctx) -> List[Entry]:
    """Every checked entry of one cell (a Context or a CombContext)."""
    if isinstance(ctx, CombContext):
        return comb_power_entries(lib, ctx)
    return constraint_entries(lib, ctx) + pulse_entries(lib, ctx) + clear_arc_entries(lib, ctx) + power_entries(lib, ctx)


# ---- combinational cells: input-pin internal power ------------------------------------------------
@dataclass
class CombContext:
    """A combinational cell's facts: inputs (file order), swings (V), outputs and their swings (V),
    complement pairs, rails (V), thresholds (%), the outputs' load (pF) and the bench timing."""
    cell: CombCell
    inputs: Tuple[str, ...]
    swings: Dict[str, float]
    outputs: Tuple[str, ...]
    out_swings: Dict[str, float]
    complement: Dict[str, str]
    rails: Dict[str, float]
    thresholds: Dict[str, float]
    load: float
    timing: B.Timing

    @property
    def output(self) -> str:
        return self.outputs[0]

    @property
    def q_swing(self) -> float:
        return self.out_swings[self.output]


def complement_pairs(inputs: Sequence[str]) -> Dict[str, str]:
    """{P: P_N, P_N: P} for every input P_N whose true pin P is an input too."""
    out: Dict[str, str] = {}
    for p in inputs:
        if p.endswith("_N") and p[:-2] in inputs:
            out[p[:-2]], out[p] = p, p[:-2]
    return out


def comb_context(lib: Library, cell: CombCell, config: str) -> CombContext:
    """Pins and levels of a combinational cell; the outputs' load is the smallest load index of its
    output timing tables (0 if it has none)."""
    inputs = cell.inputs()
    outputs = cell.outputs()
    if not inputs or not outputs:
        raise LibertyError(f"cell {cell.name}: no input or no output pin")
    swings = {p: lib.swing(cell.pins[p]) for p in inputs}
    out_swings = {}
    for o in outputs:
        rail = cell.pins[o].related_power or "VPWR"
        if rail not in lib.voltages:
            raise LibertyError(f"cell {cell.name}: output {o}'s related_power_pin {rail} has no voltage_map")
        out_swings[o] = lib.voltages[rail]
    loads = [min(t.index_2) for o in outputs for tm in cell.pins[o].timings for t in tm.tables.values()
             if t.index_2]
    if not lib.delay_index:
        raise LibertyError("no 2-D delay template (the slew index of the benches' timing)")
    tm = B.Timing.of(config, lib.full_ramp(lib.delay_index[0]))
    return CombContext(cell, inputs, swings, outputs, out_swings, complement_pairs(inputs), dict(lib.voltages),
                       dict(lib.thresholds), min(loads) if loads else 0.0, tm)


def _state_name(levels: Dict[str, int], complement: Dict[str, str]) -> str:
    """Role name of a side state: its true pins and levels, e.g. 'A0B1' (complement pins left out)."""
    shown = [p for p in sorted(levels) if not (p in complement and p.endswith("_N"))]
    return "".join(f"{p}{levels[p]}" for p in shown) or "none"


def comb_side_states(ctx: CombContext, pin: str, when: Optional[str]) -> List[Dict[str, int]]:
    """Levels of every input but `pin` and its complement for a group's `when`: its literals, the
    complements opposite, and every combination of the inputs it leaves open (a LibertyError if the
    `when` names the moving pair, a pin that is no input, or a pin and its complement alike)."""
    moving = {pin} | ({ctx.complement[pin]} if pin in ctx.complement else set())
    fixed: Dict[str, int] = {}
    for p, v in when_state(when).items():
        if p in moving:
            raise LibertyError(f"when {when!r} sets the moving pin {p}")
        if p not in ctx.inputs:
            raise LibertyError(f"when {when!r} names {p}, not an input of {ctx.cell.name}")
        for q, lvl in ((p, v),) + (((ctx.complement[p], 1 - v),) if p in ctx.complement else ()):
            if fixed.get(q, lvl) != lvl:
                raise LibertyError(f"when {when!r} sets {q} and its complement alike")
            fixed[q] = lvl
    open_ = [p for p in ctx.inputs if p not in fixed and p not in moving
             and not (p in ctx.complement and p.endswith("_N"))]
    out = []
    for combo in itertools.product((0, 1), repeat=len(open_)):
        st = dict(fixed)
        for p, v in zip(open_, combo):
            st[p] = v
            if p in ctx.complement:
                st[ctx.complement[p]] = 1 - v
        out.append(st)
    return out


def comb_power_entries(lib: Library, ctx: CombContext) -> List[Entry]:
    """Every input-pin internal_power group of a combinational cell, rise_power and fall_power at the
    middle slew of its index: the pin (and its complement, the other way) moves once with the other
    inputs at each side state of the `when`; the Liberty value is the edge's rail energy shared by
    the pair (half of it on a pin with a complement).  A state in which the cell's own function moves
    an output is a failing entry (not a non-sensitizing state)."""
    out: List[Entry] = []
    for pin_name in ctx.inputs:
        pin = ctx.cell.pins[pin_name]
        comp = ctx.complement.get(pin_name)
        for pw in pin.powers:
            try:
                states = comb_side_states(ctx, pin_name, pw.when)
                problem = ""
            except LibertyError as exc:
                states, problem = [], str(exc)
            for slew, rise, entry_id, value in _middle_power_points(pin_name, pw):
                new = 1 if rise else 0
                e = Entry(ctx.cell.name, entry_id, "comb_power", f"({_fmt(slew)})", value)
                moving = {pin_name: new}
                ramps = {pin_name: lib.full_ramp(slew, rise)}
                if comp:
                    moving[comp] = 1 - new
                    ramps[comp] = lib.full_ramp(slew, not rise)
                e.info.update(pg_pin=pw.pg_pin, share=1.0 / len(moving), expect={}, out_swings=dict(ctx.out_swings))
                if problem:
                    e.info["no_bench"] = problem
                for st in states:
                    role = _state_name(st, ctx.complement)
                    before = {**st, **{p: 1 - v for p, v in moving.items()}}
                    after = {**st, **moving}
                    levels, moved = {}, []
                    for o in ctx.outputs:
                        f = ctx.cell.pins[o].function
                        levels[o], b = eval_function(f, before), eval_function(f, after)
                        if levels[o] != b:
                            moved.append(f"{o} = {f} moves from {levels[o]} to {b}")
                    if moved:
                        e.info.setdefault("no_bench", f"state {role}: {', '.join(moved)} on the edge "
                                                      f"(a sensitizing state, not the pin's own power)")
                        continue
                    e.info["expect"][role] = levels
                    e.windows[role] = B.comb_power_bench(ctx.inputs, ctx.timing, before, moving, ramps, ctx.load)
                out.append(e)
    return out


def select(items: Sequence[Entry], patterns: Optional[Sequence[str]]) -> List[Entry]:
    """Entries whose id starts with, or matches (fnmatch), one of `patterns` (all if none given)."""
    if not patterns:
        return list(items)
    return [e for e in items if any(e.id.startswith(p) or fnmatch.fnmatchcase(e.id, p) for p in patterns)]


def unique_windows(items: Sequence[Entry]) -> List[B.Window]:
    """The distinct windows of the entries, in first-use order."""
    seen: Dict[str, B.Window] = {}
    for e in items:
        for w in e.windows.values():
            seen.setdefault(w.key, w)
    return list(seen.values())
