"""Damaged copies of a Liberty text for the libcheck tests (pure text -> text functions).

Each finds its group by brace matching in the text as written (cell, pin, timing group by
timing_type / related_pin, table) and changes only the numbers it names, so the rest of the file
stays byte for byte the same.
"""
from __future__ import annotations

import re
from typing import Callable, List, Tuple


class DamageError(ValueError):
    """The group or value to damage is not in the text."""


def _block(text: str, start: int) -> Tuple[int, int]:
    """(index of '{', index after the matching '}') of the group whose header starts at `start`."""
    open_ = text.index("{", start)
    depth = 0
    for k in range(open_, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return open_, k + 1
    raise DamageError("group not closed")


def _groups(text: str, lo: int, hi: int, header: str) -> List[Tuple[int, int]]:
    """Spans (header start, end) of the direct or nested groups matching regex `header` in [lo, hi)."""
    out = []
    for m in re.finditer(header, text[lo:hi]):
        s = lo + m.start()
        _, e = _block(text, s)
        out.append((s, e))
    return out


def _one(spans, what: str) -> Tuple[int, int]:
    if len(spans) != 1:
        raise DamageError(f"{what}: found {len(spans)}")
    return spans[0]


def cell_span(text: str, cell: str) -> Tuple[int, int]:
    return _one(_groups(text, 0, len(text), rf'cell\s*\(\s*"{re.escape(cell)}"\s*\)\s*\{{'), f"cell {cell}")


def pin_span(text: str, cell: str, pin: str) -> Tuple[int, int]:
    lo, hi = cell_span(text, cell)
    return _one(_groups(text, lo, hi, rf'pin\s*\(\s*"{re.escape(pin)}"\s*\)\s*\{{'), f"{cell} pin {pin}")


def timing_span(text: str, cell: str, pin: str, timing_type: str, related: str = "") -> Tuple[int, int]:
    """The timing group of this type (and related pin) without a `when` (the unconditional one)."""
    lo, hi = pin_span(text, cell, pin)
    spans = [s for s in _groups(text, lo, hi, r"timing\s*\(\s*\)\s*\{")
             if f'timing_type : "{timing_type}"' in text[s[0]:s[1]]
             and (not related or f'related_pin : "{related}"' in text[s[0]:s[1]])
             and "when :" not in text[s[0]:s[1]]]
    return _one(spans, f"{cell} {pin} {timing_type}")


def table_span(text: str, span: Tuple[int, int], table: str) -> Tuple[int, int]:
    return _one(_groups(text, span[0], span[1], rf"\b{table}\s*\([^)]*\)\s*\{{"), f"table {table}")


def _edit_values(text: str, span: Tuple[int, int], change: Callable[[int, int, float], float]) -> str:
    """Apply change(row, col, value) to every value of the `values (...)` inside span."""
    lo, hi = span
    m = re.search(r"values\s*\((.*?)\);", text[lo:hi], re.S)
    if not m:
        raise DamageError("no values")
    body = m.group(1)
    rows = re.findall(r'"([^"]*)"', body)
    new_rows = []
    for i, row in enumerate(rows):
        nums = [float(x) for x in row.split(",")]
        new_rows.append(", ".join(f"{change(i, j, v):.5g}" for j, v in enumerate(nums)))
    it = iter(new_rows)
    new_body = re.sub(r'"([^"]*)"', lambda _: f'"{next(it)}"', body)
    a = lo + m.start(1)
    b = lo + m.end(1)
    return text[:a] + new_body + text[b:]


def scale_constraint(text: str, cell: str, pin: str, timing_type: str, table: str, i: int, j: int,
                     factor: float) -> str:
    """One constraint value (row i = related-pin slew, column j = constrained-pin slew) times factor."""
    span = table_span(text, timing_span(text, cell, pin, timing_type), table)
    return _edit_values(text, span, lambda r, c, v: v * factor if (r, c) == (i, j) else v)


def scale_mpw(text: str, cell: str, pin: str, sense: str, factor: float) -> str:
    """A pin's minimum pulse width of `sense` ('high' / 'low') times factor: every value of the kit-style
    `min_pulse_width` group's rise_constraint / fall_constraint, or the scalar `min_pulse_width_<sense>`."""
    lo, hi = pin_span(text, cell, pin)
    key = f"min_pulse_width_{sense}"
    m = re.search(rf"{key} : ([-0-9.eE+]+);", text[lo:hi])
    if not m:
        table = "rise_constraint" if sense == "high" else "fall_constraint"
        try:
            span = table_span(text, timing_span(text, cell, pin, "min_pulse_width"), table)
        except DamageError:
            raise DamageError(f"{cell} {pin} has no {key} and no min_pulse_width {table}") from None
        return _edit_values(text, span, lambda r, c, v: v * factor)
    a, b = lo + m.start(1), lo + m.end(1)
    return text[:a] + f"{float(m.group(1)) * factor:.5g}" + text[b:]


def scale_clear_arc(text: str, cell: str, output: str, clear_pin: str, table: str, factor: float) -> str:
    """Every value of the clear arc's table (e.g. cell_fall) times factor."""
    span = table_span(text, timing_span(text, cell, output, "clear", clear_pin), table)
    return _edit_values(text, span, lambda r, c, v: v * factor)


def swap_setup_hold(text: str, cell: str, pin: str) -> str:
    """The setup_rising and hold_rising timing groups of a pin exchange their tables."""
    s = timing_span(text, cell, pin, "setup_rising")
    h = timing_span(text, cell, pin, "hold_rising")
    setup, hold = text[s[0]:s[1]], text[h[0]:h[1]]
    new_setup = hold.replace('"hold_rising"', '"setup_rising"')
    new_hold = setup.replace('"setup_rising"', '"hold_rising"')
    first, second = sorted([(s, new_setup), (h, new_hold)])
    return (text[:first[0][0]] + first[1] + text[first[0][1]:second[0][0]] + second[1]
            + text[second[0][1]:])


def pin_power_span(text: str, cell: str, pin: str, pg_pin: str, when: str) -> Tuple[int, int]:
    """The pin's own internal_power group (no related_pin) of this pg pin and `when`."""
    lo, hi = pin_span(text, cell, pin)
    spans = [s for s in _groups(text, lo, hi, r"internal_power\s*\(\s*\)\s*\{")
             if f'related_pg_pin : "{pg_pin}"' in text[s[0]:s[1]]
             and f'when : "{when}";' in text[s[0]:s[1]]
             and "related_pin :" not in text[s[0]:s[1]]]
    return _one(spans, f"{cell} {pin} internal_power {pg_pin} when {when}")


def scale_pin_power(text: str, cell: str, pin: str, pg_pin: str, when: str, table: str, factor: float) -> str:
    """Every value of one input-pin power table (rise_power / fall_power) times factor."""
    span = table_span(text, pin_power_span(text, cell, pin, pg_pin, when), table)
    return _edit_values(text, span, lambda r, c, v: v * factor)


def swap_pin_power(text: str, cell: str, pin: str, pg_pin: str, when: str) -> str:
    """An input-pin power group's rise_power and fall_power exchange their values (same index)."""
    group = pin_power_span(text, cell, pin, pg_pin, when)
    spans = [table_span(text, group, t) for t in ("rise_power", "fall_power")]
    found = []
    for lo, hi in spans:
        m = re.search(r"values\s*\((.*?)\);", text[lo:hi], re.S)
        if not m:
            raise DamageError("no values")
        found.append((lo + m.start(1), lo + m.end(1)))
    (a0, a1), (b0, b1) = sorted(found)
    return text[:a0] + text[b0:b1] + text[a1:b0] + text[a0:a1] + text[b1:]
