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
from dataclasses import dataclass, field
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
from .liberty import CellResult, Constraint, TimingArc, library_text
from .spec import CellSpec, cell_spec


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
    if spec.kind == "combinational":
        loads = {o: S.loads_ff(env.config, spec.drive[o]) for o in spec.outputs}
        for g, group in enumerate(D.arc_groups(spec)):
            benches[("arc", g)] = D.arc_bench(d, env, f"A{g}.", group, slews, loads, window_ns)
    if spec.kind == "sequential":
        f = spec.flop
        loads = S.loads_ff(env.config, spec.drive[f.output])
        benches["clock"] = D.clock_bench(d, env, "C.", slews, loads, window_ns)
        for control, level in ((f.clear, f.clear_level), (f.preset, f.preset_level)):
            if control:
                benches[("async", control)] = D.async_bench(d, env, f"R{control}.", control, level, slews, loads,
                                                            window_ns)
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
    if spec.kind == "combinational":
        loads = {o: S.loads_ff(env.config, spec.drive[o]) for o in spec.outputs}
        out["arcs"] = [(group, D.reduce_arc_bench(benches[("arc", g)], env, group, len(slews), loads, res))
                       for g, group in enumerate(D.arc_groups(spec))]
    if spec.kind == "sequential":
        f = spec.flop
        loads = S.loads_ff(env.config, spec.drive[f.output])
        out["clock"] = D.reduce_clock_bench(benches["clock"], env, len(slews), loads, res)
        out["async"] = [(c, D.reduce_async_bench(benches[("async", c)], env, len(slews), loads, res))
                        for c in (f.clear, f.preset) if c]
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
    """Every constraint and pulse-width search of a flip-flop by bisection, all searches advancing
    together one round (one deck) at a time: round 0 tries both ends of each range (the passing upper
    end also gives the reference clock-to-Q); the result is the passing end of the final bracket."""
    spec, f = env.spec, env.spec.flop
    cfg = env.config
    slews = _slews(cfg)
    searches = search_list(spec, slews)
    lo0, hi0 = S.SEARCH_RANGE_NS[cfg]
    half = D.search_window(cfg, slews)
    load = S.loads_ff(cfg, spec.drive[f.output])[1]
    vddh = env.corner.vddh
    bracket: Dict[D.Search, D.Bracket] = {}
    for s in searches:
        if s.kind.startswith("width"):
            bracket[s] = D.Bracket(S.full_ramp_ns(max(s.clock_slew, s.pin_slew)) * 1.001, S.PULSE_RANGE_NS[cfg])
        else:
            bracket[s] = D.Bracket(lo0, hi0)
    ref: Dict[D.Search, Optional[float]] = {}

    def run_round(trials, tag):
        d = env.deck(f"constraint search {tag}")
        bench = D.search_bench(d, env, "", trials, load, half)
        res = simulate(d, runner, folder, f"search_{tag}")
        return lambda k, s: D.pushout(s, res, f"t{k}", bench.meta["expected"][f"t{k}"], vddh, ref.get(s)), res

    n = len(searches)
    pushout, res = run_round([(s, bracket[s].hi) for s in searches] + [(s, bracket[s].lo) for s in searches], "r0")
    for k, s in enumerate(searches):
        if not D.passes(pushout(k, s)):
            raise CharError(f"{spec.name} {env.corner.name}: {s.label} fails even at {bracket[s].hi} ns "
                            f"({folder}/search_r0); widen settings.SEARCH_RANGE_NS / PULSE_RANGE_NS")
        ref[s] = res.get(f"t{k}.tcq")
    for k, s in enumerate(searches):
        b = bracket[s]
        g_hi, g_lo = pushout(k, s), pushout(k + n, s)
        if D.passes(g_lo):
            if not s.kind.startswith("width"):
                raise CharError(f"{spec.name} {env.corner.name}: {s.label} passes already at {b.lo} ns "
                                f"({folder}/search_r0); widen settings.SEARCH_RANGE_NS")
            bracket[s] = D.Bracket(b.lo, b.lo)      # the narrowest pulse the bench makes still works
        else:
            bracket[s] = D.update(D.Bracket(b.lo, b.hi, None, g_hi), b.lo, g_lo)
    rnd = 1
    while True:
        open_ = [s for s in searches if not bracket[s].done(S.SEARCH_RESOLUTION_NS[cfg])]
        if not open_:
            break
        trials = [(s, D.next_trial(bracket[s])) for s in open_]
        pushout, _ = run_round(trials, f"r{rnd}")
        for k, (s, x) in enumerate(trials):
            bracket[s] = D.update(bracket[s], x, pushout(k, s))
        rnd += 1
    return {s: bracket[s].hi for s in searches}


def search_list(spec: CellSpec, slews: Sequence[float]) -> List[D.Search]:
    """Searches of a flip-flop: setup/hold (rise and fall) and recovery/removal on the 3 x 3 slew grid,
    clock high and low pulse widths and asynchronous-control pulse widths at the fastest slew."""
    f = spec.flop
    idx = S.CONSTRAINT_SLEW_INDEX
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
                    out.append(D.Search(chk.kind, chk.pin, v, slews[i], slews[j],
                                        f"{chk.kind} {chk.pin} {'rise' if v else 'fall'} clk{i} pin{j}"))
    fast = slews[0]
    out.append(D.Search("width_clock_on", f.clock, 1, fast, fast, f"{f.clock} active pulse width"))
    out.append(D.Search("width_clock_off", f.clock, 1, fast, fast, f"{f.clock} inactive pulse width"))
    for control in (f.clear, f.preset):
        if control:
            out.append(D.Search("width_async", control, 1, fast, fast, f"{control} pulse width"))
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
    for group, tables in sorted(merged.get("arcs", []), key=lambda gt: (gt[0].related, gt[0].side)):
        for a in group.arcs:
            t = tables[a.output]
            when = when_condition(a.side) if a.conditional else None
            power = {D.RAILS[rail]: {dr: t.energy[dr][rail] for dr in ("rise", "fall")} for rail in env.rails()}
            r.arcs.append(TimingArc(a.output, a.related, "combinational", a.sense, when, t.delay, t.transition, power))
            comp = spec.complement.get(a.related)
            if comp:
                flipped = "negative_unate" if a.sense == "positive_unate" else "positive_unate"
                r.arcs.append(TimingArc(a.output, comp, "combinational", flipped, when, t.delay, t.transition, None))
    if spec.kind == "sequential":
        f = spec.flop
        ck = single["clock"]
        edge = "rising_edge" if f.clock_edge == "posedge" else "falling_edge"
        power = {D.RAILS[rail]: {dr: ck.energy[dr][rail] for dr in ("rise", "fall")} for rail in env.rails()}
        r.arcs.append(TimingArc(f.output, f.clock, edge, "non_unate", None, ck.delay, ck.transition, power))
        r.pin_power[f.clock] = {D.RAILS[rail]: {dr: ck.clock_energy[dr][rail] for dr in ("rise", "fall")}
                                for rail in env.rails()}
        for control, t in merged.get("async", []):
            kind = "clear" if control == f.clear else "preset"
            active_low = (f.clear_level if kind == "clear" else f.preset_level) == 0
            sense = "positive_unate" if (kind == "clear") == active_low else "negative_unate"
            dr = "rise" if t.q_rise else "fall"
            r.arcs.append(TimingArc(f.output, control, kind, sense, None, {dr: t.delay}, {dr: t.transition},
                                    {D.RAILS[rail]: {dr: t.energy[rail]} for rail in env.rails()}))
        found = single["search"]
        idx = S.CONSTRAINT_SLEW_INDEX
        for chk in spec.specify.checks:
            edge = "rising" if chk.related_edge == "posedge" else "falling"
            tables = {}
            for s, val in found.items():
                if s.kind == chk.kind and s.pin == chk.pin:
                    dr = "rise" if s.value else "fall"
                    grid = tables.setdefault(dr, [[None] * len(idx) for _ in idx])
                    grid[[slews[i] for i in idx].index(s.clock_slew)][[slews[j] for j in idx].index(s.pin_slew)] = val
            r.constraints.append(Constraint(chk.pin, chk.related, f"{chk.kind}_{edge}",
                                            [slews[i] for i in idx], tables))
        for s, val in found.items():
            if s.kind == "width_clock_on":
                r.min_pulse[(s.pin, "high" if f.clock_edge == "posedge" else "low")] = val
            elif s.kind == "width_clock_off":
                r.min_pulse[(s.pin, "low" if f.clock_edge == "posedge" else "high")] = val
            elif s.kind == "width_async":
                level = f.clear_level if s.pin == f.clear else f.preset_level
                r.min_pulse[(s.pin, "high" if level else "low")] = val
    return r


def when_condition(side) -> str:
    """Liberty `when` of a side-input state, e.g. 'A&!B'."""
    return "&".join(p if v else f"!{p}" for p, v in side)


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
