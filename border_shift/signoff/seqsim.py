"""Clocked-sequence sign-off of sequential cells: Icarus runs the Verilog model, ngspice the extracted cell.

The function is never retyped in Python.  One stimulus (a list of cycles, each giving the data and
control inputs applied at the start of the cycle) drives both:
  * a generated Verilog testbench (`make_seq_testbench`): the model's Q sampled at the end of every
    cycle gives the expected sequence (`parse_seq_tb_output`);
  * an ngspice transient (`make_seq_deck`) on the extracted netlist, sampled at the same times
    (`SEQ <cell> <cycle> <pin> <volts>` lines, `parse_seq_levels`) and compared (`check_sequence`).
It also measures clock-to-Q on every cycle whose expected output changes (`TCQ` lines, `parse_tcq`),
and the lowest and highest output voltage from the start of every cycle to its clock edge (`PRE`
lines, `parse_pre_edge`): `check_before_edge` fails any output that crosses VDDH/2 before the edge
that should move it (a hold race or a transparent latch), which the end-of-cycle samples cannot see.

Timing of cycle k (period `period_ps`): inputs change at k*T (edge `edge_ps`), CLK rises at
k*T + T/2 and falls at k*T + 3T/4, outputs are sampled at (k+1)*T - SAMPLE_BEFORE_END_PS, i.e.
after edge k and before the next edge.  Layers: builders (text) / runners (one tool job) / parsers.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence

from . import sim
from .tools import SignoffError
from .verilog_model import run_testbench, testbench_head

#: clock period of the sequence check (ps); long enough that every corner settles
PERIOD_PS = 4000
#: input / clock edge time (ps)
EDGE_PS = 50
#: outputs are sampled this long before the end of each cycle (ps)
SAMPLE_BEFORE_END_PS = 20
#: names taken as the clock and the data input
CLOCK_NAMES = ("CLK",)
DATA_NAMES = ("D",)
#: data sequence: covers 0->1, 1->1 (hold), 1->0 and 0->0 (hold)
DATA_PATTERN = (0, 1, 1, 0, 0, 1, 0, 1, 1, 0)

Cycle = Dict[str, int]


class SeqSimError(SignoffError):
    """The sequence check could not be built, run or parsed."""


def is_sequential(verilog_text: str) -> bool:
    """True if a Verilog model is edge-triggered (an always block or timing arc on posedge/negedge)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", verilog_text, flags=re.S)
    return bool(re.search(r"@\s*\(\s*(posedge|negedge)\b", text)) or \
        bool(re.search(r"\(\s*(posedge|negedge)\s+\w+\s*=>", text))


def idle_level(pin: str) -> int:
    """The inactive level of a control input: 1 for active-low names (`*_B`, `*_N`), else 0."""
    return 1 if re.search(r"_(B|N)$", pin) else 0


def make_stimulus(inputs: Sequence[str], clock: str = "CLK") -> List[Cycle]:
    """Cycles that exercise D 0->1, 1->0 and both holds; each control input (reset, set) is asserted
    for two cycles while D = 1 and Q = 1 (edges under an asserted control), released while D = 1,
    and asserted again while D = 0, so assert and deassert are seen against both data values."""
    data = [p for p in inputs if p in DATA_NAMES]
    controls = [p for p in inputs if p != clock and p not in DATA_NAMES]
    if clock not in inputs:
        raise SeqSimError(f"no clock {clock} among inputs {list(inputs)}")

    def cyc(d: int, active: Sequence[str] = ()) -> Cycle:
        c = {p: d for p in data}
        for p in controls:
            c[p] = 1 - idle_level(p) if p in active else idle_level(p)
        return c

    cycles = [cyc(d) for d in DATA_PATTERN]
    for p in controls:
        cycles += [cyc(1), cyc(1), cyc(1, [p]), cyc(1, [p]), cyc(1), cyc(1), cyc(0), cyc(0, [p]), cyc(0),
                   cyc(1), cyc(0)]
    return cycles


# ---- Verilog side ------------------------------------------------------------------------------
def make_seq_testbench(module: str, ports: Sequence[str], inputs: Sequence[str], outputs: Sequence[str],
                       stimulus: Sequence[Cycle], clock: str = "CLK", period_ps: int = PERIOD_PS) -> str:
    """Testbench text: the stimulus with the deck's timing (1 ps resolution), one line per cycle:
    `SEQ <cycle> <out0> <out1> ...` sampled SAMPLE_BEFORE_END_PS before the end of the cycle."""
    data = [p for p in inputs if p != clock]
    T = period_ps
    lines = testbench_head(module, ports, inputs, outputs, "1ps / 1ps")
    lines.append(f"    in_{clock} = 1'b0;")
    fmt = "SEQ %0d" + " %b" * len(outputs)
    outs = ", ".join(f"out_{p}" for p in outputs)
    for k, cyc in enumerate(stimulus):
        missing = [p for p in data if p not in cyc]
        if missing:
            raise SeqSimError(f"cycle {k} sets no value for {missing}")
        for p in data:
            lines.append(f"    in_{p} = 1'b{cyc[p]};")
        lines.append(f"    #{T // 2} in_{clock} = 1'b1;")
        lines.append(f"    #{T // 4} in_{clock} = 1'b0;")
        lines.append(f"    #{T // 4 - SAMPLE_BEFORE_END_PS};")
        lines.append(f'    $display("{fmt}", {k}, {outs});')
        lines.append(f"    #{SAMPLE_BEFORE_END_PS};")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_seq_tb_output(text: str, outputs: Sequence[str], ncycles: int) -> List[Dict[str, object]]:
    """`SEQ k o0 o1 ...` lines -> [{output: 0/1/'x'/'z'}] per cycle (every cycle must be present)."""
    got: Dict[int, Dict[str, object]] = {}
    for line in text.splitlines():
        w = line.split()
        if not w or w[0] != "SEQ":
            continue
        if len(w) != 2 + len(outputs):
            raise SeqSimError(f"bad testbench line {line!r}")
        got[int(w[1])] = {o: (int(v) if v in "01" else v.lower()) for o, v in zip(outputs, w[2:])}
    if sorted(got) != list(range(ncycles)):
        raise SeqSimError(f"testbench printed cycles {sorted(got)}, expected 0..{ncycles - 1}")
    return [got[k] for k in range(ncycles)]


def expected_sequence(verilog_path: Path, module: str, inputs: Sequence[str], outputs: Sequence[str],
                      stimulus: Sequence[Cycle], workdir: Path, clock: str = "CLK",
                      period_ps: int = PERIOD_PS) -> List[Dict[str, object]]:
    """Run the model in Icarus (-gspecify) on the stimulus; Q per cycle as the model gives it."""
    out = run_testbench(verilog_path, module,
                        lambda ports: make_seq_testbench(module, ports, inputs, outputs, stimulus, clock, period_ps),
                        workdir, "seqtb")
    return parse_seq_tb_output(out, outputs, len(stimulus))


# ---- ngspice side ------------------------------------------------------------------------------
@dataclass
class SeqJob:
    """One sequential cell in a deck: extracted netlist, subckt pin order, stimulus and expected Q."""
    netlist: Path
    cell: str
    pins_order: Sequence[str]
    inputs: Sequence[str]
    outputs: Sequence[str]
    stimulus: Sequence[Cycle]
    expected: Sequence[Dict[str, object]] = field(default_factory=list)
    clock: str = "CLK"


def _pwl(values: Sequence[int], swing: float, starts: Sequence[int], edge_ps: int) -> str:
    """PWL points of a logic waveform: values[i] applied at starts[i] (ps) with edge_ps ramps."""
    pts = [f"0 {sim._fmt_v(swing * values[0])}"]
    prev = values[0]
    for v, t0 in zip(values[1:], starts[1:]):
        if v != prev:
            pts.append(f"{t0}p {sim._fmt_v(swing * prev)} {t0 + edge_ps}p {sim._fmt_v(swing * v)}")
        prev = v
    return " ".join(pts)


def make_seq_deck(jobs: Sequence[SeqJob], corner: str, vddh: float, vddl: Optional[float] = None,
                  input_swing: Optional[float] = None, load_ff: float = sim.LOAD_FF,
                  period_ps: int = PERIOD_PS, edge_ps: int = EDGE_PS, pdk_root: Optional[str] = None,
                  probes: Sequence[str] = (), tcq: bool = False) -> str:
    """One transient deck for every job: inputs and clock swing 0..input_swing (default VDDH).

    Prints `SEQ <cell> <cycle> <pin> <V>` per cycle and output, and `TCQ <cell> <cycle> <s>` (CLK at
    input_swing/2 to the output at VDDH/2) for every cycle whose expected output differs from the
    previous one while every control input (reset, set) stays idle (with `tcq`; a failed measurement makes ngspice print an error),
    and `PRE <cell> <cycle> <pin> <min V> <max V>` of each output over `pre_edge_window` of every cycle
    but the first.  `probes` are extra node names written with `wrdata` to probes.dat.
    """
    swing = vddh if input_swing is None else input_swing
    T = period_ps
    lines = sim._header(f"sequence check, corner {corner}, VDDH {vddh} V", jobs, corner, pdk_root)
    control = []
    nmax = 1
    for ci, job in enumerate(jobs):
        prefix = f"c{ci}"
        n = len(job.stimulus)
        nmax = max(nmax, n)
        for p in list(job.inputs) + list(job.outputs):
            if p not in job.pins_order:
                raise SeqSimError(f"{job.cell}: pin {p} not in subckt pins {list(job.pins_order)}")
        lines.append(f"* cell {job.cell} as {prefix}")
        lines += sim._supplies(prefix, vddh, vddl)
        lines.append(sim._instance(prefix, job, vddl))
        starts = [k * T for k in range(n)]
        for ii, pin in enumerate(job.inputs):
            if pin == job.clock:
                period = f"PULSE(0 {sim._fmt_v(swing)} {T // 2}p {edge_ps}p {edge_ps}p {T // 4 - edge_ps}p {T}p)"
                lines.append(f"V{prefix}_in_{ii} {sim._node(prefix, pin)} 0 {period}")
            else:
                vals = [cyc[pin] for cyc in job.stimulus]
                lines.append(f"V{prefix}_in_{ii} {sim._node(prefix, pin)} 0 PWL({_pwl(vals, swing, starts, edge_ps)})")
        for oi, pin in enumerate(job.outputs):
            lines.append(f"C{prefix}_load_{oi} {sim._node(prefix, pin)} 0 {sim._fmt_v(load_ff)}f")
        for k in range(n):
            t = (k + 1) * T - SAMPLE_BEFORE_END_PS
            t_edge = pre_edge_window(k, T, edge_ps)[1]
            for oi, pin in enumerate(job.outputs):
                name = f"s{ci}_{k}_{oi}"
                control.append(f"meas tran {name} find v({sim._node(prefix, pin)}) at={t}p")
                control.append(f"echo SEQ {job.cell} {k} {pin} $&{name}")
                if k == 0:
                    continue
                lo, hi = f"l{ci}_{k}_{oi}", f"h{ci}_{k}_{oi}"
                for nm, fn in ((lo, "min"), (hi, "max")):
                    control.append(f"meas tran {nm} {fn} v({sim._node(prefix, pin)}) from={k * T}p to={t_edge}p")
                control.append(f"echo PRE {job.cell} {k} {pin} $&{lo} $&{hi}")
        controls = [q for q in job.inputs if q != job.clock and q not in DATA_NAMES]
        for k in range(1, len(job.expected) if tcq else 0):
            if any(job.stimulus[c][q] != idle_level(q) for c in (k - 1, k) for q in controls):
                continue   # an asynchronous control moved Q, not the clock
            for oi, pin in enumerate(job.outputs):
                e0, e1 = job.expected[k - 1].get(pin), job.expected[k].get(pin)
                if e0 in (0, 1) and e1 in (0, 1) and e0 != e1:
                    edge = "rise" if e1 else "fall"
                    name = f"t{ci}_{k}_{oi}"
                    clk = sim._node(prefix, job.clock)
                    control.append(f"meas tran {name} trig v({clk}) val={sim._fmt_v(swing / 2)} rise=1 td={k * T}p "
                                   f"targ v({sim._node(prefix, pin)}) val={sim._fmt_v(vddh / 2)} {edge}=1 "
                                   f"td={k * T}p")
                    control.append(f"echo TCQ {job.cell} {k} {pin} $&{name}")
    lines += [".control", f"tran {sim.TRAN_STEP_PS}p {nmax * T}p"] + control
    if probes:
        lines.append("wrdata probes.dat " + " ".join(f"v({p})" for p in probes))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pre_edge_window(k: int, period_ps: int = PERIOD_PS, edge_ps: int = EDGE_PS) -> tuple[int, int]:
    """(start, end) ps of cycle k before its clock edge: from the data change at k*T to the clock's
    50 % point (the ramp starts at k*T + T/2).  No output may change in it."""
    return k * period_ps, k * period_ps + period_ps // 2 + edge_ps // 2


_SEQ = re.compile(r"^SEQ\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
_TCQ = re.compile(r"^TCQ\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


def parse_seq_levels(output: str) -> Dict[str, Dict[int, Dict[str, float]]]:
    """`SEQ` lines -> {cell: {cycle: {pin: volts}}}."""
    res: Dict[str, Dict[int, Dict[str, float]]] = {}
    for line in output.splitlines():
        m = _SEQ.match(line.strip())
        if m:
            cell, k, pin, v = m.groups()
            res.setdefault(cell, {}).setdefault(int(k), {})[pin] = sim._float(v, line)
    return res


_PRE = re.compile(r"^PRE\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_pre_edge(output: str) -> Dict[str, Dict[int, Dict[str, tuple]]]:
    """`PRE` lines -> {cell: {cycle: {pin: (min V, max V)}}} before each clock edge."""
    res: Dict[str, Dict[int, Dict[str, tuple]]] = {}
    for line in output.splitlines():
        m = _PRE.match(line.strip())
        if m:
            cell, k, pin, lo, hi = m.groups()
            res.setdefault(cell, {}).setdefault(int(k), {})[pin] = (sim._float(lo, line), sim._float(hi, line))
    return res


def check_before_edge(pre: Dict[int, Dict[str, tuple]], expected: Sequence[Dict[str, object]],
                      stimulus: Sequence[Cycle], vddh: float, clock: str = "CLK") -> List[str]:
    """Failures (empty = pass): from the start of cycle k to its clock edge every output must stay on
    the side of VDDH/2 of its value at the end of cycle k-1 (the model's), i.e. change only after the
    edge (clock-to-Q > 0, no hold race).  Cycles where an asynchronous control (reset, set) is active
    in k-1 or k, and cycles after an undefined model value, are skipped."""
    fails = []
    controls = [p for p in (stimulus[0] if stimulus else {}) if p != clock and p not in DATA_NAMES]
    for k in range(1, len(expected)):
        if any(stimulus[c][q] != idle_level(q) for c in (k - 1, k) for q in controls):
            continue
        for pin, prev in expected[k - 1].items():
            if prev not in (0, 1):
                continue
            got = pre.get(k, {}).get(pin)
            if got is None:
                fails.append(f"cycle {k} {pin}: not measured before the clock edge")
                continue
            lo, hi = got
            if (prev == 1 and lo < vddh / 2) or (prev == 0 and hi > vddh / 2):
                v = lo if prev == 1 else hi
                fails.append(f"cycle {k} {pin}: changed before the clock edge (was {prev}, reached {v:.3f} V)")
    return fails


def parse_tcq(output: str) -> Dict[str, Dict[int, Dict[str, float]]]:
    """`TCQ` lines -> {cell: {cycle: {pin: seconds}}} (a failed measurement is left out)."""
    res: Dict[str, Dict[int, Dict[str, float]]] = {}
    for line in output.splitlines():
        m = _TCQ.match(line.strip())
        if m:
            cell, k, pin, v = m.groups()
            try:
                val = float(v)
            except ValueError:
                continue
            res.setdefault(cell, {}).setdefault(int(k), {})[pin] = val
    return res


def check_sequence(levels: Dict[int, Dict[str, float]], expected: Sequence[Dict[str, object]],
                   vddh: float) -> List[str]:
    """Failures (empty = pass): every cycle's sampled output against the model's value.

    An 'x' or 'z' from the model is a failure too, except before the first defined value (a flop
    without reset is unknown until its first edge)."""
    fails = []
    started: Dict[str, bool] = {}
    for k, exp in enumerate(expected):
        got = levels.get(k)
        if got is None:
            fails.append(f"cycle {k}: not simulated")
            continue
        for pin, e in exp.items():
            if e not in (0, 1):
                if started.get(pin):
                    fails.append(f"cycle {k} {pin}: model gives {e!r}")
                continue
            started[pin] = True
            if pin not in got:
                fails.append(f"cycle {k} {pin}: not measured")
                continue
            lv = sim.logic_value(got[pin], vddh)
            if lv != e:
                fails.append(f"cycle {k} {pin}: expected {e}, got {got[pin]:.3f} V")
    if not any(e in (0, 1) for exp in expected for e in exp.values()):
        fails.append("the model never gives a defined output")
    extra = set(levels) - set(range(len(expected)))
    if extra:
        fails.append(f"cycles simulated but not expected: {sorted(extra)}")
    return fails


def parse_wrdata(text: str, ncols: int) -> List[List[float]]:
    """ngspice `wrdata` text (pairs of time, value columns) -> [[t, v1, v2, ...]] rows."""
    rows = []
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        try:
            vals = [float(x) for x in w]
        except ValueError:
            continue
        if len(vals) != 2 * ncols:
            raise SeqSimError(f"wrdata line has {len(vals)} columns, expected {2 * ncols}")
        rows.append([vals[0]] + vals[1::2])
    return rows


def count_edges(samples: Sequence[float], low: float, high: float) -> tuple[int, int]:
    """(rises, falls) of a waveform with hysteresis: a change counts once it passes the other
    threshold (a dip that never reaches `low` from high is not a fall)."""
    state = None
    rises = falls = 0
    for v in samples:
        new = 1 if v >= high else (0 if v <= low else state)
        if state is not None and new is not None and new != state:
            rises += new
            falls += 1 - new
        if new is not None:
            state = new
    return rises, falls


def count_transitions(samples: Sequence[float], low: float, high: float) -> int:
    """Logic transitions (rises + falls) of a waveform with hysteresis, see `count_edges`."""
    return sum(count_edges(samples, low, high))


def seq_job_for(netlist: Path, cell: str, pins_order: Sequence[str], inputs: Sequence[str],
                outputs: Sequence[str], verilog_path: Path, workdir: Path, clock: str = "CLK") -> SeqJob:
    """The stimulus for `inputs`, the model's expected outputs, packed as a SeqJob."""
    stim = make_stimulus(inputs, clock)
    exp = expected_sequence(verilog_path, cell, inputs, outputs, stim, workdir, clock)
    return SeqJob(Path(netlist), cell, list(pins_order), list(inputs), list(outputs), stim, exp, clock)


def run_sequence(jobs: Sequence[SeqJob], corner: str, vddh: float, workdir: Path, vddl: Optional[float] = None,
                 input_swing: Optional[float] = None, name: str = "seq", tcq: bool = False,
                 probes: Sequence[str] = ()) -> str:
    """Build and run one sequence deck (one ngspice job); returns its output."""
    deck = make_seq_deck(jobs, corner, vddh, vddl, input_swing, tcq=tcq, probes=probes)
    return sim.run_deck(deck, workdir, f"{name}_{corner}")


# ---- netlist facts -----------------------------------------------------------------------------
RAIL_NETS = ("VGND", "VPWR", "VNB", "VPB", "VDDL")


def mos_devices(netlist_text: str) -> List[tuple]:
    """(name, d, g, s, model) of every MOSFET X-line in a SPICE text (node suffixes `.tN` of R+C
    extraction stripped)."""
    out = []
    for line in netlist_text.splitlines():
        w = line.split()
        if not w or w[0][0] not in "Xx":
            continue
        plain = [t for t in w[1:] if "=" not in t]
        if len(plain) >= 5 and plain[4].startswith("sky130_fd_pr__") and "fet" in plain[4]:
            d, g, s = (p.split(".")[0] for p in plain[:3])
            out.append((w[0], d, g, s, plain[4]))
    return out


def clocked_devices(netlist_text: str, clock: str = "CLK", inputs: Sequence[str] = ()) -> List[tuple]:
    """Transistors that switch with the clock: a gate on the clock or on a clock-derived net, or a
    pass device (gate on a supply) with a channel terminal on one.  A net is clock-derived when every
    transistor with a channel terminal on it is gated by the clock or a clock-derived net (or is such
    a pass device) and has its other terminal on a rail or a clock-derived net (greatest fixed point:
    inverter and DCVSL chains from CLK; stack nodes and data latches drop out).  `inputs` are the
    other input pins, never clock-derived."""
    devs = mos_devices(netlist_text)
    nets = {n for _, d, _, s, _ in devs for n in (d, s)} - set(RAIL_NETS)
    derived = (nets - set(inputs)) | {clock}
    changed = True
    while changed:
        changed = False
        for net in sorted(derived - {clock}):
            ok = True
            for _, d, g, s, _ in devs:
                if net not in (d, s):
                    continue
                other = s if d == net else d
                gated = g in derived or g in RAIL_NETS
                if not (gated and (other in RAIL_NETS or other in derived)) or (g in RAIL_NETS and other not in derived):
                    ok = False
                    break
            if not ok:
                derived.discard(net)
                changed = True
    return [dv for dv in devs if dv[2] in derived or
            (dv[2] in RAIL_NETS and (dv[1] in derived or dv[3] in derived))]


def vddl_swing_nets(netlist_text: str, inputs: Sequence[str]) -> set:
    """Nets that swing only to VDDL: the VDDL-swing `inputs` and every net whose PMOS pull-ups all come
    from VDDL or from such a net (greatest fixed point over VDDL inverters, transmission gates and
    clocked-CMOS stacks).  A net with a PMOS from VPWR, or with no PMOS at all, is not one."""
    devs = [dv for dv in mos_devices(netlist_text) if "pfet" in dv[4]]
    ups: Dict[str, set] = {}
    for _, d, _, s, _ in devs:
        ups.setdefault(d, set()).add(s)
        ups.setdefault(s, set()).add(d)
    swing = {n for n in ups if n not in RAIL_NETS} | set(inputs)
    changed = True
    while changed:
        changed = False
        for net in sorted(swing - set(inputs)):
            if not all(o == "VDDL" or o in swing for o in ups[net]):
                swing.discard(net)
                changed = True
    return swing


def vddh_pmos_on_vddl_swing(netlist_text: str, inputs: Sequence[str]) -> List[tuple]:
    """PMOS with a channel terminal on VPWR (VDDH) whose gate is a VDDL-swing net (`vddl_swing_nets`):
    such a PMOS never turns off.  Empty for a correct level-converting cell."""
    swing = vddl_swing_nets(netlist_text, inputs)
    return [dv for dv in mos_devices(netlist_text)
            if "pfet" in dv[4] and "VPWR" in (dv[1], dv[3]) and dv[2] in swing]
