"""Proof benches of the level-converting cells (issue 3): full swing, static contention,
minimum VDDL and power sequencing, plus the shared bench of the kit comparison.

Three layers, as in sim.py:
  * bench builders (`transition_block`, `sequencing_block`, `make_deck`) -> deck text; pure;
  * `run_bench` runs one `ngspice -b` job, `run_benches` runs several in parallel;
  * parsers and checks (`parse_bench`, `parse_sweep`, `check_*`, `min_vddl`) are pure functions.

Bench of one cell under test (a "DUT"):
  * every input is driven by an inverter (the extracted bs_inv_1 of the same config) powered from
    VDDL (VDDH for VDDH-domain pins such as SLEEP); a complement pin X_N gets its own inverter;
  * the inverters' inputs are behavioural sources V(supply) * pattern, so a swept supply moves them too;
  * the inputs step through all vectors in Gray order (one input changes per step), each vector held
    `hold_ps`; outputs are sampled at the end of each vector; the supply currents of the DUT alone
    (zero-volt ammeters between the shared rails and the DUT's pins) are integrated over each
    vector (charge -> energy);
  * static (settled) currents come from an operating point of one DUT copy per input state
    (`static_block`): that is the t -> infinity state, free of slow subthreshold tails;
  * the load on every output is a capacitor or N instances of the extracted bs_inv_1 on VDDH.

Netlists are Magic ext2spice (w/l in um, no unit) or the kit's spice netlists (w=650000u: the `u` is
1e-6, and `.option scale=1.0u` of the combined lib scales it once more to 0.65e-6 m = 0.65 um), so both
forms come out right under the same `.lib`; never write a scale option here.

Result lines, one value each (names are `<label>` of the DUT block, no spaces):
  LEVEL <label> <bits> <pin> <V>           end-of-vector output level
  ISTATIC <label> <bits> <supply> <A>      settled supply current in that state (positive = into the cell)
  CHARGE <label> <k> <supply> <C>          charge drawn from a supply during vector k
  DELAY <label> <k> <pin> <rise|fall> <s>  input (50 %) -> output (50 %) delay of step k (-1 = no edge)
  SEQ <label> <what> <value>               power-sequencing measurements
  VDDL <V>                                 start of one minimum-VDDL sweep point
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from . import sim
from .tools import SignoffError, allowed_cores

# ---- stated limits (docs/level-shifting.md states the same numbers) ----------------------------
#: full swing: a high output must reach this fraction of VDDH ...
SWING_HIGH_FRAC = 0.95
#: ... and a low output must stay at or below this fraction of VDDH
SWING_LOW_FRAC = 0.05
#: capacitive load on every output for the full-swing proof and the kit comparison (fF)
LOAD_FF = 21.0
#: number of bs_inv_1 inputs (on VDDH) hung on every output for the fan-out load
FANOUT_INVS = 14
#: static (settled) VDDH current limit per cell and input state (A); set from measurements
#: (docs/level-shifting.md: worst measured state at tt/ss times a stated margin)
CONTENTION_LIMIT_A = {"core-boundary": 5e-9, "io-boundary": 5e-9}
#: the minimum VDDL is the lowest VDDL at which every transition stays within this factor of its
#: delay at nominal VDDL (and the output still reaches full swing)
DELAY_FACTOR = 2.0
#: VDDL sweep step (V) and lowest VDDL tried, per config
SWEEP_STEP_V = 0.05
SWEEP_FLOOR_V = {"core-boundary": 0.40, "io-boundary": 0.60}
#: the isolated output value of bs_lsbufiso_1 while SLEEP is high
ISO_VALUE = 0

#: pins of a level-converting cell that belong to the VDDH domain (driven from a VDDH inverter)
VDDH_INPUTS = ("SLEEP",)
#: how long one input vector is held (ps), per config (the io devices are slower)
#: (io-boundary: the extracted io bs_lsbuf_dcvsl_* fall in 3-4.4 ns at tt and 11 ns or more at ss, so
#: a step is 25 ns there; levels are sampled at the end of the step)
#: core-boundary: 4 ns (bs_dcvsl_maj3_1 at ss with 14 inverters falls in 1.5 ns and was still at
#: 0.25 V after a 2 ns step)
HOLD_PS = {"core-boundary": 4000, "io-boundary": 25000}
#: input pattern edge (ps)
EDGE_PS = 50
SAMPLE_BEFORE_END_PS = 10
TRAN_STEP_PS = 20
#: largest transient time step (ps). Without a bound Gear strides ns-long over the settled end of a
#: vector, and in a one-cell io deck its last step onto tstop collapsed ("Timestep too small; time =
#: tstop ... trouble with node <driver B source>", the t_lsbuf case); any bound of 50-1000 ps cured it
TRAN_MAX_STEP_PS = 500

#: supply pins of a cell -> rail; kit cells call their VDDL `LOWLVPWR`
SUPPLY_RAIL = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "VDDL": "vddl", "LOWLVPWR": "vddl"}
#: rails whose current is measured per cell (DUT ammeters); name as reported
MEASURED = {"vpwr": "VPWR", "vddl": "VDDL"}

_FMT = "{:.6g}"


class BenchError(SignoffError):
    """A proof bench could not be built or run, or its output is incomplete."""


def _v(x: float) -> str:
    return _FMT.format(x)


def _node(prefix: str, pin: str) -> str:
    return f"{prefix}_{re.sub(r'[^A-Za-z0-9_]', '_', pin).lower()}"


def gray_vectors(n: int) -> List[Tuple[int, ...]]:
    """All 2**n vectors in Gray order (consecutive vectors differ in one bit; bit 0 is the first pin)."""
    out = []
    for k in range(2 ** n):
        g = k ^ (k >> 1)
        out.append(tuple((g >> (n - 1 - i)) & 1 for i in range(n)))
    return out


def cyclic_gray(n: int) -> List[Tuple[int, ...]]:
    """Gray order closed back to the first vector (2**n + 1 vectors), so every input that rises
    also falls and a one-input buffer sees both edges."""
    g = gray_vectors(n)
    return g + [g[0]]


# ---- the cell under test ---------------------------------------------------------------------
@dataclass
class Dut:
    """One cell in a bench.

    `pins` is the subckt pin order; `inputs`/`outputs` its signal pins (complement inputs `A_N` of
    an input `A` included, they are driven as the complement); `table` maps a vector over
    `independent` inputs to {output: 0/1}. `label` names the block in result lines.
    """
    cell: str
    pins: Sequence[str]
    inputs: Sequence[str]
    outputs: Sequence[str]
    table: Dict[Tuple[int, ...], Dict[str, int]]
    label: str = ""
    netlist: Optional[Path] = None

    def __post_init__(self):
        self.label = self.label or self.cell
        if " " in self.label:
            raise BenchError(f"label {self.label!r} has a space")
        for p in list(self.inputs) + list(self.outputs):
            if p not in self.pins:
                raise BenchError(f"{self.cell}: pin {p} not in subckt pins {list(self.pins)}")
        other = [p for p in self.pins if p not in SUPPLY_RAIL and p not in self.inputs and p not in self.outputs]
        if other:
            raise BenchError(f"{self.cell}: pins {other} are neither inputs, outputs nor supplies")

    @property
    def complements(self) -> Dict[str, str]:
        """{complement pin: true pin}, e.g. {'A_N': 'A'} when both are inputs."""
        return {p: p[:-2] for p in self.inputs if p.endswith("_N") and p[:-2] in self.inputs}

    @property
    def independent(self) -> List[str]:
        comp = self.complements
        return [p for p in self.inputs if p not in comp]


def table_over_independent(table, inputs: Sequence[str], independent: Sequence[str]):
    """Reduce a truth table over all inputs (complements included) to the vectors where every
    complement pin is the inverse of its true pin, keyed by the independent inputs."""
    idx = {p: i for i, p in enumerate(inputs)}
    comp = {p: p[:-2] for p in inputs if p.endswith("_N") and p[:-2] in idx}
    out = {}
    for vec, outs in table.items():
        if all(vec[idx[c]] != vec[idx[t]] for c, t in comp.items()):
            out[tuple(vec[idx[p]] for p in independent)] = dict(outs)
    return out


def is_level_converting(pins: Sequence[str], inputs: Sequence[str]) -> bool:
    """A cell with a VDDL pin, or with a differential input pair (A and A_N)."""
    return "VDDL" in pins or any(p.endswith("_N") and p[:-2] in inputs for p in inputs)


@dataclass
class Driver:
    """The input driver: an inverter subckt (extracted bs_inv_1) with pins A, Y and supplies."""
    cell: str
    pins: Sequence[str]
    netlist: Optional[Path] = None

    def instance(self, name: str, a: str, y: str, supply: str) -> str:
        nodes = []
        for p in self.pins:
            if p == "A":
                nodes.append(a)
            elif p == "Y":
                nodes.append(y)
            elif p in ("VPWR", "VPB"):
                nodes.append(supply)
            elif p in ("VGND", "VNB"):
                nodes.append("0")
            else:
                raise BenchError(f"driver {self.cell}: unexpected pin {p}")
        return f"X{name} {' '.join(nodes)} {self.cell}"


@dataclass
class Block:
    """Netlist lines, control (measurement) lines and the transient length one bench block needs."""
    lines: List[str] = field(default_factory=list)
    measures: List[str] = field(default_factory=list)
    tstop_ps: int = 0
    op_measures: List[str] = field(default_factory=list)
    #: 0/1 expressions over measured values that all hold while the block converts (sweep early stop)
    ok_terms: List[str] = field(default_factory=list)
    #: delay variables; in a sweep each must stay within DELAY_FACTOR x its value at the first point
    delay_vars: List[str] = field(default_factory=list)


def _dut_instance(prefix: str, dut: Dut, vddl_rail: str) -> Tuple[List[str], str]:
    """Ammeters (DUT supply pin nodes behind zero-volt sources) and the DUT instance line."""
    lines, nodes, used = [], [], []
    for p in dut.pins:
        if p in SUPPLY_RAIL:
            rail = SUPPLY_RAIL[p]
            if rail == "0":
                nodes.append("0")
                continue
            if rail not in used:
                used.append(rail)
                shared = vddl_rail if rail == "vddl" else rail
                # + terminal on the shared rail: i(V) > 0 is current into the cell
                lines.append(f"V{prefix}_am_{rail} {shared} {prefix}_{rail} 0")
            nodes.append(f"{prefix}_{rail}")
        else:
            nodes.append(_node(prefix, p))
    return lines + [f"X{prefix} {' '.join(nodes)} {dut.cell}"], used


def _pattern(bits: Sequence[int], hold_ps: int, edge_ps: int) -> str:
    """PWL 0/1 pattern, bit k from k*hold_ps (edge edge_ps)."""
    pts = [f"0 {bits[0]}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * hold_ps
            pts.append(f"{t}p {bits[k - 1]} {t + edge_ps}p {bits[k]}")
    return f"PWL({' '.join(pts)})"


def _drive(prefix: str, driver: Driver, pin: str, bits: Sequence[int], supply: str,
           hold_ps: int, edge_ps: int) -> List[str]:
    """An inverter on `supply` drives DUT pin `pin` with `bits` (its input is the inverse)."""
    pat = f"{prefix}_pat_{pin.lower()}"
    din = f"{prefix}_din_{pin.lower()}"
    inv = [1 - b for b in bits]
    return [f"V{pat} {pat} 0 {_pattern(inv, hold_ps, edge_ps)}",
            f"B{din} {din} 0 V = V({supply}) * V({pat})",
            driver.instance(f"{prefix}_drv_{pin.lower()}", din, _node(prefix, pin), supply)]


def _load(prefix: str, out: str, load, driver: Driver) -> List[str]:
    """load: a float (fF) -> capacitor; ('inv', n) -> n driver-cell instances on VDDH.

    n separate instances: ngspice ignores a multiplier `m=` on a subckt instance line (a single
    instance with m=14 loaded the output like one inverter), so none is used."""
    node = _node(prefix, out)
    if isinstance(load, (int, float)):
        return [f"C{prefix}_ld_{out.lower()} {node} 0 {_v(load)}f"]
    kind, n = load
    if kind != "inv":
        raise BenchError(f"unknown load {load!r}")
    return [driver.instance(f"{prefix}_ld_{out.lower()}_{i}", node, f"{prefix}_lo_{out.lower()}_{i}", "vpwr")
            for i in range(n)]


def load_name(load) -> str:
    return f"c{load:g}f" if isinstance(load, (int, float)) else f"{load[1]}{load[0]}"


def transition_block(prefix: str, dut: Dut, driver: Driver, load, hold_ps: int,
                     vddh: float, edge_ps: int = EDGE_PS, vddl_rail: str = "vddl") -> Block:
    """Gray-ordered input steps with levels, settled currents, charges and delays per step.

    Thresholds for VDDL-swing inputs use the control variable `vhalf_l` (VDDL/2), set by the deck.
    """
    vectors = cyclic_gray(len(dut.independent))
    missing = [v for v in vectors if v not in dut.table]
    if missing:
        raise BenchError(f"{dut.cell}: truth table lacks vectors {missing}")
    blk = Block(tstop_ps=len(vectors) * hold_ps)
    blk.lines.append(f"* {dut.label}: {dut.cell}, load {load_name(load)}")
    inst, rails = _dut_instance(prefix, dut, vddl_rail)
    blk.lines += inst
    comp = dut.complements
    # the VDDL-domain input inverters hang on their own ammeter: energy drawn through the inputs
    drv_rail = f"{prefix}_dl"
    blk.lines.append(f"V{prefix}_am_dl {vddl_rail} {drv_rail} 0")
    for i, pin in enumerate(dut.independent):
        supply = "vpwr" if pin in VDDH_INPUTS else drv_rail
        bits = [v[i] for v in vectors]
        blk.lines += _drive(prefix, driver, pin, bits, supply, hold_ps, edge_ps)
        for c, t in comp.items():
            if t == pin:
                blk.lines += _drive(prefix, driver, c, [1 - b for b in bits], supply, hold_ps, edge_ps)
    for out in dut.outputs:
        blk.lines += _load(prefix, out, load, driver)
    m = blk.measures
    vhalf_h = _v(vddh / 2)
    for k, vec in enumerate(vectors):
        bits = "".join(map(str, vec)) or "-"
        t_end = (k + 1) * hold_ps - SAMPLE_BEFORE_END_PS
        for oi, out in enumerate(dut.outputs):
            name = f"{prefix}_l{k}_{oi}"
            m += [f"meas tran {name} find v({_node(prefix, out)}) at={t_end}p",
                  f"echo LEVEL {dut.label} {bits} {out} $&{name}"]
            e = dut.table[vec][out]
            blk.ok_terms.append(f"({name} ge {_v(SWING_HIGH_FRAC * vddh)})" if e == 1
                                else f"({name} le {_v(SWING_LOW_FRAC * vddh)})")
        for rail in rails:
            am = f"v{prefix}_am_{rail}"
            q = f"{prefix}_q{k}_{rail}"
            m += [f"meas tran {q} integ i({am}) from={k * hold_ps}p to={t_end}p",
                  f"echo CHARGE {dut.label} {k} {MEASURED[rail]} $&{q}"]
        m += [f"meas tran {prefix}_q{k}_dl integ i(v{prefix}_am_dl) from={k * hold_ps}p to={t_end}p",
              f"echo CHARGE {dut.label} {k} VDDL_DRV $&{prefix}_q{k}_dl"]
        if k == 0:
            continue
        prev = vectors[k - 1]
        changed = [i for i in range(len(vec)) if vec[i] != prev[i]]
        pin = dut.independent[changed[0]]
        in_half = vhalf_h if pin in VDDH_INPUTS else "$&vhalf_l"
        in_dir = "rise" if vec[changed[0]] else "fall"
        for oi, out in enumerate(dut.outputs):
            before, after = dut.table[prev][out], dut.table[vec][out]
            if before == after or before not in (0, 1) or after not in (0, 1):
                continue
            out_dir = "rise" if after else "fall"
            name = f"{prefix}_d{k}_{oi}"
            m += [f"let {name} = -1",
                  f"meas tran {name} trig v({_node(prefix, pin)}) val={in_half} td={k * hold_ps}p {in_dir}=1 "
                  f"targ v({_node(prefix, out)}) val={vhalf_h} td={k * hold_ps}p {out_dir}=1",
                  f"echo DELAY {dut.label} {k} {out} {out_dir} $&{name}"]
            blk.delay_vars.append(name)
    return blk


def static_block(prefix: str, dut: Dut, driver: Driver, vec: Tuple[int, ...], load=LOAD_FF,
                 label: Optional[str] = None) -> Block:
    """One copy of the DUT with its inputs held at `vec` (over `dut.independent`) through the same
    inverter drivers; the deck's operating point gives the settled (t -> infinity) level of every
    output (`LEVEL`) and the current from each supply (`ISTATIC`), i.e. static contention/leakage."""
    label = label or dut.label
    bits = "".join(map(str, vec)) or "-"
    blk = Block()
    blk.lines.append(f"* {label}: {dut.cell}, static state {bits}")
    inst, rails = _dut_instance(prefix, dut, "vddl")
    blk.lines += inst
    comp = dut.complements
    for i, pin in enumerate(dut.independent):
        supply = "vpwr" if pin in VDDH_INPUTS else "vddl"
        blk.lines += _drive(prefix, driver, pin, [vec[i]], supply, 1, EDGE_PS)
        blk.lines += [l for c, t in comp.items() if t == pin
                      for l in _drive(prefix, driver, c, [1 - vec[i]], supply, 1, EDGE_PS)]
    for out in dut.outputs:
        blk.lines += _load(prefix, out, load, driver)
    m = blk.op_measures
    for oi, out in enumerate(dut.outputs):
        m += [f"let {prefix}_sl{oi} = v({_node(prefix, out)})",
              f"echo LEVEL {label} {bits} {out} $&{prefix}_sl{oi}"]
    for rail in rails:
        m += [f"let {prefix}_si_{rail} = i(v{prefix}_am_{rail})",
              f"echo ISTATIC {label} {bits} {MEASURED[rail]} $&{prefix}_si_{rail}"]
    return blk


def static_blocks(prefix: str, dut: Dut, driver: Driver, label: Optional[str] = None) -> List[Block]:
    """`static_block` for every input state of the DUT (prefixes <prefix>s<k>)."""
    return [static_block(f"{prefix}s{k}", dut, driver, vec, label=label)
            for k, vec in enumerate(gray_vectors(len(dut.independent)))]


def sequencing_block(prefix: str, dut: Dut, driver: Driver, a_value: int, vddh: float, vddl: float,
                     settle_ps: int, ramp_ps: int, off_ps: int, load_ff: float = LOAD_FF) -> Block:
    """Power sequencing: SLEEP high (VDDH driver) throughout, the VDDL-domain inputs held at
    `a_value` from inverters on this block's own VDDL rail, which ramps off and back on:

      0 .. settle: on | ramp down | off for off_ps | ramp up | on for settle_ps

    Measures the output max/min over the whole run after the first settle, and the VDDH current
    max and min over the second half of each phase (`SEQ <label> <what> <value>`)."""
    rail = f"{prefix}_vddlsrc"
    t1 = settle_ps
    t2 = t1 + ramp_ps
    t3 = t2 + off_ps
    t4 = t3 + ramp_ps
    t5 = t4 + settle_ps
    blk = Block(tstop_ps=t5)
    blk.lines.append(f"* {dut.label}: {dut.cell}, power sequencing, VDDL-domain inputs = {a_value}")
    blk.lines.append(f"V{prefix}_src {rail} 0 PWL(0 {_v(vddl)} {t1}p {_v(vddl)} {t2}p 0 {t3}p 0 "
                     f"{t4}p {_v(vddl)} {t5}p {_v(vddl)})")
    inst, rails = _dut_instance(prefix, dut, rail)
    blk.lines += inst
    comp = dut.complements
    for pin in dut.independent:
        if pin in VDDH_INPUTS:
            blk.lines += _drive(prefix, driver, pin, [1], "vpwr", 1, EDGE_PS)
        else:
            blk.lines += _drive(prefix, driver, pin, [a_value], rail, 1, EDGE_PS)
            blk.lines += [l for c, t in comp.items() if t == pin
                          for l in _drive(prefix, driver, c, [1 - a_value], rail, 1, EDGE_PS)]
    for out in dut.outputs:
        blk.lines += _load(prefix, out, load_ff, driver)
    # settled windows: second half of the first on phase, of the off phase and of the final on phase
    half = settle_ps // 2
    windows = {"on_before": (t1 - half, t1), "off": (t2 + off_ps // 2, t3), "on_after": (t4 + half, t5)}
    m = blk.measures
    for oi, out in enumerate(dut.outputs):
        node = _node(prefix, out)
        m += [f"meas tran {prefix}_xmax{oi} max v({node}) from={half}p to={t5}p",
              f"echo SEQ {dut.label} {out}_max $&{prefix}_xmax{oi}",
              f"meas tran {prefix}_xmin{oi} min v({node}) from={half}p to={t5}p",
              f"echo SEQ {dut.label} {out}_min $&{prefix}_xmin{oi}"]
    if "vpwr" in rails:
        am = f"v{prefix}_am_vpwr"
        for w, (a, b) in windows.items():
            m += [f"meas tran {prefix}_ih_{w} max i({am}) from={a}p to={b}p",
                  f"echo SEQ {dut.label} ivpwr_max_{w} $&{prefix}_ih_{w}",
                  f"meas tran {prefix}_il_{w} min i({am}) from={a}p to={b}p",
                  f"echo SEQ {dut.label} ivpwr_min_{w} $&{prefix}_il_{w}"]
        m += [f"meas tran {prefix}_ih_ramp max i({am}) from={t1}p to={t4 + half}p",
              f"echo SEQ {dut.label} ivpwr_max_ramps $&{prefix}_ih_ramp"]
    return blk


def make_deck(blocks: Sequence[Block], corner: str, vddh: float, vddl: float, includes: Sequence[Path],
              title: str, extra_lines: Sequence[str] = (), sweep: Optional[Tuple[float, float, float]] = None,
              pdk_root: Optional[str] = None) -> str:
    """One deck, one model load: shared rails vpwr (VDDH) and vddl, every block, one transient.

    sweep=(start, stop, step) runs the transient once per VDDL value from start down to stop
    (`alter` of the vddl source), printing `VDDL <V>` before that point's results.
    """
    if not blocks:
        raise BenchError("no blocks in the deck")
    lines = [f"* {title}", sim.lib_line(corner, pdk_root)]
    seen = set()
    for inc in includes:
        path = str(Path(inc).resolve())
        if path not in seen:
            seen.add(path)
            lines.append(f".include {path}")
    lines += list(DECK_OPTIONS) + list(extra_lines)
    lines += [f"Vvpwr vpwr 0 DC {_v(vddh)}", f"Vvddl vddl 0 DC {_v(vddl)}"]
    for b in blocks:
        lines += b.lines
    tstop = max(b.tstop_ps for b in blocks)
    measures = [m for b in blocks for m in b.measures]
    op = [m for b in blocks for m in b.op_measures]
    tran = [f"tran {TRAN_STEP_PS}p {tstop}p 0 {TRAN_MAX_STEP_PS}p"] if tstop > 0 else []
    if sweep is None:
        control = [f"let vhalf_l = {_v(vddl / 2)}", f"echo VDDL {_v(vddl)}"]
        control += (["op"] + op if op else []) + tran + measures
    else:
        start, stop, step = sweep
        if op:
            raise BenchError("a sweep deck takes transient blocks only")
        control = ["set sweep_first = 1", f"let vl = {_v(start)}", f"while vl > {_v(stop - step / 2)}",
                   "alter vvddl dc = $&vl", "let vhalf_l = vl / 2"] + tran + ["echo VDDL $&vl"]
        control += measures + _early_stop(blocks) + [f"let vl = vl - {_v(step)}", "end"]
    return "\n".join(lines + [".control"] + control + ["quit", ".endc", ".end", ""])


def _early_stop(blocks: Sequence[Block]) -> List[str]:
    """Sweep control lines: remember each delay at the first point, then stop the sweep at the first
    VDDL where no block converts any more (all full-swing levels and delays <= DELAY_FACTOR x nominal)."""
    lines = ["if $sweep_first eq 1"]
    lines += [f'set nom_{d} = "$&{d}"' for b in blocks for d in b.delay_vars]
    lines += ["end", "set sweep_first = 0"]
    alive = []
    for bi, b in enumerate(blocks):
        terms = b.ok_terms + [f"({d} gt 0) * ({d} le {_v(DELAY_FACTOR)} * $nom_{d})" for d in b.delay_vars]
        lines.append(f"let ok_{bi} = 1")
        lines += [f"let ok_{bi} = ok_{bi} * {t}" for t in terms]
        alive.append(f"ok_{bi}")
    lines += [f"let alive = {' + '.join(alive)}", "echo ALIVE $&alive " + " ".join(f"$&{a}" for a in alive),
              "if alive eq 0", "break", "end"]
    return lines


# ---- running ---------------------------------------------------------------------------------
_FATAL = re.compile(r"(?i)\berror\b|could not find|unknown subckt|no such|singular|timestep too small")
_MEAS_FAIL = re.compile(r"(?i)^\s*(error: measure\s|meas\s.*failed!)")


def fatal_lines(output: str, allow_aborted: bool = False) -> List[str]:
    """Error lines of an ngspice run, except failed measurements (an edge that never came is a
    result: its DELAY stays -1); with allow_aborted also the lines of an aborted transient and
    of the measurements and expressions that then have no vector."""
    prefixes = ("LEVEL", "ISTATIC", "CHARGE", "DELAY", "SEQ", "VDDL", "ALIVE")
    out = [l for l in output.splitlines()
           if _FATAL.search(l) and not _MEAS_FAIL.search(l) and not l.startswith(prefixes)]
    aborted = [l for l in output.splitlines() if re.search(r"(?i)simulation\(s\) aborted|timestep too small", l)]
    if allow_aborted:
        out = [l for l in out if not re.search(r"(?i)timestep too small|no such variable|RHS .* invalid", l)]
    else:
        out += [l for l in aborted if l not in out]
    return out


#: ngspice start-up of the shifting benches: the sign-off settings without `option klu`. With KLU the
#: extracted io-boundary DCVSL transients crawled (bs_dcvsl_xor2_1 tt at 14 ns of 125 ns after 5 min,
#: > 30 min in all) or aborted with "Timestep too small" (bs_dcvsl_nand2_1 sweep at VDDL 1.7 V, the
#: t_lsbuf case deck); the default sparse solver runs the same decks to the end (xor2: < 5 min).
SPICEINIT = "\n".join(l for l in sim.SPICEINIT.splitlines() if l.strip() != "option klu") + "\n"


def run_bench(deck: str, workdir: Path, name: str, timeout: float = 1800, allow_aborted: bool = False) -> str:
    """Write `<name>.spice` (+ .spiceinit) into workdir, run `ngspice -b`, return its output.

    An aborted transient ("Timestep too small") is an error unless allow_aborted (a sweep point
    where the cell no longer switches cleanly can do that; its values then read as not measured)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.spice"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    out = sim.ngspice_job(path.name, workdir, log, timeout, SPICEINIT)
    bad = fatal_lines(out, allow_aborted)
    if bad:
        raise BenchError(f"ngspice reported errors on {path}; log {log}:\n" + "\n".join(bad[:20]))
    if "VDDL" not in out:
        raise BenchError(f"ngspice printed no results for {path}; log {log}")
    return out


def run_benches(jobs: Sequence[Tuple[str, Path, str]], workers: Optional[int] = None) -> List[str]:
    """Run (deck, workdir, name) jobs in parallel (threads around ngspice processes); outputs in order."""
    workers = workers or max(1, min(len(jobs), allowed_cores()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda j: run_bench(*j), jobs))


# ---- parsing ---------------------------------------------------------------------------------
def _num(text: str, line: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"no value in result line {line!r}")


_FIELDS = {"LEVEL": 5, "ISTATIC": 5, "CHARGE": 5, "DELAY": 6, "SEQ": 4}


@dataclass
class BenchResult:
    """Results of one DUT block."""
    levels: Dict[Tuple[int, ...], Dict[str, float]] = field(default_factory=dict)
    istatic: Dict[Tuple[int, ...], Dict[str, float]] = field(default_factory=dict)
    charge: Dict[int, Dict[str, float]] = field(default_factory=dict)
    delays: Dict[Tuple[int, str], Tuple[str, float]] = field(default_factory=dict)
    seq: Dict[str, float] = field(default_factory=dict)


def _bits(text: str) -> Tuple[int, ...]:
    return () if text == "-" else tuple(int(b) for b in text)


def parse_bench(output: str) -> Dict[str, BenchResult]:
    """Result lines of one transient -> {label: BenchResult}."""
    res: Dict[str, BenchResult] = {}
    for line in output.splitlines():
        w = line.split()
        if not w or w[0] not in ("LEVEL", "ISTATIC", "CHARGE", "DELAY", "SEQ"):
            continue
        if len(w) == _FIELDS[w[0]] - 1:
            w.append("nan")  # echo of a value whose measurement had no vector (aborted transient)
        r = res.setdefault(w[1], BenchResult())
        if w[0] == "LEVEL" and len(w) == 5:
            r.levels.setdefault(_bits(w[2]), {})[w[3]] = _num(w[4], line)
        elif w[0] == "ISTATIC" and len(w) == 5:
            r.istatic.setdefault(_bits(w[2]), {})[w[3]] = _num(w[4], line)
        elif w[0] == "CHARGE" and len(w) == 5:
            r.charge.setdefault(int(w[2]), {})[w[3]] = _num(w[4], line)
        elif w[0] == "DELAY" and len(w) == 6:
            r.delays[(int(w[2]), w[3])] = (w[4], _num(w[5], line))
        elif w[0] == "SEQ" and len(w) == 4:
            r.seq[w[2]] = _num(w[3], line)
        else:
            raise BenchError(f"malformed result line {line!r}")
    return res


def parse_sweep(output: str) -> Dict[float, Dict[str, BenchResult]]:
    """A sweep deck's output -> {VDDL: {label: BenchResult}} (split at the `VDDL <V>` lines)."""
    res: Dict[float, Dict[str, BenchResult]] = {}
    chunk: List[str] = []
    vl = None
    for line in output.splitlines() + ["VDDL end"]:
        w = line.split()
        if len(w) == 2 and w[0] == "VDDL":
            if vl is not None:
                res[vl] = parse_bench("\n".join(chunk))
            vl = None if w[1] == "end" else round(_num(w[1], line), 6)
            chunk = []
        else:
            chunk.append(line)
    return res


# ---- checks (failures as text; empty = pass) -------------------------------------------------
def check_swing(r: BenchResult, table, vddh: float, high_frac: float = SWING_HIGH_FRAC,
                low_frac: float = SWING_LOW_FRAC) -> List[str]:
    """Every expected 1 >= high_frac*VDDH and every expected 0 <= low_frac*VDDH."""
    fails = []
    for vec in sorted(table):
        got = r.levels.get(vec)
        if got is None:
            fails.append(f"vector {vec}: not simulated")
            continue
        for pin, e in table[vec].items():
            v = got.get(pin)
            if v is None or math.isnan(v):
                fails.append(f"vector {vec} {pin}: not measured")
            elif e == 1 and v < high_frac * vddh:
                fails.append(f"vector {vec} {pin}: high {v:.3f} V < {high_frac * vddh:.3f} V")
            elif e == 0 and v > low_frac * vddh:
                fails.append(f"vector {vec} {pin}: low {v:.3f} V > {low_frac * vddh:.3f} V")
            elif e not in (0, 1):
                fails.append(f"vector {vec} {pin}: expected value {e!r} is not 0/1")
    return fails


def check_contention(r: BenchResult, limit_a: float, supply: str = "VPWR") -> List[str]:
    """The settled current from `supply` in every input state is at most limit_a (A)."""
    if not r.istatic:
        return ["no settled current measured"]
    fails = []
    for vec, cur in sorted(r.istatic.items()):
        i = cur.get(supply)
        if i is None:
            fails.append(f"state {vec}: no {supply} current")
        elif abs(i) > limit_a:
            fails.append(f"state {vec}: {supply} current {i:.3e} A > limit {limit_a:.1e} A")
    return fails


def worst_static(r: BenchResult, supply: str = "VPWR") -> float:
    """Largest settled |current| from `supply` over all states (A)."""
    return max((abs(c[supply]) for c in r.istatic.values() if supply in c), default=float("nan"))


def delays(r: BenchResult) -> Dict[str, float]:
    """Worst rise and fall delay over all steps (s); -1 if an expected edge never came."""
    out: Dict[str, float] = {}
    for (_, _), (d, t) in r.delays.items():
        if t < 0:
            out[d] = -1.0
        elif out.get(d, 0.0) >= 0:
            out[d] = max(out.get(d, 0.0), t)
    return out


def converts(r: BenchResult, nominal: BenchResult, table, vddh: float,
             factor: float = DELAY_FACTOR) -> bool:
    """At one VDDL: full swing, every expected edge came, each within factor x its nominal delay."""
    if check_swing(r, table, vddh):
        return False
    if not nominal.delays:
        return False
    for key, (_, d_nom) in nominal.delays.items():
        got = r.delays.get(key)
        if got is None or not got[1] > 0 or not d_nom > 0 or not got[1] <= factor * d_nom:
            return False
    return True


def min_vddl(sweep: Dict[float, Dict[str, BenchResult]], label: str, table, vddh: float,
             nominal_vddl: float, factor: float = DELAY_FACTOR) -> Optional[float]:
    """Lowest VDDL of the sweep down to which (every point from nominal down) the cell converts
    within factor x its nominal delay; None if it fails already at the nominal VDDL."""
    nom = sweep.get(round(nominal_vddl, 6), {}).get(label)
    if nom is None:
        raise BenchError(f"{label}: no result at nominal VDDL {nominal_vddl}")
    best = None
    for vl in sorted(sweep, reverse=True):
        if vl > nominal_vddl + 1e-9:
            continue
        r = sweep[vl].get(label)
        if r is None or not converts(r, nom, table, vddh, factor):
            break
        best = vl
    return best


def check_sequencing(r: BenchResult, output: str, value: int, vddh: float, limit_a: float) -> List[str]:
    """Isolated output held at `value` (within the swing fractions) all through the VDDL ramps,
    and the VDDH current in every settled phase (on, off, on again) within limit_a."""
    fails = []
    hi, lo = r.seq.get(f"{output}_max"), r.seq.get(f"{output}_min")
    if hi is None or lo is None:
        return [f"{output} not measured"]
    if value == 0 and hi > SWING_LOW_FRAC * vddh:
        fails.append(f"{output} rose to {hi:.3f} V (> {SWING_LOW_FRAC * vddh:.3f} V) while isolated")
    if value == 1 and lo < SWING_HIGH_FRAC * vddh:
        fails.append(f"{output} fell to {lo:.3f} V (< {SWING_HIGH_FRAC * vddh:.3f} V) while isolated")
    phases = [k for k in r.seq if k.startswith(("ivpwr_max_", "ivpwr_min_")) and not k.endswith("_ramps")]
    if len(phases) < 6:
        fails.append("VDDH current not measured in every phase")
    for k in sorted(phases):
        if abs(r.seq[k]) > limit_a:
            fails.append(f"{k[len('ivpwr_max_'):]}: VDDH current {r.seq[k]:.3e} A, |I| > limit {limit_a:.1e} A")
    return fails


# ---- the proof decks of one config and corner (pure) ------------------------------------------
#: options of every deck: Gear integration. With the default trapezoidal rule the io-boundary decks
#: (25 ns steps) aborted with "Timestep too small" or ran > 15 min; with Gear they take ~1 min.
DECK_OPTIONS = (".option method=gear",)
#: ngspice options of the operating-point deck (more gmin steps and DC iterations, see static_deck)
STATIC_OPTIONS = (".option gminsteps=100 itl1=300",)
#: the sweep holds each vector this fraction of HOLD_PS (levels are sampled at the end of the step,
#: so the step must leave room for 2x the nominal delay plus the tail to 95 %)
SWEEP_HOLD_FRAC = 1.0
#: loads of the full-swing proof: 21 fF and 14 bs_inv_1 inputs
SWING_LOADS = (LOAD_FF, ("inv", FANOUT_INVS))
#: power-sequencing timing (ps): ramp time of VDDL and time spent with VDDL off
SEQ_RAMP_PS = 1000
SEQ_OFF_PS = {"core-boundary": 10000, "io-boundary": 20000}


def has_isolation(dut: Dut) -> bool:
    """A DUT with a VDDH-domain isolation input (SLEEP)."""
    return any(p in VDDH_INPUTS for p in dut.independent)


def iso_value(dut: Dut, output: str) -> Optional[int]:
    """The output value the truth table gives whenever isolation is asserted (None if it varies)."""
    k = [i for i, p in enumerate(dut.independent) if p in VDDH_INPUTS][0]
    vals = {outs[output] for vec, outs in dut.table.items() if vec[k] == 1}
    return vals.pop() if len(vals) == 1 else None


def swing_deck(duts: Sequence[Dut], driver: Driver, includes: Sequence[Path], config: str, corner: str,
               vddh: float, vddl: float, loads=SWING_LOADS, extra_lines: Sequence[str] = (),
               pdk_root: Optional[str] = None) -> str:
    """Transient deck: every DUT with every load (labels `<label>/<load>`), plus a power-sequencing
    block (labels `<label>/seq<A>`, A = 0 and 1) for every DUT with an isolation input."""
    blocks = []
    for i, d in enumerate(duts):
        for j, load in enumerate(loads):
            dd = Dut(d.cell, d.pins, d.inputs, d.outputs, d.table, f"{d.label}/{load_name(load)}")
            blocks.append(transition_block(f"t{i}_{j}", dd, driver, load, HOLD_PS[config], vddh))
        if has_isolation(d):
            for a in (0, 1):
                dd = Dut(d.cell, d.pins, d.inputs, d.outputs, d.table, f"{d.label}/seq{a}")
                blocks.append(sequencing_block(f"q{i}_{a}", dd, driver, a, vddh, vddl, HOLD_PS[config],
                                               SEQ_RAMP_PS, SEQ_OFF_PS[config]))
    return make_deck(blocks, corner, vddh, vddl, includes, f"full swing + sequencing, {config} {corner}",
                     extra_lines, pdk_root=pdk_root)


def static_deck(duts: Sequence[Dut], driver: Driver, includes: Sequence[Path], config: str, corner: str,
                vddh: float, vddl: float, extra_lines: Sequence[str] = (), pdk_root: Optional[str] = None) -> str:
    """Operating-point deck: one copy of every DUT per input state (labels `<label>/static`).
    Kept apart from the transients: one deck holding both made ngspice's operating point fail gmin
    stepping and the transient 6x slower. Even alone, several bistable copies can defeat the default
    gmin/source stepping (io-boundary bs_lsbufiso_1, 3 states): STATIC_OPTIONS gives spice3 gmin
    stepping more steps and iterations, which converges; a failed operating point is an error."""
    blocks = [b for i, d in enumerate(duts) for b in static_blocks(f"s{i}_", d, driver, f"{d.label}/static")]
    return make_deck(blocks, corner, vddh, vddl, includes, f"static currents, {config} {corner}",
                     list(STATIC_OPTIONS) + list(extra_lines), pdk_root=pdk_root)


def sweep_deck(duts: Sequence[Dut], driver: Driver, includes: Sequence[Path], config: str, corner: str,
               vddh: float, vddl: float, extra_lines: Sequence[str] = (), pdk_root: Optional[str] = None) -> str:
    """Minimum-VDDL deck: every DUT with the 21 fF load, transient repeated from nominal VDDL down to
    SWEEP_FLOOR_V[config] in SWEEP_STEP_V steps (labels `<label>`)."""
    hold = int(HOLD_PS[config] * SWEEP_HOLD_FRAC)
    blocks = [transition_block(f"w{i}", d, driver, LOAD_FF, hold, vddh) for i, d in enumerate(duts)]
    return make_deck(blocks, corner, vddh, vddl, includes, f"minimum VDDL sweep, {config} {corner}",
                     extra_lines, sweep=(vddl, SWEEP_FLOOR_V[config], SWEEP_STEP_V), pdk_root=pdk_root)


@dataclass
class CellVerdict:
    """Proof results of one DUT at one config/corner: failures per proof and the numbers."""
    label: str
    fails: Dict[str, List[str]] = field(default_factory=dict)
    numbers: Dict[str, float] = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not any(self.fails.values())


def judge(duts: Sequence[Dut], swing_out: str, static_out: str, config: str, vddh: float) -> Dict[str, CellVerdict]:
    """Apply the full-swing, contention and sequencing checks to the outputs of the two decks."""
    res = parse_bench(swing_out)
    res.update(parse_bench(static_out))
    limit = CONTENTION_LIMIT_A[config]
    out = {}
    for d in duts:
        v = CellVerdict(d.label)
        for load in SWING_LOADS:
            r = res.get(f"{d.label}/{load_name(load)}", BenchResult())
            v.fails[f"swing/{load_name(load)}"] = check_swing(r, d.table, vddh)
            for direction, t in delays(r).items():
                v.numbers[f"t{direction}_{load_name(load)}_ps"] = t * 1e12
            if r.levels:
                v.numbers[f"vhigh_min_{load_name(load)}"] = min(
                    (lv for vec, o in r.levels.items() for p, lv in o.items() if d.table[vec][p] == 1), default=float("nan"))
                v.numbers[f"vlow_max_{load_name(load)}"] = max(
                    (lv for vec, o in r.levels.items() for p, lv in o.items() if d.table[vec][p] == 0), default=float("nan"))
        st = res.get(f"{d.label}/static", BenchResult())
        v.fails["static_levels"] = check_swing(st, d.table, vddh)
        v.fails["contention"] = check_contention(st, limit)
        v.numbers["istatic_vpwr_max_A"] = worst_static(st, "VPWR")
        if any(p in d.pins for p in ("VDDL", "LOWLVPWR")):
            v.numbers["istatic_vddl_max_A"] = worst_static(st, "VDDL")
        if has_isolation(d):
            for o in d.outputs:
                val = iso_value(d, o)
                if val is None:
                    v.fails["sequencing"] = [f"{o}: the truth table gives no single isolated value"]
                    continue
                for a in (0, 1):
                    r = res.get(f"{d.label}/seq{a}", BenchResult())
                    v.fails.setdefault("sequencing", [])
                    v.fails["sequencing"] += [f"A={a}: {f}" for f in check_sequencing(r, o, val, vddh, limit)]
                    v.numbers[f"seq{a}_{o}_max_V"] = r.seq.get(f"{o}_max", float("nan"))
                    v.numbers[f"seq{a}_ivpwr_max_A"] = max(
                        (abs(x) for k, x in r.seq.items()
                         if k.startswith(("ivpwr_max_", "ivpwr_min_")) and not k.endswith("_ramps")),
                        default=float("nan"))
                    v.numbers[f"seq{a}_ivpwr_ramp_peak_A"] = r.seq.get("ivpwr_max_ramps", float("nan"))
        out[d.label] = v
    return out


def sweep_min_vddl(duts: Sequence[Dut], sweep_out: str, vddh: float, vddl: float,
                   floor: float) -> Dict[str, Optional[float]]:
    """{label: minimum VDDL (V) or None} from a sweep deck's output.

    The deck stops early once no cell converts; a cell still converting at the last point would
    only have an upper bound, which is an error unless that point is the sweep floor (V)."""
    sw = parse_sweep(sweep_out)
    out = {d.label: min_vddl(sw, d.label, d.table, vddh, vddl) for d in duts}
    lowest = min(sw) if sw else None
    cut = [k for k, v in out.items() if v is not None and v == lowest and lowest > floor + SWEEP_STEP_V / 2]
    if cut:
        raise BenchError(f"sweep stopped at {lowest} V while {cut} still converted")
    return out


# ---- preparing the jobs (extraction of our cells; needs Magic and Icarus) --------------------
def driver_from_netlist(netlist: Path, cell: str = "bs_inv_1") -> Driver:
    """The input-driver/load inverter from its extracted netlist."""
    return Driver(cell, sim.subckt_pins(Path(netlist).read_text(), cell), Path(netlist))


def registry_duts(config: str, workdir: Path, names: Optional[Sequence[str]] = None,
                  skipped: Optional[List[str]] = None) -> Tuple[Driver, List[Dut]]:
    """Extract (R+C) bs_inv_1 and every combinational level-converting cell of the registry for
    `config`; the truth tables come from the cells' Verilog models (Icarus). A cell whose model
    leaves an output undefined for some input vector holds state (a flip-flop: its own clocked
    sign-off covers it); it is left out and its name appended to `skipped`."""
    from .. import rules
    from ..cells import CELLS, build
    from .extract import extract_rc
    from .verilog_model import truth_table
    from .views import views

    ruleset = rules.config(config)
    workdir = Path(workdir)
    inv_gds = build("bs_inv_1", ruleset).write_gds(workdir / "bs_inv_1.gds")
    driver = driver_from_netlist(extract_rc(inv_gds, "bs_inv_1", workdir))
    duts = []
    for name in (names if names is not None else level_converting_cells(config)):
        v = views(name, config)
        gds = build(name, ruleset).write_gds(workdir / f"{name}.gds")
        net = extract_rc(gds, name, workdir)
        pins = sim.subckt_pins(net.read_text(), name)
        table = truth_table(v.verilog_path, name, list(v.inputs), list(v.outputs), workdir / "iverilog")
        indep = [p for p in v.inputs if not (p.endswith("_N") and p[:-2] in v.inputs)]
        # differential cells: only vectors with A_N = !A are legal (the model may give x elsewhere)
        table = table_over_independent(table, list(v.inputs), indep)
        if any(x not in (0, 1) for outs in table.values() for x in outs.values()):
            if skipped is not None:
                skipped.append(name)
            continue
        duts.append(Dut(name, pins, list(v.inputs), list(v.outputs), table, name, net))
    return driver, duts


def level_converting_cells(config: str) -> List[str]:
    """Registry cells with a VDDL pin or a differential input pair, by their hand-written views."""
    from .views import registry_views
    return [v.name for v in registry_views(config) if is_level_converting(v.subckt.pins, v.inputs)]


# ---- the kit's level shifters (comparison bench) -------------------------------------------
KIT_LIB = "sky130_fd_sc_hd"


def kit_subckt(text: str, name: str) -> str:
    """The `.subckt name ... .ends` block of a SPICE text (kit netlists have no `+` lines)."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text, re.S | re.M | re.I)
    if not m:
        raise BenchError(f".subckt {name} not found")
    return m.group(0)


def subckt_nets(block: str) -> Dict[str, List[str]]:
    """{net: [device names]} of the device lines (X...) of one subckt block."""
    nets: Dict[str, List[str]] = {}
    for line in block.splitlines():
        w = line.split()
        if w and w[0][0] in "Xx":
            plain = [x for x in w[1:] if "=" not in x][:-1]  # terminals, model name dropped
            for n in plain:
                nets.setdefault(n, []).append(w[0])
    return nets


def internal_only_nets(block: str) -> List[str]:
    """Nets of a subckt that are no pin."""
    pins = set(block.splitlines()[0].split()[2:])
    return sorted(n for n in subckt_nets(block) if n not in pins)


def tie_net(block: str, net: str, to: str, new_name: str) -> str:
    """A copy of the subckt text named `new_name`, net `net` renamed to the pin `to` (whole words)."""
    header = block.splitlines()[0].split()
    if to not in header[2:]:
        raise BenchError(f"{to} is not a pin of {header[1]}")
    word = rf"(?<!\S){re.escape(net)}(?!\S)"
    if not re.search(word, block):
        raise BenchError(f"net {net} not in {header[1]}")
    body = re.sub(word, to, block)
    return re.sub(rf"^(\.subckt\s+){re.escape(header[1])}(?!\S)", rf"\g<1>{new_name}", body, count=1,
                  flags=re.M | re.I)


def lef_size(lef_text: str, macro: str) -> Tuple[float, float]:
    """(width, height) in um from `SIZE w BY h` of MACRO `macro`."""
    m = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", lef_text, re.S | re.M)
    if not m:
        raise BenchError(f"MACRO {macro} not in LEF")
    size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1))
    if not size:
        raise BenchError(f"MACRO {macro} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def transition_energy(r: BenchResult, supply: str, volts: float) -> Dict[str, float]:
    """Energy (J) drawn from `supply` during the rising (step 1) and falling (step 2) output
    transition of a buffer bench (vectors 0, 1, 0), and their mean (half a full cycle)."""
    rise = r.charge.get(1, {}).get(supply, float("nan")) * volts
    fall = r.charge.get(2, {}).get(supply, float("nan")) * volts
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
