"""What a cell is, for characterization: pins, supply domains, timing arcs, function.

Everything comes from the cell's hand-written views, so a new cell joins by having them:
  * signal pins and their directions: the Verilog model's port declarations;
  * supplies: the hand-written CDL's ports (VPWR, VGND, VPB, VNB, VDDL);
  * timing arcs: the Verilog model's `specify` block (the cell's arc declaration):
      `(A => Y)`, `(A *> X, X_N)`                combinational arcs (sense from the truth table);
      `(posedge CLK => (Q +: D))`                 edge arc; the flip-flop is clocked on CLK, next state D;
      `(negedge RESET_B => (Q +: 1'b0))`          asynchronous clear (active low); `1'b1` is a preset;
      `$setup(D, posedge CLK, ..)`, `$hold(posedge CLK, D, ..)`, `$setuphold(posedge CLK, D, ..)`,
      `$recovery(posedge RESET_B, posedge CLK, ..)`, `$removal(..)`, `$recrem(..)`  constraints
      (`$width` and `$period` are accepted; minimum pulse widths are characterized for every clock);
  * function of combinational cells: the truth table of the Verilog model (Icarus), with the vectors a
    differential cell leaves undefined (P == P_N) treated as don't-care;
  * input level: VDDL for the inputs of a cell with a VDDL pin or a differential pair (P, P_N), except
    pins marked `(* domain = "VDDH" *)` in the model (e.g. SLEEP);
  * output drive: the NMOS width on the output net in the CDL relative to bs_inv_1 of the same config.

The pure part (`parse_specify`, `combinational_arcs`, `function_expr`, ...) is tested without tools;
`cell_spec` ties them to the files and runs Icarus once for the truth table.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from ..signoff.netlist import Subckt, load_cdl
from ..signoff.tools import SignoffError
from ..signoff.views import SUPPLY_PINS, views

REFERENCE_DRIVE_CELL = "bs_inv_1"
REFERENCE_DRIVE_PIN = "Y"


class SpecError(SignoffError):
    """A cell's views do not describe it well enough to characterize it."""


@dataclass(frozen=True)
class PathArc:
    """One `specify` path: related pin (with edge for edge-sensitive paths) to output pins."""
    related: str
    outputs: Tuple[str, ...]
    edge: Optional[str] = None          # 'posedge' / 'negedge' / None
    data: Optional[str] = None          # `(Q +: D)`: D; `(Q +: 1'b0)`: "1'b0"


@dataclass(frozen=True)
class Check:
    """One timing check of the specify block: kind, constrained pin (and edge), reference pin and edge."""
    kind: str                            # setup / hold / recovery / removal
    pin: str
    pin_edge: Optional[str]
    related: str
    related_edge: str


@dataclass(frozen=True)
class Specify:
    paths: Tuple[PathArc, ...] = ()
    checks: Tuple[Check, ...] = ()


@dataclass(frozen=True)
class CombArc:
    """A combinational arc under one side-input state: related input -> output with a fixed sense.

    `side` holds every other independent input's value; `when` is None if the pin pair has only one
    sensitizing state (the arc needs no condition)."""
    related: str
    output: str
    sense: str                           # positive_unate / negative_unate
    side: Tuple[Tuple[str, int], ...]
    conditional: bool = False


@dataclass(frozen=True)
class Flop:
    """State description of an edge-triggered cell (Liberty `ff` group)."""
    clock: str
    clock_edge: str                      # posedge / negedge
    next_state: str
    output: str
    clear: Optional[str] = None          # pin of an asynchronous clear
    clear_level: int = 0                 # level at which the clear is active
    preset: Optional[str] = None
    preset_level: int = 0


@dataclass
class CellSpec:
    """Everything characterization needs to know about one cell in one configuration."""
    name: str
    config: str
    kind: str
    pins: List[str]                      # signal pins, Verilog order
    inputs: List[str]
    outputs: List[str]
    supplies: List[str]                  # supply ports of the CDL
    netlist_pins: List[str]              # CDL port order
    input_level: Dict[str, str]          # input pin -> 'VDDH' / 'VDDL'
    complement: Dict[str, str]           # P -> P_N and P_N -> P of differential pairs
    drive: Dict[str, int]                # output -> drive multiple of bs_inv_1
    specify: Specify = field(default_factory=Specify)
    table: Dict[Tuple[int, ...], Dict[str, object]] = field(default_factory=dict)
    comb_arcs: List[CombArc] = field(default_factory=list)
    flop: Optional[Flop] = None
    functions: Dict[str, str] = field(default_factory=dict)
    lef_class: str = "CORE"

    @property
    def independent_inputs(self) -> List[str]:
        """Inputs whose value is free: the true pin of each differential pair and every single pin."""
        return [p for p in self.inputs if not (p in self.complement and p.endswith("_N"))]

    @property
    def has_vddl(self) -> bool:
        return "VDDL" in self.supplies

    @property
    def is_level_shifter(self) -> bool:
        """A combinational cell with a VDDL supply pin and a VDDL-level input."""
        return (self.kind == "combinational" and self.has_vddl
                and any(v == "VDDL" for v in self.input_level.values()))



# ---- specify block -------------------------------------------------------------------------------
_COMMENTS = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_PATH = re.compile(r"^\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*(=>|\*>)\s*(.*)\)\s*=", re.S)
_EDGE_DATA = re.compile(r"^\(\s*(\w+)\s*[+-]?:\s*([\w']+)\s*\)$")
_CHECK = re.compile(r"^\$(setup|hold|recovery|removal|setuphold|recrem|width|period)\s*\((.*)\)$", re.S)
_EVENT = re.compile(r"^(?:(posedge|negedge)\s+)?(\w+)$")


def parse_specify(verilog_text: str) -> Specify:
    """Paths and timing checks of the `specify` block of a Verilog model (none if it has no block)."""
    text = _COMMENTS.sub(" ", verilog_text)
    m = re.search(r"\bspecify\b(.*?)\bendspecify\b", text, re.S)
    if not m:
        return Specify()
    paths, checks = [], []
    for stmt in (s.strip() for s in m.group(1).split(";")):
        if not stmt or stmt.startswith("specparam"):
            continue
        pm = _PATH.match(stmt)
        cm = _CHECK.match(stmt)
        if pm:
            edge, related, _, dst = pm.groups()
            dst = dst.strip()
            dm = _EDGE_DATA.match(dst)
            if dm:
                paths.append(PathArc(related, (dm.group(1),), edge, dm.group(2)))
            else:
                outs = tuple(o.strip() for o in dst.split(",") if o.strip())
                if not outs or not all(re.fullmatch(r"\w+", o) for o in outs):
                    raise SpecError(f"cannot read specify path {stmt!r}")
                paths.append(PathArc(related, outs, edge))
        elif cm:
            kind, args = cm.groups()
            parts = [a.strip() for a in args.split(",")]
            if kind in ("width", "period"):
                continue                 # minimum pulse widths are characterized for every clock anyway
            if len(parts) < 3:
                raise SpecError(f"timing check {stmt!r} needs two events and a limit")
            first, second = _EVENT.match(parts[0]), _EVENT.match(parts[1])
            if not first or not second:
                raise SpecError(f"cannot read timing check {stmt!r}")
            # $setup(data, ref); $hold(ref, data); $setuphold(ref, data); $recovery/$removal/$recrem(control, clock)
            if kind == "setup":
                data, ref = first, second
            elif kind in ("hold", "setuphold"):
                ref, data = first, second
            else:
                data, ref = first, second
            if not ref.group(1):
                raise SpecError(f"timing check {stmt!r}: the reference event needs posedge/negedge")
            split = {"setuphold": ("setup", "hold"), "recrem": ("recovery", "removal")}.get(kind, (kind,))
            for k in split:
                checks.append(Check(k, data.group(2), data.group(1), ref.group(2), ref.group(1)))
        else:
            raise SpecError(f"cannot read specify statement {stmt!r}")
    return Specify(tuple(paths), tuple(checks))


# ---- differential pairs and levels ---------------------------------------------------------------
def complement_pairs(inputs: Sequence[str]) -> Dict[str, str]:
    """{P: P_N, P_N: P} for every input P whose complement P_N is also an input."""
    names = set(inputs)
    out = {}
    for p in inputs:
        if not p.endswith("_N") and f"{p}_N" in names:
            out[p], out[f"{p}_N"] = f"{p}_N", p
    return out


def vddh_domain_pins(verilog_text: str) -> List[str]:
    """Pins marked `(* domain = "VDDH" *)` in the port list of a model."""
    text = _COMMENTS.sub(" ", verilog_text)
    return re.findall(r'\(\*\s*domain\s*=\s*"VDDH"\s*\*\)\s*(?:input|inout)\s+(?:wire\s+)?(\w+)', text)


def input_levels(inputs: Sequence[str], supplies: Sequence[str], vddh_pins: Sequence[str]) -> Dict[str, str]:
    """'VDDL' for each input of a level-converting cell (VDDL pin or differential pair) unless it is a
    VDDH-domain pin; 'VDDH' otherwise."""
    converting = "VDDL" in supplies or bool(complement_pairs(inputs))
    return {p: ("VDDL" if converting and p not in vddh_pins else "VDDH") for p in inputs}


# ---- combinational function and arcs -------------------------------------------------------------
def _valid(vec: Dict[str, int], complement: Dict[str, str]) -> bool:
    return all(vec[p] != vec[q] for p, q in complement.items() if p in vec and q in vec)


def reduced_table(table, inputs: Sequence[str], complement: Dict[str, str], independent: Sequence[str]):
    """The truth table over the independent inputs only (valid differential vectors), as
    {tuple over `independent`: {output: 0/1}}; an undefined output in a valid vector is an error."""
    out = {}
    for vec, outs in table.items():
        vals = dict(zip(inputs, vec))
        if not _valid(vals, complement):
            continue
        key = tuple(vals[p] for p in independent)
        for o, v in outs.items():
            if v not in (0, 1):
                raise SpecError(f"output {o} is {v!r} for inputs {vals}: the model must define it")
        out[key] = {o: int(v) for o, v in outs.items()}
    if len(out) != 2 ** len(independent):
        raise SpecError(f"truth table covers {len(out)} of {2 ** len(independent)} valid vectors")
    return out


def combinational_arcs(table, independent: Sequence[str], paths: Sequence[PathArc]) -> List[CombArc]:
    """Arcs of the specify paths whose related pin is independent, one per sensitizing side state.

    `table` is the reduced table over `independent`. A path whose output never depends on its related
    pin is an error (the specify block declares an arc the function does not have)."""
    arcs = []
    for path in paths:
        if path.edge or path.related not in independent:
            continue
        i = list(independent).index(path.related)
        others = [p for p in independent if p != path.related]
        for out in path.outputs:
            found = []
            for side in itertools.product((0, 1), repeat=len(others)):
                lo = list(side[:i]) + [0] + list(side[i:])
                hi = list(side[:i]) + [1] + list(side[i:])
                v0, v1 = table[tuple(lo)][out], table[tuple(hi)][out]
                if v0 != v1:
                    sense = "positive_unate" if v1 == 1 else "negative_unate"
                    found.append((tuple(zip(others, side)), sense))
            if not found:
                raise SpecError(f"specify declares {path.related} -> {out}, but {out} does not depend on it")
            for side, sense in found:
                arcs.append(CombArc(path.related, out, sense, side, conditional=len(found) > 1))
    return arcs


def _implicants(ones: set, dont: set, n: int) -> List[Tuple[Optional[int], ...]]:
    """Prime implicants covering `ones` (with don't-cares), as tuples of 0/1/None, smallest cover first."""
    terms = {tuple((m >> (n - 1 - i)) & 1 for i in range(n)) for m in ones | dont}
    primes = set()
    current = terms
    while current:
        merged, used = set(), set()
        cur = sorted(current, key=lambda t: tuple(-1 if x is None else x for x in t))
        for a, b in itertools.combinations(cur, 2):
            diff = [k for k in range(n) if a[k] != b[k]]
            if len(diff) == 1 and a[diff[0]] is not None and b[diff[0]] is not None:
                t = list(a)
                t[diff[0]] = None
                merged.add(tuple(t))
                used.update((a, b))
        primes |= current - used
        current = merged
    ones_t = {tuple((m >> (n - 1 - i)) & 1 for i in range(n)) for m in ones}

    def covers(p, m):
        return all(x is None or x == y for x, y in zip(p, m))

    cover = []
    remaining = set(ones_t)
    ranked = sorted(primes, key=lambda p: (sum(x is not None for x in p), tuple(-1 if x is None else x for x in p)))
    while remaining:
        best = max(ranked, key=lambda p: (sum(covers(p, m) for m in remaining), -sum(x is not None for x in p)))
        cover.append(best)
        remaining = {m for m in remaining if not covers(best, m)}
    return sorted(cover, key=lambda p: tuple(-1 if x is None else -x for x in p))


def function_expr(table, inputs: Sequence[str], output: str) -> str:
    """Liberty function of `output` from a truth table over `inputs` ({tuple: {out: 0/1/'x'}}).

    Vectors whose output is not 0/1 are don't-cares; the expression is a sum of prime implicants
    (a greedy cover) written with `&`, `|`, `!`."""
    n = len(inputs)
    ones, dont = set(), set()
    for vec, outs in table.items():
        m = int("".join(map(str, vec)), 2) if n else 0
        v = outs.get(output)
        if v not in (0, 1):
            dont.add(m)
        elif v == 1:
            ones.add(m)
    if not ones:
        return "0"
    if not set(range(2 ** n)) - ones - dont:
        return "1"
    terms = []
    for imp in _implicants(ones, dont, n):
        lits = [(p if x == 1 else f"!{p}") for p, x in zip(inputs, imp) if x is not None]
        if not lits:
            return "1"
        terms.append("&".join(lits))
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({t})" if "&" in t else t for t in terms)


def evaluate(expr: str, values: Dict[str, int]) -> int:
    """Value of a Liberty function expression (`!`, `&`, `|`, `^`, parentheses, 0/1, pin names)."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    names = {k: bool(v) for k, v in values.items()}
    for tok in re.findall(r"[A-Za-z_]\w*", expr):
        if tok not in names:
            raise SpecError(f"function {expr!r} uses unknown pin {tok}")
    if "^" in py:
        raise SpecError("'^' is not written by the Liberty writer")
    return int(bool(eval(py, {"__builtins__": {}}, names)))  # noqa: S307 - names and operators only


def when_text(side: Sequence[Tuple[str, int]], q: Optional[int] = None, q_pin: Optional[str] = None) -> str:
    """Liberty `when` of input levels `side` ((pin, 0/1), ...) and, if given, a stored Q on `q_pin`:
    e.g. 'A&!B', 'CLK&!Q'."""
    terms = [p if v else f"!{p}" for p, v in side]
    if q is not None:
        terms.append(q_pin if q else f"!{q_pin}")
    return "&".join(terms)


# ---- flip-flops ------------------------------------------------------------------------------------
def flop_from_specify(spec: Specify, outputs: Sequence[str]) -> Flop:
    """The ff description of a sequential cell: clock and next state from its edge path with data, clear
    or preset from edge paths whose data is a constant (`1'b0` clear, `1'b1` preset)."""
    clocked = [p for p in spec.paths if p.edge and p.data and not p.data.startswith("1'b")]
    if len(clocked) != 1:
        raise SpecError(f"expected one clocked path like (posedge CLK => (Q +: D)), found {len(clocked)}")
    c = clocked[0]
    flop = Flop(c.related, c.edge, c.data, c.outputs[0])
    for p in spec.paths:
        if p.edge and p.data in ("1'b0", "1'b1"):
            level = 0 if p.edge == "negedge" else 1
            if p.data == "1'b0":
                flop = Flop(**{**flop.__dict__, "clear": p.related, "clear_level": level})
            else:
                flop = Flop(**{**flop.__dict__, "preset": p.related, "preset_level": level})
    if flop.output not in outputs:
        raise SpecError(f"clocked path drives {flop.output}, which is not an output")
    return flop


def flop_next(flop: Flop, q: int, values: Dict[str, int], clock_edge: bool) -> int:
    """Next Q of `flop` after applying `values` (and a clock edge if `clock_edge`)."""
    if flop.clear and values[flop.clear] == flop.clear_level:
        return 0
    if flop.preset and values[flop.preset] == flop.preset_level:
        return 1
    return values[flop.next_state] if clock_edge else q


# ---- drive ----------------------------------------------------------------------------------------
def output_widths(sub: Subckt, pin: str) -> Tuple[float, float]:
    """Total (NMOS, PMOS) width (um) of the devices with drain or source on net `pin`."""
    def total(kind):
        return sum(d.total_w for d in sub.devices if kind in d.model and pin in (d.d, d.s))
    return total("nfet"), total("pfet")


def drive_multiple(widths: Tuple[float, float], reference: Tuple[float, float]) -> int:
    """Drive of an output in whole multiples of the reference inverter: the weaker of its NMOS and PMOS
    width ratios, rounded down, at least 1 (a NOR's series PMOS counts once, so it rounds down)."""
    if min(reference) <= 0:
        raise SpecError("reference inverter has no NMOS or PMOS on its output")
    ratio = min(w / r for w, r in zip(widths, reference))
    return max(1, int(ratio + 1e-9))


# ---- tying it together -------------------------------------------------------------------------------
def cell_kind(inputs, outputs, sequential: bool) -> str:
    """combinational / sequential (timing), tie (levels and leakage), physical (leakage only)."""
    if inputs and outputs:
        return "sequential" if sequential else "combinational"
    return "tie" if outputs else "physical"


def cell_spec(name: str, config: str, workdir: Path, lef_class: str = "CORE") -> CellSpec:
    """The CellSpec of `name` in `config` from its views (runs Icarus for combinational cells)."""
    from ..signoff.verilog_model import truth_table
    v = views(name, config)
    text = v.verilog_path.read_text()
    spec = parse_specify(text)
    inputs, outputs = list(v.inputs), list(v.outputs)
    sequential = any(p.edge for p in spec.paths)
    kind = cell_kind(inputs, outputs, sequential)
    supplies = [p for p in v.subckt.pins if p in SUPPLY_PINS]
    complement = complement_pairs(inputs)
    ref = load_cdl(views(REFERENCE_DRIVE_CELL, config).cdl_path)
    ref_w = output_widths(ref, REFERENCE_DRIVE_PIN)
    cs = CellSpec(name, config, kind, inputs + outputs, inputs, outputs, supplies, list(v.subckt.pins),
                  input_levels(inputs, supplies, vddh_domain_pins(text)), complement,
                  {o: drive_multiple(output_widths(v.subckt, o), ref_w) for o in outputs},
                  spec, lef_class=lef_class)
    for p in spec.paths + tuple(spec.checks):
        pins = [p.related, *p.outputs] if isinstance(p, PathArc) else [p.pin, p.related]
        missing = [x for x in pins if x not in cs.pins]
        if missing:
            raise SpecError(f"{name}: specify names pin(s) {missing} that the model does not declare")
    if kind in ("combinational", "tie"):
        table = truth_table(v.verilog_path, name, inputs, outputs, Path(workdir) / "iverilog")
        cs.table = table
        cs.functions = {o: function_expr(table, inputs, o) for o in outputs}
    if kind == "combinational":
        indep = cs.independent_inputs
        reduced = reduced_table(cs.table, inputs, complement, indep)
        cs.functions = {o: function_expr(reduced, indep, o) for o in outputs}
        cs.comb_arcs = combinational_arcs(reduced, indep, spec.paths)
        declared = {(p.related, o) for p in spec.paths for o in p.outputs}
        for p in indep:
            for o in outputs:
                depends = any(reduced[k][o] != reduced[k[:i] + (1 - k[i],) + k[i + 1:]][o]
                              for i in [indep.index(p)] for k in reduced)
                if depends and (p, o) not in declared:
                    raise SpecError(f"{name}: {o} depends on {p} but the specify block has no {p} -> {o} path")
    if kind == "sequential":
        cs.flop = flop_from_specify(spec, outputs)
        cs.functions = {cs.flop.output: "IQ"}
    return cs
