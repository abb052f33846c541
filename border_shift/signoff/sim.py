"""Behavioural sign-off in ngspice: truth tables, tie levels, supply leakage and decap capacitance.

Three separate layers:
  * deck builders (`make_truth_table_deck`, `make_dc_deck`, `make_decap_deck`, ..._multi) -> deck text
  * `run_deck` runs one `ngspice -b` job
  * parsers / checks (`parse_levels`, `parse_dc`, `parse_decap`, `check_*`) are pure functions.

Netlists are Magic ext2spice output: w/l/ad/... in um without unit suffix. The combined sky130 lib sets
`.option scale=1.0u` (models_global.spice), so no scale option and no 'u' suffix is ever written here.
Every deck writes result lines through `echo`, one per value:
  `LEVEL <cell> <input bits or -> <pin> <volts>`, `ILEAK <cell> <supply> <amps>`, `CAP <cell> <farads>`.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from .tools import SignoffError, pdk_root, require_tool, run_job

# ---- logic thresholds and limits -------------------------------------------------------------
#: an output counts as logic 1 if V >= HIGH_FRAC * VDDH
HIGH_FRAC = 0.9
#: an output counts as logic 0 if V <= LOW_FRAC * VDDH
LOW_FRAC = 0.1
#: maximum static supply current of a fill/tap/decap/tie cell at DC, per supply (A) = 1 nA
LEAKAGE_LIMIT_A = 1e-9
#: AC frequency used to measure decap capacitance (Hz): C = Im(I) / (2 pi f) with a 1 V AC source
DECAP_FREQ_HZ = 1e6

# ---- timing of truth-table vectors ------------------------------------------------------------
#: time each input vector is held before its outputs are sampled (ps)
SETTLE_PS = 2000
#: input edge time (ps)
EDGE_PS = 50
#: outputs are sampled this long before the next vector starts (ps)
SAMPLE_BEFORE_END_PS = 10
#: transient max step (ps)
TRAN_STEP_PS = 10
#: default load on every output (fF)
LOAD_FF = 5.0

CORNERS = ("tt", "ss")


#: supply pins -> which rail they are tied to; VPB follows VPWR and VNB follows VGND
SUPPLY_RAIL = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", "VDDL": "vddl"}

#: one thread per ngspice process (the jobs themselves fill the cores): this OpenMP build runs
#: `num_threads` threads whatever OMP_NUM_THREADS says; two processes of 2 threads on 2 cores spun
#: 8x the CPU time (150 s instead of 15 s per deck).
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\noption klu\nset num_threads=1\n"


class SimError(SignoffError):
    """ngspice could not run the deck or its output is incomplete."""


# ---- small helpers ---------------------------------------------------------------------------
def _pdk_root() -> str:
    return str(pdk_root())


def lib_line(corner: str, pdk_root: Optional[str] = None) -> str:
    """`.lib` line of the combined sky130 model lib for `corner`."""
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown corner {corner}")
    root = pdk_root or _pdk_root()
    return f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}"


def subckt_pins(netlist_text: str, cell: str) -> List[str]:
    """Pin order of `.subckt cell` in a SPICE text (handles `+` continuation lines)."""
    lines = netlist_text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            pins = words[2:]
            for cont in lines[i + 1:]:
                if not cont.startswith("+"):
                    break
                pins += cont[1:].split()
            return [p for p in pins if "=" not in p]
    raise SimError(f".subckt {cell} not found")


def netlist_models(netlist_text: str) -> set:
    """Device model names used by X-lines of a netlist (e.g. to check HV vs LV devices)."""
    models = set()
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            if plain and plain[-1].startswith("sky130_fd_pr__"):
                models.add(plain[-1])
    return models


def _node(prefix: str, pin: str) -> str:
    return f"{prefix}_{re.sub(r'[^A-Za-z0-9_]', '_', pin).lower()}"


def _fmt_v(v: float) -> str:
    return f"{v:.6g}"


@dataclass
class CellJob:
    """One cell in a deck: extracted netlist, its subckt pin order and (for truth tables) the table.

    `table` is {input tuple (order of `inputs`): {output: 0/1}}; `inputs` defaults to the table's
    non-supply pins in `pins_order` order that are not outputs.
    """
    netlist: Path
    cell: str
    pins_order: Sequence[str]
    table: Dict[Tuple[int, ...], Dict[str, object]] = field(default_factory=dict)
    inputs: Optional[Sequence[str]] = None

    @property
    def outputs(self) -> List[str]:
        first = next(iter(self.table.values()), {})
        return list(first.keys())

    def input_pins(self) -> List[str]:
        if self.inputs is not None:
            return list(self.inputs)
        outs = set(self.outputs)
        return [p for p in self.pins_order if p not in SUPPLY_RAIL and p not in outs]


def _supplies(prefix: str, vddh: float, vddl: Optional[float], ac: bool = False) -> List[str]:
    """Per-cell supply sources so each cell's supply current is separate."""
    acs = " AC 1" if ac else ""
    lines = [f"V{prefix}_vpwr {prefix}_vpwr 0 DC {_fmt_v(vddh)}{acs}",
             f"V{prefix}_vgnd {prefix}_vgnd 0 DC 0"]
    if vddl is not None:
        lines.append(f"V{prefix}_vddl {prefix}_vddl 0 DC {_fmt_v(vddl)}")
    return lines


def _instance(prefix: str, job: CellJob, vddl: Optional[float]) -> str:
    nodes = []
    for p in job.pins_order:
        if p in SUPPLY_RAIL:
            if p == "VDDL" and vddl is None:
                raise SimError(f"{job.cell} has a VDDL pin but no vddl was given")
            nodes.append(f"{prefix}_{SUPPLY_RAIL[p]}")
        else:
            nodes.append(_node(prefix, p))
    return f"X{prefix} {' '.join(nodes)} {job.cell}"


def _header(title: str, jobs: Sequence[CellJob], corner: str, pdk_root: Optional[str]) -> List[str]:
    lines = [f"* {title}", lib_line(corner, pdk_root)]
    seen = set()
    for job in jobs:
        path = str(Path(job.netlist).resolve())
        if path not in seen:
            seen.add(path)
            lines.append(f".include {path}")
    return lines


# ---- truth table -----------------------------------------------------------------------------
def make_truth_table_deck_multi(jobs: Sequence[CellJob], corner: str, vddh: float,
                                vddl: Optional[float] = None, load_ff: float = LOAD_FF,
                                settle_ps: int = SETTLE_PS, edge_ps: int = EDGE_PS,
                                input_swing: Optional[float] = None,
                                pdk_root: Optional[str] = None) -> str:
    """One transient deck (one model load) stepping every cell through all its input vectors.

    Vector k is applied at k*settle_ps (edge edge_ps) and sampled SAMPLE_BEFORE_END_PS before
    (k+1)*settle_ps. Inputs swing 0..input_swing (default VDDH). Each output has load_ff to ground.
    """
    swing = vddh if input_swing is None else input_swing
    lines = _header(f"truth tables, corner {corner}, VDDH {vddh} V", jobs, corner, pdk_root)
    control = []
    nvec_max = 1
    for ci, job in enumerate(jobs):
        prefix = f"c{ci}"
        inputs = job.input_pins()
        outputs = job.outputs
        if not outputs:
            raise SimError(f"{job.cell}: empty truth table")
        for p in list(inputs) + outputs:
            if p not in job.pins_order:
                raise SimError(f"{job.cell}: pin {p} not in subckt pins {list(job.pins_order)}")
        extra = [p for p in job.pins_order if p not in SUPPLY_RAIL and p not in inputs and p not in outputs]
        if extra:
            raise SimError(f"{job.cell}: pins {extra} are neither inputs, outputs nor supplies")
        vectors = sorted(job.table)
        if any(len(v) != len(inputs) for v in vectors):
            raise SimError(f"{job.cell}: table keys do not match inputs {inputs}")
        nvec_max = max(nvec_max, len(vectors))
        lines.append(f"* cell {job.cell} as {prefix}")
        lines += _supplies(prefix, vddh, vddl)
        lines.append(_instance(prefix, job, vddl))
        for ii, pin in enumerate(inputs):
            pts = []
            prev = None
            for k, vec in enumerate(vectors):
                val = swing * vec[ii]
                t0 = k * settle_ps
                if prev is None:
                    pts.append(f"0 {_fmt_v(val)}")
                elif val != prev:
                    pts.append(f"{t0}p {_fmt_v(prev)} {t0 + edge_ps}p {_fmt_v(val)}")
                prev = val
            lines.append(f"V{prefix}_in_{ii} {_node(prefix, pin)} 0 PWL({' '.join(pts)})")
        for oi, pin in enumerate(outputs):
            lines.append(f"C{prefix}_load_{oi} {_node(prefix, pin)} 0 {_fmt_v(load_ff)}f")
        for k, vec in enumerate(vectors):
            t = (k + 1) * settle_ps - SAMPLE_BEFORE_END_PS
            bits = "".join(str(b) for b in vec) or "-"
            for oi, pin in enumerate(outputs):
                name = f"m{ci}_{k}_{oi}"
                control.append(f"meas tran {name} find v({_node(prefix, pin)}) at={t}p")
                control.append(f"echo LEVEL {job.cell} {bits} {pin} $&{name}")
    tstop = nvec_max * settle_ps
    lines += [".control", f"tran {TRAN_STEP_PS}p {tstop}p"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def make_truth_table_deck(extracted_netlist: Path, cell: str, pins_order: Sequence[str], table,
                          corner: str, vddh: float, vddl: Optional[float] = None,
                          load_ff: float = LOAD_FF, settle_ps: int = SETTLE_PS,
                          inputs: Optional[Sequence[str]] = None,
                          input_swing: Optional[float] = None, pdk_root: Optional[str] = None) -> str:
    """Single-cell form of `make_truth_table_deck_multi`."""
    job = CellJob(Path(extracted_netlist), cell, list(pins_order), dict(table), inputs)
    return make_truth_table_deck_multi([job], corner, vddh, vddl, load_ff, settle_ps,
                                       input_swing=input_swing, pdk_root=pdk_root)


_LEVEL = re.compile(r"^LEVEL\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_ILEAK = re.compile(r"^ILEAK\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_CAP = re.compile(r"^CAP\s+(\S+)\s+(\S+)\s*$")


def _float(text: str, line: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise SimError(f"no value in result line {line!r} (measurement failed?)")


def parse_levels(output: str) -> Dict[str, Dict[Tuple[int, ...], Dict[str, float]]]:
    """`LEVEL` lines -> {cell: {input tuple: {pin: volts}}} (tie cells have the key ())."""
    res: Dict[str, Dict[Tuple[int, ...], Dict[str, float]]] = {}
    for line in output.splitlines():
        m = _LEVEL.match(line.strip())
        if m:
            cell, bits, pin, val = m.groups()
            key = () if bits == "-" else tuple(int(b) for b in bits)
            res.setdefault(cell, {}).setdefault(key, {})[pin] = _float(val, line)
    return res


def logic_value(volts: float, vddh: float):
    """0 / 1 by the HIGH_FRAC / LOW_FRAC thresholds, else None (undefined level)."""
    if volts >= HIGH_FRAC * vddh:
        return 1
    if volts <= LOW_FRAC * vddh:
        return 0
    return None


def differential_pairs(inputs: Sequence[str]) -> List[Tuple[str, str]]:
    """True/complement input pairs (P, P_N) among `inputs`, recognised by name (DCVSL-style cells)."""
    names = set(inputs)
    return [(p, f"{p}_N") for p in inputs if not p.endswith("_N") and f"{p}_N" in names]


def complementary_vectors(table, inputs: Sequence[str]):
    """The rows of a truth table whose differential pairs are complementary (P != P_N).

    A differential cell is only defined for such vectors (its model gives x otherwise), so only these
    are applied and compared. Without pairs the table is returned unchanged.
    """
    pairs = differential_pairs(inputs)
    if not pairs:
        return dict(table)
    idx = [(list(inputs).index(p), list(inputs).index(n)) for p, n in pairs]
    return {vec: out for vec, out in table.items() if all(vec[i] != vec[j] for i, j in idx)}


def check_truth_table(levels: Dict[Tuple[int, ...], Dict[str, float]], table, vddh: float) -> List[str]:
    """Failures (empty = pass) of one cell's simulated levels against its expected table.

    An expected 'x'/'z' in the table is a failure too: our cells must define every output.
    """
    fails = []
    for vec in sorted(table):
        exp = table[vec]
        got = levels.get(vec)
        if got is None:
            fails.append(f"vector {vec}: not simulated")
            continue
        for pin, e in exp.items():
            if pin not in got:
                fails.append(f"vector {vec} {pin}: not measured")
                continue
            v = got[pin]
            lv = logic_value(v, vddh)
            if e not in (0, 1):
                fails.append(f"vector {vec} {pin}: model gives {e!r}")
            elif lv != e:
                fails.append(f"vector {vec} {pin}: expected {e}, got {v:.3f} V "
                             f"(thresholds {LOW_FRAC * vddh:.3f}/{HIGH_FRAC * vddh:.3f} V)")
    extra = set(levels) - set(table)
    if extra:
        fails.append(f"vectors simulated but not expected: {sorted(extra)}")
    return fails


# ---- DC: tie levels and supply leakage ---------------------------------------------------------
def make_dc_deck_multi(jobs: Sequence[CellJob], corner: str, vddh: float,
                       vddl: Optional[float] = None, load_ff: float = LOAD_FF,
                       pdk_root: Optional[str] = None) -> str:
    """Operating point of cells without inputs (tie, fill, tap, decap).

    Prints the level of every non-supply pin (`LEVEL <cell> - <pin> V`) and the DC current drawn
    from each supply source (`ILEAK <cell> VPWR|VDDL A`, positive = into the cell).
    """
    lines = _header(f"DC levels and leakage, corner {corner}, VDDH {vddh} V", jobs, corner, pdk_root)
    control = ["op"]
    for ci, job in enumerate(jobs):
        prefix = f"c{ci}"
        lines.append(f"* cell {job.cell} as {prefix}")
        lines += _supplies(prefix, vddh, vddl)
        lines.append(_instance(prefix, job, vddl))
        for pi, pin in enumerate(p for p in job.pins_order if p not in SUPPLY_RAIL):
            lines.append(f"C{prefix}_load_{pi} {_node(prefix, pin)} 0 {_fmt_v(load_ff)}f")
            control.append(f"let l{ci}_{pi} = v({_node(prefix, pin)})")
            control.append(f"echo LEVEL {job.cell} - {pin} $&l{ci}_{pi}")
        supplies = ["VPWR"] + (["VDDL"] if "VDDL" in job.pins_order else [])
        for s in supplies:
            src = f"v{prefix}_{SUPPLY_RAIL[s]}"
            control.append(f"let i{ci}_{s.lower()} = -i({src})")
            control.append(f"echo ILEAK {job.cell} {s} $&i{ci}_{s.lower()}")
    lines += [".control"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def make_dc_deck(extracted_netlist: Path, cell: str, pins_order: Sequence[str], corner: str,
                 vddh: float, vddl: Optional[float] = None, pdk_root: Optional[str] = None) -> str:
    """Single-cell form of `make_dc_deck_multi`."""
    return make_dc_deck_multi([CellJob(Path(extracted_netlist), cell, list(pins_order))],
                              corner, vddh, vddl, pdk_root=pdk_root)


def parse_leakage(output: str) -> Dict[str, Dict[str, float]]:
    """`ILEAK` lines -> {cell: {supply: amps}}."""
    res: Dict[str, Dict[str, float]] = {}
    for line in output.splitlines():
        m = _ILEAK.match(line.strip())
        if m:
            res.setdefault(m.group(1), {})[m.group(2)] = _float(m.group(3), line)
    return res


def parse_dc(output: str) -> Dict[str, dict]:
    """{cell: {'levels': {pin: V}, 'ileak': {supply: A}}} from a DC deck's output."""
    res: Dict[str, dict] = {}
    for cell, vecs in parse_levels(output).items():
        res.setdefault(cell, {"levels": {}, "ileak": {}})["levels"] = dict(vecs.get((), {}))
    for cell, cur in parse_leakage(output).items():
        res.setdefault(cell, {"levels": {}, "ileak": {}})["ileak"] = cur
    return res


def check_leakage(ileak: Dict[str, float], limit_a: float = LEAKAGE_LIMIT_A) -> List[str]:
    """Failures if any supply draws more than limit_a (A) at DC, or nothing was measured."""
    if not ileak:
        return ["no supply current measured"]
    return [f"{s}: static current {i:.3e} A exceeds {limit_a:.1e} A"
            for s, i in sorted(ileak.items()) if abs(i) > limit_a]


# ---- decap capacitance -----------------------------------------------------------------------
def make_decap_deck_multi(jobs: Sequence[CellJob], corner: str, vddh: float,
                          freq_hz: float = DECAP_FREQ_HZ, pdk_root: Optional[str] = None) -> str:
    """DC leakage (`ILEAK`) plus AC capacitance VPWR-VGND (`CAP <cell> F`) at freq_hz, VPWR biased at VDDH."""
    lines = _header(f"decap C and leakage, corner {corner}, VDDH {vddh} V", jobs, corner, pdk_root)
    control = ["op"]
    ac = [f"ac lin 1 {freq_hz:g} {freq_hz:g}"]
    for ci, job in enumerate(jobs):
        prefix = f"c{ci}"
        others = [p for p in job.pins_order if p not in SUPPLY_RAIL]
        if others:
            raise SimError(f"{job.cell}: decap deck expects supply pins only, got {others}")
        lines.append(f"* cell {job.cell} as {prefix}")
        lines += _supplies(prefix, vddh, None, ac=True)
        lines.append(_instance(prefix, job, None))
        control.append(f"let i{ci} = -i(v{prefix}_vpwr)")
        control.append(f"echo ILEAK {job.cell} VPWR $&i{ci}")
        ac.append(f"let c{ci} = abs(imag(i(v{prefix}_vpwr))) / (2 * pi * {freq_hz:g})")
        ac.append(f"echo CAP {job.cell} $&c{ci}")
    lines += [".control"] + control + ac + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def make_decap_deck(extracted_netlist: Path, cell: str, pins_order: Sequence[str], corner: str,
                    vddh: float, freq_hz: float = DECAP_FREQ_HZ, pdk_root: Optional[str] = None) -> str:
    """Single-cell form of `make_decap_deck_multi`."""
    return make_decap_deck_multi([CellJob(Path(extracted_netlist), cell, list(pins_order))],
                                 corner, vddh, freq_hz, pdk_root)


def parse_decap(output: str) -> Dict[str, float]:
    """`CAP` lines -> {cell: capacitance in fF}."""
    res = {}
    for line in output.splitlines():
        m = _CAP.match(line.strip())
        if m:
            res[m.group(1)] = _float(m.group(2), line) * 1e15
    return res


def check_decap(cap_ff: Optional[float], min_ff: float, max_ff: float) -> List[str]:
    """Failures if the VPWR-VGND capacitance (fF) is missing or outside [min_ff, max_ff]."""
    if cap_ff is None:
        return ["capacitance not measured"]
    if not (min_ff <= cap_ff <= max_ff):
        return [f"decap C {cap_ff:.2f} fF outside [{min_ff}, {max_ff}] fF"]
    return []


# ---- running ---------------------------------------------------------------------------------
#: ngspice runs on one thread: `set num_threads=1` in SPICEINIT, and OpenMP told the same
ONE_THREAD_ENV = {"OMP_NUM_THREADS": "1"}


def ngspice_job(deck_name: str, workdir: Path, log: Path, timeout: float, spiceinit: str = SPICEINIT) -> str:
    """Run `ngspice -b deck_name` in workdir, its `.spiceinit` written first, on one thread; return the log."""
    (Path(workdir) / ".spiceinit").write_text(spiceinit)
    return run_job([require_tool("ngspice"), "-b", deck_name], workdir, log, env=ONE_THREAD_ENV, timeout=timeout)


def run_deck(deck: str, workdir: Path, name: str = "deck", timeout: float = 600) -> str:
    """Write `<name>.spice` and `.spiceinit` into workdir, run `ngspice -b`, return its output.

    The log is kept as `<name>.log`. Raises SimError/SignoffError on a non-zero exit or on error lines.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.spice"
    deck_path.write_text(deck)
    log = workdir / f"{name}.log"
    out = ngspice_job(deck_path.name, workdir, log, timeout)
    fatal = [l for l in out.splitlines()
             if re.search(r"(?i)\berror\b|could not find|unknown subckt|no such", l)
             and not l.startswith(("LEVEL", "ILEAK", "CAP"))]
    if fatal:
        raise SimError(f"ngspice reported errors on {deck_path}; log {log}:\n" + "\n".join(fatal[:20]))
    return out
