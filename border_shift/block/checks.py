"""Sign-off checks of a routed block. Each check runs one tool job and parses its output;
the parse functions are pure (unit-tested on hand-written and damaged inputs).

Checks: router DRC (its own report), merged-GDS DRC in Magic (full) and KLayout (kit deck),
netgen LVS of the Magic extraction against the routed netlist with power pins,
check_power_grid on VDDL/VDD/VSS, OpenSTA at tt and ss, every library cell used, and the
VDDL-domain inputs loading only level-converting pins.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..signoff import extract, klayout_drc, lvs, magic_drc, tools
from ..signoff.netlist import load_cdl
from ..signoff.tools import SignoffError
from .flow import RunDirs
from .platform import REPO, BlockError, Macro, level_converters

CELLS_ROOT = REPO / "cells"
#: Supplies checked by check_power_grid; VDDL first (the level-converting cells' second supply).
POWER_NETS = ("VDDL", "VDD", "VSS")
#: Ports of the low (VDDL) domain end in this suffix (designs/*/ naming rule).
LOW_DOMAIN_SUFFIX = "_l"
TIMEOUT = 1800.0


@dataclass
class Check:
    """One check's verdict, a short detail and where its report is."""
    name: str
    ok: bool
    detail: str
    path: Path | None = None

    def line(self) -> str:
        where = f"  [{self.path}]" if self.path else ""
        return f"{'PASS' if self.ok else 'FAIL'}  {self.name:<13} {self.detail}{where}"


# -- router DRC ---------------------------------------------------------------------------

_DRT_COUNT = re.compile(r"Number of violations = (\d+)")


def parse_drt_report(text: str) -> int:
    """Violations in a TritonRoute DRC report (one 'violation type:' entry each; empty = clean)."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def last_drt_count(log_text: str) -> int | None:
    """The router's last 'Number of violations = N' in its log, or None."""
    found = _DRT_COUNT.findall(log_text)
    return int(found[-1]) if found else None


def route_drc(dirs: RunDirs) -> Check:
    """Detailed-routing DRC from the router's own report, cross-checked with its log."""
    report = dirs.reports / "5_route_drc.rpt"
    log = dirs.logs / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise BlockError(f"router report or log missing ({report}, {log})")
    count = parse_drt_report(report.read_text())
    logged = last_drt_count(log.read_text(errors="replace"))
    if logged is None:
        raise BlockError(f"router log {log} has no violation count")
    if logged != count:
        raise BlockError(f"router log says {logged} violations, its report lists {count}")
    return Check("route DRC", count == 0, f"{count} violations", report)


# -- merged GDS ---------------------------------------------------------------------------

def merged_gds(dirs: RunDirs, top: str) -> Path:
    """ORFS's merged GDS (our cells' GDS + routing) with the block's pin shapes drawn."""
    src = dirs.results / "6_final.gds"
    if not src.is_file():
        raise BlockError(f"merged GDS missing: {src}")
    out = dirs.signoff / f"{top}.gds"
    text = tools.run_job([tools.require_tool("klayout"), "-zz", "-r", tools.flow_script("block_pins_drawn.py"),
                          "-rd", f"in={src}", "-rd", f"out={out}", "-rd", f"top={top}"],
                         dirs.signoff, dirs.signoff / "pins_drawn.log")
    m = re.search(r"BLOCK_PINS_DRAWN (\d+)", text)
    if not m or int(m.group(1)) == 0 or not out.is_file():
        raise BlockError(f"no pin shapes drawn into {out}: the merged GDS has no block pins")
    return out


def magic(gds: Path, top: str, dirs: RunDirs) -> Check:
    r = magic_drc.run_magic_drc(gds, top, dirs.signoff, timeout=TIMEOUT)
    return Check("Magic DRC", r.clean, r.summary(), r.report)


def klayout(gds: Path, top: str, dirs: RunDirs) -> Check:
    r = klayout_drc.run_klayout_drc(gds, top, dirs.signoff, timeout=TIMEOUT)
    return Check("KLayout DRC", r.clean, r.summary(), r.report)


# -- LVS ----------------------------------------------------------------------------------

def openroad_job(script: str, env: dict, workdir: Path, log: Path) -> str:
    return tools.run_job([tools.require_tool("openroad"), "-no_init", "-no_splash", "-exit",
                          tools.flow_script(script)], workdir, log, env=env, timeout=TIMEOUT)


def export_netlist(dirs: RunDirs, top: str) -> Path:
    """The routed netlist with power pins (write_verilog -include_pwr_gnd, supplies reconnected)."""
    out = dirs.signoff / f"{top}.pwr.v"
    text = openroad_job("block_export.tcl", {"BS_ODB": dirs.results / "6_final.odb", "BS_VERILOG": out},
                        dirs.signoff, dirs.signoff / "export.log")
    if "BS_EXPORT_DONE" not in text or not out.is_file():
        raise BlockError(f"netlist export failed; log {dirs.signoff / 'export.log'}")
    return out


def source_cells(config: str, macros: dict[str, Macro]) -> str:
    """Our hand-written CDL of every library cell, each file's text as committed. A LEF pin that the
    CDL lacks (a tap's VPB/VNB, tied to its rails inside) is appended to the `.subckt` line, so the
    routed netlist's connection to it is legal; it joins nothing inside the cell, and no device line
    is touched."""
    out = []
    for name in sorted(macros):
        cdl = CELLS_ROOT / name / f"{name}.{config}.cdl"
        if not cdl.is_file():
            raise BlockError(f"no hand-written CDL {cdl} for LVS of the block")
        sub = load_cdl(cdl)
        out.append(with_ports(cdl.read_text(), [p for p in macros[name].pins if p not in sub.pins]))
    return "\n".join(out)


def with_ports(cdl_text: str, extra: list[str]) -> str:
    """CDL text with `extra` ports appended to its `.subckt` line; every other line unchanged."""
    lines = cdl_text.splitlines()
    at = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    lines[at] = " ".join([lines[at], *extra])
    return "\n".join(lines) + "\n"


def block_lvs(gds: Path, top: str, config: str, macros: dict[str, Macro], dirs: RunDirs) -> Check:
    """netgen LVS: Magic extraction of the merged GDS vs the routed netlist with power pins."""
    layout = extract.extract_lvs(gds, top, dirs.signoff, timeout=TIMEOUT)
    verilog = export_netlist(dirs, top)
    cells = dirs.signoff / "cells.netgen.spice"
    cells.write_text(source_cells(config, macros))
    return compare_netlists(layout, verilog, cells, top, dirs.signoff)


def compare_netlists(layout: Path, verilog: Path, cells: Path, top: str, workdir: Path) -> Check:
    """netgen (flow/netgen_block_lvs.tcl); the verdict from its JSON and its text report."""
    out = Path(workdir) / f"{Path(verilog).stem}.lvs.out"
    log = Path(workdir) / f"{Path(verilog).stem}.netgen.log"
    tools.run_job([tools.require_tool("netgen"), "-batch", "source", tools.flow_script("netgen_block_lvs.tcl")],
                  workdir, log, timeout=TIMEOUT,
                  env={"BS_LAYOUT": layout, "BS_CELLS": cells, "BS_VERILOG": verilog, "BS_TOP": top,
                       "BS_SETUP": tools.pdk_file(*lvs.SETUP), "BS_OUT": out})
    jpath = out.with_suffix(".json")
    if not out.is_file() or not jpath.is_file():
        raise BlockError(f"netgen wrote no report; log {log}")
    ok_j, why_j = lvs.parse_netgen_json(jpath.read_text())
    ok_r, why_r = lvs.parse_netgen_report(out.read_text())
    if ok_j and ok_r:
        vddl = "VDDL" in Path(verilog).read_text()
        return Check("LVS", True, "match (VDDL included)" if vddl else "match", out)
    return Check("LVS", False, why_j if not ok_j else f"report: {why_r}", out)


# -- power grid ---------------------------------------------------------------------------

@dataclass
class GridResult:
    """check_power_grid on one net: instance pins on it, all connected, the unconnected instance
    pins (PSM-0039) and other problems (unconnected shapes PSM-0038, errors)."""
    net: str
    pins: int
    connected: bool
    unconnected: list
    problems: list


_PG = re.compile(r"^BS_PG (\S+) (\d+) (\S+)\s*$")
_UNCONNECTED = re.compile(r"PSM-0039\] Unconnected instance (\S+)")


def parse_power_grid(text: str) -> dict[str, GridResult]:
    """Parse block_power_grid.tcl output: the messages before each 'BS_PG' line are that net's."""
    out, chunk = {}, []
    for line in text.splitlines():
        m = _PG.match(line)
        if not m:
            chunk.append(line)
            continue
        net, pins, rc = m.group(1), int(m.group(2)), m.group(3)
        pins_off = [m.group(1) for m in map(_UNCONNECTED.search, chunk) if m]
        other = [ln.strip() for ln in chunk if "PSM-0038" in ln or "[ERROR" in ln]
        all_shapes = any("PSM-0040" in ln and f"net {net} " in ln + " " for ln in chunk)
        out[net] = GridResult(net, pins, rc == "0" and all_shapes and not pins_off and not other,
                              pins_off, other)
        chunk = []
    return out


def power_grid(dirs: RunDirs, expected_vddl_pins: int, odb: Path | None = None) -> Check:
    """check_power_grid: every VDDL pin (one per level-converting cell), VDD and VSS connected."""
    odb = odb or dirs.results / "6_final.odb"
    log = dirs.signoff / f"power_grid.{Path(odb).stem}.log"
    text = openroad_job("block_power_grid.tcl", {"BS_ODB": odb,
                                                 "BS_NETS": " ".join(POWER_NETS)}, dirs.signoff, log)
    return power_grid_verdict(parse_power_grid(text), expected_vddl_pins, log)


def power_grid_verdict(results: dict[str, GridResult], expected_vddl_pins: int, log: Path | None) -> Check:
    missing = [n for n in POWER_NETS if n not in results]
    if missing:
        return Check("power grid", False, f"no result for {', '.join(missing)}", log)
    vddl = results["VDDL"]
    problems = [f"{r.net}: {len(r.unconnected)} unconnected pins"
                + (f" (e.g. {r.unconnected[0]})" if r.unconnected else "")
                + (f", {len(r.problems)} other problems" if r.problems else "")
                for r in results.values() if not r.connected]
    if vddl.pins != expected_vddl_pins:
        problems.append(f"VDDL has {vddl.pins} pins, the block has {expected_vddl_pins} level-converting cells")
    detail = (f"all {vddl.pins} VDDL pins connected; VDD, VSS connected" if not problems
              else "; ".join(problems))
    return Check("power grid", not problems, detail, log)


# -- timing -------------------------------------------------------------------------------

@dataclass
class Timing:
    """Worst setup/hold slack (ns) at the clock period (ns)."""
    corner: str
    period: float
    setup: float
    hold: float

    @property
    def met(self) -> bool:
        return self.setup >= 0 and self.hold >= 0


def parse_sta(text: str, corner: str) -> Timing:
    """BS_PERIOD / BS_SETUP / BS_HOLD lines of block_sta.tcl."""
    vals = {}
    for key in ("PERIOD", "SETUP", "HOLD"):
        m = re.search(rf"^BS_{key} (\S+)\s*$", text, re.M)
        if not m:
            raise BlockError(f"STA output has no BS_{key} line")
        try:
            vals[key] = float(m.group(1))
        except ValueError as exc:
            raise BlockError(f"STA BS_{key} is not a number: {m.group(1)}") from exc
    return Timing(corner, vals["PERIOD"], vals["SETUP"], vals["HOLD"])


def sta(dirs: RunDirs, top: str, corner: str, liberty: Path, sdc: Path | None = None) -> tuple[Check, Timing]:
    """OpenSTA with our Liberty of `corner` on the routed netlist and its SPEF (`sdc` overrides
    the routed block's constraints)."""
    log = dirs.signoff / f"sta_{corner}{'.' + Path(sdc).stem if sdc else ''}.log"
    text = tools.run_job([tools.require_tool("sta"), "-no_init", "-no_splash", "-exit",
                          tools.flow_script("block_sta.tcl")], dirs.signoff, log, timeout=TIMEOUT,
                         env={"BS_LIBS": liberty, "BS_VERILOG": dirs.results / "6_final.v", "BS_TOP": top,
                              "BS_SDC": sdc or dirs.results / "6_final.sdc",
                              "BS_SPEF": dirs.results / "6_final.spef"})
    t = parse_sta(text, corner)
    detail = (f"period {t.period:g} ns {'met' if t.met else 'NOT met'}: worst setup slack {t.setup:.3f} ns, "
              f"hold {t.hold:.3f} ns ({liberty.name})")
    return Check(f"STA {corner}", t.met, detail, log), t


# -- netlist rules from the routed DEF ----------------------------------------------------

_COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)")


def def_components(text: str) -> dict[str, str]:
    """{instance: master} from a DEF's COMPONENTS section."""
    body = _section(text, "COMPONENTS")
    return {m.group(1): m.group(2) for m in map(_COMPONENT.match, body.split(";")) if m}


def def_nets(text: str) -> dict[str, list[tuple[str, str]]]:
    """{net: [(instance or 'PIN', pin)]} from a DEF's NETS section (routing ignored)."""
    out = {}
    for entry in _section(text, "NETS").split(";"):
        head = entry.split("+", 1)[0]
        m = re.match(r"\s*-\s+(\S+)", head)
        if m:
            out[m.group(1)] = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
    return out


def _section(text: str, name: str) -> str:
    m = re.search(rf"^{name}\s+\d+\s*;(.*?)^END\s+{name}", text, re.M | re.S)
    if not m:
        raise BlockError(f"DEF has no {name} section")
    return m.group(1)


def unused_cells(components: dict[str, str], macros: dict[str, Macro]) -> list[str]:
    """Library cells that no instance uses."""
    used = set(components.values())
    return sorted(set(macros) - used)


def low_domain_violations(nets, components, macros) -> list[str]:
    """Loads of VDDL-domain input ports (*_l) that are not an input of a level-converting cell."""
    converters = level_converters(macros)
    bad = []
    for net, conns in nets.items():
        ports = [pin for inst, pin in conns if inst == "PIN"]
        if not any(re.sub(r"\[\d+\]$", "", p).endswith(LOW_DOMAIN_SUFFIX) for p in ports):
            continue
        for inst, pin in conns:
            if inst == "PIN":
                continue
            master = components.get(inst)
            if master not in converters or macros[master].pins.get(pin) != "INPUT":
                bad.append(f"{net} -> {inst}/{pin} ({master})")
    return bad


def netlist_rules(dirs: RunDirs, macros: dict[str, Macro]) -> tuple[Check, Check, int]:
    """(every cell used, VDDL-domain loads, number of level-converting instances) from 6_final.def."""
    path = dirs.results / "6_final.def"
    text = path.read_text()
    comps, nets = def_components(text), def_nets(text)
    unused = unused_cells(comps, macros)
    used = Check("cells used", not unused,
                 f"all {len(macros)} library cells placed" if not unused else f"unused: {', '.join(unused)}", path)
    bad = low_domain_violations(nets, comps, macros)
    n_low = sum(1 for n, c in nets.items() if any(i == "PIN" and re.sub(r"\[\d+\]$", "", p).endswith(LOW_DOMAIN_SUFFIX)
                                                  for i, p in c))
    domain = Check("VDDL domain", not bad and n_low > 0,
                   f"{n_low} VDDL-domain input nets load only level-converting inputs" if not bad
                   else f"{len(bad)} bad loads, e.g. {bad[0]}", path)
    converters = level_converters(macros)
    return used, domain, sum(1 for m in comps.values() if m in converters)


# -- picture ------------------------------------------------------------------------------

def picture(gds: Path, top: str, dirs: RunDirs) -> Path:
    """PNG of the routed block (KLayout LayoutView, the kit's layer colours)."""
    out = dirs.signoff / f"{top}.png"
    lyp = tools.pdk_file("libs.tech", "klayout", "tech", "sky130A.lyp")
    text = tools.run_job([tools.require_tool("klayout"), "-zz", "-r", tools.flow_script("block_png.py"),
                          "-rd", f"gds={gds}", "-rd", f"top={top}", "-rd", f"lyp={lyp}", "-rd", f"out={out}"],
                         dirs.signoff, dirs.signoff / "png.log")
    if "BS_PNG_DONE" not in text or not out.is_file():
        raise SignoffError(f"no picture written; log {dirs.signoff / 'png.log'}")
    return out
