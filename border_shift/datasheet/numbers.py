"""The key numbers of one cell read from a parsed Liberty library (pure; no tools).

Every number is kept as the text printed in the Liberty file, so a datasheet shows exactly the
committed value. Tables are read at their middle point (index_1[n // 2], index_2[m // 2]): the
input slew and load of that point are part of the result. Where a pin pair has several arcs
(one per side-input state, `when`), the largest value over those states is given ("worst").
Units are the library's (char writes ns, pF, pJ, nW).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Dict, List, Optional, Tuple

#: output timing tables shown, in column order
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class NumbersError(ValueError):
    """The Liberty group does not hold what a datasheet needs (message names the cell)."""


@dataclass(frozen=True)
class Value:
    """A Liberty number: its printed text and its float (for picking the worst)."""
    text: str

    @property
    def number(self) -> float:
        return float(self.text)


@dataclass
class ArcRow:
    """Output timing of one arc (related pin -> pin, timing type), worst over `states` when-conditions."""
    related: str
    pin: str
    timing_type: str
    sense: str
    states: int
    values: Dict[str, Value] = field(default_factory=dict)     # DELAY_TABLES name -> value


@dataclass
class EnergyRow:
    """Internal energy per transition of one arc (or of an input pin alone) from one supply."""
    related: str            # related input pin ('' for the input pin's own power)
    pin: str
    supply: str
    states: int
    values: Dict[str, Value] = field(default_factory=dict)     # ENERGY_TABLES name -> value


@dataclass
class ConstraintRow:
    """A setup/hold/recovery/removal check at the middle of its table."""
    pin: str
    related: str
    timing_type: str
    values: Dict[str, Value] = field(default_factory=dict)     # CONSTRAINT_TABLES name -> value
    states: int = 1


@dataclass
class CellNumbers:
    """Everything a datasheet shows of one cell at one corner."""
    library: str
    slew: Optional[Value] = None            # input slew of the middle table point
    load: Optional[Value] = None            # output load of the middle table point
    area: Optional[Value] = None
    arcs: List[ArcRow] = field(default_factory=list)
    energy: List[EnergyRow] = field(default_factory=list)
    constraints: List[ConstraintRow] = field(default_factory=list)
    pin_caps: Dict[str, Value] = field(default_factory=dict)
    min_pulse: Dict[Tuple[str, str], Value] = field(default_factory=dict)   # (pin, high|low), middle slew
    leakage_total: Optional[Value] = None                                   # cell_leakage_power
    leakage: Dict[str, Tuple[Value, Value, int]] = field(default_factory=dict)  # supply -> (min, max, states)
    units: Dict[str, str] = field(default_factory=dict)


def _row_texts(text: str) -> List[str]:
    return [x for x in text.replace(",", " ").split() if x]


def _middle(table) -> Tuple[Value, Optional[Value], Optional[Value], Optional[Value]]:
    """(value, index_1 value, index_2 value or None) at the middle of a table group."""
    i1 = _row_texts(table.attr("index_1")[0]) if table.attr("index_1") else []
    i2 = _row_texts(table.attr("index_2")[0]) if table.attr("index_2") else None
    rows = [_row_texts(r) for r in table.attr("values")]
    if not i1:
        raise NumbersError(f"table {table.kind} has no index_1")
    r = len(i1) // 2
    if i2 is None:
        flat = rows[0] if len(rows) == 1 else [x[0] for x in rows]
        return Value(flat[r]), Value(i1[r]), None
    c = len(i2) // 2
    return Value(rows[r][c]), Value(i1[r]), Value(i2[c])


def _worst(old: Optional[Value], new: Value) -> Value:
    return new if old is None or new.number > old.number else old


def _str(g, name: str, default: str = "") -> str:
    v = g.attr(name)
    return v if isinstance(v, str) else default


def find_cell(library, cell: str):
    """The `cell (name)` group of a parsed library, or None."""
    return library.find("cell", cell)


def cell_numbers(library, cell: str) -> CellNumbers:
    """Key numbers of `cell` from a parsed library (its top group); NumbersError if it is absent."""
    g = find_cell(library, cell)
    if g is None:
        raise NumbersError(f"cell {cell} is not in library {library.args[0] if library.args else '?'}")
    out = CellNumbers(library.args[0] if library.args else "")
    for unit in ("time_unit", "leakage_power_unit", "capacitive_load_unit"):
        v = library.attr(unit)
        if v is not None:
            out.units[unit] = v if isinstance(v, str) else "".join(v)
    if g.attr("area") is not None:
        out.area = Value(g.attr("area"))
    if g.attr("cell_leakage_power") is not None:
        out.leakage_total = Value(g.attr("cell_leakage_power"))
    for lk in g.all("leakage_power"):
        supply = _str(lk, "related_pg_pin", "?")
        val = Value(lk.attr("value"))
        lo, hi, n = out.leakage.get(supply, (val, val, 0))
        out.leakage[supply] = (val if val.number < lo.number else lo, _worst(hi, val), n + 1)
    arcs: Dict[Tuple[str, str, str], ArcRow] = {}
    energy: Dict[Tuple[str, str, str], EnergyRow] = {}
    for pin in g.all("pin"):
        name = pin.args[0]
        direction = _str(pin, "direction")
        if direction == "input" and pin.attr("capacitance") is not None:
            out.pin_caps[name] = Value(pin.attr("capacitance"))
        for t in pin.all("timing"):
            related, ttype = _str(t, "related_pin"), _str(t, "timing_type", "combinational")
            tables = {tab.kind: tab for tab in t.groups}
            if ttype == "min_pulse_width":
                for tname, kind in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    if tname in tables:
                        out.min_pulse[(name, kind)] = _middle(tables[tname])[0]
                continue
            if direction == "input":
                row = ConstraintRow(name, related, ttype)
                for tname in CONSTRAINT_TABLES:
                    if tname in tables:
                        row.values[tname] = _middle(tables[tname])[0]
                out.constraints.append(row)
                continue
            key = (related, name, ttype)
            row = arcs.setdefault(key, ArcRow(related, name, ttype, _str(t, "timing_sense"), 0))
            row.states += 1 if t.attr("when") else 0     # the unconditional group is the worst state, not one more
            for tname in DELAY_TABLES:
                if tname in tables:
                    value, slew, load = _middle(tables[tname])
                    row.values[tname] = _worst(row.values.get(tname), value)
                    if load is not None:
                        out.slew, out.load = slew, load
        for p in pin.all("internal_power"):
            related = _str(p, "related_pin") if direction == "output" else ""
            key = (related, name, _str(p, "related_pg_pin", "?"))
            row = energy.setdefault(key, EnergyRow(related, name, key[2], 0))
            row.states += 1
            for tab in p.groups:
                if tab.kind in ENERGY_TABLES:
                    row.values[tab.kind] = _worst(row.values.get(tab.kind), _middle(tab)[0])
    for row in arcs.values():
        row.states = max(row.states, 1)
    out.arcs = list(arcs.values())
    out.energy = list(energy.values())
    return out
