"""Liberty reader of the checker (its own, apart from border_shift.char): text -> groups -> the
sequential cells' pins, timing groups, pulse widths and pin power, the combinational cells' pins,
output functions and input-pin power, with the library's corner.

Pure: `parse_groups(text)` gives the group tree, `read_library(text)` the model; every problem is a
`LibertyError` with a one-line message naming the line.  Times in ns, capacitances in pF and
energies in pJ, as the files state them (time_unit 1ns, capacitive_load_unit 1 pf).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Tuple

#: punctuation tokens of Liberty
_PUNCT = "(){}:;,"
_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)
#: the model section named in the header comment, e.g. "combined library section 'tt'"
_SECTION = re.compile(r"library\s+section\s+'(\w+)'")


class LibertyError(ValueError):
    """A Liberty text the checker cannot read (one line, with the line number)."""


@dataclass
class Group:
    """One Liberty group: `kind (args) { ... }` with its simple attributes, complex attributes and subgroups."""
    kind: str
    args: List[str]
    line: int
    attrs: Dict[str, str] = field(default_factory=dict)
    complex: Dict[str, List[List[str]]] = field(default_factory=dict)
    groups: List["Group"] = field(default_factory=list)

    def sub(self, kind: str) -> List["Group"]:
        """Subgroups of one kind, in file order."""
        return [g for g in self.groups if g.kind == kind]

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""


def _tokens(text: str) -> List[Tuple[str, int]]:
    """(token, line) pairs without blanks, comments and line continuations; quotes kept on strings."""
    out: List[Tuple[str, int]] = []
    line = 1
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        tok = m.group(0)
        if tok.startswith("/*") and not tok.endswith("*/"):
            raise LibertyError(f"line {line}: comment not closed")
        if not (tok.isspace() or tok.startswith(("/*", "//", "\\"))):
            out.append((tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


def _unquote(tok: str) -> str:
    return tok[1:-1] if len(tok) >= 2 and tok[0] == tok[-1] == '"' else tok


def parse_groups(text: str) -> Group:
    """The top group (`library`) of a Liberty text.  Raises LibertyError on malformed text."""
    if '"' in text and text.count('"') % 2:
        # a lone quote would swallow the rest of the file into one token
        first = next(i for i, ln in enumerate(text.splitlines(), 1) if ln.count('"') % 2)
        raise LibertyError(f"line {first}: unbalanced quote")
    toks = _tokens(text)
    pos = 0

    def peek(k: int = 0) -> Tuple[str, int]:
        return toks[pos + k] if pos + k < len(toks) else ("", toks[-1][1] if toks else 1)

    def expect(tok: str) -> int:
        nonlocal pos
        got, line = peek()
        if got != tok:
            raise LibertyError(f"line {line}: expected {tok!r}, found {got or 'end of file'!r}")
        pos += 1
        return line

    def args() -> List[str]:
        nonlocal pos
        expect("(")
        out: List[str] = []
        while True:
            tok, line = peek()
            if tok == ")":
                pos += 1
                return out
            if tok in ("", "{", "}", ";", ":"):
                raise LibertyError(f"line {line}: unclosed '(' (found {tok or 'end of file'!r})")
            if tok != ",":
                out.append(_unquote(tok))
            pos += 1

    def body(group: Group) -> None:
        nonlocal pos
        while True:
            tok, line = peek()
            if tok == "}":
                pos += 1
                return
            if tok == "":
                raise LibertyError(f"line {group.line}: group {group.kind} ({', '.join(group.args)}) not closed")
            if tok in _PUNCT:
                raise LibertyError(f"line {line}: unexpected {tok!r}")
            pos += 1
            nxt, nline = peek()
            if nxt == ":":
                pos += 1
                words = []
                while peek()[0] not in (";", "}", ""):
                    words.append(_unquote(peek()[0]))
                    pos += 1
                if not words:
                    raise LibertyError(f"line {nline}: attribute {tok} has no value")
                if peek()[0] == ";":
                    pos += 1
                group.attrs[tok] = " ".join(words)
            elif nxt == "(":
                a = args()
                if peek()[0] == "{":
                    pos += 1
                    sub = Group(tok, a, line)
                    group.groups.append(sub)
                    body(sub)
                else:
                    if peek()[0] == ";":
                        pos += 1
                    group.complex.setdefault(tok, []).append(a)
            else:
                raise LibertyError(f"line {nline}: expected ':' or '(' after {tok!r}, found {nxt or 'end of file'!r}")

    tok, line = peek()
    if tok != "library":
        raise LibertyError(f"line {line}: expected 'library (...)', found {tok or 'end of file'!r}")
    pos += 1
    top = Group("library", args(), line)
    expect("{")
    body(top)
    if pos != len(toks):
        raise LibertyError(f"line {peek()[1]}: text after the library group")
    return top


# ---- model -----------------------------------------------------------------------------------
@dataclass(frozen=True)
class Table:
    """A lookup table: values[i][j] at (index_1[i], index_2[j]); 1-D tables have one column per index_1."""
    index_1: Tuple[float, ...]
    index_2: Tuple[float, ...]
    values: Tuple[Tuple[float, ...], ...]

    def at(self, i: int, j: int = 0) -> float:
        return self.values[i][j]

    def maximum(self) -> float:
        return max(max(row) for row in self.values)


@dataclass
class Timing:
    """A timing group of a pin: related pin, type, optional `when`, its tables by name."""
    pin: str
    related_pin: str
    timing_type: str
    when: Optional[str]
    tables: Dict[str, Table]
    line: int


@dataclass
class PinPower:
    """A pin-level internal_power group (no related_pin): rise_power / fall_power over the pin's transition (pJ)."""
    pin: str
    pg_pin: str
    when: Optional[str]
    tables: Dict[str, Table]
    line: int


@dataclass
class Pin:
    name: str
    direction: str
    signal_level: Optional[str]
    related_power: Optional[str]
    mpw_scalar: Dict[str, float]
    timings: List[Timing]
    powers: List[PinPower]
    function: Optional[str] = None


@dataclass
class SeqCell:
    """A cell with an `ff` group: its pins and the ff's clock / next state / clear / preset."""
    name: str
    pins: Dict[str, Pin]
    clocked_on: str
    next_state: str
    clear: Optional[str]
    preset: Optional[str]
    line: int

    def output(self) -> Pin:
        outs = [p for p in self.pins.values() if p.direction == "output"]
        if len(outs) != 1:
            raise LibertyError(f"cell {self.name}: expected one output pin, found {[p.name for p in outs]}")
        return outs[0]


@dataclass
class CombCell:
    """A cell without `ff` / `latch` whose outputs all have a `function`: its pins in file order."""
    name: str
    pins: Dict[str, Pin]
    line: int

    def inputs(self) -> Tuple[str, ...]:
        return tuple(p.name for p in self.pins.values() if p.direction == "input")

    def outputs(self) -> Tuple[str, ...]:
        return tuple(p.name for p in self.pins.values() if p.direction == "output")

    def has_pin_power(self) -> bool:
        """Whether some input pin has an internal_power group of its own (no related_pin)."""
        return any(self.pins[p].powers for p in self.inputs())


@dataclass
class Library:
    """What the checker needs of a Liberty file: corner, thresholds, the sequential and the
    combinational cells (`other_cells`: every cell without `ff`, combinational or not)."""
    name: str
    section: str
    temperature: float
    voltages: Dict[str, float]
    thresholds: Dict[str, float]
    slew_derate: float
    delay_index: Tuple[float, ...]
    cells: Dict[str, SeqCell]
    other_cells: Tuple[str, ...]
    comb_cells: Dict[str, CombCell] = field(default_factory=dict)

    def full_ramp(self, slew: float, rise: bool = True) -> float:
        """0-100 % ramp time (ns) of a linear edge whose Liberty transition is `slew` (ns)."""
        sense = "rise" if rise else "fall"
        span = (self.thresholds[f"slew_upper_{sense}"] - self.thresholds[f"slew_lower_{sense}"]) / 100.0
        return slew * self.slew_derate / span

    def swing(self, pin: Pin) -> float:
        """High level (V) of an input pin: its input_signal_level's voltage, else VPWR."""
        level = pin.signal_level or "VPWR"
        if level not in self.voltages:
            raise LibertyError(f"pin {pin.name}: input_signal_level {level} has no voltage_map")
        return self.voltages[level]


def _floats(text: str, where: str) -> Tuple[float, ...]:
    try:
        return tuple(float(x) for x in text.replace(",", " ").split())
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {text[:40]!r}") from None


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{where}: not a number: {text!r}") from None


def _templates(top: Group) -> Dict[str, Tuple[Tuple[float, ...], Tuple[float, ...]]]:
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in top.sub(kind):
            i1 = _floats(g.complex["index_1"][0][0], f"line {g.line}") if "index_1" in g.complex else ()
            i2 = _floats(g.complex["index_2"][0][0], f"line {g.line}") if "index_2" in g.complex else ()
            out[g.name] = (i1, i2)
    return out


def read_table(g: Group, templates) -> Table:
    """A table group (cell_fall, rise_constraint, rise_power ...): index from the group or its template."""
    where = f"line {g.line} ({g.kind})"
    tmpl = templates.get(g.name, ((), ()))
    i1 = _floats(g.complex["index_1"][0][0], where) if "index_1" in g.complex else tmpl[0]
    i2 = _floats(g.complex["index_2"][0][0], where) if "index_2" in g.complex else tmpl[1]
    if "values" not in g.complex:
        raise LibertyError(f"{where}: no values")
    rows = [_floats(r, where) for r in g.complex["values"][0]]
    if not i1:
        raise LibertyError(f"{where}: no index_1 (in the group or its template {g.name!r})")
    if i2:
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            raise LibertyError(f"{where}: values are not {len(i1)} rows of {len(i2)}")
        values = tuple(tuple(r) for r in rows)
    else:
        flat = [v for r in rows for v in r]
        if len(flat) != len(i1):
            raise LibertyError(f"{where}: {len(flat)} values for {len(i1)} index points")
        values = tuple((v,) for v in flat)
    return Table(i1, i2, values)


#: table groups read from timing and internal_power groups
_TABLE_KINDS = ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall", "rise_transition",
                "fall_transition", "rise_power", "fall_power")


def _tables(g: Group, templates) -> Dict[str, Table]:
    return {t.kind: read_table(t, templates) for t in g.groups if t.kind in _TABLE_KINDS}


def _pin(g: Group, templates) -> Pin:
    name = g.name
    mpw = {}
    for sense in ("high", "low"):
        key = f"min_pulse_width_{sense}"
        if key in g.attrs:
            mpw[sense] = _number(g.attrs[key], f"line {g.line} pin {name} {key}")
    timings = []
    for t in g.sub("timing"):
        if "timing_type" not in t.attrs:
            raise LibertyError(f"line {t.line}: timing group of pin {name} without timing_type")
        timings.append(Timing(name, t.attrs.get("related_pin", name), t.attrs["timing_type"],
                              t.attrs.get("when"), _tables(t, templates), t.line))
    powers = []
    for p in g.sub("internal_power"):
        if "related_pin" in p.attrs:
            continue  # an arc's power (output pins), not the pin's own
        powers.append(PinPower(name, p.attrs.get("related_pg_pin", ""), p.attrs.get("when"),
                               _tables(p, templates), p.line))
    return Pin(name, g.attrs.get("direction", ""), g.attrs.get("input_signal_level"),
               g.attrs.get("related_power_pin"), mpw, timings, powers, g.attrs.get("function"))


def read_library(text: str) -> Library:
    """The checker's view of a Liberty text (raises LibertyError with a line number)."""
    top = parse_groups(text)
    start = re.search(r"^\s*library\s*\(", text, re.M)
    head = text[:start.start()] if start else text
    m = _SECTION.search(head)
    if not m:
        raise LibertyError("header comment names no model section (\"... library section 'tt'\")")
    if "nom_temperature" not in top.attrs:
        raise LibertyError("no nom_temperature")
    voltages = {}
    for args in top.complex.get("voltage_map", []):
        if len(args) != 2:
            raise LibertyError(f"voltage_map {args}: expected (name, volts)")
        voltages[args[0]] = _number(args[1], f"voltage_map {args[0]}")
    for rail in ("VPWR", "VGND"):
        if rail not in voltages:
            raise LibertyError(f"no voltage_map for {rail}")
    thresholds = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        if key not in top.attrs:
            raise LibertyError(f"no {key}")
        short = key.replace("_threshold_pct", "")
        thresholds[short] = _number(top.attrs[key], key)
    templates = _templates(top)
    delay_index = ()
    for name, (i1, i2) in templates.items():
        if i1 and i2 and len(i1) > len(delay_index) and name.startswith("delay"):
            delay_index = i1
    cells: Dict[str, SeqCell] = {}
    combs: Dict[str, CombCell] = {}
    others = []
    for c in top.sub("cell"):
        ffs = c.sub("ff")
        if not ffs:
            others.append(c.name)
            outs = [p for p in c.sub("pin") if p.attrs.get("direction") == "output"]
            if outs and all("function" in p.attrs for p in outs) and not c.sub("latch"):
                combs[c.name] = CombCell(c.name, {p.name: _pin(p, templates) for p in c.sub("pin")}, c.line)
            continue
        ff = ffs[0]
        if "clocked_on" not in ff.attrs or "next_state" not in ff.attrs:
            raise LibertyError(f"line {ff.line}: ff of {c.name} without clocked_on / next_state")
        pins = {}
        for p in c.sub("pin"):
            pins[p.name] = _pin(p, templates)
        cells[c.name] = SeqCell(c.name, pins, ff.attrs["clocked_on"], ff.attrs["next_state"],
                                ff.attrs.get("clear"), ff.attrs.get("preset"), c.line)
    return Library(top.name, m.group(1), _number(top.attrs["nom_temperature"], "nom_temperature"),
                   voltages, thresholds, _number(top.attrs.get("slew_derate_from_library", "1"),
                                                 "slew_derate_from_library"),
                   delay_index, cells, tuple(others), combs)


def load(path) -> Library:
    """Read a Liberty file; a missing file is a LibertyError too."""
    p = Path(path)
    if not p.is_file():
        raise LibertyError(f"no such Liberty file: {p}")
    try:
        return read_library(p.read_text())
    except LibertyError as exc:
        raise LibertyError(f"{p}: {exc}") from None


def when_state(when: Optional[str]) -> Dict[str, int]:
    """A `when` conjunction ("CLK&!D") -> {pin: level}; anything else is a LibertyError."""
    if not when:
        return {}
    out = {}
    for lit in when.replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", lit)
        if not m:
            raise LibertyError(f"when {when!r}: only conjunctions of pins are read")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


# ---- boolean functions ---------------------------------------------------------------------------
_FUNC_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def eval_function(expr: str, levels: Dict[str, int]) -> int:
    """Value (0/1) of a Liberty `function` ("(A1&S)|(A0&!S)") at pin levels {pin: 0/1}.

    Operators: `!` and postfix `'` (not), `&`, `*` or a blank between operands (and), `^` (xor),
    `|` and `+` (or), in that order of precedence; constants 0 and 1.  Anything else, or a pin
    without a level, is a LibertyError."""
    toks: List[str] = []
    for m in _FUNC_TOKEN.finditer(expr.strip()):
        if m.group(3) is not None and m.group(3) not in "!'&*^|+()":
            raise LibertyError(f"function {expr!r}: cannot read {m.group(3)!r}")
        toks.append(m.group(0).strip())
    pos = 0

    def peek() -> str:
        return toks[pos] if pos < len(toks) else ""

    def atom() -> int:
        nonlocal pos
        tok = peek()
        if tok == "!":
            pos += 1
            val = 1 - atom()
        elif tok == "(":
            pos += 1
            val = either()
            if peek() != ")":
                raise LibertyError(f"function {expr!r}: ')' missing")
            pos += 1
        elif tok in ("0", "1"):
            pos += 1
            val = int(tok)
        elif tok and (tok[0].isalpha() or tok[0] == "_"):
            pos += 1
            if tok not in levels:
                raise LibertyError(f"function {expr!r}: no level for pin {tok}")
            val = levels[tok]
        else:
            raise LibertyError(f"function {expr!r}: unexpected {tok or 'end'!r}")
        while peek() == "'":
            pos += 1
            val = 1 - val
        return val

    def both() -> int:
        nonlocal pos
        val = atom()
        while peek() in ("&", "*") or (peek() and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                pos += 1
            val &= atom()
        return val

    def one_of() -> int:
        nonlocal pos
        val = both()
        while peek() == "^":
            pos += 1
            val ^= both()
        return val

    def either() -> int:
        nonlocal pos
        val = one_of()
        while peek() in ("|", "+"):
            pos += 1
            val |= one_of()
        return val

    out = either()
    if pos != len(toks):
        raise LibertyError(f"function {expr!r}: unexpected {peek()!r}")
    return out
