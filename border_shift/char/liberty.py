"""Liberty text of a characterized library, and a small Liberty reader for the checks.

Units: time 1 ns, capacitance 1 pF, voltage 1 V, current 1 mA, leakage 1 nW, internal energy
(`internal_power` tables) 1 pJ (= capacitance unit x voltage unit squared).  Every number is
written with settings.DIGITS significant digits.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Sequence, Tuple

from . import settings as S
from .corners import Corner, lib_name
from .spec import CellSpec, when_text

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9
TOOL = "border-shift char"


@dataclass
class TimingArc:
    """One timing group of an output pin: tables [slew][load] in s; power {pg_pin: {'rise'|'fall': [[J]]}}."""
    pin: str
    related: str
    timing_type: str
    sense: str
    when: Optional[str]
    delay: Dict[str, List[List[float]]]
    transition: Dict[str, List[List[float]]]
    power: Optional[Dict[str, Dict[str, List[List[float]]]]] = None
    timed: bool = True                       # False: a power-only state of a state-dependent arc


@dataclass
class PinPower:
    """Internal energy (J per edge, over the input slews) of an input pin's own edges on one pg pin, in the
    state `when` (None: unconditional)."""
    when: Optional[str]
    pg: str
    rise: List[float]
    fall: List[float]


@dataclass
class Constraint:
    """A setup/hold/recovery/removal group on `pin`: tables {'rise'|'fall': [[s]]} over slews x slews."""
    pin: str
    related: str
    timing_type: str
    index: List[float]
    tables: Dict[str, List[List[float]]]


@dataclass
class CellResult:
    """Everything the Liberty writer needs about one cell at one corner (SI units)."""
    spec: CellSpec
    area_um2: float
    netlist_sha256: str
    slews: List[float]                       # ns
    loads: Dict[str, List[float]]            # output -> fF
    leakage: list = field(default_factory=list)            # [(State, {pg_pin: W})]
    pin_caps: Dict[str, Tuple[float, float]] = field(default_factory=dict)     # F
    arcs: List[TimingArc] = field(default_factory=list)
    pin_power: Dict[str, List[PinPower]] = field(default_factory=dict)
    constraints: List[Constraint] = field(default_factory=list)
    min_pulse: Dict[Tuple[str, str], List[float]] = field(default_factory=dict)   # (pin, high|low) -> ns per constraint slew


def num(x: float) -> str:
    """A number at the library precision, never '-0'."""
    text = f"{x:.{S.DIGITS}g}"
    return "0" if re.fullmatch(r"-?0(\.0*)?(e[+-]?0+)?", text) else text


def _row(values: Sequence[float], scale: float = 1.0) -> str:
    return ", ".join(num(v * scale) for v in values)


def _table(name: str, template: str, index1: Sequence[float], index2: Optional[Sequence[float]],
           values, scale: float, ind: str) -> List[str]:
    lines = [f'{ind}{name} ("{template}") {{', f'{ind}  index_1 ("{_row(index1)}");']
    if index2 is not None:
        lines.append(f'{ind}  index_2 ("{_row(index2)}");')
        rows = ", \\\n".join(f'{ind}    "{_row(r, scale)}"' for r in values)
        lines.append(f"{ind}  values ( \\\n{rows});")
    else:
        lines.append(f'{ind}  values ("{_row(values, scale)}");')
    lines.append(f"{ind}}}")
    return lines


def _pg_pins(spec: CellSpec, corner: Corner) -> List[str]:
    bias = {"VGND": "VNB", "VPWR": "VPB"}
    types = {"VGND": "primary_ground", "VPWR": "primary_power", "VDDL": "primary_power",
             "VPB": "nwell", "VNB": "pwell"}
    out = []
    for p in spec.supplies:
        lines = [f'    pg_pin ("{p}") {{', f'      pg_type : "{types[p]}";', f'      voltage_name : "{p}";']
        if p in ("VPB", "VNB"):
            lines.append('      physical_connection : "device_layer";')
        if bias.get(p) in spec.supplies:
            lines.append(f'      related_bias_pin : "{bias[p]}";')
        if spec.has_vddl and p in ("VPWR", "VDDL"):
            lines.append(f'      std_cell_main_rail : {"true" if p == "VPWR" else "false"};')
        lines.append("    }")
        out += lines
    return out


def _power_down(spec: CellSpec) -> str:
    isolating = spec.is_level_shifter and any(v == "VDDH" for v in spec.input_level.values())
    rails = ["!VDDL"] if spec.has_vddl and not isolating else []
    return " + ".join(rails + ["!VPWR", "VGND"])


def _input_pin(r: CellResult, pin: str, config: str) -> List[str]:
    spec = r.spec
    level = spec.input_level[pin]
    rel = "VDDL" if level == "VDDL" and spec.has_vddl else "VPWR"
    rise, fall = r.pin_caps.get(pin, (0.0, 0.0))
    lines = [f'    pin ("{pin}") {{', '      direction : "input";',
             f"      capacitance : {num((rise + fall) / 2 * PF)};",
             f"      rise_capacitance : {num(rise * PF)};", f"      fall_capacitance : {num(fall * PF)};",
             f"      max_transition : {num(r.slews[-1])};",
             f'      related_power_pin : "{rel}";', '      related_ground_pin : "VGND";']
    if level == "VDDL":
        lines.append('      input_signal_level : "VDDL";')
    if spec.is_level_shifter:
        if level == "VDDL":
            lo, hi = S.INPUT_VOLTAGE_RANGE[config]
            lines += ["      level_shifter_data_pin : true;", f"      input_voltage_range ({num(lo)}, {num(hi)});"]
        else:
            lines += ["      level_shifter_enable_pin : true;", "      isolation_cell_enable_pin : true;"]
    if spec.flop and pin == spec.flop.clock:
        lines.append("      clock : true;")
    for pp in r.pin_power.get(pin, []):
        lines += ["      internal_power () {", f'        related_pg_pin : "{pp.pg}";']
        if pp.when:
            lines.append(f'        when : "{pp.when}";')
        lines += _table("rise_power", "energy_1d", r.slews, None, pp.rise, PJ, "        ")
        lines += _table("fall_power", "energy_1d", r.slews, None, pp.fall, PJ, "        ")
        lines.append("      }")
    pulses = {kind: widths for (p, kind), widths in r.min_pulse.items() if p == pin}
    if pulses:
        index = [r.slews[i] for i in S.CONSTRAINT_SLEW_INDEX]
        lines += ["      timing () {", f'        related_pin : "{pin}";', '        timing_type : "min_pulse_width";']
        for dr, kind in (("rise", "high"), ("fall", "low")):
            if kind in pulses:
                lines += _table(f"{dr}_constraint", "pulse_3", index, None, pulses[kind], 1.0, "        ")
        lines.append("      }")
    for c in r.constraints:
        if c.pin != pin:
            continue
        lines += ["      timing () {", f'        related_pin : "{c.related}";', f'        timing_type : "{c.timing_type}";']
        for dr in ("rise", "fall"):
            if dr in c.tables:
                lines += _table(f"{dr}_constraint", "constraint_3x3", c.index, c.index, c.tables[dr], 1.0,
                                "        ")
        lines.append("      }")
    lines.append("    }")
    return lines


def _output_pin(r: CellResult, pin: str, config: str) -> List[str]:
    spec = r.spec
    loads = r.loads[pin]
    lines = [f'    pin ("{pin}") {{', '      direction : "output";', f'      function : "{spec.functions[pin]}";',
             f"      max_capacitance : {num(loads[-1] / 1e3)};", f"      max_transition : {num(r.slews[-1])};",
             f'      power_down_function : "{_power_down(spec)}";',
             '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    if spec.is_level_shifter:
        lo, hi = S.OUTPUT_VOLTAGE_RANGE[config]
        lines.append(f"      output_voltage_range ({num(lo)}, {num(hi)});")
    pf_loads = [c / 1e3 for c in loads]
    for a in r.arcs:
        if a.pin != pin or not a.timed:
            continue
        lines += ["      timing () {", f'        related_pin : "{a.related}";', f'        timing_sense : "{a.sense}";',
                  f'        timing_type : "{a.timing_type}";']
        if a.when:
            lines.append(f'        when : "{a.when}";')
            lines.append(f'        sdf_cond : "{_sdf_cond(a.when)}";')
        for dr in ("rise", "fall"):
            if dr in a.delay:
                lines += _table(f"cell_{dr}", "delay_7x7", r.slews, pf_loads, a.delay[dr], NS, "        ")
                lines += _table(f"{dr}_transition", "delay_7x7", r.slews, pf_loads, a.transition[dr], NS,
                                "        ")
        lines.append("      }")
    for a in r.arcs:
        if a.pin != pin or not a.power:
            continue
        for pg, tabs in sorted(a.power.items()):
            lines += ["      internal_power () {", f'        related_pin : "{a.related}";',
                      f'        related_pg_pin : "{pg}";']
            if a.when:
                lines.append(f'        when : "{a.when}";')
            for dr in ("rise", "fall"):
                if dr in tabs:
                    lines += _table(f"{dr}_power", "energy_7x7", r.slews, pf_loads, tabs[dr], PJ, "        ")
            lines.append("      }")
    lines.append("    }")
    return lines


def _sdf_cond(when: str) -> str:
    return " && ".join(f"{t[1:]} == 1'b0" if t.startswith("!") else f"{t} == 1'b1" for t in when.split("&"))


def _contention(spec: CellSpec) -> Optional[str]:
    pairs = [(p, q) for p, q in spec.complement.items() if not p.endswith("_N")]
    if not pairs:
        return None
    return " | ".join(f"({p}&{q}) | (!{p}&!{q})" for p, q in pairs)


def cell_text(r: CellResult, config: str, corner: Corner) -> List[str]:
    spec = r.spec
    total = [sum(w.values()) for _, w in r.leakage]
    lines = [f'  cell ("{spec.name}") {{', f"    /* extracted netlist sha256 {r.netlist_sha256} */",
             f"    area : {num(r.area_um2)};", f"    cell_leakage_power : {num(sum(total) / max(1, len(total)) * NW)};"]
    if spec.kind == "physical":
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if spec.lef_class == "CORE WELLTAP":
        lines.append("    is_tap_cell : true;")
    elif spec.lef_class == "CORE SPACER":
        lines.append(f"    is_{'decap' if 'decap' in spec.name else 'filler'}_cell : true;")
    if spec.is_level_shifter:
        lines += ["    is_level_shifter : true;", '    level_shifter_type : "LH";']
        if any(v == "VDDH" for v in spec.input_level.values()):
            lines.append("    is_isolation_cell : true;")
    contention = _contention(spec)
    if contention:
        lines.append(f'    contention_condition : "{contention}";')
    lines += _pg_pins(spec, corner)
    for state, watts in r.leakage:
        for pg, w in sorted(watts.items()):
            lines += ["    leakage_power () {", f'      related_pg_pin : "{pg}";']
            when = when_text(state.inputs, state.q, spec.flop.output if spec.flop else None)
            if when:
                lines.append(f'      when : "{when}";')
            lines += [f"      value : {num(w * NW)};", "    }"]
    if spec.flop:
        f = spec.flop
        lines += ['    ff ("IQ", "IQN") {', f'      clocked_on : "{"" if f.clock_edge == "posedge" else "!"}{f.clock}";',
                  f'      next_state : "{f.next_state}";']
        if f.clear:
            lines.append(f'      clear : "{"!" if f.clear_level == 0 else ""}{f.clear}";')
        if f.preset:
            lines.append(f'      preset : "{"!" if f.preset_level == 0 else ""}{f.preset}";')
        lines.append("    }")
    for p in spec.inputs:
        lines += _input_pin(r, p, config)
    for p in spec.outputs:
        lines += _output_pin(r, p, config)
    lines.append("  }")
    return lines


def library_text(config: str, corner: Corner, cells: Sequence[CellResult], header: dict) -> str:
    """The whole Liberty file of one configuration at one corner."""
    name = lib_name(config, corner)
    slews = list(S.SLEWS_NS[config])
    loads1 = [c / 1e3 for c in S.loads_ff(config, 1)]
    idx = S.CONSTRAINT_SLEW_INDEX
    v = header["versions"]
    pdk = header["pdk"]
    out = ["/*", f" * {name}: Liberty of the border-shift {config} cells, made by `{TOOL}`.",
           f" * Corner {corner.name}: models sky130A combined library section '{corner.process}'",
           f" *   ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, sha256 {pdk.get('model_sha256', '?')}),",
           f" *   open_pdks {pdk.get('open_pdks', '?')}, sky130_fd_pr {pdk.get('sky130_fd_pr', '?')};",
           f" *   {corner.temp_c:g} C, VPWR {num(corner.vddh)} V, VDDL {num(corner.vddl)} V.",
           f" * Tools: {v['ngspice']} on Magic R+C extracted netlists ({v['magic']}, extresist);",
           " *   each cell's netlist sha256 is given in its cell group.",
           f" * Tables: {len(slews)} x {len(loads1)} (input slew x load), constraints {len(idx)} x {len(idx)}; "
           f"delays 50 %, slews 20-80 %.",
           " * Internal power: energy per transition, per pg pin; the VPWR energy of a rising output excludes",
           " *   C_load x VPWR^2 (counted by STA as switching power). Leakage per input state and pg pin.",
           *[f" * LEFT OUT at this corner: {n}: {why}" for n, why in sorted(header.get("left_out", {}).items())],
           " */",
           f'library ("{name}") {{',
           '  delay_model : "table_lookup";', "  technology (cmos);",
           '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
           '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
           "  nom_process : 1;", f"  nom_temperature : {num(corner.temp_c)};", f"  nom_voltage : {num(corner.vddh)};",
           f'  operating_conditions ("{corner.name}") {{', "    process : 1;",
           f"    temperature : {num(corner.temp_c)};", f"    voltage : {num(corner.vddh)};", "  }",
           f'  default_operating_conditions : "{corner.name}";',
           f"  voltage_map (VPWR, {num(corner.vddh)});", f"  voltage_map (VPB, {num(corner.vddh)});",
           f"  voltage_map (VDDL, {num(corner.vddl)});", "  voltage_map (VGND, 0);", "  voltage_map (VNB, 0);"]
    for edge in ("rise", "fall"):
        out += [f"  input_threshold_pct_{edge} : {num(S.DELAY_PCT)};", f"  output_threshold_pct_{edge} : {num(S.DELAY_PCT)};",
                f"  slew_lower_threshold_pct_{edge} : {num(S.SLEW_LOW_PCT)};",
                f"  slew_upper_threshold_pct_{edge} : {num(S.SLEW_HIGH_PCT)};"]
    out += ["  slew_derate_from_library : 1;", f"  default_max_transition : {num(slews[-1])};",
            "  default_fanout_load : 1;", "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
            "  default_input_pin_cap : 0;", "  default_inout_pin_cap : 0;", "  default_output_pin_cap : 0;",
            '  lu_table_template ("delay_7x7") {', "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_row(slews)}");',
            f'    index_2 ("{_row(loads1)}");', "  }",
            '  power_lut_template ("energy_7x7") {', "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_row(slews)}");',
            f'    index_2 ("{_row(loads1)}");', "  }",
            '  power_lut_template ("energy_1d") {', "    variable_1 : input_transition_time;",
            f'    index_1 ("{_row(slews)}");', "  }",
            '  lu_table_template ("pulse_3") {', "    variable_1 : related_pin_transition;",
            f'    index_1 ("{_row([slews[i] for i in idx])}");', "  }",
            '  lu_table_template ("constraint_3x3") {', "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;", f'    index_1 ("{_row([slews[i] for i in idx])}");',
            f'    index_2 ("{_row([slews[i] for i in idx])}");', "  }"]
    for r in cells:
        out += cell_text(r, config, corner)
    out += ["}", ""]
    return "\n".join(out)


# ---- reading ------------------------------------------------------------------------------------------------
@dataclass
class Group:
    """A Liberty group: `kind (args) { attrs; groups }`; attrs keep their order, values as text/tuples."""
    kind: str
    args: List[str]
    attrs: List[Tuple[str, object]] = field(default_factory=list)
    groups: List["Group"] = field(default_factory=list)

    def attr(self, name: str, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def all(self, kind: str) -> List["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def find(self, kind: str, arg: Optional[str] = None) -> Optional["Group"]:
        for g in self.groups:
            if g.kind == kind and (arg is None or (g.args and g.args[0] == arg)):
                return g
        return None


class LibertyError(ValueError):
    """Malformed Liberty text (message gives the line)."""


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text: str):
    text = text.replace("\\\n", " ")
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        line += text.count("\n", pos, m.end())
        pos = m.end()
        comment, string, punct, word = m.groups()
        if comment:
            continue
        if string is not None:
            yield ("str", string[1:-1], line)
        elif punct:
            yield ("p", punct, line)
        elif word:
            yield ("w", word, line)


def parse_liberty(text: str) -> Group:
    """Parse Liberty text into its top group (the library)."""
    toks = list(_tokens(text))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("eof", "", toks[-1][2] if toks else 0)

    def take(kind=None, value=None):
        nonlocal pos
        t = peek()
        if (kind and t[0] != kind) or (value and t[1] != value):
            raise LibertyError(f"line {t[2]}: expected {value or kind}, got {t[1]!r}")
        pos += 1
        return t

    def arguments() -> list:
        """A parenthesised, comma-separated argument list (the parentheses taken too)."""
        take("p", "(")
        args = []
        while peek()[1] != ")":
            t = take()
            if t[1] != ",":
                args.append(t[1])
        take("p", ")")
        return args

    def body(group: Group):
        while peek()[1] != "}":
            if peek()[0] == "eof":
                raise LibertyError(f"group {group.kind} not closed")
            name = take()[1]
            if peek()[1] == ":":
                take("p", ":")
                words = []
                while peek()[1] != ";":
                    words.append(take()[1])
                take("p", ";")
                group.attrs.append((name, " ".join(words)))
            elif peek()[1] == "(":
                args = arguments()
                if peek()[1] == "{":
                    take("p", "{")
                    g = Group(name, args)
                    body(g)
                    take("p", "}")
                    group.groups.append(g)
                else:
                    if peek()[1] == ";":
                        take("p", ";")
                    group.attrs.append((name, tuple(args)))
            else:
                raise LibertyError(f"line {peek()[2]}: unexpected {peek()[1]!r} after {name}")

    kind = take("w")[1]
    args = arguments()
    take("p", "{")
    top = Group(kind, args)
    body(top)
    take("p", "}")
    return top


def floats(text: str) -> List[float]:
    return [float(x) for x in text.replace(",", " ").split()]


def table_values(g: Group) -> Tuple[List[float], Optional[List[float]], List[List[float]]]:
    """(index_1, index_2 or None, values as rows) of a table group."""
    i1 = floats(g.attr("index_1")[0])
    i2 = g.attr("index_2")
    rows = [floats(r) for r in g.attr("values")]
    return i1, (floats(i2[0]) if i2 else None), rows
