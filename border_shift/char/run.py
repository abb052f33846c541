"""Running the characterization: extract every cell, run its benches in ngspice, write Liberty.

`characterize(config, corner_keys, cells, ...)` is what `border-shift char` calls:
  1. builds and extracts (Magic, R+C) each cell into the work folder and reads its views (CellSpec);
  2. queues every bench of every cell at every corner on one pool of `jobs` workers: each worker runs
     one `ngspice -b` at a time, each deck loading the corner's models once (the kit section expanded
     to its files, about 0.3 s; see corners.py); corners therefore run side by side;
  3. reduces each cell's results as soon as its last bench is back (progress line per cell) and
     writes one Liberty file per corner when its cells are done (atomically).
Decks never mix cells, so a cell's numbers do not depend on which other cells are run or on the
number of workers (the committed files compare equal however they were made).
"""
from __future__ import annotations

import hashlib
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable, Dict, List, Optional, Sequence

from .. import rules
from ..fileio import atomic_write_text
from ..signoff.extract import extract_lvs, extract_rc
from ..signoff.sim import ONE_THREAD_ENV, subckt_pins
from ..signoff.tools import SignoffError, pdk_file, pdk_root, require_tool, tool_env
from . import decks as D
from . import settings as S
from .measure import read_raw_file
from .corners import COMBINED_LIB, Corner, corner, lib_path, model_lines
from .liberty import CellResult, Constraint, PinPower, TimingArc, library_text
from .spec import CellSpec, cell_spec, when_text


class CharError(SignoffError):
    """Characterization could not be completed; the message names the cell, corner and bench."""


@dataclass
class Prepared:
    """A cell ready to simulate: its spec, extracted netlist (path, pin order, sha256), area and GDS."""
    spec: CellSpec
    netlist: Path
    netlist_pins: List[str]
    sha256: str
    area_um2: float
    gds: Path


def prepare_cell(name: str, config: str, workdir: Path) -> Prepared:
    """Build the cell, extract it (R+C; cells without devices: plain LVS netlist, Magic's extresist needs
    devices; both reproducible, see signoff.extract) and read its views."""
    from ..cells import build
    from ..lef import cell_size, lef_class
    ruleset = rules.config(config)
    cell = build(name, ruleset)
    folder = Path(workdir) / config / "extract"
    folder.mkdir(parents=True, exist_ok=True)
    gds = cell.write_gds(folder / f"{name}.gds")
    spec = cell_spec(name, config, Path(workdir) / config, lef_class(cell))
    netlist = (extract_rc if _cdl_devices(spec) else extract_lvs)(gds, name, folder)
    text = netlist.read_text()
    w_nm, h_nm = cell_size(cell, ruleset)
    return Prepared(spec, netlist, subckt_pins(text, name), hashlib.sha256(text.encode()).hexdigest(),
                    w_nm * h_nm * 1e-6, gds)


def _cdl_devices(spec: CellSpec):
    from ..signoff.views import views
    return views(spec.name, spec.config).subckt.devices


# ---- ngspice --------------------------------------------------------------------------------------
_FATAL = re.compile(r"(?i)\berror\b|could not find|unknown subckt|no such|timestep too small|singular")
_TOLERATED = re.compile(r"(?i)measure|no such variable|meas tran|out of interval|failed!")


class Ngspice:
    """Runs decks (`ngspice -b`) and keeps the wall and CPU time of each, thread-safe."""

    def __init__(self):
        self.exe = require_tool("ngspice")
        self.lock = threading.Lock()
        self.times: List[float] = []
        self.cpu: List[float] = []

    def run(self, text: str, folder: Path, name: str, timeout: float = 3600) -> str:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        init = folder / ".spiceinit"
        if not init.is_file() or init.read_text() != S.SPICEINIT:
            atomic_write_text(init, S.SPICEINIT)   # decks of a cell run side by side in its folder
        deck = folder / f"{name}.spice"
        deck.write_text(text)
        log = folder / f"{name}.log"
        t0 = time.monotonic()
        with open(log, "wb") as fh:
            proc = subprocess.Popen([self.exe, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=fh, stderr=subprocess.STDOUT, env={**tool_env(folder), **ONE_THREAD_ENV})
            timer = threading.Timer(timeout, proc.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(proc.pid, 0)
            finally:
                timer.cancel()
            proc.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - t0
        with self.lock:
            self.times.append(wall)
            self.cpu.append(usage.ru_utime + usage.ru_stime)
        out = log.read_text(errors="replace")
        if proc.returncode != 0:
            raise CharError(f"ngspice failed (exit {proc.returncode}, {wall:.0f} s) on {deck}; log {log}:\n"
                            + "\n".join(out.splitlines()[-15:]))
        if "Compatibility modes selected: hs" not in out:
            raise CharError(f"ngspice ran {deck} without the kit's compatibility mode (.spiceinit not read)")
        fatal = [l for l in out.splitlines() if _FATAL.search(l) and not _TOLERATED.search(l)
                 and not l.startswith("R ")]
        if fatal:
            raise CharError(f"ngspice reported errors in {deck}:\n" + "\n".join(fatal[:10]))
        return out

    def version(self) -> str:
        out = subprocess.run([self.exe, "-v"], capture_output=True, text=True).stdout
        m = re.search(r"ngspice-\S+", out)
        return m.group(0) if m else "ngspice (unknown version)"


def model_load_seconds(runner: Ngspice, models: Sequence[str], folder: Path) -> float:
    """CPU time (s) of a deck that only loads the corner's models (one resistor, operating point)."""
    text = "\n".join(["* model load only", *models, "R1 a 0 1k", "V1 a 0 1", ".control", "op", "quit", ".endc",
                      ".end", ""])
    runner.run(text, folder, "model_load")
    with runner.lock:
        runner.times.pop()
        return runner.cpu.pop()


def simulate(deck: D.Deck, runner: Ngspice, folder: Path, name: str) -> Dict[str, Optional[float]]:
    """Run one deck and return its results (measurements evaluated on each point's waveforms)."""
    folder = Path(folder)
    out = runner.run(deck.text(name), folder, name)

    def waves_of(n: int):
        raw = folder / f"{name}_{n}.raw"
        if not raw.is_file():
            raise CharError(f"ngspice wrote no waveforms for point {n} of {folder / name}.spice")
        waves = read_raw_file(raw)
        raw.unlink()
        return waves

    return D.results_of(deck, out, waves_of)


# ---- the benches of one cell ----------------------------------------------------------------------------------
def run_with_window(build: Callable[[float], tuple], window_ns: float, runner: Ngspice, folder: Path,
                    name: str, vddh: float):
    """Build (`build(window)` -> (deck, [Bench])) and run a deck; while a measurement is missing or an
    output has not settled at the end of its window, double the window (MAX_WINDOW_DOUBLINGS times)."""
    for _ in range(S.MAX_WINDOW_DOUBLINGS + 1):
        deck, benches = build(window_ns)
        res = simulate(deck, runner, folder, name)
        missing = D.missing_keys(deck.keys, res)
        bad = [k for b in benches for k in D.unsettled(res, b.settle_checks, vddh)]
        if not missing and not bad:
            return benches, res
        window_ns *= 2
    raise CharError(f"{folder / name}.spice: {len(missing)} measurement(s) missing and {len(bad)} output(s) "
                    f"unsettled with a {window_ns / 2} ns window, e.g. {(missing + bad)[:5]}")


def _slews(config: str) -> List[float]:
    return list(S.SLEWS_NS[config])


def main_deck(env: D.Env, window_ns: float):
    """Every bench of a cell except the constraint searches, in one deck: leakage, pin capacitance, and
    the combinational arc groups or the clock and asynchronous benches."""
    spec = env.spec
    slews = _slews(env.config)
    d = env.deck("characterization")
    benches = {}
    if spec.kind != "sequential":
        benches["leakage"] = D.leakage_bench(d, env, "L.", D.leakage_states(spec))
    if spec.inputs:
        benches["pincap"] = D.pincap_bench(d, env, "P.", slews[S.MID_SLEW_INDEX], S.loads_ff(env.config, 1)[0],
                                           window_ns)
    states = D.pin_power_states(spec)
    if states:
        benches["inpower"] = D.pin_power_bench(d, env, "I.", states, slews, window_ns)
    if spec.kind == "combinational":
        loads = {o: S.loads_ff(env.config, spec.drive[o]) for o in spec.outputs}
        for g, group in enumerate(D.arc_groups(spec)):
            benches[("arc", g)] = D.arc_bench(d, env, f"A{g}.", group, slews, loads, window_ns)
    if spec.kind == "sequential":
        f = spec.flop
        loads = S.loads_ff(env.config, spec.drive[f.output])
        benches["clock"] = D.clock_bench(d, env, "C.", slews, loads, window_ns)
        benches.update(D.async_benches(d, env, slews, loads, window_ns))
    return d, benches


def main_task(env: D.Env, folder: Path, runner: Ngspice) -> dict:
    """Run the main deck of a cell (window doubled while needed) and reduce every bench in it."""
    spec = env.spec
    slews = _slews(env.config)
    holder = {}

    def build(w):
        d, benches = main_deck(env, w)
        holder["benches"] = benches
        return d, list(benches.values())

    _, res = run_with_window(build, S.WINDOW_NS[env.config], runner, folder, "main", env.corner.vddh)
    benches = holder["benches"]
    out: dict = {}
    if "leakage" in benches:
        out["leakage"] = D.reduce_leakage(benches["leakage"], env, res)
    if "pincap" in benches:
        out["pincap"] = D.reduce_pincap(benches["pincap"], env, res)
    if "inpower" in benches:
        out["inpower"] = D.reduce_pin_power(benches["inpower"], env, res)
    if spec.kind == "combinational":
        loads = {o: S.loads_ff(env.config, spec.drive[o]) for o in spec.outputs}
        out["arcs"] = [(group, D.reduce_arc_bench(benches[("arc", g)], env, group, len(slews), loads, res))
                       for g, group in enumerate(D.arc_groups(spec))]
    if spec.kind == "sequential":
        f = spec.flop
        loads = S.loads_ff(env.config, spec.drive[f.output])
        out["clock"] = D.reduce_clock_bench(benches["clock"], env, len(slews), loads, res)
        out["async"] = [(key[1], D.reduce_async_bench(bench, env, len(slews), loads, res))
                        for key, bench in benches.items() if key[0] == "async"]
    return out


def sequential_leakage_task(env: D.Env, folder: Path, runner: Ngspice) -> dict:
    """Leakage of a flip-flop per state, in its own deck (Gear integration, see decks.leakage_bench)."""
    d = env.deck("leakage", S.LEAKAGE_OPTIONS)
    bench = D.leakage_bench(d, env, "L.", D.leakage_states(env.spec))
    res = simulate(d, runner, folder, "leakage")
    missing = D.missing_keys(d.keys, res)
    bad = D.unsettled(res, bench.settle_checks, env.corner.vddh)
    if missing or bad:
        raise CharError(f"{folder / 'leakage'}.spice: state not held or not measured: {(missing + bad)[:5]}")
    return {"leakage": D.reduce_leakage(bench, env, res)}


def run_searches(env: D.Env, folder: Path, runner: Ngspice) -> Dict[D.Search, float]:
    """Every constraint and pulse-width search of a flip-flop: the constraints, then the pulse widths with
    the data pin returning the largest hold (plus guard) after the capturing edge; each at Q's smallest
    load over its whole range, then at the other loads starting from that result, whose trial there
    usually passes at once (the result then stands: the larger of the loads' values is the table's)."""
    cfg = env.config
    first, *others = [S.loads_ff(cfg, env.spec.drive[env.spec.flop.output])[i] for i in S.CONSTRAINT_LOAD_INDEX]
    lo0, hi0 = S.SEARCH_RANGE_NS[cfg]
    every = search_list(env.spec, _slews(cfg), first)

    def over_loads(tag: str, primary: List[D.Search]) -> Dict[D.Search, float]:
        found = bisect_searches(env, folder, runner, f"{tag}a", {
            s: D.Bracket(s.narrowest_ns(), S.PULSE_RANGE_NS[cfg]) if s.is_width else D.Bracket(lo0, hi0)
            for s in primary}, lower_end_may_pass=False)
        for n, load in enumerate(others):
            start = {replace(s, load_ff=load, label=s.label.replace(f"load{first:g}", f"load{load:g}")): v
                     for s, v in found.items() if s.load_ff == first}
            found.update(bisect_searches(env, folder, runner, f"{tag}b{n}", {
                s: D.Bracket(v, S.PULSE_RANGE_NS[cfg] if s.is_width else hi0) for s, v in start.items()},
                lower_end_may_pass=True))
        return found

    found = over_loads("c", [s for s in every if not s.is_width])
    holds = [v for s, v in found.items() if s.kind == "hold"]
    back = max(holds) + S.CONSTRAINT_GUARD_NS[cfg] if holds else None
    widths = [replace(s, data_back_ns=back) if s.kind.startswith("width_clock") else s
              for s in every if s.is_width]
    found.update(over_loads("w", widths))
    return found


def bisect_searches(env: D.Env, folder: Path, runner: Ngspice, tag: str, bracket: Dict[D.Search, D.Bracket],
                    lower_end_may_pass: bool) -> Dict[D.Search, float]:
    """Searches advancing together one round (one deck) at a time: round 0 tries both ends of each
    bracket (the passing upper end also gives the reference clock-to-Q); the result is the passing end
    of the final bracket. A pulse width, or any search if `lower_end_may_pass`, that passes at its lower
    end is done there; a constraint passing at the lower end of the full range is an error."""
    spec, cfg = env.spec, env.config
    searches = list(bracket)
    half = D.search_window(cfg, _slews(cfg))
    vddh = env.corner.vddh
    ref: Dict[D.Search, Optional[float]] = {}

    def run_round(trials, rnd):
        d = env.deck(f"constraint search {tag}{rnd}", ramp_step_ns=S.SEARCH_RAMP_STEP_NS[cfg])
        bench = D.search_bench(d, env, "", trials, half)
        res = simulate(d, runner, folder, f"search_{tag}{rnd}")
        return lambda k, s: D.pushout(s, res, f"t{k}", bench.meta["expected"][f"t{k}"], vddh, ref.get(s)), res

    n = len(searches)
    pushout, res = run_round([(s, bracket[s].hi) for s in searches] + [(s, bracket[s].lo) for s in searches], 0)
    for k, s in enumerate(searches):
        if not D.passes(pushout(k, s)):
            raise CharError(f"{spec.name} {env.corner.name}: {s.label} fails even at {bracket[s].hi} ns "
                            f"({folder}/search_{tag}0); widen settings.SEARCH_RANGE_NS / PULSE_RANGE_NS")
        ref[s] = res.get(f"t{k}.tcq")
    for k, s in enumerate(searches):
        b = bracket[s]
        g_hi, g_lo = pushout(k, s), pushout(k + n, s)
        if D.passes(g_lo):
            if not (s.is_width or lower_end_may_pass):
                raise CharError(f"{spec.name} {env.corner.name}: {s.label} passes already at {b.lo} ns "
                                f"({folder}/search_{tag}0); widen settings.SEARCH_RANGE_NS")
            bracket[s] = D.Bracket(b.lo, b.lo)      # done: the lower end passes
        else:
            bracket[s] = D.update(D.Bracket(b.lo, b.hi, None, g_hi), b.lo, g_lo)
    rnd = 1
    while True:
        open_ = [s for s in searches if not bracket[s].done(S.SEARCH_RESOLUTION_NS[cfg])]
        if not open_:
            break
        trials = [(s, D.next_trial(bracket[s])) for s in open_]
        pushout, _ = run_round(trials, rnd)
        for k, (s, x) in enumerate(trials):
            bracket[s] = D.update(bracket[s], x, pushout(k, s))
        rnd += 1
    return {s: bracket[s].hi for s in searches}


def search_list(spec: CellSpec, slews: Sequence[float], load_ff: float) -> List[D.Search]:
    """Searches of a flip-flop at one load of Q (fF): setup/hold (rise and fall) and recovery/removal on
    the 3 x 3 slew grid; clock high and low pulse widths capturing 1 and 0, and asynchronous-control
    pulse widths, at each constraint slew of the pulsed pin."""
    f = spec.flop
    idx = S.CONSTRAINT_SLEW_INDEX
    tag = f"load{load_ff:g}"
    out = []
    for chk in spec.specify.checks:
        if chk.kind in ("setup", "hold"):
            values = (1, 0)
        else:
            active = f.clear_level if chk.pin == f.clear else f.preset_level
            values = (1 - active,)
        for v in values:
            for i in idx:
                for j in idx:
                    out.append(D.Search(chk.kind, chk.pin, v, slews[i], slews[j], load_ff,
                                        f"{chk.kind} {chk.pin} {'rise' if v else 'fall'} clk{i} pin{j} {tag}"))
    for i in idx:
        for kind, level in (("width_clock_on", "active"), ("width_clock_off", "inactive")):
            for v in (1, 0):
                out.append(D.Search(kind, f.clock, v, slews[i], slews[0], load_ff,
                                    f"{f.clock} {level} pulse capturing {v} slew{i} {tag}"))
        for control, level in ((f.clear, f.clear_level), (f.preset, f.preset_level)):
            if control:
                out.append(D.Search("width_async", control, 1 - level, slews[0], slews[i], load_ff,
                                    f"{control} pulse width slew{i} {tag}"))
    return out


# ---- assembling a cell ---------------------------------------------------------------------------------------
def assemble(prep: Prepared, env: D.Env, parts: Sequence[dict]) -> CellResult:
    """Merge the reduced bench results of one cell into the CellResult the Liberty writer takes."""
    spec = prep.spec
    merged: Dict[str, list] = {}
    single = {}
    for part in parts:
        for k, v in part.items():
            if isinstance(v, list):
                merged.setdefault(k, []).extend(v)
            else:
                single[k] = v
    merged.setdefault("leakage", [])
    slews = _slews(env.config)
    loads = {o: list(S.loads_ff(env.config, spec.drive[o])) for o in spec.outputs}
    r = CellResult(spec, prep.area_um2, prep.sha256, slews, loads)
    r.leakage = merged.get("leakage", [])
    r.pin_caps = single.get("pincap", {})
    by_pins: Dict[tuple, list] = {}
    for group, tables in sorted(merged.get("arcs", []), key=lambda gt: (gt[0].related, gt[0].side)):
        for a in group.arcs:
            by_pins.setdefault((a.output, a.related, a.sense), []).append((a, tables[a.output]))
    for (output, related, sense), found_arcs in by_pins.items():
        states = [ArcState(when_condition(a.side) if a.conditional else None, t.delay, t.transition,
                           {D.RAILS[rail]: {dr: t.energy[dr][rail] for dr in ("rise", "fall")} for rail in env.rails()})
                  for a, t in found_arcs]
        r.arcs += state_arcs(output, related, "combinational", sense, states)
        comp = spec.complement.get(related)
        if comp:
            flipped = "negative_unate" if sense == "positive_unate" else "positive_unate"
            r.arcs += state_arcs(output, comp, "combinational", flipped,
                                 [ArcState(st.when, st.delay, st.transition, None) for st in states])
    r.pin_power = {pin: [PinPower(when, pg, tabs["rise"], tabs["fall"]) for when, pg, tabs in entries]
                   for pin, entries in single.get("inpower", {}).items()}
    if spec.kind == "sequential":
        f = spec.flop
        ck = single["clock"]
        edge = "rising_edge" if f.clock_edge == "posedge" else "falling_edge"
        power = {D.RAILS[rail]: {dr: ck.energy[dr][rail] for dr in ("rise", "fall")} for rail in env.rails()}
        r.arcs.append(TimingArc(f.output, f.clock, edge, "non_unate", None, ck.delay, ck.transition, power))
        r.pin_power[f.clock] = [PinPower(None, D.RAILS[rail], ck.clock_energy["rise"][rail],
                                         ck.clock_energy["fall"][rail]) for rail in env.rails()]
        for control in (f.clear, f.preset):
            tables = [t for c, t in merged.get("async", []) if c == control]
            if not tables:
                continue
            kind = "clear" if control == f.clear else "preset"
            active_low = (f.clear_level if kind == "clear" else f.preset_level) == 0
            sense = "positive_unate" if (kind == "clear") == active_low else "negative_unate"
            dr = "rise" if tables[0].q_rise else "fall"
            states = [ArcState(when_condition(t.side), {dr: t.delay}, {dr: t.transition},
                               {D.RAILS[rail]: {dr: t.energy[rail]} for rail in env.rails()}) for t in tables]
            r.arcs += state_arcs(f.output, control, kind, sense, states)
        guard = S.CONSTRAINT_GUARD_NS[env.config]
        found = {s: v + guard for s, v in single["search"].items()}
        idx_slews = [slews[i] for i in S.CONSTRAINT_SLEW_INDEX]
        for chk in spec.specify.checks:
            edge = "rising" if chk.related_edge == "posedge" else "falling"
            tables = {}
            for s, val in found.items():
                if s.kind == chk.kind and s.pin == chk.pin:
                    grid = tables.setdefault("rise" if s.value else "fall", [[None] * len(idx_slews) for _ in idx_slews])
                    i, j = idx_slews.index(s.clock_slew), idx_slews.index(s.pin_slew)
                    grid[i][j] = val if grid[i][j] is None else max(grid[i][j], val)     # the worst load
            r.constraints.append(Constraint(chk.pin, chk.related, f"{chk.kind}_{edge}", idx_slews, tables))
        for s, val in found.items():
            if not s.is_width:
                continue
            if s.kind == "width_async":
                level = f.clear_level if s.pin == f.clear else f.preset_level
                key, slew = (s.pin, "high" if level else "low"), s.pin_slew
            else:
                high = (s.kind == "width_clock_on") == (f.clock_edge == "posedge")
                key, slew = (s.pin, "high" if high else "low"), s.clock_slew
            widths = r.min_pulse.setdefault(key, [None] * len(idx_slews))
            k = idx_slews.index(slew)
            widths[k] = val if widths[k] is None else max(widths[k], val)     # the worst load and data
    return r


@dataclass
class ArcState:
    """An arc's tables under one side-input state (`when`, None if the arc has a single state)."""
    when: Optional[str]
    delay: Dict[str, List[List[float]]]
    transition: Dict[str, List[List[float]]]
    power: Optional[Dict[str, Dict[str, List[List[float]]]]]


def states_differ(states: Sequence[ArcState]) -> bool:
    """True if some delay or transition of one state is off the worst state's by more than
    settings.STATE_TOLERANCE (relative, and more than STATE_FLOOR_NS)."""
    worst = worst_tables([st.delay for st in states]), worst_tables([st.transition for st in states])
    for st in states:
        for mine, top in ((st.delay, worst[0]), (st.transition, worst[1])):
            for dr, rows in mine.items():
                for row, top_row in zip(rows, top[dr]):
                    for v, w in zip(row, top_row):
                        if w - v > max(S.STATE_TOLERANCE * abs(w), S.STATE_FLOOR_NS * 1e-9):
                            return True
    return False


def worst_tables(tables: Sequence[Dict[str, List[List[float]]]]) -> Dict[str, List[List[float]]]:
    """Entry-wise maximum of tables {'rise'|'fall': [[s]]} of the same shape."""
    return {dr: [[max(t[dr][i][j] for t in tables) for j in range(len(rows[i]))] for i in range(len(rows))]
            for dr, rows in tables[0].items()}


def state_arcs(pin: str, related: str, timing_type: str, sense: str, states: Sequence[ArcState]) -> List[TimingArc]:
    """Timing groups of one arc: a single-state arc as it is; a state-dependent arc as an unconditional
    group with the worst state (entry-wise maximum of delay and transition), the per-state groups under
    `when` where the states differ, and its internal power per state under `when` (power-only groups
    where the states' timing agree)."""
    if len(states) == 1 and states[0].when is None:
        st = states[0]
        return [TimingArc(pin, related, timing_type, sense, None, st.delay, st.transition, st.power)]
    out = [TimingArc(pin, related, timing_type, sense, None, worst_tables([st.delay for st in states]),
                     worst_tables([st.transition for st in states]), None)]
    timed = states_differ(states)
    for st in states:
        if timed or st.power:
            out.append(TimingArc(pin, related, timing_type, sense, st.when, st.delay, st.transition, st.power,
                                 timed))
    return out


def when_condition(side) -> str:
    """Liberty `when` of a side-input state, e.g. 'A&!B'."""
    return when_text(side)


# ---- re-simulation of one arc -------------------------------------------------------------------------------
@dataclass(frozen=True)
class ArcId:
    """The arc a re-simulation covers, as the Liberty names it."""
    output: str
    related: str
    timing_type: str
    when: Optional[str]


def resim_arc(spec: CellSpec) -> Optional[ArcId]:
    """The arc of a cell that the re-simulation check covers: the first combinational arc group's first
    arc, or clock-to-Q of a flip-flop; None for cells without arcs."""
    if spec.kind == "combinational":
        group = D.arc_groups(spec)[0]
        a = group.arcs[0]
        return ArcId(a.output, a.related, "combinational", when_condition(a.side) if a.conditional else None)
    if spec.kind == "sequential":
        f = spec.flop
        return ArcId(f.output, f.clock, "rising_edge" if f.clock_edge == "posedge" else "falling_edge", None)
    return None


def resimulate(prep: Prepared, c: Corner, slew_ns: float, load_pf: float, workdir: Path,
               runner: Optional[Ngspice] = None) -> Dict[str, Optional[float]]:
    """Delays (ns) of `resim_arc` at one (input slew, load) point: {'cell_rise': .., 'cell_fall': ..}."""
    runner = runner or Ngspice()
    spec = prep.spec
    lib = pdk_file(*COMBINED_LIB)
    env = D.Env(spec, str(prep.netlist.resolve()), prep.netlist_pins, c, model_lines(lib.read_text(), lib.parent,
                                                                                      c.process))
    load_ff = load_pf * 1e3
    folder = Path(workdir) / spec.config / c.name / spec.name
    if spec.kind == "combinational":
        group = D.arc_groups(spec)[0]
        loads = {o: [load_ff] for o in spec.outputs}

        def build(w):
            d = env.deck("re-simulation")
            return d, [D.arc_bench(d, env, "A.", group, [slew_ns], loads, w)]
        benches, res = run_with_window(build, S.WINDOW_NS[spec.config], runner, folder, "resim", c.vddh)
        t = D.reduce_arc_bench(benches[0], env, group, 1, loads, res)[group.arcs[0].output]
    else:
        def build(w):
            d = env.deck("re-simulation")
            return d, [D.clock_bench(d, env, "C.", [slew_ns], [load_ff], w)]
        benches, res = run_with_window(build, S.WINDOW_NS[spec.config], runner, folder, "resim", c.vddh)
        t = D.reduce_clock_bench(benches[0], env, 1, [load_ff], res)
    return {f"cell_{dr}": t.delay[dr][0][0] * 1e9 for dr in ("rise", "fall")}


# ---- the whole run ---------------------------------------------------------------------------------------------
@dataclass
class RunReport:
    """Timing of one run: wall time, ngspice time per (corner, cell), model-load time and deck count."""
    config: str
    wall_s: float = 0.0
    cell_s: Dict[str, Dict[str, float]] = field(default_factory=dict)
    decks: int = 0
    deck_s: float = 0.0
    deck_cpu_s: float = 0.0
    model_load_s: Dict[str, float] = field(default_factory=dict)
    prepare_s: float = 0.0
    files: List[Path] = field(default_factory=list)

    def as_dict(self) -> dict:
        return {"config": self.config, "wall_s": self.wall_s, "prepare_s": self.prepare_s, "decks": self.decks,
                "deck_wall_s": self.deck_s, "deck_cpu_s": self.deck_cpu_s, "model_load_cpu_s": self.model_load_s,
                "load_share": self.load_share, "cell_s": self.cell_s, "files": [str(f) for f in self.files]}

    @property
    def load_share(self) -> float:
        """Share of the ngspice CPU time spent loading models (deck count x measured load CPU time)."""
        if not self.deck_cpu_s or not self.model_load_s:
            return 0.0
        per = sum(self.model_load_s.values()) / len(self.model_load_s)
        return self.decks * per / self.deck_cpu_s


def tool_versions(runner: Ngspice) -> Dict[str, str]:
    magic = subprocess.run([require_tool("magic"), "--version"], capture_output=True, text=True).stdout.strip()
    return {"ngspice": runner.version(), "magic": f"magic {magic}"}


def pdk_info() -> Dict[str, str]:
    import json
    info = {}
    try:
        node = json.loads(pdk_file(".config", "nodeinfo.json").read_text())
        info["open_pdks"] = node.get("build", {}).get("open_pdks", "?")
        info["sky130_fd_pr"] = node.get("reference", {}).get("sky130_fd_pr", "?")
    except (SignoffError, ValueError):
        pass
    lib = pdk_file(*COMBINED_LIB)
    info["model_sha256"] = hashlib.sha256(lib.read_bytes()).hexdigest()
    return info


def characterize(config: str, corner_keys: Sequence[str], names: Sequence[str], out_root: Path,
                 workdir: Path, jobs: int, log: Callable[[str], None] = print, keep_going: bool = False) -> RunReport:
    """Characterize `names` of `config` at each corner; write out_root/<config>/<lib>.lib; return timing.

    A cell that cannot be characterized stops the run, unless `keep_going`: then it is left out of that
    corner's file, whose header names it and the reason (used for the corners outside CI)."""
    t_start = time.monotonic()
    rules.config(config)
    corners = [corner(config, k) for k in corner_keys]
    runner = Ngspice()
    pdk_root()
    require_tool("magic")
    require_tool("iverilog")
    workdir = Path(workdir).resolve()
    out_root = Path(out_root).resolve()
    report = RunReport(config)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {pool.submit(prepare_cell, n, config, workdir): n for n in names}
        prepared = {}
        for fut in as_completed(futs):
            prepared[futs[fut]] = fut.result()
        report.prepare_s = time.monotonic() - t_start
        log(f"[{config}] {len(prepared)} cells extracted in {report.prepare_s:.1f} s")
        lib_text = pdk_file(*COMBINED_LIB).read_text()
        lib_dir = pdk_file(*COMBINED_LIB).parent
        models = {c.name: model_lines(lib_text, lib_dir, c.process) for c in corners}
        for c in corners:
            report.model_load_s[c.name] = model_load_seconds(runner, models[c.name], workdir / config / c.name)
        versions = tool_versions(runner)
        info = pdk_info()
        # queue every task of every corner and cell; flip-flop searches (the longest) first
        jobs_of: Dict[tuple, list] = {}
        order = []
        for c in corners:
            for name in names:
                prep = prepared[name]
                env = D.Env(prep.spec, str(prep.netlist.resolve()), prep.netlist_pins, c, models[c.name])
                folder = workdir / config / c.name / name
                tasks = [lambda env=env, folder=folder: main_task(env, folder, runner)]
                if prep.spec.kind == "sequential":
                    tasks.insert(0, lambda env=env, folder=folder: {"search": run_searches(env, folder, runner)})
                    tasks.append(lambda env=env, folder=folder: sequential_leakage_task(env, folder, runner))
                jobs_of[(c.name, name)] = [env, len(tasks), [], 0.0]
                order += [(0 if prep.spec.kind == "sequential" else 1, c.name, name, t) for t in tasks]
        order.sort(key=lambda x: x[0])
        futs = {}
        for _, cname, name, task in order:
            futs[pool.submit(_timed, task)] = (cname, name)
        done_cells = {c.name: [] for c in corners}
        results: Dict[str, Dict[str, CellResult]] = {c.name: {} for c in corners}
        failed: Dict[str, Dict[str, str]] = {c.name: {} for c in corners}
        for fut in as_completed(futs):
            cname, name = futs[fut]
            entry = jobs_of[(cname, name)]
            try:
                part, secs = fut.result()
            except SignoffError as exc:
                if not keep_going:
                    for other in futs:
                        other.cancel()
                    raise CharError(f"{config} {cname} {name}: {exc}") from exc
                failed[cname].setdefault(name, left_out_reason(str(exc)))
                part, secs = None, 0.0
            entry[2].append(part)
            entry[3] += secs
            if len(entry[2]) == entry[1]:
                if name in failed[cname]:
                    log(f"[{config} {cname}] {name} LEFT OUT: {failed[cname][name]}")
                else:
                    results[cname][name] = assemble(prepared[name], entry[0], entry[2])
                done_cells[cname].append(name)
                report.cell_s.setdefault(cname, {})[name] = entry[3]
                log(f"[{config} {cname}] {len(done_cells[cname])}/{len(names)} {name}: {entry[1]} bench(es), "
                    f"{entry[3]:.1f} s")
                if len(done_cells[cname]) == len(names):
                    c = next(x for x in corners if x.name == cname)
                    path = lib_path(out_root, config, c)
                    header = {"corner": c, "versions": versions, "pdk": info, "process": c.process,
                              "left_out": failed[cname]}
                    atomic_write_text(path, library_text(config, c, [results[cname][n] for n in sorted(names)
                                                                     if n in results[cname]], header))
                    report.files.append(path)
                    log(f"[{config} {cname}] wrote {path}")
    report.decks = len(runner.times)
    report.deck_s = sum(runner.times)
    report.deck_cpu_s = sum(runner.cpu)
    report.wall_s = time.monotonic() - t_start
    return report


def left_out_reason(message: str) -> str:
    """First line of an error without file paths (a Liberty header must not depend on the work folder)."""
    line = message.splitlines()[0] if message else "failed"
    return re.sub(r"\s*\([^()]*/[^()]*\)|\S*/\S+", "", line).strip()


def _timed(task):
    t0 = time.monotonic()
    return task(), time.monotonic() - t0
