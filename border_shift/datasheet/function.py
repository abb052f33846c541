"""The function section of a datasheet, always taken from the cell's hand-written Verilog model.

* combinational cells: the truth table (Icarus runs the model over every input vector, see
  signoff/verilog_model.py); a differential cell (P, P_N pairs) is shown over its true inputs only;
* sequential cells: a state table found the same way: for every previous state Q (loaded by a
  full clock pulse with the controls idle), every value of the other inputs and every clock event
  (none, rising edge, falling edge), the model's next Q is recorded; `state_rows` then names each
  case (0, 1, D, !D, Q, !Q).

Builders and reducers are pure; `truth_function` / `state_function` run Icarus.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Sequence, Tuple

from ..signoff.seqsim import idle_level
from ..signoff.verilog_model import TruthTable, run_testbench, testbench_head, truth_table

#: clock events of the state table, in column order
EVENTS = ("none", "rise", "fall")
EVENT_TEXT = {"none": "no edge", "rise": "rising edge", "fall": "falling edge", "any": "any"}
#: testbench time between steps (ns); longer than any specify delay of the models
STEP_NS = 100


class FunctionError(ValueError):
    """A model the state-table bench cannot describe (message names the cell)."""


@dataclass
class Function:
    """Column names and rows (text cells) of a function table, plus notes shown under it."""
    kind: str                                   # truth / state / tie / none
    columns: List[str] = field(default_factory=list)
    rows: List[List[str]] = field(default_factory=list)
    notes: List[str] = field(default_factory=list)


def _bit(v) -> str:
    return str(v)


def truth_rows(table: TruthTable, inputs: Sequence[str], outputs: Sequence[str]) -> Function:
    """Truth table over `inputs` (the order of the table's keys) to a Function, rows in binary order."""
    rows = [[_bit(b) for b in vec] + [_bit(table[vec][o]) for o in outputs] for vec in sorted(table)]
    return Function("truth", list(inputs) + list(outputs), rows)


def complement_pairs(inputs: Sequence[str]) -> Dict[str, str]:
    """{complement pin: true pin} of a differential cell, e.g. {'A_N': 'A'}."""
    return {p: p[:-2] for p in inputs if p.endswith("_N") and p[:-2] in inputs}


def reduce_differential(table: TruthTable, inputs: Sequence[str]) -> Tuple[TruthTable, List[str]]:
    """Keep the vectors where every P_N is !P; key them by the true inputs only."""
    comp = complement_pairs(inputs)
    idx = {p: i for i, p in enumerate(inputs)}
    true_inputs = [p for p in inputs if p not in comp]
    out = {}
    for vec, outs in table.items():
        if all(vec[idx[c]] != vec[idx[t]] for c, t in comp.items()):
            out[tuple(vec[idx[p]] for p in true_inputs)] = outs
    return out, true_inputs


# ---- sequential: state table ---------------------------------------------------------------------
Case = Tuple[int, Tuple[int, ...], str]          # (previous Q, other-input vector, event)


def state_cases(others: Sequence[str]) -> List[Case]:
    """Every (previous Q, vector of the non-clock inputs, clock event) the state bench applies."""
    return [(q, vec, ev) for q in (0, 1) for vec in itertools.product((0, 1), repeat=len(others))
            for ev in EVENTS]


def make_state_testbench(module: str, ports: Sequence[str], clock: str, others: Sequence[str],
                         outputs: Sequence[str], data: str) -> str:
    """Testbench: per case, load Q = q (data = q, controls idle, a full clock pulse), then apply the case's
    inputs with the clock at its pre-event level, make the event and print `ST <q> <vec> <ev> | <outputs>`."""
    lines = testbench_head(module, ports, [clock] + list(others), outputs)
    fmt = "ST %0d" + " %b" * len(others) + " %0s |" + " %b" * len(outputs)
    outs = ", ".join(f"out_{p}" for p in outputs)

    def setv(pin, v):
        lines.append(f"    in_{pin} = 1'b{v}; #{STEP_NS};")

    for q, vec, ev in state_cases(others):
        for p in others:
            lines.append(f"    in_{p} = 1'b{q if p == data else idle_level(p)};")
        setv(clock, 0)
        setv(clock, 1)                                  # a full clock pulse loads Q = q
        setv(clock, 0)                                  # (on either edge)
        if ev == "fall":
            setv(clock, 1)                              # the level before a falling edge
        for p, v in zip(others, vec):
            lines.append(f"    in_{p} = 1'b{v};")
        lines.append(f"    #{STEP_NS};")
        if ev == "rise":
            setv(clock, 1)
        elif ev == "fall":
            setv(clock, 0)
        vals = ", ".join(["1'b" + str(v) for v in vec])
        args = ", ".join(x for x in (vals, f'"{ev}"', outs) if x)
        lines.append(f'    $display("{fmt}", {q}, {args});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_state_output(text: str, nothers: int, outputs: Sequence[str]) -> Dict[Case, Dict[str, str]]:
    """`ST q v.. ev | o..` lines -> {(q, vec, ev): {output: '0'|'1'|'x'|'z'}}."""
    out = {}
    for line in text.splitlines():
        if not line.startswith("ST "):
            continue
        left, right = line[3:].split("|")
        words, vals = left.split(), right.split()
        if len(words) != nothers + 2 or len(vals) != len(outputs):
            raise FunctionError(f"bad state-bench line {line!r}")
        key = (int(words[0]), tuple(int(w) for w in words[1:-1]), words[-1])
        out[key] = {o: v.lower() for o, v in zip(outputs, vals)}
    return out


def _name(next_q: Dict[Tuple[int, int], str]) -> str:
    """Name an output's next value as a function of (previous state Q, data): 0, 1, D, !D, Q, !Q,
    else the values case by case."""
    keys = sorted(next_q)
    for name, f in (("0", lambda q, d: "0"), ("1", lambda q, d: "1"), ("D", lambda q, d: str(d)),
                    ("!D", lambda q, d: str(1 - d)), ("Q", lambda q, d: str(q)),
                    ("!Q", lambda q, d: str(1 - q))):
        if all(next_q[k] == f(*k) for k in keys):
            return name
    return ", ".join(f"Q={q} D={d}: {next_q[(q, d)]}" for q, d in keys)


def state_rows(results: Dict[Case, Dict[str, str]], clock: str, others: Sequence[str], data: str,
               output: str) -> Function:
    """State table: one row per (control vector, clock event) with the next `output` named over
    (previous Q, data); events with the same result for a control vector merge into `any`."""
    controls = [p for p in others if p != data]
    di = list(others).index(data)
    by_ctrl: Dict[Tuple[int, ...], Dict[str, str]] = {}
    for ctrl in itertools.product((0, 1), repeat=len(controls)):
        for ev in EVENTS:
            nxt = {}
            for (q, vec, e), outs in results.items():
                rest = tuple(v for i, v in enumerate(vec) if i != di)
                if e == ev and rest == ctrl:
                    nxt[(q, vec[di])] = outs[output]
            by_ctrl.setdefault(ctrl, {})[ev] = _name(nxt)
    rows = []
    for ctrl, named in by_ctrl.items():
        if len(set(named.values())) == 1:
            rows.append([_bit(v) for v in ctrl] + ["any", named[EVENTS[0]]])
        else:
            rows += [[_bit(v) for v in ctrl] + [EVENT_TEXT[ev], named[ev]] for ev in EVENTS]
    return Function("state", controls + [clock, f"{output} next"], rows)


# ---- running the model -----------------------------------------------------------------------------
def truth_function(verilog: Path, module: str, inputs: Sequence[str], outputs: Sequence[str],
                   workdir: Path) -> Function:
    """Truth table of a combinational model (Icarus); differential inputs reduced to the true pins."""
    table = truth_table(verilog, module, list(inputs), list(outputs), workdir)
    comp = complement_pairs(inputs)
    if not comp:
        return truth_rows(table, inputs, outputs)
    reduced, true_inputs = reduce_differential(table, inputs)
    f = truth_rows(reduced, true_inputs, outputs)
    f.notes.append("Differential inputs: " + ", ".join(f"{c} = !{t}" for c, t in sorted(comp.items()))
                   + "; a pair with equal levels is not a valid input (the model gives x).")
    return f


def state_function(verilog: Path, module: str, inputs: Sequence[str], outputs: Sequence[str],
                   workdir: Path, clock: str = "CLK", data: str = "D") -> Function:
    """State table of an edge-triggered model (Icarus), one table per output merged column-wise."""
    if clock not in inputs or data not in inputs:
        raise FunctionError(f"{module}: a state table needs inputs {clock} and {data}, the model has {list(inputs)}")
    others = [p for p in inputs if p != clock]
    text = run_testbench(verilog, module,
                         lambda ports: make_state_testbench(module, ports, clock, others, outputs, data),
                         workdir, "state")
    results = parse_state_output(text, len(others), outputs)
    if len(results) != len(state_cases(others)):
        raise FunctionError(f"{module}: state bench printed {len(results)} of {len(state_cases(others))} cases")
    tables = [state_rows(results, clock, others, data, o) for o in outputs]
    first = tables[0]
    for t in tables[1:]:
        if [r[:-1] for r in t.rows] != [r[:-1] for r in first.rows]:
            raise FunctionError(f"{module}: outputs change on different events; cannot merge their tables")
        first.columns.append(t.columns[-1])
        for r, extra in zip(first.rows, t.rows):
            r.append(extra[-1])
    first.notes.append(f"Q is the stored state before the event and {data} the data input's level at the event "
                       f"(an output equal to Q, or to !Q for an inverted output, keeps its value). Found by "
                       f"running the Verilog model in Icarus over every case.")
    return first
