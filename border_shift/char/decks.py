"""Characterization benches: ngspice deck text from a CellSpec, and the results read back.

Pure functions only (no simulator): tests/test_char_units.py checks them on hand-written cases.
Every bench is one deck: one instance of the extracted cell per table point, each with its own
supply sources (so its supply currents are its own), its own input sources and load, all simulated
in one transient; every measurement is printed as `R <key> <value>` (`R <key>` alone when ngspice
could not measure it).  Times in the decks are in ns, loads in fF, results in SI units.

Benches:
  * `arc_bench`      combinational arcs of one related input under one side-input state:
                     the input rises then falls (complement pin the other way), every output loaded;
  * `clock_bench`    clock-to-Q of a flip-flop (Q rises, Q falls, then a clock cycle without change);
  * `async_bench`    asynchronous clear / preset to Q;
  * `search_bench`   one round of the constraint and pulse-width searches (setup, hold, recovery,
                     removal, minimum pulse width): one instance per (search, trial value);
  * `leakage_bench`  static supply current per input (and state) vector: operating point for
                     combinational cells, a settled transient for sequential cells;
  * `pincap_bench`   input pin capacitance from the charge an input source delivers per edge.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Sequence, Tuple

from . import measure as M
from . import settings as S
from .corners import Corner
from .spec import CellSpec, CombArc, Flop, when_text

#: supply pins -> the instance rail they connect to (VPB follows VPWR, VNB and VGND are ground)
RAIL_OF = {"VPWR": "vpwr", "VPB": "vpwr", "VDDL": "vddl", "VGND": "0", "VNB": "0"}
#: measured rails: name in results / Liberty pg_pin
RAILS = {"vpwr": "VPWR", "vddl": "VDDL"}

Wave = List[Tuple[float, float]]     # (time ns, volts)
#: windows and end-of-window samples stop this short of the next edge / the end of the run (ns)
END_GAP_NS = 1e-3


class DeckError(ValueError):
    """A bench cannot be built from the given cell description."""


def fmt(x: float) -> str:
    return f"{x:.9g}"


def node(prefix: str, pin: str) -> str:
    return f"{prefix}_{re.sub(r'[^A-Za-z0-9_]', '_', pin).lower()}"


def pwl(wave: Wave) -> str:
    """PWL source text of a waveform given as (ns, V) points (times strictly increasing)."""
    pts = []
    last = None
    for t, v in wave:
        if last is not None and t <= last:
            raise DeckError(f"waveform times not increasing: {wave}")
        last = t
        pts.append(f"{fmt(t)}n {fmt(v)}")
    return f"PWL({' '.join(pts)})"


def edges(v0: int, changes: Sequence[Tuple[float, int, float]], swing: float) -> Wave:
    """Logic waveform starting at v0 (0/1) with `changes` = [(50 % time ns, new value, slew ns)],
    linear ramps whose 20-80 % time is the slew."""
    wave = [(0.0, v0 * swing)]
    cur = v0
    for t50, v, slew in sorted(changes):
        if v == cur:
            continue
        half = S.full_ramp_ns(slew) / 2
        if t50 - half <= wave[-1][0]:
            raise DeckError(f"edge at {t50} ns (slew {slew} ns) overlaps the previous one")
        wave += [(t50 - half, cur * swing), (t50 + half, v * swing)]
        cur = v
    return wave


@dataclass
class Point:
    """One simulation of a deck: the stimulus (PWL per input), output loads, the analysis and its
    measurements (tran) or printed values (op)."""
    name: str
    sources: Dict[str, Wave]            # input pin -> waveform (a constant is one point)
    loads_ff: Dict[str, float]
    analysis: str = "tran"
    tstop_ns: float = 0.0
    measures: Dict[str, M.Measure] = field(default_factory=dict)
    values: List[Tuple[str, str]] = field(default_factory=list)    # (key, expression) for op points


@dataclass
class Deck:
    """One ngspice run: a single instance of the cell with its own sources, simulated once per point.

    The first point's stimulus is written into the netlist; every point then `alter`s each input
    source's PWL and each load, runs its analysis and (tran) writes its waveforms (`<stem>_<n>.raw`);
    measurements are evaluated in Python on them (measure.py).  The models load once per deck, and
    every point gets the simulator's time steps to itself."""
    title: str
    model_lines: Sequence[str]
    includes: Sequence[str]
    temp_c: float
    options: str = S.SPICE_OPTIONS
    ramp_step_ns: Optional[float] = None        # a breakpoint this often along every input ramp (None: ends only)
    lines: List[str] = field(default_factory=list)
    points: List[Point] = field(default_factory=list)

    @property
    def keys(self) -> List[str]:
        return [k for p in self.points for k in list(p.measures) + [k for k, _ in p.values]]

    def measure(self, key: str, m: M.Measure) -> None:
        """A measurement of the current (last started) point."""
        self.points[-1].measures[key] = m

    def op_value(self, key: str, expr: str) -> None:
        """An operating-point value of the current point, printed by ngspice as `R <key> <value>`."""
        self.points[-1].values.append((key, expr))

    def saved(self) -> List[str]:
        return sorted({v for p in self.points for m in p.measures.values() for v in M.vectors(m)})

    def text(self, raw_stem: str = "out") -> str:
        """Deck text; transient point n writes its vectors to `<raw_stem>_<n>.raw` (binary)."""
        head = [f"* {self.title}", *self.model_lines, *(f".include {p}" for p in self.includes),
                f".temp {fmt(self.temp_c)}", self.options, *(f".save {v}" for v in self.saved())]
        control = [".control", "set filetype=binary"]
        for n, p in enumerate(self.points):
            for pin, wave in sorted(p.sources.items()):
                wave = densify(wave, self.ramp_step_ns) if self.ramp_step_ns else wave
                control.append(f"alter @{source_name(pin)}[pwl] = [ {pwl_points(wave)} ]")
            for out, c in sorted(p.loads_ff.items()):
                control.append(f"alter {load_name(out)} = {fmt(c)}f")
            if p.analysis == "tran":
                step = p.tstop_ns / S.STEPS_PER_RUN
                control += [f"tran {fmt(step)}n {fmt(p.tstop_ns)}n", f"write {raw_stem}_{n}.raw"]
            else:
                control.append("op")
                for k, (key, expr) in enumerate(p.values):
                    control += [f"let r{k} = {expr}", f"echo R {key} $&r{k}"]
            control.append("destroy all")
        return "\n".join(head + self.lines + control + ["quit", ".endc", ".end", ""])


@dataclass
class Env:
    """What every bench of one cell at one corner shares: spec, netlist, pin order, corner, model lines."""
    spec: CellSpec
    netlist: str
    netlist_pins: Sequence[str]
    corner: Corner
    model_lines: Sequence[str]

    @property
    def config(self) -> str:
        return self.spec.config

    def swing(self, pin: str) -> float:
        return self.corner.vddl if self.spec.input_level.get(pin) == "VDDL" else self.corner.vddh

    def deck(self, title: str, options: str = S.SPICE_OPTIONS, ramp_step_ns: Optional[float] = None) -> Deck:
        return Deck(f"{self.spec.name} {self.config} {self.corner.name}: {title}", self.model_lines,
                    [self.netlist], self.corner.temp_c, options, ramp_step_ns)

    def rails(self) -> List[str]:
        """Measured rails of this cell: vpwr, and vddl if it has a VDDL pin."""
        return ["vpwr"] + (["vddl"] if self.spec.has_vddl else [])

    def rail_volts(self, rail: str) -> float:
        return self.corner.vddh if rail == "vpwr" else self.corner.vddl


#: the one instance of the cell in every deck
INST = "x"


def source_name(pin: str) -> str:
    return f"v{INST}_{node('i', pin)}"


def load_name(out: str) -> str:
    return f"c{INST}_{node('l', out)}"


def densify(wave: Wave, step_ns: float) -> Wave:
    """The same wave with a point at least every `step_ns` along each ramp (the simulator steps no wider
    than the points of a PWL source, so a slow ramp is followed closely)."""
    out = [wave[0]]
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if v1 != v0 and t1 - t0 > step_ns:
            n = int((t1 - t0) / step_ns) + 1
            out += [(t0 + (t1 - t0) * k / n, v0 + (v1 - v0) * k / n) for k in range(1, n)]
        out.append((t1, v1))
    return out


def pwl_points(wave: Wave) -> str:
    return pwl(wave)[4:-1]


def start_point(d: Deck, env: Env, name: str, waves: Dict[str, Wave], levels: Dict[str, int],
                loads_ff: Dict[str, float], tstop_ns: float = 0.0, analysis: str = "tran") -> None:
    """Start point `name` of the deck: inputs from `waves` (PWL) or `levels` (constant 0/1 at the pin's
    swing), complement pins derived when only the true pin is given, output loads (fF, 0 if absent).
    The first point also writes the instance: its own rail sources, input sources and loads."""
    spec = env.spec
    waves = dict(waves)
    levels = dict(levels)
    for p, q in spec.complement.items():
        if p in waves and q not in waves and q not in levels:
            sw_p, sw_q = env.swing(p), env.swing(q)
            waves[q] = [(t, sw_q - v * sw_q / sw_p) for t, v in waves[p]]
        if p in levels and q not in levels and q not in waves:
            levels[q] = 1 - levels[p]
    missing = [p for p in spec.inputs if p not in waves and p not in levels]
    if missing:
        raise DeckError(f"{spec.name}: no stimulus for input(s) {missing}")
    sources = {p: waves[p] if p in waves else [(0.0, levels[p] * env.swing(p))] for p in spec.inputs}
    loads = {o: loads_ff.get(o, 0.0) for o in spec.outputs}
    if not d.points:
        nodes = []
        for p in env.netlist_pins:
            if p in RAIL_OF:
                rail = RAIL_OF[p]
                nodes.append("0" if rail == "0" else f"{INST}_{rail}")
            elif p in spec.pins:
                nodes.append(node(INST, p))
            else:
                raise DeckError(f"{spec.name}: netlist pin {p} is neither a supply nor a pin of the model")
        for rail in env.rails():
            d.lines.append(f"V{INST}_{rail} {INST}_{rail} 0 DC {fmt(env.rail_volts(rail))}")
        d.lines.append(f"X{INST} {' '.join(nodes)} {spec.name}")
        for p in spec.inputs:
            d.lines.append(f"{source_name(p)} {node(INST, p)} 0 {pwl(sources[p])}")
        for o in spec.outputs:
            d.lines.append(f"{load_name(o)} {node(INST, o)} 0 {fmt(loads[o])}f")
    if analysis == "tran" and tstop_ns <= 0:
        raise DeckError(f"{spec.name}: transient point {name} without a stop time")
    d.points.append(Point(name, sources, loads, analysis, tstop_ns))


def _dir(rise: bool) -> str:
    return "rise" if rise else "fall"


def _v(pin: str) -> str:
    return f"v({node(INST, pin)})"


def _i(src: str) -> str:
    return f"i({src.lower()})"


def measure_delay(d: Deck, env: Env, key: str, pin: str, pin_rise: bool, out: str,
                  out_rise: bool, after_ns: float) -> None:
    """Delay pin (50 % of its swing) -> out (50 % VDDH), first crossings after `after_ns`."""
    vin = env.swing(pin) * S.DELAY_PCT / 100
    vout = env.corner.vddh * S.DELAY_PCT / 100
    d.measure(key, M.Between(M.Cross(_v(pin), vin, pin_rise, after_ns),
                             M.Cross(_v(out), vout, out_rise, after_ns)))


def measure_transition(d: Deck, env: Env, key: str, out: str, rise: bool, after_ns: float) -> None:
    """Output transition 20-80 % (rise) or 80-20 % (fall) of VDDH after `after_ns`."""
    lo, hi = (env.corner.vddh * S.SLEW_LOW_PCT / 100, env.corner.vddh * S.SLEW_HIGH_PCT / 100)
    a, b = (lo, hi) if rise else (hi, lo)
    v = _v(out)
    d.measure(key, M.Between(M.Cross(v, a, rise, after_ns), M.Cross(v, b, rise, after_ns)))


def measure_window(d: Deck, env: Env, key: str, start_ns: float, end_ns: float, quiet_ns: float = 0.0) -> None:
    """Charge through each rail's source in [start, end - END_GAP) and its static current (leakage
    correction): at the window's end, or averaged over its last `quiet_ns` (a sample of one time point
    of a long, coarsely stepped window is off by more than a few fJ' worth)."""
    for rail in env.rails():
        src = _i(f"v{INST}_{rail}")
        d.measure(f"{key}.Q.{rail}", M.Integral(src, start_ns, end_ns - END_GAP_NS))
        static = (M.Average(src, end_ns - END_GAP_NS - quiet_ns, end_ns - END_GAP_NS) if quiet_ns
                  else M.At(src, end_ns - END_GAP_NS))
        d.measure(f"{key}.I.{rail}", static)


def measure_level(d: Deck, key: str, pin: str, at_ns: float) -> None:
    d.measure(key, M.At(_v(pin), at_ns))


# ---- results ---------------------------------------------------------------------------------------
_R = re.compile(r"^R\s+(\S+)(?:\s+(\S+))?\s*$")


def parse_results(output: str) -> Dict[str, Optional[float]]:
    """`R <key> <value>` lines -> {key: float, or None where ngspice printed no value}."""
    res: Dict[str, Optional[float]] = {}
    for line in output.splitlines():
        m = _R.match(line.strip())
        if m:
            key, val = m.groups()
            try:
                res[key] = float(val) if val is not None else None
            except ValueError:
                res[key] = None
    return res


def results_of(deck: Deck, output: str, waves_of) -> Dict[str, Optional[float]]:
    """Every result of a deck: printed values (`R` lines) and each point's measurements evaluated on its
    waveforms, `waves_of(n)` giving the vectors of point n."""
    res = parse_results(output)
    for n, p in enumerate(deck.points):
        if p.measures:
            waves = waves_of(n)
            for key, m in p.measures.items():
                res[key] = M.evaluate(m, waves)
    return res


def missing_keys(keys: Sequence[str], results: Dict[str, Optional[float]]) -> List[str]:
    return [k for k in keys if results.get(k) is None]


def window_energy(results, key: str, rail: str, volts: float, length_ns: float) -> float:
    """Energy (J) a rail delivered in a window, less its static current times the window length."""
    q = -results[f"{key}.Q.{rail}"]
    i_static = -results[f"{key}.I.{rail}"]
    return volts * (q - i_static * (length_ns - END_GAP_NS) * 1e-9)


def unsettled(results, checks: Sequence[Tuple[str, float]], vddh: float) -> List[str]:
    """Level checks [(key, expected volts)] whose value is missing or off by more than SETTLED_FRAC."""
    bad = []
    for key, want in checks:
        v = results.get(key)
        if v is None or abs(v - want) > S.SETTLED_FRAC * vddh:
            bad.append(key)
    return bad


# ---- combinational arcs ---------------------------------------------------------------------------
@dataclass
class ArcGroup:
    """The arcs measured together: one related input under one side-input state, every output that follows."""
    related: str
    side: Tuple[Tuple[str, int], ...]
    arcs: List[CombArc]


def arc_groups(spec: CellSpec) -> List[ArcGroup]:
    groups: Dict[Tuple[str, tuple], ArcGroup] = {}
    for a in spec.comb_arcs:
        groups.setdefault((a.related, a.side), ArcGroup(a.related, a.side, [])).arcs.append(a)
    return list(groups.values())


@dataclass
class Bench:
    """What is needed to read one bench's results from a deck: its key prefix, the output levels that
    must have settled, its window length and bench-specific facts."""
    prefix: str
    settle_checks: List[Tuple[str, float]]
    window_ns: float
    meta: dict = field(default_factory=dict)


def _grid(n: int, m: int) -> List[List[float]]:
    return [[0.0] * m for _ in range(n)]


def arc_bench(d: Deck, env: Env, prefix: str, group: ArcGroup, slews: Sequence[float],
              loads: Dict[str, Sequence[float]], window_ns: float) -> Bench:
    """One point per (slew i, load j): the related input rises half a ramp after LEAD and falls one
    window later (complement pin the other way); loads[out][j] on every output."""
    spec = env.spec
    t1, t2 = S.LEAD_NS, S.LEAD_NS + window_ns
    checks = []
    vddh = env.corner.vddh
    nload = len(next(iter(loads.values())))
    for i, slew in enumerate(slews):
        half = S.full_ramp_ns(slew) / 2
        if 2 * half >= window_ns:
            raise DeckError(f"window {window_ns} ns shorter than the {slew} ns ramp")
        wave = edges(0, [(t1 + half, 1, slew), (t2 + half, 0, slew)], env.swing(group.related))
        for j in range(nload):
            p = f"{prefix}k{i}_{j}"
            start_point(d, env, p, {group.related: wave}, dict(group.side), {o: loads[o][j] for o in spec.outputs},
                        S.LEAD_NS + 2 * window_ns)
            for e, (start, rise_in) in enumerate(((t1, True), (t2, False))):
                for a in group.arcs:
                    out_rise = rise_in == (a.sense == "positive_unate")
                    measure_delay(d, env, f"{p}.{a.output}.{e}.delay", group.related, rise_in, a.output, out_rise, start)
                    measure_transition(d, env, f"{p}.{a.output}.{e}.trans", a.output, out_rise, start)
                    measure_level(d, f"{p}.{a.output}.{e}.end", a.output, start + window_ns - END_GAP_NS)
                    checks.append((f"{p}.{a.output}.{e}.end", vddh if out_rise else 0.0))
                measure_window(d, env, f"{p}.{e}", start, start + window_ns)
    return Bench(prefix, checks, window_ns)


@dataclass
class ArcTables:
    """Tables of one output under one arc group, indexed [slew i][load j] (s, s, J per rail)."""
    delay: Dict[str, List[List[float]]]         # 'rise'/'fall' of the output
    transition: Dict[str, List[List[float]]]
    energy: Dict[str, Dict[str, List[List[float]]]]   # output dir -> rail -> table


def reduce_arc_bench(b: Bench, env: Env, group: ArcGroup, nslew: int, loads: Dict[str, Sequence[float]],
                     results) -> Dict[str, ArcTables]:
    """Tables per output of the group. The window energy of each rail, less C V^2 of every load whose
    output rose (the part STA books as switching power), is shared equally by the outputs that switched."""
    nload = len(next(iter(loads.values())))
    vddh = env.corner.vddh
    out: Dict[str, ArcTables] = {}
    for a in group.arcs:
        out[a.output] = ArcTables({"rise": _grid(nslew, nload), "fall": _grid(nslew, nload)},
                                  {"rise": _grid(nslew, nload), "fall": _grid(nslew, nload)},
                                  {dr: {r: _grid(nslew, nload) for r in env.rails()} for dr in ("rise", "fall")})
    for i in range(nslew):
        for j in range(nload):
            p = f"{b.prefix}k{i}_{j}"
            for e, rise_in in enumerate((True, False)):
                rising_load = 0.0
                for a in group.arcs:
                    out_rise = rise_in == (a.sense == "positive_unate")
                    dr = _dir(out_rise)
                    out[a.output].delay[dr][i][j] = results[f"{p}.{a.output}.{e}.delay"]
                    out[a.output].transition[dr][i][j] = results[f"{p}.{a.output}.{e}.trans"]
                    if out_rise:
                        rising_load += loads[a.output][j] * 1e-15
                for rail in env.rails():
                    energy = window_energy(results, f"{p}.{e}", rail, env.rail_volts(rail), b.window_ns)
                    if rail == "vpwr":
                        energy -= rising_load * vddh ** 2
                    for a in group.arcs:
                        dr = _dir(rise_in == (a.sense == "positive_unate"))
                        out[a.output].energy[dr][rail][i][j] = energy / len(group.arcs)
    return out


# ---- flip-flops -------------------------------------------------------------------------------------
def flop_idle_levels(spec: CellSpec) -> Dict[str, int]:
    """Inactive levels of the asynchronous controls of a flip-flop."""
    f = spec.flop
    out = {}
    if f.clear:
        out[f.clear] = 1 - f.clear_level
    if f.preset:
        out[f.preset] = 1 - f.preset_level
    return out


def clock_edge_value(flop: Flop, active: bool) -> int:
    """Clock level after an active (active=True) or inactive edge."""
    return int(active == (flop.clock_edge == "posedge"))


def _other_inputs(spec: CellSpec, taken) -> Dict[str, int]:
    """0 for every independent input not in `taken` (e.g. extra data pins of future cells)."""
    return {q: 0 for q in spec.independent_inputs if q not in taken}


def clock_bench(d: Deck, env: Env, prefix: str, slews: Sequence[float], loads: Sequence[float],
                window_ns: float, data_slew: Optional[float] = None) -> Bench:
    """Clock-to-Q: with H = window, active clock edges at H, 3H, 5H, 7H (inactive at 2H .. 8H);
    D = 0 until 2.5H, 1 until 4.5H, then 0: edge 1 sets Q = 0, edge 2 Q rises, edge 3 Q falls,
    edge 4 changes nothing (clock-only energy)."""
    spec, f = env.spec, env.spec.flop
    H = window_ns
    vddh = env.corner.vddh
    data_slew = S.SLEWS_NS[env.config][S.MID_SLEW_INDEX] if data_slew is None else data_slew
    idle = flop_idle_levels(spec)
    on, off = clock_edge_value(f, True), clock_edge_value(f, False)
    checks = []
    for i, slew in enumerate(slews):
        clk = edges(off, [(k * H, on if k % 2 else off, slew) for k in range(1, 9)], env.swing(f.clock))
        data = edges(0, [(2.5 * H, 1, data_slew), (4.5 * H, 0, data_slew)], env.swing(f.next_state))
        for j, load in enumerate(loads):
            p = f"{prefix}k{i}_{j}"
            levels = {**idle, **_other_inputs(spec, {f.clock, f.next_state, *idle})}
            start_point(d, env, p, {f.clock: clk, f.next_state: data}, levels, {f.output: load}, 9 * H)
            for e, (t, rise) in enumerate(((3 * H, True), (5 * H, False))):
                start = t - H / 2
                measure_delay(d, env, f"{p}.{e}.delay", f.clock, on == 1, f.output, rise, start)
                measure_transition(d, env, f"{p}.{e}.trans", f.output, rise, start)
                measure_level(d, f"{p}.{e}.end", f.output, t + H - END_GAP_NS)
                checks.append((f"{p}.{e}.end", vddh if rise else 0.0))
            measure_level(d, f"{p}.hold.end", f.output, 9 * H - END_GAP_NS)
            checks.append((f"{p}.hold.end", 0.0))
            # energy windows start half a ramp before each clock edge's 50 % point
            half = S.full_ramp_ns(slew) / 2
            for name, k in (("qrise", 3), ("qfall", 5), ("clk_on", 7), ("clk_off", 8)):
                measure_window(d, env, f"{p}.{name}", k * H - half, (k + 1) * H - half)
    return Bench(prefix, checks, window_ns)


@dataclass
class ClockTables:
    delay: Dict[str, List[List[float]]]
    transition: Dict[str, List[List[float]]]
    energy: Dict[str, Dict[str, List[List[float]]]]    # Q dir -> rail -> [slew][load]
    clock_energy: Dict[str, Dict[str, List[float]]]    # 'rise'/'fall' of the clock -> rail -> [slew] (load 0)


def reduce_clock_bench(b: Bench, env: Env, nslew: int, loads: Sequence[float], results) -> ClockTables:
    """Clock-to-Q tables; the arc energy is the window energy less the clock-only energy of the same
    point (booked on the clock pin) and, for Q rising, less C V^2 of the load."""
    n, m = nslew, len(loads)
    vddh = env.corner.vddh
    t = ClockTables({"rise": _grid(n, m), "fall": _grid(n, m)}, {"rise": _grid(n, m), "fall": _grid(n, m)},
                    {dr: {r: _grid(n, m) for r in env.rails()} for dr in ("rise", "fall")},
                    {dr: {r: [0.0] * n for r in env.rails()} for dr in ("rise", "fall")})
    active_rise = env.spec.flop.clock_edge == "posedge"
    for i in range(n):
        for j in range(m):
            p = f"{b.prefix}k{i}_{j}"
            for e, dr in enumerate(("rise", "fall")):
                t.delay[dr][i][j] = results[f"{p}.{e}.delay"]
                t.transition[dr][i][j] = results[f"{p}.{e}.trans"]
            for rail in env.rails():
                v = env.rail_volts(rail)
                e = {k: window_energy(results, f"{p}.{k}", rail, v, b.window_ns)
                     for k in ("qrise", "qfall", "clk_on", "clk_off")}
                load_energy = loads[j] * 1e-15 * vddh ** 2 if rail == "vpwr" else 0.0
                t.energy["rise"][rail][i][j] = e["qrise"] - e["clk_on"] - load_energy
                t.energy["fall"][rail][i][j] = e["qfall"] - e["clk_on"]
                if j == 0:
                    t.clock_energy["rise" if active_rise else "fall"][rail][i] = e["clk_on"]
                    t.clock_energy["fall" if active_rise else "rise"][rail][i] = e["clk_off"]
    return t


def captured_then_held_clock(env: Env, H: float, level: int, slew: float) -> Wave:
    """The clock of a state bench: an active edge at H (Q takes D), then the clock rests at `level`
    (going inactive again at 2H when that is the level asked for)."""
    f = env.spec.flop
    on, off = clock_edge_value(f, True), clock_edge_value(f, False)
    return edges(off, [(H, on, slew)] + ([(2 * H, off, slew)] if level == off else []), env.swing(f.clock))


def async_states(spec: CellSpec) -> List[Tuple[Tuple[str, int], ...]]:
    """Side states of an asynchronous arc: every level of the clock and of the data pin while the control
    acts, as ((clock, level), (data, level)) with levels as on the pins."""
    f = spec.flop
    return [((f.clock, c), (f.next_state, v)) for c in (0, 1) for v in (0, 1)]


def async_bench(d: Deck, env: Env, prefix: str, control: str, active: int, slews: Sequence[float],
                loads: Sequence[float], window_ns: float, side: Tuple[Tuple[str, int], ...]) -> Bench:
    """Asynchronous clear (Q falls) or preset (Q rises) in side state `side` (clock and data levels):
    Q is first clocked to the opposite value at H; the clock then goes inactive at 2H or stays where the
    state wants it, the data pin moves to its state level at 2.5H; the control is asserted at 3H (slew i,
    load j) and released at 4H."""
    spec, f = env.spec, env.spec.flop
    H = window_ns
    vddh = env.corner.vddh
    q_after = 0 if control == f.clear else 1
    state = dict(side)
    idle = flop_idle_levels(spec)
    clk = captured_then_held_clock(env, H, state[f.clock], slews[0])
    data_changes = [(2.5 * H, state[f.next_state], slews[0])] if state[f.next_state] != 1 - q_after else []
    data = edges(1 - q_after, data_changes, env.swing(f.next_state))
    checks = []
    for i, slew in enumerate(slews):
        ctrl = edges(1 - active, [(3 * H, active, slew), (4 * H, 1 - active, slew)], env.swing(control))
        for j, load in enumerate(loads):
            p = f"{prefix}k{i}_{j}"
            levels = {k: v for k, v in idle.items() if k != control}
            levels.update(_other_inputs(spec, {f.clock, f.next_state, control, *levels}))
            start_point(d, env, p, {f.clock: clk, control: ctrl, f.next_state: data}, levels, {f.output: load}, 5 * H)
            start = 3 * H - H / 2
            measure_delay(d, env, f"{p}.delay", control, bool(active), f.output, bool(q_after), start)
            measure_transition(d, env, f"{p}.trans", f.output, bool(q_after), start)
            half = S.full_ramp_ns(slew) / 2
            measure_level(d, f"{p}.set", f.output, 3 * H - half - END_GAP_NS)
            measure_level(d, f"{p}.end", f.output, 5 * H - END_GAP_NS)
            checks += [(f"{p}.set", vddh * (1 - q_after)), (f"{p}.end", vddh * q_after)]
            measure_window(d, env, f"{p}.w", 3 * H - half, 4 * H - half)
    return Bench(prefix, checks, window_ns, {"q_after": q_after, "side": side})


def async_benches(d: Deck, env: Env, slews: Sequence[float], loads: Sequence[float],
                  window_ns: float) -> Dict[tuple, Bench]:
    """{('async', control, side): Bench} for every asynchronous control of a flip-flop in every side
    state (async_states)."""
    f = env.spec.flop
    out = {}
    for control, level in ((f.clear, f.clear_level), (f.preset, f.preset_level)):
        if control:
            for k, side in enumerate(async_states(env.spec)):
                out[("async", control, side)] = async_bench(d, env, f"R{control}{k}.", control, level, slews,
                                                            loads, window_ns, side)
    return out


@dataclass
class AsyncTables:
    delay: List[List[float]]
    transition: List[List[float]]
    energy: Dict[str, List[List[float]]]     # rail -> [slew][load]
    q_rise: bool
    side: Tuple[Tuple[str, int], ...] = ()   # clock and data levels while the control acts


def reduce_async_bench(b: Bench, env: Env, nslew: int, loads: Sequence[float], results) -> AsyncTables:
    n, m = nslew, len(loads)
    q_rise = bool(b.meta["q_after"])
    t = AsyncTables(_grid(n, m), _grid(n, m), {r: _grid(n, m) for r in env.rails()}, q_rise, b.meta["side"])
    for i in range(n):
        for j in range(m):
            p = f"{b.prefix}k{i}_{j}"
            t.delay[i][j] = results[f"{p}.delay"]
            t.transition[i][j] = results[f"{p}.trans"]
            for rail in env.rails():
                e = window_energy(results, f"{p}.w", rail, env.rail_volts(rail), b.window_ns)
                if rail == "vpwr" and q_rise:
                    e -= loads[j] * 1e-15 * env.corner.vddh ** 2
                t.energy[rail][i][j] = e
    return t


# ---- constraint and pulse-width searches ---------------------------------------------------------------
@dataclass(frozen=True)
class Search:
    """One searched number. `x` (ns, 50 % to 50 %) is how long before (setup, recovery) or after (hold,
    removal) the clock edge the constrained edge comes, or a pulse width; larger x passes (monotonic).
    `value`: setup/hold, the value the constrained pin moves to (the 'rise' constraint has 1); recovery/
    removal, the released level; clock pulse widths, the data the pulse must capture. `load_ff` is Q's
    load: every constraint is searched at the smallest and the largest table load."""
    kind: str
    pin: str
    value: int
    clock_slew: float
    pin_slew: float
    load_ff: float
    label: str
    data_back_ns: Optional[float] = None     # clock pulses: the data pin returns this long after tc

    @property
    def is_width(self) -> bool:
        return self.kind.startswith("width")

    def narrowest_ns(self) -> float:
        """Lower end of a pulse-width search: the full ramp of the pulsed pin (a narrower pulse would not
        reach its rails)."""
        slew = self.pin_slew if self.kind == "width_async" else self.clock_slew
        return S.full_ramp_ns(slew) * 1.001


def search_window(config: str, slews: Sequence[float]) -> float:
    """Half period H of the search benches: room for the whole range plus the slowest ramps."""
    lo, hi = S.SEARCH_RANGE_NS[config]
    return max(hi - lo, S.PULSE_RANGE_NS[config]) + 2 * S.full_ramp_ns(max(slews)) + 1.0


@dataclass(frozen=True)
class Outcome:
    """What a search trial must end with: Q's final value and how often Q crosses 50 % from the settled
    old value to the end (1: Q moved once to its new value and stayed; 0: Q never moved)."""
    q: int
    crossings: int


def search_bench(d: Deck, env: Env, prefix: str, trials: Sequence[Tuple[Search, float]], half_ns: float) -> Bench:
    """One point per (search, trial x), Q loaded with the search's load. The tested active edge is at
    tc = 4H and the clock goes inactive CAPTURE_CLOCK_HIGH_NS after its ramp (a high-pulse search: x
    after tc); the old value is captured recent_capture_ns before tc (setup, hold) or at H, inactive at
    2H (the others). The run ends at 6H, so Q must also keep its value through the inactive edge after
    the capture. Keys: `<p>.tcq` (clock edge at tc -> Q, setup/hold/recovery), `<p>.end` (Q at 6H) and
    `<p>.cross` (Q's 50 % crossings from the settled old value to 6H); meta['expected'][p] is the
    Outcome that means pass."""
    spec, f = env.spec, env.spec.flop
    H = half_ns
    tc = 4 * H
    on, off = clock_edge_value(f, True), clock_edge_value(f, False)
    idle = flop_idle_levels(spec)
    expected: Dict[str, Outcome] = {}
    for n, (s, x) in enumerate(trials):
        p = f"{prefix}t{n}"
        cs, ps = s.clock_slew, s.pin_slew
        high = S.full_ramp_ns(cs) + S.CAPTURE_CLOCK_HIGH_NS[env.config]     # a capturing edge to the next one
        after = tc + high
        clock_changes = [(H, on, cs), (2 * H, off, cs), (tc, on, cs), (after, off, cs)]
        waves: Dict[str, Wave] = {}
        levels = dict(idle)
        moves = 1
        count_from = 2 * H
        if s.kind in ("setup", "hold"):
            # the old value is captured one short clock period before tc (a pulsed latch's feedback is
            # then still settling, as in a running block), the data pin then moves to the new value
            prep = tc - recent_capture_ns(env.config, s, x)
            settled = prep + S.PREP_HOLD_NS[env.config]
            clock_changes = [(prep, on, cs), (prep + high, off, cs), (tc, on, cs), (after, off, cs)]
            count_from = settled
            if s.kind == "setup":
                waves[s.pin] = edges(1 - s.value, [(tc - x, s.value, ps)], env.swing(s.pin))
                q_new = s.value
            else:
                # D has `value` at the preparing edge, 1 - value from `settled` (captured at tc if held),
                # `value` again at tc + x
                waves[s.pin] = edges(s.value, [(settled + S.full_ramp_ns(ps) / 2, 1 - s.value, ps),
                                               (tc + x, s.value, ps)], env.swing(s.pin))
                q_new = 1 - s.value
        elif s.kind in ("recovery", "removal"):
            active = 1 - s.value
            data = 1 if s.pin == f.clear else 0      # what the clock edge at tc would capture
            levels[f.next_state] = data
            levels.pop(s.pin, None)
            t_rel = tc - x if s.kind == "recovery" else tc + x
            waves[s.pin] = edges(active, [(t_rel, s.value, ps)], env.swing(s.pin))
            q_new = data if s.kind == "recovery" else 1 - data   # removal passes when the edge is still ignored
            moves = 1 if s.kind == "recovery" else 0
        elif s.kind in ("width_clock_on", "width_clock_off"):
            # the data pin moves to `value` while the clock is low (high pulse) or high (low pulse) and
            # returns one hold time after the capturing edge at tc, as the next cycle's data may
            back = [(tc + s.data_back_ns, 1 - s.value, ps)] if s.data_back_ns is not None else []
            if s.kind == "width_clock_on":
                waves[f.next_state] = edges(1 - s.value, [(2.5 * H, s.value, ps)] + back, env.swing(f.next_state))
                clock_changes = [(H, on, cs), (2 * H, off, cs), (tc, on, cs), (tc + x, off, cs)]
            else:
                waves[f.next_state] = edges(1 - s.value, [(1.5 * H, s.value, ps)] + back, env.swing(f.next_state))
                clock_changes = [(H, on, cs), (tc - x, off, cs), (tc, on, cs), (after, off, cs)]
            q_new = s.value
        elif s.kind == "width_async":
            active = 1 - s.value
            q_new = 0 if s.pin == f.clear else 1
            levels[f.next_state] = 1 - q_new
            levels.pop(s.pin, None)
            waves[s.pin] = edges(s.value, [(tc, active, ps), (tc + x, s.value, ps)], env.swing(s.pin))
            clock_changes = [(H, on, cs), (2 * H, off, cs)]
        else:
            raise DeckError(f"unknown search kind {s.kind}")
        waves[f.clock] = edges(off, clock_changes, env.swing(f.clock))
        levels.update({q: 0 for q in spec.independent_inputs if q not in waves and q not in levels})
        start_point(d, env, p, waves, levels, {f.output: s.load_ff}, 6 * H)
        if s.kind in ("setup", "hold", "recovery"):
            measure_delay(d, env, f"{p}.tcq", f.clock, on == 1, f.output, bool(q_new), tc - S.full_ramp_ns(cs))
        measure_level(d, f"{p}.end", f.output, 6 * H - END_GAP_NS)
        d.measure(f"{p}.cross", M.Crossings(_v(f.output), env.corner.vddh * S.DELAY_PCT / 100, count_from,
                                            6 * H - END_GAP_NS))
        expected[p] = Outcome(q_new, moves)
    return Bench(prefix, [], half_ns, {"expected": expected})


def recent_capture_ns(config: str, s: Search, x: float) -> float:
    """How long before tc (ns) a setup/hold trial captures the old value: the shortest clock period
    that leaves the preparing pulse its high time, the clock its low time, the data pin PREP_HOLD_NS to
    stay after the preparing edge and then (setup) x before tc or (hold) SETUP_RELAX_NS before tc, and
    a full ramp before a hold trial's return at x."""
    clk, pin = S.full_ramp_ns(s.clock_slew), S.full_ramp_ns(s.pin_slew)
    period = 2 * clk + S.CAPTURE_CLOCK_HIGH_NS[config] + S.CLOCK_LOW_NS[config] + clk / 2
    before = x if s.kind == "setup" else max(S.SETUP_RELAX_NS[config] + clk / 2, pin - x)
    return max(period, S.PREP_HOLD_NS[config] + pin + max(before, 0.0))


def right_data(results, p: str, expected: Outcome, vddh: float) -> bool:
    """Q ends at the value it must and crossed 50 % exactly as often as it must (it stayed there)."""
    end, cross = results.get(f"{p}.end"), results.get(f"{p}.cross")
    return (end is not None and abs(end - expected.q * vddh) <= 0.1 * vddh
            and cross is not None and int(cross) == expected.crossings)


def pushout(s: Search, results, p: str, expected: Outcome, vddh: float, tcq_ref: Optional[float]) -> Optional[float]:
    """How far a trial is from failing, g <= 0 passes. Setup, hold, recovery: g = 1 / (1 + PUSHOUT) -
    tcq_ref / tcq, so a clock-to-Q more than (1 + PUSHOUT) x tcq_ref fails, and wrong data (Q ends wrong
    or does not stay) gives the finite g = 1 / (1 + PUSHOUT), which keeps false position usable; g is
    close to linear in x near the limit. Removal and pulse widths: -1 pass, None fail (bisection)."""
    q_ok = right_data(results, p, expected, vddh)
    if s.kind not in ("setup", "hold", "recovery"):
        return -1.0 if q_ok else None
    limit = 1 / (1 + S.PUSHOUT)
    tcq = results.get(f"{p}.tcq")
    if not q_ok or tcq is None or tcq <= 0:
        return limit
    return limit - tcq_ref / tcq if tcq_ref else -1.0


def passes(g: Optional[float]) -> bool:
    return g is not None and g <= 0


@dataclass
class Bracket:
    """A search between a failing `lo` and a passing `hi` (ns) with their g values (None: unknown or, at
    lo, saturated: Q failed outright), and which end the last trial replaced (+1 hi, -1 lo, Illinois)."""
    lo: float
    hi: float
    g_lo: Optional[float] = None
    g_hi: Optional[float] = None
    last: int = 0

    @property
    def width(self) -> float:
        return self.hi - self.lo

    def done(self, resolution_ns: float) -> bool:
        """Narrow enough, or the passing end sits on the push-out limit (within PUSHOUT_TOL in g)."""
        return self.width <= resolution_ns or (self.g_hi is not None and -S.PUSHOUT_TOL <= self.g_hi <= 0)


def next_trial(b: Bracket) -> float:
    """Bisection until the failing end has a measured push-out (Q switched, only too late), then
    false position on g, kept at least 2 % of the bracket away from either end."""
    if b.g_lo is None or b.g_hi is None:
        return (b.lo + b.hi) / 2
    x = b.hi - b.g_hi * (b.hi - b.lo) / (b.g_hi - b.g_lo)
    margin = 0.02 * b.width
    return min(max(x, b.lo + margin), b.hi - margin)


def update(b: Bracket, x: float, g: Optional[float]) -> Bracket:
    """The bracket after a trial at x; a failing g at or above the saturation value 1 / (1 + PUSHOUT)
    (Q failed outright) is not kept. Illinois: an end kept a second time in a row has its g halved."""
    if passes(g):
        g_lo = b.g_lo / 2 if b.last == +1 and b.g_lo is not None else b.g_lo
        return Bracket(b.lo, x, g_lo, g, +1)
    g_hi = b.g_hi / 2 if b.last == -1 and b.g_hi is not None else b.g_hi
    saturated = g is None or g >= 1 / (1 + S.PUSHOUT)
    return Bracket(x, b.hi, None if saturated else g, g_hi, -1)


# ---- input-pin internal power -------------------------------------------------------------------------
@dataclass(frozen=True)
class PinState:
    """An input pin's own edges with everything else held: `side` the held input levels, `q` a
    flip-flop's stored Q (None for a combinational cell); `when` is their Liberty condition."""
    pin: str
    side: Tuple[Tuple[str, int], ...]
    q: Optional[int] = None

    def when(self, q_pin: Optional[str]) -> str:
        return when_text(self.side, self.q, q_pin)


def pin_power_states(spec: CellSpec) -> List[PinState]:
    """The states in which an input edge moves no output: a combinational input under each side state in
    which no output depends on it; a flip-flop's data pin at either clock level and stored Q; an
    asynchronous control with Q already at the value it forces, at either clock level (data = Q)."""
    if spec.kind == "combinational":
        out = []
        for p in spec.independent_inputs:
            others = [q for q in spec.independent_inputs if q != p]
            sensitizing = {a.side for a in spec.comb_arcs if a.related == p}
            for side in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, side))
                if state not in sensitizing:
                    out.append(PinState(p, state))
        return out
    if spec.kind != "sequential":
        return []
    f = spec.flop
    out = [PinState(f.next_state, ((f.clock, c),), q) for c in (0, 1) for q in (0, 1)]
    for control in (f.clear, f.preset):
        if control:
            forced = 0 if control == f.clear else 1
            out += [PinState(control, ((f.clock, c),), forced) for c in (0, 1)]
    return out


def pin_power_bench(d: Deck, env: Env, prefix: str, states: Sequence[PinState], slews: Sequence[float],
                    window_ns: float) -> Bench:
    """Each state's pin edges at every slew, energy per rail over each edge's window (H = window): the
    pin leaves its resting level at 3H and returns at 4H; before that a combinational pin toggles once
    (H, 2H), and a flip-flop clocks Q in at H (the clock then goes inactive at 2H or stays, as the state
    wants). Outputs must not move (checked at the end)."""
    spec = env.spec
    H = window_ns
    t1, t2, stop = 3 * H, 4 * H, 5 * H
    vddh = env.corner.vddh
    checks = []
    for k, st in enumerate(states):
        side = dict(st.side)
        start_level = pin_start_level(spec, st)
        if spec.kind == "sequential":
            f = spec.flop
            waves_fixed = {f.clock: captured_then_held_clock(env, H, side[f.clock], slews[0])}
            held = {**{c: v for c, v in flop_idle_levels(spec).items() if c != st.pin}, f.next_state: st.q}
            held.pop(st.pin, None)
            expect = {f.output: st.q}
        else:
            waves_fixed, held, expect = {}, side, None
        for i, slew in enumerate(slews):
            p = f"{prefix}s{k}_{i}"
            # a combinational pin toggles once (H, 2H) before its measured edges: a DCVSL node keeps the
            # operating point's charge only until the first edge (io maj3 A at !B&!C: +3.1 fJ on the
            # first rise, -10.5 fJ on every later one)
            warm = [] if spec.kind == "sequential" else [(H, 1 - start_level, slew), (2 * H, start_level, slew)]
            wave = edges(start_level, warm + [(t1, 1 - start_level, slew), (t2, start_level, slew)],
                         env.swing(st.pin))
            others = {q: v for q, v in held.items() if q not in waves_fixed and q != st.pin}
            others.update(_other_inputs(spec, {st.pin, *waves_fixed, *others}))
            start_point(d, env, p, {**waves_fixed, st.pin: wave}, others, {o: 0.0 for o in spec.outputs}, stop)
            half = S.full_ramp_ns(slew) / 2
            quiet = H * S.PIN_POWER_QUIET_FRAC
            measure_window(d, env, f"{p}.first", t1 - half, t2 - half, quiet)
            measure_window(d, env, f"{p}.second", t2 - half, stop - half, quiet)
            for o in spec.outputs:
                measure_level(d, f"{p}.{o}.before", o, t1 - half - END_GAP_NS)
                measure_level(d, f"{p}.{o}.end", o, stop - END_GAP_NS)
                if expect is not None:
                    checks.append((f"{p}.{o}.end", vddh * expect[o]))
    return Bench(prefix, checks, window_ns, {"states": list(states), "nslew": len(slews)})


def pin_start_level(spec: CellSpec, st: PinState) -> int:
    """Level an input pin rests at before its first measured edge: a flip-flop's data pin at Q, a control
    at its inactive level, a combinational input at 0."""
    if spec.kind != "sequential":
        return 0
    return st.q if st.pin == spec.flop.next_state else flop_idle_levels(spec)[st.pin]


def reduce_pin_power(b: Bench, env: Env, results) -> Dict[str, List[Tuple[Optional[str], str, Dict[str, List[float]]]]]:
    """{pin: [(when, pg pin, {'rise': [J per slew], 'fall': [...]})]}; the energy of a differential pair's
    edge is shared equally by its true and complement pins. An output that moved is an error."""
    spec = env.spec
    q_pin = spec.flop.output if spec.flop else None
    vddh = env.corner.vddh
    out: Dict[str, list] = {}
    for k, st in enumerate(b.meta["states"]):
        rising_first = pin_start_level(spec, st) == 0
        tabs = {rail: {"rise": [], "fall": []} for rail in env.rails()}
        for i in range(b.meta["nslew"]):
            p = f"{b.prefix}s{k}_{i}"
            for o in spec.outputs:
                before, end = results[f"{p}.{o}.before"], results[f"{p}.{o}.end"]
                if abs(before - end) > 0.1 * vddh:
                    raise DeckError(f"{spec.name}: {o} moved on {st.pin}'s edges in state {st.when(q_pin)}")
            for rail in env.rails():
                v = env.rail_volts(rail)
                first = window_energy(results, f"{p}.first", rail, v, b.window_ns)
                second = window_energy(results, f"{p}.second", rail, v, b.window_ns)
                rise, fall = (first, second) if rising_first else (second, first)
                tabs[rail]["rise"].append(rise)
                tabs[rail]["fall"].append(fall)
        pins = [st.pin] + ([spec.complement[st.pin]] if st.pin in spec.complement else [])
        for pin in pins:
            # the complement pin rises when the true pin falls
            mine = {"rise": "rise", "fall": "fall"} if pin == st.pin else {"rise": "fall", "fall": "rise"}
            for rail in env.rails():
                share = {dr: [e / len(pins) for e in tabs[rail][mine[dr]]] for dr in ("rise", "fall")}
                out.setdefault(pin, []).append((st.when(q_pin) or None, RAILS[rail], share))
    return out


# ---- leakage and pin capacitance --------------------------------------------------------------------
@dataclass(frozen=True)
class State:
    """A static state: values of the independent inputs, and the stored Q of a flip-flop."""
    inputs: Tuple[Tuple[str, int], ...]
    q: Optional[int] = None


def leakage_states(spec: CellSpec) -> List[State]:
    """Combinational and tie cells: every independent-input vector; flip-flops: every input vector and
    Q value the asynchronous controls allow; physical cells: the one state."""
    indep = spec.independent_inputs
    vecs = [tuple(zip(indep, v)) for v in itertools.product((0, 1), repeat=len(indep))]
    if spec.kind != "sequential":
        return [State(v) for v in vecs]
    f = spec.flop
    out = []
    for v in vecs:
        vals = dict(v)
        forced = None
        if f.clear and vals[f.clear] == f.clear_level:
            forced = 0
        elif f.preset and vals[f.preset] == f.preset_level:
            forced = 1
        for q in ((forced,) if forced is not None else (0, 1)):
            out.append(State(v, q))
    return out


def leakage_bench(d: Deck, env: Env, prefix: str, states: Sequence[State], transient: Optional[bool] = None) -> Bench:
    """Static supply current per state (`<prefix>s<n>.I.<rail>`, A as ngspice signs it).  An operating
    point for cells without state; for flip-flops a transient that clocks Q in during its first
    nanoseconds, applies the state and then runs to LEAKAGE_SETTLE_NS: the time steps grow so long that
    the current at the end is the static one (capacitive currents have died out). That transient needs
    a deck with LEAKAGE_OPTIONS (Gear: trapezoidal steps of microseconds ring by hundreds of nA)."""
    spec = env.spec
    seq = spec.kind == "sequential" if transient is None else transient
    T = S.LEAKAGE_SETTLE_NS[env.config]
    checks = []
    for n, st in enumerate(states):
        p = f"{prefix}s{n}"
        vals = dict(st.inputs)
        waves: Dict[str, Wave] = {}
        levels: Dict[str, int] = {}
        if seq and spec.flop is None:
            start_point(d, env, p, {}, vals, {}, T)
        elif seq:
            f = spec.flop
            idle = flop_idle_levels(spec)
            fast = S.SLEWS_NS[env.config][0]
            on, off = clock_edge_value(f, True), clock_edge_value(f, False)
            t_set = S.LEAKAGE_STATE_NS[env.config]
            clk_changes = [(t_set, on, fast)] + ([(2 * t_set, off, fast)] if vals[f.clock] == off else [])
            waves[f.clock] = edges(off, clk_changes, env.swing(f.clock))
            for q in spec.independent_inputs:
                if q == f.clock:
                    continue
                start = st.q if q == f.next_state else idle.get(q, 0)
                if start != vals[q]:
                    waves[q] = edges(start, [(3 * t_set, vals[q], fast)], env.swing(q))
                else:
                    levels[q] = start
            start_point(d, env, p, waves, levels, {}, T)
        else:
            start_point(d, env, p, {}, vals, {}, analysis="op")
        for rail in env.rails():
            src = f"v{INST}_{rail}"
            if seq:
                d.measure(f"{p}.I.{rail}", M.At(_i(src), T - END_GAP_NS))
            else:
                d.op_value(f"{p}.I.{rail}", f"i({src})")
        if seq and spec.flop:
            measure_level(d, f"{p}.q", spec.flop.output, T - END_GAP_NS)
            checks.append((f"{p}.q", st.q * env.corner.vddh))
    return Bench(prefix, checks, T, {"states": list(states)})


def reduce_leakage(b: Bench, env: Env, results) -> List[Tuple[State, Dict[str, float]]]:
    """Leakage power (W) per state and pg pin (current into the cell x rail voltage)."""
    out = []
    for n, st in enumerate(b.meta["states"]):
        out.append((st, {RAILS[r]: -results[f"{b.prefix}s{n}.I.{r}"] * env.rail_volts(r) for r in env.rails()}))
    return out


def pincap_bench(d: Deck, env: Env, prefix: str, slew: float, load_ff: float, window_ns: float) -> Bench:
    """Each independent input rises at 2W and falls at 3W in its own point (its complement does the
    opposite); the charge each input source delivers per edge gives rise/fall capacitance.  Other inputs
    sit at a state that sensitizes an arc of the pin when there is one (else 0 / inactive); flip-flops
    are first clocked (D = 0) at W/2 so Q is known."""
    spec = env.spec
    W = window_ns
    fast = S.SLEWS_NS[env.config][0]
    pins = [p for p in spec.independent_inputs]
    first_rises: Dict[str, bool] = {}
    for n, pin in enumerate(pins):
        p = f"{prefix}c{n}"
        waves: Dict[str, Wave] = {pin: edges(0, [(2 * W, 1, slew), (3 * W, 0, slew)], env.swing(pin))}
        levels: Dict[str, int] = {}
        if spec.kind == "sequential":
            f = spec.flop
            idle = flop_idle_levels(spec)
            on, off = clock_edge_value(f, True), clock_edge_value(f, False)
            if pin == f.clock:
                waves[pin] = edges(off, [(0.5 * W, on, fast), (W, off, fast), (2 * W, on, slew), (3 * W, off, slew)],
                                   env.swing(pin))
            else:
                waves[f.clock] = edges(off, [(0.5 * W, on, fast), (W, off, fast)], env.swing(f.clock))
                if pin in idle:
                    waves[pin] = edges(idle[pin], [(2 * W, 1 - idle[pin], slew), (3 * W, idle[pin], slew)],
                                       env.swing(pin))
            levels = {q: idle.get(q, 0) for q in spec.independent_inputs if q not in waves}
        else:
            arcs = [a for a in spec.comb_arcs if a.related == pin]
            side = dict(arcs[0].side) if arcs else {}
            levels = {q: side.get(q, 0) for q in spec.independent_inputs if q != pin}
        start_point(d, env, p, waves, levels, {o: load_ff for o in spec.outputs}, 4 * W)
        first_rises[pin] = waves[pin][0][1] == 0
        if pin in spec.complement:
            first_rises[spec.complement[pin]] = not first_rises[pin]
        for q in (pin, spec.complement.get(pin)):
            if q is None:
                continue
            src = _i(source_name(q))
            d.measure(f"{p}.{q}.a", M.Integral(src, 1.5 * W, 2.5 * W))
            d.measure(f"{p}.{q}.b", M.Integral(src, 2.5 * W, 3.5 * W))
    return Bench(prefix, [], W, {"pins": pins, "first_rises": first_rises})


def reduce_pincap(b: Bench, env: Env, results) -> Dict[str, Tuple[float, float]]:
    """{pin: (rise F, fall F)} = |charge per edge| / swing, complement pins included (measured on their
    own source; a pin that starts high, like a complement or an active-low control, falls first)."""
    out = {}
    for n, pin in enumerate(b.meta["pins"]):
        for q in (pin, env.spec.complement.get(pin)):
            if q is None:
                continue
            sw = env.swing(q)
            a = abs(results[f"{b.prefix}c{n}.{q}.a"]) / sw
            c = abs(results[f"{b.prefix}c{n}.{q}.b"]) / sw
            out[q] = (a, c) if b.meta["first_rises"][q] else (c, a)
    return out
