"""netgen LVS of a Magic-extracted netlist against our hand-written CDL, read by netgen as committed.

netgen gets the CDL file's own path and the kit's setup file unmodified
($PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl); nothing is rewritten in between.  The CDL is
also parsed here (netlist.load_cdl), which refuses what netgen and ngspice would read differently,
and decides whether the cell has devices: netgen does not compare a cell without devices ("has no
elements and/or nodes. Not checked."), so fill and tap are compared by their port nets.

netgen always exits 0, so the verdict is parsed from both outputs:
- JSON (last element = top cell): no badnets/badelements, no 'properties',
  equal device lists and net counts, equal pin sets;
- text report: 'Circuits match uniquely.' and no 'Property errors were found.'
"""
from __future__ import annotations

import json
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import tools
from .netlist import Subckt, load_cdl
from .tools import SignoffError

SETUP = ("libs.tech", "netgen", "sky130A_setup.tcl")


@dataclass
class LvsResult:
    """LVS verdict with a short reason; report/json are the netgen outputs."""
    match: bool
    reason: str
    report: Path | None = None
    json: Path | None = None


def parse_netgen_json(data) -> tuple[bool, str]:
    """Verdict from netgen's -json output (parsed list or JSON text)."""
    if isinstance(data, (str, bytes)):
        try:
            data = json.loads(data)
        except ValueError as exc:
            raise SignoffError(f"netgen JSON unreadable: {exc}") from exc
    if not isinstance(data, list) or not data or not isinstance(data[-1], dict):
        raise SignoffError("netgen JSON is not a non-empty list of circuit records")
    top = data[-1]
    problems = []
    for key in ("devices", "nets", "pins"):
        if key not in top or len(top[key]) != 2:
            raise SignoffError(f"netgen JSON top record lacks a 2-sided '{key}'")
    if top.get("badnets"):
        problems.append(f"{len(top['badnets'])} bad net group(s)")
    if top.get("badelements"):
        problems.append(f"{len(top['badelements'])} bad element group(s)")
    if top.get("properties"):
        diffs = []
        for pair in top["properties"]:
            try:
                (n1, p1), (n2, p2) = pair
                diffs.append(f"{n1} {p1} vs {n2} {p2}")
            except (TypeError, ValueError):
                diffs.append(str(pair))
        problems.append("property errors: " + "; ".join(diffs))
    dev1, dev2 = top["devices"]
    if sorted(map(tuple, dev1)) != sorted(map(tuple, dev2)):
        problems.append(f"devices differ: layout {dev1} vs schematic {dev2}")
    n1, n2 = top["nets"]
    if n1 != n2:
        problems.append(f"net count {n1} (layout) vs {n2} (schematic)")
    p1, p2 = (set(p) for p in top["pins"])
    if p1 != p2:
        problems.append(f"pins differ: layout-only {sorted(p1 - p2)}, schematic-only {sorted(p2 - p1)}")
    return (not problems), ("; ".join(problems) if problems else "match")


def parse_netgen_report(text: str) -> tuple[bool, str]:
    """Verdict from netgen's text report (the .out file)."""
    if "Property errors were found." in text:
        return False, "Property errors were found"
    for bad in ("Top level cell failed pin matching", "Netlists do not match"):
        if bad in text:
            return False, bad
    if "Circuits match uniquely." in text:
        return True, "match"
    return False, "report has no 'Circuits match uniquely.'"


def lvs_cmd(layout_spice: Path, layout_cell: str, sch_spice: Path, sch_cell: str, out: Path) -> list[str]:
    """netgen batch LVS command with the sky130A setup and -json."""
    return [tools.require_tool("netgen"), "-batch", "lvs",
            f"{layout_spice} {layout_cell}", f"{sch_spice} {sch_cell}",
            str(tools.pdk_file(*SETUP)), str(out), "-json"]


def run_netgen_lvs(layout_spice: Path, layout_cell: str, cdl: Path, workdir: Path,
                   timeout: float = 300) -> LvsResult:
    """Compare `layout_cell` of the extracted netlist with the CDL file `cdl`, which netgen reads as is.

    Reports: workdir/<cell>.lvs.out and workdir/<cell>.lvs.json.
    """
    layout_spice = Path(layout_spice).resolve()
    if not layout_spice.is_file():
        raise SignoffError(f"layout netlist not found: {layout_spice}")
    cdl = Path(cdl).resolve()
    sub = load_cdl(cdl)
    if not sub.devices:
        return compare_passive(layout_spice.read_text(), layout_cell, sub)
    workdir = Path(workdir)
    run = tools.job_dir(workdir, f"{layout_cell}.lvs")
    out = run / f"{layout_cell}.lvs.out"
    log = workdir / f"{layout_cell}.netgen.log"
    tools.run_job(lvs_cmd(layout_spice, layout_cell, cdl, sub.name, out), run, log, timeout=timeout)
    jpath = out.with_suffix(".json")
    if not out.is_file() or not jpath.is_file():
        raise SignoffError(f"netgen wrote no report/JSON; log {log}:\n{tools.log_tail(log.read_text())}")
    ok_j, why_j = parse_netgen_json(jpath.read_text())
    ok_r, why_r = parse_netgen_report(out.read_text())
    report = tools.publish(out, workdir / f"{layout_cell}.lvs.out")
    jdst = tools.publish(jpath, workdir / f"{layout_cell}.lvs.json")
    shutil.rmtree(run, ignore_errors=True)
    if ok_j and ok_r:
        return LvsResult(True, "match", report, jdst)
    reason = why_j if not ok_j else f"report: {why_r}"
    if not ok_j and not ok_r and why_r not in why_j:
        reason = f"{why_j}; report: {why_r}"
    return LvsResult(False, reason, report, jdst)


BODY_RAIL = {"VPB": "VPWR", "VNB": "VGND"}
"""A body pin that a tap shorts to its rail: Magic names the merged net after either pin."""


def compare_passive(layout_text: str, layout_cell: str, sub: Subckt) -> LvsResult:
    """LVS for cells without devices (fill, tap), which netgen cannot compare.

    Pass = the extracted subckt has no devices and exactly one port net per CDL pin, each named
    after that pin (a merged body/rail net may carry the body name, e.g. VPB for VPWR).
    """
    if sub.devices:
        raise SignoffError(f"{sub.name}: compare_passive is for device-free CDL only")
    ports, devices, inside = None, [], False
    for line in layout_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", layout_cell]:
            ports, inside = words[2:], True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "XxMm":
            devices.append(words[0])
    if ports is None:
        raise SignoffError(f"extracted netlist has no .subckt {layout_cell}")
    if devices:
        return LvsResult(False, f"layout has devices {devices}, CDL has none")
    named = sorted(p if p in sub.pins else BODY_RAIL.get(p, p) for p in ports)
    if named != sorted(sub.pins):
        return LvsResult(False, f"port nets {sorted(ports)} do not match CDL pins {sorted(sub.pins)}")
    return LvsResult(True, "match (no devices; port nets equal)")
