"""OpenSTA check of a Liberty file: it must read without a warning, and a small netlist with one
instance of every timed cell must report a path through each instance's outputs.

Builders (`netlist_text`, `script_text`) and parsers (`read_warnings`, `paths_found`) are pure;
`run_sta` runs one `sta` job.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Dict, List, Tuple

from ..signoff.tools import require_tool, run_job
from .liberty import Group

CLOCK_PORT = "clk"
PERIOD_NS = 20.0


def timed_cells(lib: Group) -> Dict[str, Dict[str, Tuple[str, bool]]]:
    """{cell: {pin: (direction, is_clock)}} for every cell with a timing group (tie, fill, tap,
    decap cells have none)."""
    out = {}
    for cell in lib.all("cell"):
        pins = {p.args[0]: (p.attr("direction", "").strip('"'), p.attr("clock", "false") == "true")
                for p in cell.all("pin")}
        if any(p.all("timing") for p in cell.all("pin")):
            out[cell.args[0]] = pins
    return out


def netlist_text(cells: Dict[str, Dict[str, Tuple[str, bool]]]) -> str:
    """Verilog `top`: one instance u_<cell> per cell; clock pins on port clk, other inputs and outputs
    on ports <cell>__<pin>."""
    ports, body = [CLOCK_PORT], []
    decl = [f"  input {CLOCK_PORT};"]
    for cell, pins in cells.items():
        conns = []
        for pin, (direction, clock) in pins.items():
            if clock:
                conns.append(f".{pin}({CLOCK_PORT})")
                continue
            port = f"{cell}__{pin}"
            ports.append(port)
            decl.append(f"  {'output' if direction == 'output' else 'input'} {port};")
            conns.append(f".{pin}({port})")
        body.append(f"  {cell} u_{cell} ({', '.join(conns)});")
    return "\n".join([f"module top ({', '.join(ports)});", *decl, *body, "endmodule", ""])


def script_text(lib: Path, netlist: Path, cells: Dict[str, Dict[str, Tuple[str, bool]]]) -> str:
    """sta script: read, link, constrain, then `report_checks -through` every output of every instance."""
    lines = [f"read_liberty {lib}", "puts STA_READ_DONE", f"read_verilog {netlist}", "link_design top",
             f"create_clock -name clk -period {PERIOD_NS} [get_ports {CLOCK_PORT}]",
             f"set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {CLOCK_PORT}]]",
             "set_output_delay 0 -clock clk [all_outputs]"]
    for cell, pins in cells.items():
        for pin, (direction, _) in pins.items():
            if direction == "output":
                lines += [f'puts "STA_THROUGH u_{cell}/{pin}"', f"report_checks -through [get_pins u_{cell}/{pin}]"]
    return "\n".join(lines + ['puts "STA_DONE"', "exit", ""])


def read_warnings(log: str) -> List[str]:
    """Warnings and errors printed while the Liberty file was read (before STA_READ_DONE)."""
    head = log.split("STA_READ_DONE")[0]
    return [l for l in head.splitlines() if re.match(r"\s*(Warning|Error)", l)]


def paths_found(log: str) -> Dict[str, bool]:
    """{instance/pin: a path was reported through it} from the report sections."""
    out = {}
    for section in log.split("STA_THROUGH ")[1:]:
        name, _, rest = section.partition("\n")
        rest = rest.split("STA_THROUGH")[0].split("STA_DONE")[0]
        out[name.strip()] = "Startpoint:" in rest and "No paths found" not in rest
    return out


def run_sta(lib: Path, cells, workdir: Path, tag: str = "sta") -> str:
    """Write the netlist and script for `cells`, run sta, return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / f"{tag}.v"
    netlist.write_text(netlist_text(cells))
    script = workdir / f"{tag}.tcl"
    script.write_text(script_text(Path(lib).resolve(), netlist.resolve(), cells))
    return run_job([require_tool("sta"), "-no_init", "-exit", str(script)], workdir, workdir / f"{tag}.log")
