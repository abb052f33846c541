"""One datasheet page (Markdown) from the facts of a cell; pure text, no tools.

`CellFacts` holds everything a page shows; collect.py fills it from the views, the layout, the
Liberty files and the level-shifting proofs. `page_text(facts)` is deterministic: the same facts give
the same bytes.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Dict, List, Optional

from .function import Function
from .numbers import CONSTRAINT_TABLES, DELAY_TABLES, ENERGY_TABLES, CellNumbers, Value

#: Liberty corners a page shows, in column order
CORNERS = ("tt", "ss")
NONE = "-"


@dataclass
class PinFacts:
    """One port of the hand-written CDL, with its LEF use and layer and its signal level."""
    name: str
    direction: str          # input / output / supply
    use: str                # LEF USE
    layers: List[str]       # LEF pin layers
    level: str              # e.g. "VDDL swing (1.25 V)", "VDDH 1.8 V", "0 V"


@dataclass
class LibertySource:
    """The Liberty file of one corner and what it holds for the cell (numbers None: not there yet)."""
    corner: str
    path: str               # repository-relative path of the file
    numbers: Optional[CellNumbers] = None
    missing: str = ""       # why there are no numbers


@dataclass
class CellFacts:
    """Everything one datasheet page shows."""
    cell: str
    config: str
    description: str
    vddh: float
    vddl: float
    width_um: float
    height_um: float
    site_um: float
    lef_class: str
    devices: int
    level_converting: bool
    pins: List[PinFacts]
    function: Function
    picture: str                                   # link relative to the page
    liberty: List[LibertySource] = field(default_factory=list)
    proofs: Optional[Dict[str, dict]] = None       # corner -> proof summary (proofs.py); None: not converting
    proofs_note: str = ""


def _volts(v: float) -> str:
    return f"{v:g} V"


def _table(columns: List[str], rows: List[List[str]]) -> List[str]:
    out = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out


def _v(value: Optional[Value]) -> str:
    return value.text if value is not None else NONE


def _states(n: int) -> str:
    return f" (worst of {n} states)" if n > 1 else ""


def _liberty_section(f: CellFacts) -> List[str]:
    out = ["## Timing, energy and leakage (Liberty)", ""]
    present = [s for s in f.liberty if s.numbers is not None]
    for s in f.liberty:
        if s.numbers is None:
            out.append(f"- {s.corner}: **no Liberty yet** for this cell ({s.missing}); no {s.corner} numbers are given.")
        else:
            out.append(f"- {s.corner}: `{s.path}`, library `{s.numbers.library}`.")
    if not present:
        return out + [""]
    first = present[0].numbers
    units = first.units
    out += ["", f"Units as in the Liberty files: time {units.get('time_unit', '?')}, capacitance "
            f"{units.get('capacitive_load_unit', '?')}, energy per transition (internal_power) pJ, "
            f"leakage {units.get('leakage_power_unit', '?')}."]
    points: Dict[tuple, List[str]] = {}
    for s in present:
        points.setdefault((_v(s.numbers.slew), _v(s.numbers.load)), []).append(s.corner)
    if first.slew is not None:
        out.append("Tables are read at their middle point: " + "; ".join(
            f"{' and '.join(cs)}: input slew {sl}, load {ld}" for (sl, ld), cs in points.items())
            + ". Arcs with a `when` per side-input state show the largest value over those states.")
    out.append("")
    cols = [s.corner for s in f.liberty]
    nums = {s.corner: s.numbers for s in f.liberty}

    def per_corner(pick) -> List[str]:
        return [pick(nums[c]) if nums[c] is not None else NONE for c in cols]

    def keyed(items, key, label, tables) -> List[List[str]]:
        """Rows of items (arcs, energies, checks) found by `key` in each corner's numbers."""
        keys = list(dict.fromkeys(key(x) for s in present for x in items(s.numbers)))

        def find(n, k):
            return next((x for x in items(n) if key(x) == k), None) if n is not None else None
        rows = []
        for k in keys:
            row = label(k, max(find(n, k).states for n in nums.values() if find(n, k)))
            for t in tables:
                row += [_v(find(nums[c], k).values.get(t)) if find(nums[c], k) else NONE for c in cols]
            rows.append(row)
        return rows

    sections = (
        ("Delay and output transition", ["arc", "type"], DELAY_TABLES, lambda n: n.arcs,
         lambda a: (a.related, a.pin, a.timing_type), lambda k, st: [f"{k[0]} -> {k[1]}{_states(st)}", k[2]]),
        ("Internal energy per transition", ["arc", "supply"], ENERGY_TABLES, lambda n: n.energy,
         lambda e: (e.related, e.pin, e.supply),
         lambda k, st: [(f"{k[0]} -> {k[1]}" if k[0] else f"{k[1]} (input)") + _states(st), k[2]]),
        ("Timing checks", ["check", "pin", "related"], CONSTRAINT_TABLES, lambda n: n.constraints,
         lambda c: (c.pin, c.related, c.timing_type), lambda k, st: [k[2], k[0], k[1]]),
    )
    for title, heads, tables, items, key, label in sections:
        rows = keyed(items, key, label, tables)
        if rows:
            out += [f"### {title}", ""] + _table(heads + [f"{c} {t}" for t in tables for c in cols], rows) + [""]
    pulse_keys = sorted({k for s in present for k in s.numbers.min_pulse})
    if pulse_keys:
        rows = [[pin, kind] + per_corner(lambda n, k=(pin, kind): _v(n.min_pulse.get(k))) for pin, kind in pulse_keys]
        out += ["### Minimum pulse width", ""] + _table(["pin", "level"] + cols, rows) + [""]
    cap_pins = [p.name for p in f.pins if any(n and p.name in n.pin_caps for n in nums.values())]
    if cap_pins:
        out += ["### Input capacitance", ""] + _table(
            ["pin"] + cols, [[p] + per_corner(lambda n, p=p: _v(n.pin_caps.get(p))) for p in cap_pins]) + [""]
    supplies = []
    for s in present:
        for k in s.numbers.leakage:
            if k not in supplies:
                supplies.append(k)
    rows = [["cell_leakage_power (mean over states)"] + per_corner(lambda n: _v(n.leakage_total))]
    for sup in supplies:
        states = max(n.leakage[sup][2] for n in nums.values() if n is not None and sup in n.leakage)
        for k, word in ((0, "min"), (1, "max")):
            rows.append([f"{sup}, {word} over {states} states"]
                        + per_corner(lambda n, sup=sup, k=k: n.leakage[sup][k].text if sup in n.leakage else NONE))
    out += ["### Leakage", ""] + _table(["leakage"] + cols, rows) + [""]
    return out


def _min_vddl(text: Optional[str], nominal: float) -> str:
    """Minimum VDDL cell: the value, flagged when it leaves no margin under the nominal VDDL."""
    if text == NONE:
        return "not run"
    if text is None:
        return "none: no swept VDDL converts"
    if float(text) >= nominal - 1e-9:
        return f"{text} V (= nominal: no margin)"
    return f"{text} V"


def _proofs_section(f: CellFacts) -> List[str]:
    out = ["## Level conversion (proofs)", ""]
    if not f.proofs:
        return out + [f.proofs_note or "No level-shifting proof result for this cell yet.", ""]
    out.append("From the level-shifting proofs on the extracted (R+C) cell (`tests/test_level_shifting.py`, "
               "docs/level-shifting.md): full swing means every high output reaches 0.95 VDDH and every low "
               "output stays at or below 0.05 VDDH with 21 fF and with 14 x bs_inv_1 on each output, in every "
               "input state; the minimum VDDL is the lowest VDDL (0.05 V steps) at which every edge stays within "
               "2x its delay at nominal VDDL and swings fully.")
    out.append("")
    rows = []
    for corner in CORNERS:
        p = f.proofs.get(corner)
        if p is None:
            rows.append([corner, "not run", NONE, NONE, NONE])
            continue
        swing = p.get("swing")
        if swing is None:
            cells = ["not run", NONE, NONE]
        else:
            verdict = "pass" if swing["pass"] else "FAIL: " + "; ".join(swing["failures"])
            cells = [verdict, f"{swing['vhigh_min_V']} V", f"{swing['vlow_max_mV']} mV"]
        rows.append([corner] + cells + [_min_vddl(p.get("min_vddl_V", NONE), f.vddl)])
    out += _table(["corner", "full swing", "lowest high output", "highest low output", "minimum VDDL"], rows)
    return out + ["", f"Nominal VDDL {_volts(f.vddl)}, VDDH {_volts(f.vddh)}."] + ([f.proofs_note] if f.proofs_note else []) + [""]


def page_text(f: CellFacts) -> str:
    """The Markdown datasheet of one cell in one configuration."""
    sites = round(f.width_um / f.site_um)
    out = [f"# {f.cell} ({f.config})", "", f.description, "",
           f"![{f.cell} layout]({f.picture})", "",
           f"Layout drawn by KLayout with the kit's layer properties (sky130A.lyp); "
           f"cell {f.width_um:.2f} x {f.height_um:.2f} um.", "",
           "| | |", "|---|---|",
           f"| configuration | {f.config}: VDDH (VPWR) {_volts(f.vddh)}"
           + (f", VDDL {_volts(f.vddl)}" if f.level_converting else "") + " |",
           f"| size | {f.width_um:.2f} x {f.height_um:.2f} um = {f.width_um * f.height_um:.4f} um^2 |",
           f"| width | {sites} sites of {f.site_um:.2f} um |",
           f"| LEF class | {f.lef_class} |",
           f"| transistors | {f.devices} (hand-written CDL) |",
           f"| level converting | {'yes: inputs at VDDL swing, outputs at VDDH' if f.level_converting else 'no'} |",
           "", "## Pins and supplies", "",
           "Ports in the order of the hand-written CDL subcircuit; use and layer from the LEF.", ""]
    out += _table(["pin", "direction", "use", "layer", "level"],
                  [[p.name, p.direction, p.use, ", ".join(p.layers) or NONE, p.level] for p in f.pins])
    out += ["", "## Function", ""]
    fn = f.function
    if fn.columns:
        out += _table(fn.columns, fn.rows) + [""]
    out += [n for note in fn.notes for n in (note, "")]
    out += _liberty_section(f)
    if f.level_converting:
        out += _proofs_section(f)
    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"
