"""`border-shift dq`: the flip-flop comparison of Zhao et al. (TVLSI 2009, section IV) on our
Magic-extracted (R+C) netlists.

Bench (one per cell, the paper's Fig. 7):
  * 250 MHz clock (PERIOD_PS; 50 MHz at io-boundary), 50 % duty; CLK and D are driven by the extracted bs_inv_1, on VDDL
    for a level-converting cell (one with a VDDL pin), on VDDH otherwise; the inverters' inputs are
    ideal sources with EDGE_PS ramps; other inputs (RESET_B) are tied to their idle level;
  * Q drives FANOUT_INVS separate instances of the extracted bs_inv_1 on their own VDDH rail
    (ngspice ignores m= on a subckt instance);
  * power: a 16-cycle pseudorandom D with 3 transitions (activity 18.75 %), data changing half a
    period before each clock edge; the charge from every supply of the cell and of both drivers
    (not the load inverters' own rail) over the 16 cycles -> average power (uW); Q sampled at the end
    of every cycle and compared with the cell's Verilog model (Icarus);
  * D-to-Q: for each data-to-clock offset s of the sweep (ps; positive = D before CLK) a rising
    and a falling data edge, each captured by its own clock edge, then a guard cycle (D = 0 long
    before the edge) so every point starts from Q = 0.  D-to-Q = t(Q at VDDH/2) - t(D at swing/2) at
    the cell pins; a point counts only if Q reached its new level (sim.HIGH_FRAC / LOW_FRAC) by the
    end of that cycle.  The cell's D-to-Q is the minimum over the sweep, per direction; `delay`
    is the mean of the rising and falling minima; PDP = power x delay.

Layers as in signoff/: cycle plans and deck texts are pure (`plan_cycles`, `make_deck`); `run_job`
runs one ngspice process; `parse_*` and `summarise` are pure.  The sweep points of one cell are
split over several decks (one ngspice process each, several points per process so the ~7 s model
load is paid once per process), run in parallel on the free cores.
"""
from __future__ import annotations

import os
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from .signoff import seqsim, shifting, sim
from .signoff.tools import SignoffError, allowed_cores, job_dir

#: model corners of the combined sky130 lib
CORNERS = ("tt", "ss", "ff", "sf", "fs")
#: clock period (ps) per config: the paper's 250 MHz at core-boundary (its own 1.8 V / 1.25 V case);
#: 50 MHz at io-boundary: at 250 MHz Q has 2 ns from the mid-cycle edge to the end-of-cycle sample, and
#: no io flop settles into 14 io inverters in that time (rising Q at the sample: bs_dfrtp_1 2.42 V,
#: bs_lcff_phl_1 1.01 V, bs_lcff_cpn_1 0.95 V, bs_lcff_slls_1 1.68 V of 3.3 V), so 4 ns measured nothing
PERIOD_PS = {"core-boundary": 4000, "io-boundary": 20000}
#: ramp of the ideal sources at the driver inputs (ps)
EDGE_PS = 50
#: transient maximum step (ps); edges are resolved by the step control (10 ps gave the same delays
#: within 1 ps, 1.4x slower; 250 ps at io-boundary moved delays by up to 400 ps and the capture edge)
TRAN_STEP_PS = 50
#: Gear integration (as the shifting proofs) and 1 TOhm from every node to ground: without it the
#: extracted io bs_lcff_cpn_2 needed 19 Newton iterations per time point (12x slower; off-stack
#: nodes), with it 2.6; 3.3 V / 1 TOhm = 3.3 pA per node does not show in uW
DECK_OPTIONS = shifting.DECK_OPTIONS + (".option rshunt=1e12",)
#: Q is sampled this long before the end of a cycle (ps)
SAMPLE_BEFORE_END_PS = 20
#: bs_inv_1 inputs on Q
FANOUT_INVS = shifting.FANOUT_INVS
#: the power pattern: DATA_CYCLES cycles with DATA_TRANSITIONS changes of D (18.75 %), from a seed
DATA_CYCLES = 16
DATA_TRANSITIONS = 3
DATA_SEED = 2009
#: data-to-clock offsets of the sweep (ps), per config: a coarse pass (first, last, coarse step), then
#: a fine pass (fine step) over +-1 coarse step around each direction's coarse minimum
SWEEP_PS = {"core-boundary": (1600, -800, 100, 10), "io-boundary": (8000, -2000, 500, 50)}
#: the inactive level of control inputs other than D and CLK (seqsim.idle_level: RESET_B -> 1)
DATA, CLOCK, OUTPUT = "D", "CLK", "Q"
#: the paper's numbers (Table I): transistors, clocked transistors, DQ (ps), P (uW), PDP (fJ)
PAPER = {"PHL": {"transistors": 23, "clocked": 14, "delay_ps": 643, "power_uw": 8.29, "pdp_fj": 5.33},
         "CPN-LCFF": {"transistors": 23, "clocked": 10, "delay_ps": 541, "power_uw": 7.61, "pdp_fj": 4.17}}
#: the cells compared as the paper's CPN-LCFF and PHL
PAPER_PAIR = {"CPN-LCFF": "bs_lcff_cpn_1", "PHL": "bs_lcff_phl_1"}
#: the paper's improvements of CPN-LCFF over PHL (%)
PAPER_GAINS = {"power": 8.2, "delay": 15.6, "pdp": 22.7}


class DqError(SignoffError):
    """The dq bench could not be built, run or read."""


# ---- stimulus ------------------------------------------------------------------------------
def pseudorandom_data(cycles: int = DATA_CYCLES, transitions: int = DATA_TRANSITIONS,
                      seed: int = DATA_SEED) -> List[int]:
    """`cycles` data bits starting at 0 with exactly `transitions` changes at seeded random cycles."""
    if not 0 <= transitions < cycles:
        raise DqError(f"{transitions} transitions do not fit in {cycles} cycles")
    toggles = set(random.Random(seed).sample(range(1, cycles), transitions))
    bits, d = [], 0
    for k in range(cycles):
        d ^= k in toggles
        bits.append(d)
    return bits


def sweep_steps(config: str) -> Tuple[int, int, int, int]:
    """(first, last, coarse step, fine step) of the sweep of `config` (ps)."""
    try:
        return SWEEP_PS[config]
    except KeyError:
        raise DqError(f"no dq sweep for config {config!r}; known: {', '.join(SWEEP_PS)}") from None


def coarse_offsets(first: int, last: int, step: int) -> List[int]:
    """The coarse data-to-clock offsets (ps), from early to late data."""
    return list(range(first, last - 1, -step))


def fine_offsets(points: Sequence["Point"], coarse: int, fine: int, vddh: float) -> List[int]:
    """Offsets every `fine` ps within +-`coarse` of each direction's best captured offset, less those
    already simulated (offsets are the nominal ones of the decks)."""
    done = {p.offset_ps for p in points}
    out = set()
    for direction in ("rise", "fall"):
        got = [(point_delay(p, vddh), p.offset_ps) for p in points if p.direction == direction]
        got = [(d[1], s) for d, s in got if d is not None]
        if got:
            best = min(got)[1]
            out |= set(range(best - coarse, best + coarse + 1, fine))
    return sorted(out - done, reverse=True)


@dataclass(frozen=True)
class Cycle:
    """One clock cycle: D takes `d` `offset_ps` before this cycle's clock edge (if it changes);
    no offset = at the start of the cycle, half a period before the edge."""
    d: int
    offset_ps: Optional[int] = None


@dataclass
class Plan:
    """The cycles of one deck and where its measurements sit (cycle indices)."""
    period_ps: int
    cycles: List[Cycle]
    power: Optional[Tuple[int, int]] = None        # first cycle and count of the power window
    points: List[Tuple[int, int]] = field(default_factory=list)  # (offset ps, rising-data cycle)


def plan_cycles(offsets: Sequence[int], period_ps: int, power: bool, data: Sequence[int] = ()) -> Plan:
    """Cycle 0 captures D = 0 (warm-up); with `power` the data pattern follows (data half a period
    before each edge) and a guard cycle returns Q to 0; then per offset: rising D, falling D, guard."""
    limit = period_ps // 2
    for s in offsets:
        if not -limit + EDGE_PS < s <= limit:
            raise DqError(f"offset {s} ps outside (-{limit - EDGE_PS}, {limit}] ps: the data edge "
                          "must fall inside its own cycle")
    cycles = [Cycle(0)]
    plan = Plan(period_ps, cycles)
    if power:
        if not data or data[0] != 0:
            raise DqError("the power pattern must start at 0 (the warm-up value)")
        plan.power = (len(cycles), len(data))
        cycles += [Cycle(d) for d in data]
        if data[-1]:
            cycles.append(Cycle(0))
    for s in offsets:
        plan.points.append((s, len(cycles)))
        cycles += [Cycle(1, s), Cycle(0, s), Cycle(0)]
    return plan


def clock_edge_ps(k: int, period_ps: int) -> int:
    """Nominal rising CLK edge of cycle k at the driver input (50 % of the ramp), ps."""
    return k * period_ps + period_ps // 2


def data_edges(plan: Plan) -> List[Tuple[int, int]]:
    """(time ps at 50 %, new value) of every data change."""
    out, prev = [], plan.cycles[0].d
    half = plan.period_ps // 2
    for k, c in enumerate(plan.cycles):
        if c.d != prev:
            out.append((clock_edge_ps(k, plan.period_ps) - (half if c.offset_ps is None else c.offset_ps), c.d))
        prev = c.d
    return out


def _v(x: float) -> str:
    return f"{x:.6g}"


def inverted_pwl(plan: Plan, swing: float) -> str:
    """PWL of the data driver's input: the inverse of D, 0..swing, EDGE_PS ramps."""
    half = EDGE_PS // 2
    pts = [f"0 {_v(swing * (1 - plan.cycles[0].d))}"]
    for t, d in data_edges(plan):
        pts.append(f"{t - half}p {_v(swing * d)} {t + half}p {_v(swing * (1 - d))}")
    return f"PWL({' '.join(pts)})"


def inverted_clock(swing: float, period_ps: int) -> str:
    """PULSE of the clock driver's input: falls at every clock edge, 50 % duty."""
    half = EDGE_PS // 2
    return (f"PULSE({_v(swing)} 0 {period_ps // 2 - half}p {EDGE_PS}p {EDGE_PS}p "
            f"{period_ps // 2 - EDGE_PS}p {period_ps}p)")


# ---- the cell under test -----------------------------------------------------------------------
@dataclass
class DqCell:
    """A D flip-flop in the bench: extracted netlist, subckt pins and tied inputs {pin: 0/1}."""
    name: str
    pins: Sequence[str]
    netlist: Path
    ties: Dict[str, int] = field(default_factory=dict)

    def __post_init__(self):
        for p in (DATA, CLOCK, OUTPUT):
            if p not in self.pins:
                raise DqError(f"{self.name} has no pin {p} (pins {list(self.pins)}): not a D flip-flop")
        known = set(sim.SUPPLY_RAIL) | {DATA, CLOCK, OUTPUT} | set(self.ties)
        other = [p for p in self.pins if p not in known]
        if other:
            raise DqError(f"{self.name}: pins {other} are neither D, CLK, Q, a supply nor tied")

    @property
    def level_converting(self) -> bool:
        return "VDDL" in self.pins


def swing(cell: DqCell, vddh: float, vddl: float) -> float:
    """Input swing (V): VDDL for a level-converting cell, else VDDH."""
    return vddl if cell.level_converting else vddh


#: supplies whose charge counts as the cell's power: ammeter source -> reported name
METERS = {"vam_vpwr": "VPWR", "vam_vddl": "VDDL", "vam_drv": "DRIVERS"}


def bench_lines(cell: DqCell, driver: shifting.Driver, plan: Plan, vddh: float, vddl: float) -> List[str]:
    """Rails, ammeters, the two input drivers, the cell and its FANOUT_INVS load inverters."""
    vin = swing(cell, vddh, vddl)
    lines = [f"Vvpwr vpwr 0 DC {_v(vddh)}", f"Vvload vload 0 DC {_v(vddh)}",
             # + terminal on the rail: i(Vam_*) > 0 is current drawn by the cell / drivers
             "Vam_vpwr vpwr dut_vpwr 0"]
    if cell.level_converting:
        lines += [f"Vvddl vddl 0 DC {_v(vddl)}", "Vam_vddl vddl dut_vddl 0"]
    lines.append(f"Vam_drv {'vddl' if cell.level_converting else 'vpwr'} drv 0")
    lines += [f"Vclk_in clk_in 0 {inverted_clock(vin, plan.period_ps)}",
              f"Vd_in d_in 0 {inverted_pwl(plan, vin)}",
              driver.instance("drv_clk", "clk_in", "clk", "drv"),
              driver.instance("drv_d", "d_in", "d", "drv")]
    nodes = []
    for p in cell.pins:
        if p in (DATA, CLOCK, OUTPUT):
            nodes.append(p.lower())
        elif p in cell.ties:
            nodes.append("dut_vpwr" if cell.ties[p] else "0")
        elif sim.SUPPLY_RAIL[p] == "vgnd":
            nodes.append("0")
        else:
            nodes.append(f"dut_{sim.SUPPLY_RAIL[p]}")
    lines.append(f"Xdut {' '.join(nodes)} {cell.name}")
    lines += [driver.instance(f"ld{i}", "q", f"ld{i}_y", "vload") for i in range(FANOUT_INVS)]
    return lines


def measure_lines(cell: DqCell, plan: Plan, vddh: float, vddl: float, label: str) -> List[str]:
    """Control lines printing the result lines of one deck:
      DQPT <label> <offset ps> <rise|fall> <t_D s> <t_CLK s> <t_Q s> <Q at the clock edge V>
           <Q at the cycle end V>    (t = -1: no crossing; t_Q is the first crossing after the edge)
      CHARGE <label> <VPWR|VDDL|DRIVERS> <C>   over the power window
      QCYC <label> <cycle> <V>                 Q at the end of every power-window cycle (and warm-up)
    """
    T = plan.period_ps
    vin_half, vq_half = _v(swing(cell, vddh, vddl) / 2), _v(vddh / 2)
    m = []
    for i, (s, k0) in enumerate(plan.points):
        for j, direction in enumerate(("rise", "fall")):
            k = k0 + j
            edge = clock_edge_ps(k, T)
            names = [f"p{i}{direction[0]}{x}" for x in ("d", "c", "q", "s", "e")]
            nd, nc, nq, ns, ne = names
            m += [f"let {n} = -1" for n in names]
            m += [f"meas tran {nd} when v(d)={vin_half} {direction}=1 td={k * T}p",
                  f"meas tran {nc} when v(clk)={vin_half} rise=1 td={k * T}p",
                  f"meas tran {nq} when v(q)={vq_half} {direction}=1 td={edge}p",
                  f"meas tran {ns} find v(q) at={edge}p",
                  f"meas tran {ne} find v(q) at={(k + 1) * T - SAMPLE_BEFORE_END_PS}p",
                  f"echo DQPT {label} {s} {direction} " + " ".join(f"$&{n}" for n in names)]
    if plan.power:
        k0, n = plan.power
        for src, name in METERS.items():
            if src == "vam_vddl" and not cell.level_converting:
                continue
            m += [f"meas tran q_{src} integ i({src}) from={k0 * T}p to={(k0 + n) * T}p",
                  f"echo CHARGE {label} {name} $&q_{src}"]
        for k in range(k0 + n):
            m += [f"meas tran qc{k} find v(q) at={(k + 1) * T - SAMPLE_BEFORE_END_PS}p",
                  f"echo QCYC {label} {k} $&qc{k}"]
    return m


def make_deck(cell: DqCell, driver: shifting.Driver, plan: Plan, corner: str, vddh: float, vddl: float,
              label: str, pdk_root: Optional[str] = None) -> str:
    """One transient deck: the bench of `cell` running the cycles of `plan`."""
    if " " in label:
        raise DqError(f"label {label!r} has a space")
    tstop = len(plan.cycles) * plan.period_ps
    includes = dict.fromkeys(str(Path(p).resolve()) for p in (driver.netlist, cell.netlist))
    lines = [f"* dq bench {label}: {cell.name}, corner {corner}, VDDH {vddh} V, VDDL {vddl} V",
             sim.lib_line(corner, pdk_root)] + [f".include {p}" for p in includes]
    lines += list(DECK_OPTIONS) + bench_lines(cell, driver, plan, vddh, vddl)
    lines += [".control", f"tran {TRAN_STEP_PS}p {tstop}p"] + measure_lines(cell, plan, vddh, vddl, label)
    return "\n".join(lines + ["echo DQ_DONE", "quit", ".endc", ".end", ""])


# ---- jobs ----------------------------------------------------------------------------------
@dataclass
class Job:
    """One ngspice process: a label `<cell>.<k>` and its deck."""
    cell: str
    label: str
    deck: str
    plan: Plan


def split_offsets(offsets: Sequence[int], parts: int, power_cycles: int) -> List[List[int]]:
    """Offsets dealt over `parts` decks so each deck simulates about the same number of cycles;
    deck 0 also carries the power window (`power_cycles`), so it gets fewer points."""
    parts = max(1, min(parts, len(offsets)))
    load = [power_cycles] + [0] * (parts - 1)
    out: List[List[int]] = [[] for _ in range(parts)]
    for s in offsets:
        i = min(range(parts), key=lambda j: load[j])
        out[i].append(s)
        load[i] += 3
    return out


def make_jobs(cell: DqCell, driver: shifting.Driver, offsets: Sequence[int], parts: int, period_ps: int,
              corner: str, vddh: float, vddl: float, data: Sequence[int] = (), tag: str = "",
              pdk_root: Optional[str] = None) -> List[Job]:
    """The decks of one cell (labels `<cell>.<tag><k>`): the sweep dealt over `parts` decks; with
    `data`, the first deck also runs the power pattern."""
    if not offsets and not data:
        return []
    jobs = []
    for i, chunk in enumerate(split_offsets(offsets, parts, len(data) + 2 if data else 0)):
        plan = plan_cycles(chunk, period_ps, power=bool(data) and i == 0, data=data)
        label = f"{cell.name}.{tag}{i}"
        jobs.append(Job(cell.name, label, make_deck(cell, driver, plan, corner, vddh, vddl, label, pdk_root), plan))
    return jobs


def run_job_deck(job: Job, workdir: Path, timeout: float = 900) -> str:
    """Run one job's deck in its own folder below workdir; return ngspice's output."""
    run = job_dir(workdir, job.label)
    (run / "dq.spice").write_text(job.deck)
    out = sim.ngspice_job("dq.spice", run, run / "dq.log", timeout)
    bad = shifting.fatal_lines(out)
    if bad:
        raise DqError(f"ngspice reported errors on {run / 'dq.spice'}:\n" + "\n".join(bad[:20]))
    if "DQ_DONE" not in out:
        raise DqError(f"ngspice stopped before the end of {run / 'dq.spice'}; log {run / 'dq.log'}")
    return out


def run_jobs(jobs: Sequence[Job], workdir: Path, workers: int, log=None) -> Dict[str, str]:
    """Run the jobs on `workers` parallel ngspice processes, printing progress (to stderr by
    default); {label: output}."""
    log = log or sys.stderr
    out: Dict[str, str] = {}
    t0 = time.monotonic()
    print(f"dq: {len(jobs)} ngspice jobs on {workers} workers", file=log, flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job_deck, j, workdir): j for j in jobs}
        for n, fut in enumerate(as_completed(futures), 1):
            j = futures[fut]
            out[j.label] = fut.result()
            print(f"dq: [{n}/{len(jobs)}] {j.label}: {len(j.plan.points)} sweep points"
                  f"{' + power' if j.plan.power else ''} ({time.monotonic() - t0:.0f} s)", file=log, flush=True)
    return out


# ---- parsing and results -----------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    """One measured data edge of the sweep (times in s, -1 = no crossing)."""
    offset_ps: int
    direction: str
    t_d: float
    t_clk: float
    t_q: float
    q_start: float
    q_end: float


def _num(text: str, line: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise DqError(f"no value in result line {line!r}") from None


def parse_output(output: str) -> Tuple[List[Point], Dict[str, float], Dict[int, float]]:
    """(sweep points, {supply: charge C}, {cycle: Q volts}) of one deck's output."""
    points, charge, qcyc = [], {}, {}
    for line in output.splitlines():
        w = line.split()
        if not w or w[0] not in ("DQPT", "CHARGE", "QCYC"):
            continue
        if w[0] == "DQPT" and len(w) == 9 and w[3] in ("rise", "fall"):
            points.append(Point(int(w[2]), w[3], *(_num(x, line) for x in w[4:])))
        elif w[0] == "CHARGE" and len(w) == 4:
            charge[w[2]] = _num(w[3], line)
        elif w[0] == "QCYC" and len(w) == 4:
            qcyc[int(w[2])] = _num(w[3], line)
        else:
            raise DqError(f"malformed result line {line!r}")
    return points, charge, qcyc


def point_delay(p: Point, vddh: float) -> Optional[Tuple[float, float]]:
    """(data-to-clock offset ps, D-to-Q ps) measured at the pins, or None if this edge was not
    captured by its own clock edge: a crossing missing, Q before D, Q not at its old level at the
    clock edge or not at its new level at the end of the cycle (then the crossing found may belong
    to a later cycle)."""
    if min(p.t_d, p.t_clk, p.t_q) < 0 or p.t_q <= p.t_d:
        return None
    new = 1 if p.direction == "rise" else 0
    if sim.logic_value(p.q_start, vddh) != 1 - new or sim.logic_value(p.q_end, vddh) != new:
        return None
    return (p.t_clk - p.t_d) * 1e12, (p.t_q - p.t_d) * 1e12


@dataclass
class CellResult:
    """The dq numbers of one cell at one config and corner."""
    cell: str
    transistors: int
    clocked: int
    curves: Dict[str, List[Tuple[float, float]]]    # direction -> [(offset ps, D-to-Q ps)]
    power_uw: Dict[str, float]                      # supply -> uW
    q_fails: List[str]
    failed_points: int = 0

    def best(self, direction: str) -> Optional[Tuple[float, float]]:
        """(offset ps, D-to-Q ps) of the minimum D-to-Q for `direction`."""
        pts = self.curves.get(direction, [])
        return min(pts, key=lambda p: p[1]) if pts else None

    @property
    def delay_ps(self) -> Optional[float]:
        b = [self.best(d) for d in ("rise", "fall")]
        return None if None in b else (b[0][1] + b[1][1]) / 2

    @property
    def power_total_uw(self) -> float:
        return sum(self.power_uw.values())

    @property
    def pdp_fj(self) -> Optional[float]:
        d = self.delay_ps
        return None if d is None else self.power_total_uw * d * 1e-3   # uW * ps = 1e-18 J


def power_uw(charge: Dict[str, float], volts: Dict[str, float], cycles: int, period_ps: int) -> Dict[str, float]:
    """Average power (uW) per supply: V * charge / (cycles * period)."""
    missing = [s for s in volts if s not in charge]
    if missing:
        raise DqError(f"no charge measured for {missing}")
    return {s: volts[s] * charge[s] / (cycles * period_ps * 1e-12) * 1e6 for s in volts}


def summarise(cell: DqCell, outputs: Sequence[str], plans: Sequence[Plan], expected_q: Sequence[Dict[str, object]],
              vddh: float, vddl: float, netlist_text: str) -> CellResult:
    """Sweep curves, power and the Q check of one cell from the outputs of its decks."""
    points, charge, qcyc = [], {}, {}
    for out in outputs:
        p, c, q = parse_output(out)
        points += p
        charge.update(c)
        qcyc.update(q)
    power_plan = next((pl for pl in plans if pl.power), None)
    if power_plan is None:
        raise DqError(f"{cell.name}: no deck carried the power pattern")
    expected_points = sum(len(pl.points) for pl in plans) * 2
    if len(points) != expected_points:
        raise DqError(f"{cell.name}: {len(points)} sweep results, expected {expected_points}")
    curves: Dict[str, List[Tuple[float, float]]] = {"rise": [], "fall": []}
    failed = 0
    for p in points:
        r = point_delay(p, vddh)
        if r is None:
            failed += 1
        else:
            curves[p.direction].append(r)
    for c in curves.values():
        c.sort()
    volts = {"VPWR": vddh, "DRIVERS": swing(cell, vddh, vddl)}
    if cell.level_converting:
        volts["VDDL"] = vddl
    k0, n = power_plan.power
    levels = {k: {OUTPUT: v} for k, v in qcyc.items()}
    q_fails = seqsim.check_sequence(levels, expected_q, vddh)
    devs = seqsim.mos_devices(netlist_text)
    clocked = seqsim.clocked_devices(netlist_text, CLOCK, [p for p in cell.pins if p == DATA or p in cell.ties])
    return CellResult(cell.name, len(devs), len(clocked), curves, power_uw(charge, volts, n, power_plan.period_ps), q_fails, failed)


# ---- report --------------------------------------------------------------------------------
def _fmt(x: Optional[float], spec: str) -> str:
    return "-" if x is None else format(x, spec)


def table_text(results: Sequence[CellResult], config: str, corner: str) -> str:
    """One markdown table, cells side by side, with the paper's Table I beside them."""
    heads = [r.cell for r in results] + [f"paper {k}" for k in PAPER]
    rows = []

    def row(name, vals, paper_key=None, spec=".0f"):
        paper = [_fmt(PAPER[k][paper_key], spec) if paper_key else "" for k in PAPER]
        rows.append([name] + vals + paper)

    row("transistors (extracted)", [str(r.transistors) for r in results], "transistors", "d")
    row("clocked transistors", [str(r.clocked) for r in results], "clocked", "d")
    for d in ("rise", "fall"):
        row(f"min D-to-Q, {d} D (ps)", [_fmt((r.best(d) or (None, None))[1], ".0f") for r in results])
        row(f"  at data-to-clock (ps)", [_fmt((r.best(d) or (None, None))[0], ".0f") for r in results])
    row("D-to-Q, mean of rise/fall (ps)", [_fmt(r.delay_ps, ".0f") for r in results], "delay_ps")
    row("power, cell (uW)", [_fmt(r.power_uw["VPWR"] + r.power_uw.get("VDDL", 0.0), ".2f") for r in results])
    row("power, drivers (uW)", [_fmt(r.power_uw["DRIVERS"], ".2f") for r in results])
    row("power, total (uW)", [_fmt(r.power_total_uw, ".2f") for r in results], "power_uw", ".2f")
    row("PDP (fJ)", [_fmt(r.pdp_fj, ".2f") for r in results], "pdp_fj", ".2f")
    row("Q follows the Verilog model", ["yes" if not r.q_fails else "NO" for r in results])
    row("sweep edges not captured", [str(r.failed_points) for r in results])
    mhz = 1e6 / PERIOD_PS[config]
    lines = [f"dq at {config}, corner {corner}: clock {mhz:.0f} MHz, D activity "
             f"{100 * DATA_TRANSITIONS / DATA_CYCLES:.2f} %, load {FANOUT_INVS} x bs_inv_1 (extracted)",
             "", "| | " + " | ".join(heads) + " |", "|---" * (len(heads) + 1) + "|"]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    ratios = ratio_lines(results)
    return "\n".join(lines + ([""] + ratios if ratios else [])) + "\n"


def gains(cpn: CellResult, phl: CellResult) -> Dict[str, Optional[float]]:
    """Improvements (%) of `cpn` over `phl`: 100 * (1 - cpn/phl) for power, delay and PDP."""
    def g(a, b):
        return None if a is None or not b else 100 * (1 - a / b)
    return {"power": g(cpn.power_total_uw, phl.power_total_uw), "delay": g(cpn.delay_ps, phl.delay_ps),
            "pdp": g(cpn.pdp_fj, phl.pdp_fj)}


def ratio_lines(results: Sequence[CellResult]) -> List[str]:
    """The CPN-versus-PHL lines beside the paper's, when both cells were measured."""
    by = {r.cell: r for r in results}
    cpn, phl = by.get(PAPER_PAIR["CPN-LCFF"]), by.get(PAPER_PAIR["PHL"])
    if not (cpn and phl):
        return []
    got = gains(cpn, phl)

    def word(g):
        return "not measured" if g is None else f"{abs(g):.1f} % {'lower' if g >= 0 else 'higher'}"
    return [f"{cpn.cell} against {phl.cell}: " + ", ".join(
        f"{k} {word(got[k])} (paper: {PAPER_GAINS[k]} % lower)" for k in PAPER_GAINS)]


# ---- preparing the cells (needs Magic and Icarus) ---------------------------------------------
def dq_cells(config: str) -> List[str]:
    """Registry cells whose Verilog model has inputs D and CLK and output Q."""
    from .signoff.views import registry_views
    return [v.name for v in registry_views(config) if {DATA, CLOCK} <= set(v.inputs) and OUTPUT in v.outputs]


def prepare(names: Sequence[str], config: str, workdir: Path):
    """Extract (R+C) bs_inv_1 and each named cell; (driver, [DqCell], {cell: netlist text})."""
    from . import rules
    from .cells import CELLS, build
    from .signoff.extract import extract_rc
    from .signoff.views import views

    ruleset = rules.config(config)
    unknown = [n for n in names if n not in CELLS]
    if unknown:
        raise DqError(f"unknown cell {', '.join(unknown)}; dq runs on: {', '.join(dq_cells(config))}")
    flops = dq_cells(config)
    wrong = [n for n in names if n not in flops]
    if wrong:
        raise DqError(f"{', '.join(wrong)}: not a D flip-flop (needs D, CLK -> Q); dq runs on: {', '.join(flops)}")
    workdir = Path(workdir)
    driver = shifting.driver_from_netlist(extract_rc(build("bs_inv_1", ruleset).write_gds(
        workdir / "bs_inv_1.gds"), "bs_inv_1", workdir))
    cells, texts = [], {}
    for n in names:
        print(f"dq: extracting {n} ({config})", file=sys.stderr, flush=True)
        net = extract_rc(build(n, ruleset).write_gds(workdir / f"{n}.gds"), n, workdir)
        texts[n] = net.read_text()
        v = views(n, config)
        ties = {p: seqsim.idle_level(p) for p in v.inputs if p not in (DATA, CLOCK)}
        cells.append(DqCell(n, sim.subckt_pins(texts[n], n), net, ties))
    return driver, cells, texts


def expected_q(cell: DqCell, config: str, data: Sequence[int], period_ps: int,
               workdir: Path) -> List[Dict[str, object]]:
    """Q at the end of the warm-up and every power cycle, from the cell's Verilog model."""
    from .signoff.views import views
    v = views(cell.name, config)
    stim = [{DATA: d, **cell.ties} for d in [0] + list(data)]
    return seqsim.expected_sequence(v.verilog_path, cell.name, list(v.inputs), list(v.outputs), stim,
                                    workdir / "iverilog", CLOCK, period_ps)


def run(names: Sequence[str], config: str, corner: str = "tt", workdir: Path = Path("build/dq"),
        workers: Optional[int] = None) -> List[CellResult]:
    """The whole method for the named cells at one config and corner: a coarse sweep with the power
    pattern, then a fine sweep around each cell's coarse minima."""
    from . import rules
    if corner not in CORNERS:
        raise DqError(f"unknown corner {corner!r}; choose one of: {', '.join(CORNERS)}")
    ruleset = rules.config(config)
    if not names:
        raise DqError("name at least one cell")
    first, last, coarse, fine = sweep_steps(config)
    workdir = Path(workdir).resolve() / config      # Magic runs in its own folder: paths absolute
    workers = workers or allowed_cores()
    driver, cells, texts = prepare(names, config, workdir / "extract")
    data = pseudorandom_data()
    period = PERIOD_PS[config]
    parts = max(1, workers // len(cells))
    vh, vl = ruleset.vddh, ruleset.vddl
    expected = {c.name: expected_q(c, config, data, period, workdir) for c in cells}
    jobs = {c.name: make_jobs(c, driver, coarse_offsets(first, last, coarse), parts, period, corner, vh, vl,
                              data, "c") for c in cells}
    print(f"dq: coarse sweep every {coarse} ps and the power pattern", file=sys.stderr, flush=True)
    outs = run_jobs([j for js in jobs.values() for j in js], workdir / corner, workers)
    fine_jobs = []
    for c in cells:
        points = [p for j in jobs[c.name] for p in parse_output(outs[j.label])[0]]
        more = make_jobs(c, driver, fine_offsets(points, coarse, fine, vh), parts, period, corner, vh, vl, tag="f")
        jobs[c.name] += more
        fine_jobs += more
    if fine_jobs:
        print(f"dq: fine sweep every {fine} ps around the minima", file=sys.stderr, flush=True)
        outs.update(run_jobs(fine_jobs, workdir / corner, workers))
    return [summarise(c, [outs[j.label] for j in jobs[c.name]], [j.plan for j in jobs[c.name]],
                      expected[c.name], vh, vl, texts[c.name]) for c in cells]


# ---- plot ----------------------------------------------------------------------------------
#: series colours (fill/frame), one per cell; rising data solid, falling data with a dither
COLOURS = (0x1f77b4, 0xd62728, 0x2ca02c, 0x9467bd, 0xff7f0e, 0x8c564b, 0x17becf)
#: plot area in layout units (um): PLOT_W x PLOT_H
PLOT_W, PLOT_H = 160.0, 100.0
#: width of one label character of KLayout's annotation font (pixels)
CHAR_PX = 11.0


def nice_step(span: float, ticks: int = 6) -> float:
    """A 1/2/5 x 10^n tick step giving about `ticks` ticks over `span`."""
    import math
    raw = span / max(ticks, 1)
    mag = 10 ** math.floor(math.log10(raw)) if raw > 0 else 1.0
    return next(m * mag for m in (1, 2, 5, 10) if m * mag >= raw)


def plot_png(results: Sequence[CellResult], out: Path, title: str, width_px: int = 1600) -> Path:
    """D-to-Q (ps) against data-to-clock offset (ps), one colour per cell, rising data as squares
    joined by a line, falling data as diamonds; drawn with klayout.lay (as docs/template.png is)
    and written atomically to `out`."""
    import math
    import klayout.db as db
    import klayout.lay as lay

    pts = [p for r in results for c in r.curves.values() for p in c]
    if not pts:
        raise DqError("no captured sweep point to plot")
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    xstep, ystep = nice_step(max(xs) - min(xs)), nice_step(max(ys) - min(ys))
    x0, x1 = math.floor(min(xs) / xstep) * xstep, math.ceil(max(xs) / xstep) * xstep
    y0, y1 = math.floor(min(ys) / ystep) * ystep, math.ceil(max(ys) / ystep) * ystep
    x1, y1 = max(x1, x0 + xstep), max(y1, y0 + ystep)

    def xy(x, y):
        return db.DPoint((x - x0) / (x1 - x0) * PLOT_W, (y - y0) / (y1 - y0) * PLOT_H)

    view = lay.LayoutView()
    for key, val in (("background-color", "#ffffff"), ("grid-visible", "false"), ("ruler-color", "#000000"),
                     ("text-visible", "true")):
        view.set_config(key, val)
    idx = view.create_layout(False)
    layout = view.cellview(idx).layout()
    layout.dbu = 0.001
    top = layout.create_cell("dq")
    view.active_cellview().cell = top

    def layer(n, colour, dither, width=1):
        li = layout.layer(n, 0)
        lp = lay.LayerPropertiesNode()
        lp.source = f"{n}/0@{idx + 1}"
        lp.fill_color = lp.frame_color = colour
        lp.dither_pattern, lp.width = dither, width
        view.insert_layer(view.end_layers(), lp)
        return li

    axis, grid = layer(1, 0x000000, 1, 2), layer(2, 0xd0d0d0, 1)
    shapes = top.shapes
    shapes(axis).insert(db.DPath([db.DPoint(0, 0), db.DPoint(PLOT_W, 0), db.DPoint(PLOT_W, PLOT_H),
                                  db.DPoint(0, PLOT_H), db.DPoint(0, 0)], 0.3))

    nleg = len(results)
    box = db.DBox(-18, -16, PLOT_W + 6, PLOT_H + 14 + 5 * nleg)
    char = box.width() * CHAR_PX / width_px   # width of one label character (um)

    def text(x, y, s, align="left"):
        """A label at (x, y); KLayout draws it from its anchor, so centre/right are shifted here."""
        shift = {"left": 0.0, "centre": len(s) * char / 2, "right": len(s) * char}[align]
        a = lay.Annotation()
        a.p1 = a.p2 = db.DPoint(x - shift, y)
        a.fmt, a.style, a.outline = s, lay.Annotation.StyleLine, lay.Annotation.OutlineDiag
        a.snap, a.angle_constraint = False, lay.Annotation.AngleAny
        view.insert_annotation(a)

    k = 0
    while x0 + k * xstep <= x1 + 1e-9:
        x = x0 + k * xstep
        shapes(grid).insert(db.DPath([xy(x, y0), xy(x, y1)], 0.15))
        text(xy(x, y0).x, -4, f"{x:g}", "centre")
        k += 1
    k = 0
    while y0 + k * ystep <= y1 + 1e-9:
        y = y0 + k * ystep
        shapes(grid).insert(db.DPath([xy(x0, y), xy(x1, y)], 0.15))
        text(-2, xy(x0, y).y, f"{y:g}", "right")
        k += 1
    text(PLOT_W / 2, -11, "data-to-clock offset at the pins (ps); positive = D before CLK", "centre")
    text(-2, PLOT_H + 4, "D-to-Q (ps)   squares: rising D, diamonds: falling D")
    text(-2, PLOT_H + 10 + 5 * nleg, title)
    mark = 1.0
    for i, r in enumerate(results):
        colour = COLOURS[i % len(COLOURS)]
        series = layer(10 + i, colour, 0, 2)
        for direction, curve in r.curves.items():
            if len(curve) > 1:
                shapes(series).insert(db.DPath([xy(*p) for p in curve], 0.25))
            for p in curve:
                c = xy(*p)
                if direction == "rise":
                    shapes(series).insert(db.DBox(c.x - mark, c.y - mark, c.x + mark, c.y + mark))
                else:
                    shapes(series).insert(db.DPolygon([db.DPoint(c.x - mark, c.y), db.DPoint(c.x, c.y + mark),
                                                       db.DPoint(c.x + mark, c.y), db.DPoint(c.x, c.y - mark)]))
        ly = PLOT_H + 9 + 5 * (nleg - 1 - i)
        shapes(series).insert(db.DBox(0, ly - mark, 2 * mark, ly + mark))
        text(4, ly, r.cell)
    view.max_hier()
    view.zoom_box(box)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.tmp.png")
    view.save_image_with_options(str(tmp), width_px, round(width_px * box.height() / box.width()), 2, 1, 0.5,
                                 box, False)
    os.replace(tmp, out)
    return out


def command(names: Sequence[str], config: str, corner: str, out: Path,
            workers: Optional[int] = None) -> Tuple[int, List[CellResult]]:
    """Measure, print the table, write the PNG; (exit code, results): 1 if a cell's Q disagrees with
    its Verilog model, 2 on an error (printed)."""
    t0 = time.monotonic()
    try:
        results = run(names, config, corner, out, workers)
    except SignoffError as exc:
        print(f"border-shift dq: error: {exc}", file=sys.stderr)
        return 2, []
    sys.stdout.write(table_text(results, config, corner))
    try:
        png = plot_png(results, Path(out) / f"dq_{config}_{corner}.png", f"D-to-Q sweep, {config}, {corner}")
        print(f"dq: plot {png}; {time.monotonic() - t0:.0f} s", file=sys.stderr)
    except DqError as exc:     # no captured point: the table still says why
        print(f"dq: no plot: {exc}", file=sys.stderr)
    bad = [r for r in results if r.q_fails]
    for r in bad:
        print(f"dq: {r.cell}: Q does not follow the Verilog model: {'; '.join(r.q_fails[:5])}", file=sys.stderr)
    return (1 if bad else 0), results


def main(names: Sequence[str], config: str, corner: str, out: Path, workers: Optional[int] = None) -> int:
    """`border-shift dq`."""
    return command(names, config, corner, out, workers)[0]
