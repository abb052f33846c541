"""Bench windows and deck text (pure): each window is one ngspice transient of the same deck.

A window drives every input pin with a piecewise-linear wave (`Wave`: initial level and linear edges
given by their 50 % time and full 0-100 % ramp, ns), loads every output with one capacitance (pF)
and runs to `tstop` (ns).  Every flip-flop window starts with a preparing capture (fast edges) that
stores a known Q, so the data before the tested event is long settled.  `marks` are the times (ns)
the judge needs.

`deck_text` writes one deck per cell: the circuit once (models load once), then per window `alter`
of every input PWL and of the loads, `tran`, `wrdata` of the pins and supply currents.  A
combinational cell's power window (`comb_power_bench`) has a preparing edge and the measured edge
of one pin (with its complement).
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Sequence, Tuple

from . import settings as S


class BenchError(ValueError):
    """A bench that cannot be built (overlapping edges of one pin, unknown pin ...)."""


@dataclass(frozen=True)
class Wave:
    """A pin's stimulus as fractions of its swing: `start` level (0/1) and edges (t50 ns, full ramp ns, level)."""
    start: int
    edges: Tuple[Tuple[float, float, int], ...] = ()

    def then(self, t50: float, ramp: float, level: int) -> "Wave":
        return Wave(self.start, self.edges + ((t50, ramp, level),))

    def level_at(self, t: float) -> int:
        """Level (0/1) after every edge whose 50 % time is before t."""
        lvl = self.start
        for t50, _, new in self.edges:
            if t50 <= t:
                lvl = new
        return lvl


def pwl_points(wave: Wave) -> List[Tuple[float, float]]:
    """(time ns, fraction) points of a wave.  Two opposite edges closer than their ramps form a
    triangle (a pulse narrower than its ramps): their 50 % times stay where they are given."""
    pts: List[Tuple[float, float]] = [(0.0, float(wave.start))]
    lvl = wave.start
    segs = []
    for t50, ramp, new in wave.edges:
        if new == lvl:
            raise BenchError(f"edge at {t50:.4g} ns does not change the level {lvl}")
        if ramp <= 0:
            raise BenchError(f"edge at {t50:.4g} ns: ramp {ramp} ns")
        segs.append([t50 - ramp / 2, float(lvl), t50 + ramp / 2, float(new)])
        lvl = new
    for a, b in zip(segs, segs[1:]):
        if a[2] > b[0]:
            # lines of slope +-1/ramp through the 50 % points; they meet inside both ramps
            sa = (a[3] - a[1]) / (a[2] - a[0])
            sb = (b[3] - b[1]) / (b[2] - b[0])
            t = (b[1] - a[1] + sa * a[0] - sb * b[0]) / (sa - sb)
            v = a[1] + sa * (t - a[0])
            if not (max(a[0], b[0]) < t < min(a[2], b[2])):
                raise BenchError(f"edges of one pin at {a[0]:.4g} and {b[0]:.4g} ns overlap beyond a pulse")
            a[2], a[3] = t, v
            b[0], b[1] = t, v
    last = 0.0
    for s in segs:
        if s[0] <= 0:
            raise BenchError(f"edge starts at {s[0]:.4g} ns, before the run starts")
        if s[0] < last - 1e-12:
            raise BenchError(f"edges of one pin overlap at {s[0]:.4g} ns")
        if s[0] > last + 1e-12:
            pts.append((s[0], s[1]))
        pts.append((s[2], s[3]))
        last = s[2]
    return pts


@dataclass(frozen=True)
class Window:
    """One transient: waves per input pin, Q's load (pF), stop time (ns), named marks (ns) for the judge."""
    waves: Tuple[Tuple[str, Wave], ...]
    load_pf: float
    tstop: float
    marks: Tuple[Tuple[str, float], ...] = ()

    @property
    def key(self) -> str:
        """Content name of the window (same stimulus, same key: shared references run once)."""
        text = repr((self.waves, round(self.load_pf, 9), round(self.tstop, 6)))
        return "w" + hashlib.sha1(text.encode()).hexdigest()[:12]

    def wave(self, pin: str) -> Wave:
        return dict(self.waves)[pin]

    def mark(self, name: str) -> float:
        return dict(self.marks)[name]


@dataclass(frozen=True)
class Timing:
    """Bench times of one configuration (ns), see settings.BENCH, and the preparing ramp (ns)."""
    lead: float
    prep_high: float
    prep_hold: float
    state_settle: float
    relax: float
    test_high: float
    settle: float
    q_settle: float
    hold_margin: float
    power_settle: float
    max_step: float
    prep_ramp: float

    @classmethod
    def of(cls, config: str, prep_ramp: float, slowest_q: float = 0.0) -> "Timing":
        """The configuration's bench times, with the waits for Q (prep_hold, q_settle) at least
        Q_WAIT_FACTOR x `slowest_q` (ns, the largest clock-to-Q of the library's own tables: a slow
        corner's Q at the largest load)."""
        try:
            table = dict(S.BENCH[config])
        except KeyError:
            raise BenchError(f"no bench timing for configuration {config!r}") from None
        for key in ("prep_hold", "q_settle"):
            table[key] = max(table[key], S.Q_WAIT_FACTOR * slowest_q)
        return cls(prep_ramp=prep_ramp, **table)

    @property
    def prep_edge(self) -> float:
        """50 % time of the preparing clock edge (ns)."""
        return self.lead + self.prep_ramp / 2

    @property
    def prep_fall(self) -> float:
        """50 % time of the preparing clock's falling edge (ns)."""
        return self.prep_edge + self.prep_high

    @property
    def data_ready(self) -> float:
        """Earliest start of a data ramp after the preparing capture (ns)."""
        return self.prep_edge + self.prep_hold


#: the static supply current is taken over the last 1/QUIET_PARTS of a state bench's settle time
QUIET_PARTS = 4


def _window(waves: Dict[str, Wave], load_pf: float, tstop: float, **marks: float) -> Window:
    return Window(tuple(sorted(waves.items())), load_pf, tstop, tuple(sorted(marks.items())))


def _base(pins: Sequence[str], clear: Optional[str]) -> Dict[str, Wave]:
    """Every input low, an active-low clear pin high (inactive)."""
    return {p: Wave(1 if p == clear else 0) for p in pins}


# ---- constraint benches --------------------------------------------------------------------
@dataclass(frozen=True)
class ConstraintPoint:
    """One 3 x 3 index point: clock ramp, constrained-pin ramp (full ramps, ns) and the relaxed offset
    (ns): how long before the clock edge the relaxed / settled constrained edge sits."""
    clk_ramp: float
    pin_ramp: float
    offset: float


def constraint_offset(tm: Timing, clk_ramp: float, pin_ramp: float, before: float, after: float) -> float:
    """Relaxed offset (ns): beyond the point's largest `before` constraint (setup/recovery) and both
    half ramps, and far enough that a return at the smallest `after` constraint (hold/removal) leaves
    a full-level pulse, plus the relax margin."""
    return max(max(before, 0.0) + (clk_ramp + pin_ramp) / 2, pin_ramp - min(after, 0.0)) + tm.relax


def clock_edge_time(tm: Timing, pt: ConstraintPoint) -> float:
    """50 % time of the tested clock edge (ns) for a constraint point."""
    return max(tm.data_ready + pt.pin_ramp / 2 + pt.offset,
               tm.prep_fall + tm.prep_ramp / 2 + pt.clk_ramp / 2 + tm.state_settle)


def data_bench(pins: Sequence[str], clk: str, data: str, clear: Optional[str], tm: Timing,
               pt: ConstraintPoint, new: int, load_pf: float, data_at: Optional[float] = None,
               back_at: Optional[float] = None) -> Window:
    """D constraint bench: Q prepared at `1-new`; D edge to `new` at T - offset (relaxed) or at
    `data_at` (ns from the clock edge, negative = before); with `back_at`, D returns to `1-new` at
    T + back_at.  The clock rises at T and falls after the high time.  Marks: edge (T), before (end
    of the prepared state), fall (clock's falling 50 %)."""
    T = clock_edge_time(tm, pt)
    fall = T + pt.clk_ramp + tm.test_high
    waves = _base(pins, clear)
    waves[clk] = (Wave(0).then(tm.prep_edge, tm.prep_ramp, 1).then(tm.prep_fall, tm.prep_ramp, 0)
                  .then(T, pt.clk_ramp, 1).then(fall, pt.clk_ramp, 0))
    t_new = T - pt.offset if data_at is None else T + data_at
    d = Wave(1 - new).then(t_new, pt.pin_ramp, new)
    last = t_new
    if back_at is not None:
        d = d.then(T + back_at, pt.pin_ramp, 1 - new)
        last = T + back_at
    waves[data] = d
    before = min(T - pt.clk_ramp / 2, t_new - pt.pin_ramp / 2)
    tstop = max(fall + pt.clk_ramp / 2 + tm.settle, last + pt.pin_ramp / 2 + tm.settle,
                T + pt.clk_ramp / 2 + tm.q_settle)
    return _window(waves, load_pf, tstop, edge=T, before=before, fall=fall)


def release_bench(pins: Sequence[str], clk: str, data: str, clear: str, tm: Timing,
                  pt: ConstraintPoint, load_pf: float, release_at: Optional[float] = None) -> Window:
    """Recovery / removal bench: the clear pin low from the start (Q cleared, settled, with a
    preparing clock pulse during the clear), D high; the clear pin rises at T - offset (relaxed) or
    at T + `release_at` (ns); the clock rises at T.  Marks as in `data_bench`."""
    T = clock_edge_time(tm, pt)
    fall = T + pt.clk_ramp + tm.test_high
    waves = _base(pins, clear)
    waves[clk] = (Wave(0).then(tm.prep_edge, tm.prep_ramp, 1).then(tm.prep_fall, tm.prep_ramp, 0)
                  .then(T, pt.clk_ramp, 1).then(fall, pt.clk_ramp, 0))
    waves[data] = Wave(1)
    t_rel = T - pt.offset if release_at is None else T + release_at
    waves[clear] = Wave(0).then(t_rel, pt.pin_ramp, 1)
    before = min(T - pt.clk_ramp / 2, t_rel - pt.pin_ramp / 2)
    tstop = max(fall + pt.clk_ramp / 2 + tm.settle, t_rel + pt.pin_ramp / 2 + tm.settle,
                T + pt.clk_ramp / 2 + tm.q_settle)
    return _window(waves, load_pf, tstop, edge=T, before=before, fall=fall)


# ---- pulse-width benches -------------------------------------------------------------------
def clock_pulse_bench(pins: Sequence[str], clk: str, data: str, clear: Optional[str], tm: Timing,
                      high: bool, width: float, clk_ramp: float, new: int, setup_offset: float,
                      hold_back: float, load_pf: float) -> Window:
    """Clock pulse of `width` (ns, 50 %-50 %) at ramp `clk_ramp`; Q prepared at `1-new`.
    High pulse: the clock rises at T (captures D = new, set `setup_offset` ns before) and falls at
    T + width.  Low pulse: the clock is high after the preparing capture, D changes to `new` while it
    is high, the clock falls at T - width and rises at T (capturing).  D returns to `1-new` at
    T + hold_back (ns).  Marks: edge (T, the capturing edge), before (start of the test)."""
    waves = _base(pins, clear)
    rp = tm.prep_ramp
    if high:
        T = max(tm.data_ready + rp / 2 + setup_offset, tm.prep_fall + rp / 2 + clk_ramp / 2 + tm.state_settle)
        waves[clk] = (Wave(0).then(tm.prep_edge, rp, 1).then(tm.prep_fall, rp, 0)
                      .then(T, clk_ramp, 1).then(T + width, clk_ramp, 0))
        t_new = T - setup_offset
        before = min(T - clk_ramp / 2, t_new - rp / 2)
        end = T + width + clk_ramp / 2
    else:
        t_new = tm.data_ready + rp / 2
        T = max(t_new + setup_offset, t_new + rp / 2 + tm.state_settle + clk_ramp / 2 + width)
        waves[clk] = (Wave(0).then(tm.prep_edge, rp, 1)
                      .then(T - width, clk_ramp, 0).then(T, clk_ramp, 1))
        before = min(T - width - clk_ramp / 2, t_new - rp / 2)
        end = T + clk_ramp / 2
    waves[data] = Wave(1 - new).then(t_new, rp, new).then(T + hold_back, rp, 1 - new)
    tstop = max(end + tm.settle, T + hold_back + rp / 2 + tm.settle, T + clk_ramp / 2 + tm.q_settle)
    return _window(waves, load_pf, tstop, edge=T, before=before)


def clear_pulse_bench(pins: Sequence[str], clk: str, data: str, clear: str, tm: Timing, width: float,
                      ramp: float, clk_level: int, load_pf: float) -> Window:
    """Clear pin low pulse of `width` (ns, 50 %-50 %) at `ramp`, with Q prepared at 1 (D high),
    the clock then held at `clk_level`.  Marks: edge (the clear's falling 50 %), before."""
    waves = _base(pins, clear)
    rp = tm.prep_ramp
    clk_wave = Wave(0).then(tm.prep_edge, rp, 1)
    ready = tm.data_ready
    if not clk_level:
        clk_wave = clk_wave.then(tm.prep_fall, rp, 0)
        ready = max(ready, tm.prep_fall + rp / 2)
    waves[clk] = clk_wave
    waves[data] = Wave(1)
    T = ready + tm.state_settle + ramp / 2
    waves[clear] = Wave(1).then(T, ramp, 0).then(T + width, ramp, 1)
    tstop = T + width + ramp / 2 + tm.settle
    return _window(waves, load_pf, tstop, edge=T, before=T - ramp / 2)


# ---- clear arc and pin power -----------------------------------------------------------------
def state_bench(pins: Sequence[str], clk: str, data: str, clear: Optional[str], tm: Timing,
                q: int, state: Dict[str, int], pin: str, level: int, ramp: float,
                load_pf: float) -> Window:
    """Q prepared at `q` (clock pulse with D = q), then the clock held and the other pins set to
    `state` ({pin: 0/1}), then, power_settle later, `pin` moves to `level` at T with `ramp`; the run
    goes on for power_settle.  Marks: edge (T), before
    (start of the edge), ready (the state is set), quiet (the last quarter of the settle time, where
    the supply currents are static again)."""
    waves = _base(pins, clear)
    rp = tm.prep_ramp
    clk_level = state.get(clk, 0)
    clk_wave = Wave(0).then(tm.prep_edge, rp, 1)
    ready = tm.data_ready + rp
    if not clk_level:
        clk_wave = clk_wave.then(tm.prep_fall, rp, 0)
        ready = max(ready, tm.prep_fall + rp / 2)
    waves[clk] = clk_wave
    settled = dict(state)
    settled[pin] = 1 - level
    d_wave = Wave(q)
    if settled.get(data, q) != q:
        d_wave = d_wave.then(tm.data_ready + rp / 2, rp, 1 - q)
    waves[data] = d_wave
    for p, lvl in settled.items():
        if p in (clk, data):
            continue
        if p not in waves:
            raise BenchError(f"state names pin {p}, not an input of the bench")
        if lvl != waves[p].start:
            waves[p] = waves[p].then(tm.data_ready + rp / 2, rp, lvl)
    T = ready + tm.power_settle + ramp / 2
    if pin == data:
        waves[data] = waves[data].then(T, ramp, level)
    else:
        waves[pin] = waves[pin].then(T, ramp, level)
    tstop = T + ramp / 2 + tm.power_settle
    return _window(waves, load_pf, tstop, edge=T, before=T - ramp / 2, ready=ready,
                   quiet=tstop - tm.power_settle / QUIET_PARTS)


def comb_power_bench(pins: Sequence[str], tm: Timing, levels: Dict[str, int], moving: Dict[str, int],
                     ramps: Dict[str, float], load_pf: float) -> Window:
    """Combinational input-pin power: every input at `levels` ({pin: 0/1}, the state before the
    measured edge) except the pins of `moving` ({pin: new level}, a pin and its complement), which
    start at their new level (the operating point), take the state's levels in a preparing edge
    half a ramp after `lead`, and after power_settle move to the new level together (50 % points at
    T, full ramps `ramps` ns); the run goes on for power_settle.  The preparing edge gives internal
    nodes the charge they keep between edges in operation (io bs_dcvsl_maj3_1 A falling at B = C = 1:
    0.1 fJ after a rising edge 30 ns to 100 us before, 13.7 fJ from the operating point, where a
    node isolated by A_N has leaked empty).  Every output is loaded with `load_pf`.  Marks: edge (T),
    before (start of the measured ramps), ready (end of the preparing ramps), quiet (the last
    1/QUIET_PARTS of the settle time)."""
    for p in list(levels) + list(moving):
        if p not in pins:
            raise BenchError(f"state names pin {p}, not an input of the bench")
    missing = [p for p in pins if p not in levels]
    if missing:
        raise BenchError(f"no level for input(s) {', '.join(missing)}")
    if not moving:
        raise BenchError("no pin moves")
    if any(levels[p] == new for p, new in moving.items()):
        raise BenchError("a moving pin's level before the edge equals its new level")
    half = max(ramps[p] for p in moving) / 2
    t_prep = tm.lead + half
    T = t_prep + 2 * half + tm.power_settle
    waves = {p: Wave(levels[p]) for p in pins}
    for p, new in moving.items():
        waves[p] = Wave(new).then(t_prep, ramps[p], 1 - new).then(T, ramps[p], new)
    tstop = T + half + tm.power_settle
    return _window(waves, load_pf, tstop, edge=T, before=T - half, ready=t_prep + half,
                   quiet=tstop - tm.power_settle / QUIET_PARTS)


# ---- deck text ---------------------------------------------------------------------------------
def node(pin: str) -> str:
    """Deck node of a pin."""
    return pin.lower()


def source(pin: str) -> str:
    """Voltage source driving a pin or rail."""
    return f"v_{pin.lower()}"


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def pwl_text(wave: Wave, swing: float) -> str:
    """ngspice PWL pairs (times in ns with suffix, volts) of a wave of `swing` V."""
    return " ".join(f"{_fmt(t)}n {_fmt(v * swing)}" for t, v in pwl_points(wave))


@dataclass
class DeckSpec:
    """Everything a deck needs besides the windows: netlist, cell and its subckt pin order, the input
    pins' swings (V), output pin, rail voltages (V), model line, temperature (C), maximum step (ns)."""
    netlist: str
    cell: str
    pins_order: Sequence[str]
    swings: Dict[str, float]
    output: str
    rails: Dict[str, float]
    lib_line: str
    temp_c: float
    max_step: float
    options: str = S.SPICE_OPTIONS
    supplies: Tuple[str, ...] = field(default=())
    more_outputs: Tuple[str, ...] = field(default=())

    def outputs(self) -> List[str]:
        """The output pins: `output` first, then `more_outputs` (each loaded like `output`)."""
        return [self.output] + [o for o in self.more_outputs if o != self.output]

    def columns(self) -> List[str]:
        """Vectors written per window, in order after the time column."""
        cols = [f"v({node(p)})" for p in sorted(self.swings)] + [f"v({node(o)})" for o in self.outputs()]
        return cols + [f"i({source(r)})" for r in self.supply_rails()]

    def supply_rails(self) -> List[str]:
        return sorted({S.RAIL_OF[p] for p in self.pins_order if p in S.RAIL_OF} - {"VGND"})


def deck_text(spec: DeckSpec, windows: Sequence[Window], data_name=lambda i: f"w{i}.txt") -> str:
    """The deck: circuit once, then per window alter + tran + wrdata (file `data_name(i)`)."""
    if not windows:
        raise BenchError("no windows")
    inputs = sorted(spec.swings)
    lines = [f"* libcheck {spec.cell}: {len(windows)} windows", spec.lib_line,
             f".include {spec.netlist}", f".temp {_fmt(spec.temp_c)}", spec.options]
    for rail in ("VGND",) + tuple(spec.supply_rails()):
        if rail not in spec.rails:
            raise BenchError(f"no voltage for rail {rail}")
        lines.append(f"{source(rail)} {node(rail)} 0 DC {_fmt(spec.rails[rail])}")
    nodes = []
    for p in spec.pins_order:
        if p in S.RAIL_OF:
            nodes.append(node(S.RAIL_OF[p]))
        elif p in spec.swings or p in spec.outputs():
            nodes.append(node(p))
        else:
            raise BenchError(f"{spec.cell}: subckt pin {p} is neither an input, the output nor a supply")
    for p in inputs + spec.outputs():
        if p not in spec.pins_order:
            raise BenchError(f"{spec.cell}: pin {p} is not a port of the extracted netlist {list(spec.pins_order)}")
    lines.append(f"xdut {' '.join(nodes)} {spec.cell}")
    first = windows[0]
    for p in inputs:
        lines.append(f"{source(p)} {node(p)} 0 PWL({pwl_text(first.wave(p), spec.swings[p])})")
    loads = {o: "c_load" if o == spec.output else f"c_load_{node(o)}" for o in spec.outputs()}
    for o, name in loads.items():
        lines.append(f"{name} {node(o)} 0 {_fmt(first.load_pf * 1e3)}f")
    lines.append(".save " + " ".join(spec.columns()))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for i, w in enumerate(windows):
        for p in inputs:
            lines.append(f"alter @{source(p)}[pwl] = [ {pwl_text(w.wave(p), spec.swings[p])} ]")
        for name in loads.values():
            lines.append(f"alter {name} = {_fmt(w.load_pf * 1e3)}f")
        lines.append(f"tran {_fmt(S.TRAN_STEP_NS)}n {_fmt(w.tstop)}n 0 {_fmt(spec.max_step)}n")
        lines.append(f"wrdata {data_name(i)} " + " ".join(spec.columns()))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)
