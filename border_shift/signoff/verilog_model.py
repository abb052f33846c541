"""Expected truth table of a cell, obtained by running its hand-written Verilog model in Icarus.

The function is never retyped in Python: a generated testbench applies every input combination
to the model (power pins tied 1/0) and prints the outputs, which are parsed back.
"""
from __future__ import annotations

import itertools
import re
import subprocess
from pathlib import Path
from typing import Dict, Sequence, Tuple, Union

from .tools import SignoffError, require_tool, tool_env

#: supply pins tied to constant logic levels in the testbench
SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VDDL": 1, "VGND": 0, "VNB": 0}
#: simulated time between two input vectors (testbench time unit 1 ns)
STEP_NS = 100

Value = Union[int, str]            # 0, 1, or 'x' / 'z'
TruthTable = Dict[Tuple[int, ...], Dict[str, Value]]


class VerilogModelError(SignoffError):
    """The Verilog model could not be compiled / run / parsed."""


def module_ports(preprocessed: str, module: str) -> list:
    """Port names in the header of `module` in preprocessed Verilog text (ANSI or non-ANSI)."""
    m = re.search(r"\bmodule\s+" + re.escape(module) + r"\b\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;",
                  preprocessed, re.S)
    if not m:
        raise VerilogModelError(f"module {module} not found")
    header = re.sub(r"//[^\n]*|/\*.*?\*/", " ", m.group(2), flags=re.S)
    ports = []
    for item in header.split(","):
        words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", re.sub(r"\[[^\]]*\]", " ", item))
        if words:
            ports.append(words[-1])
    return ports


def dut_connections(module: str, ports: Sequence[str], inputs: Sequence[str],
                    outputs: Sequence[str]) -> list:
    """Named port connections of the model in a testbench: in_<p>, out_<p>, supplies tied 1/0."""
    conns = []
    for p in ports:
        if p in inputs:
            conns.append(f".{p}(in_{p})")
        elif p in outputs:
            conns.append(f".{p}(out_{p})")
        elif p in SUPPLY_LEVELS:
            conns.append(f".{p}(1'b{SUPPLY_LEVELS[p]})")
        else:
            raise VerilogModelError(f"port {p} of {module} is neither input, output nor supply")
    return conns


def testbench_head(module: str, ports: Sequence[str], inputs: Sequence[str], outputs: Sequence[str],
                   timescale: str = "1ns / 1ps") -> list:
    """First lines of a testbench up to `initial begin`: regs in_<p>, wires out_<p>, the model as `dut`."""
    conns = dut_connections(module, ports, inputs, outputs)
    lines = [f"`timescale {timescale}", "module tb;"]
    lines += [f"  reg in_{p};" for p in inputs]
    lines += [f"  wire out_{p};" for p in outputs]
    lines.append(f"  {module} dut ({', '.join(conns)});")
    lines.append("  initial begin")
    return lines


def make_testbench(module: str, ports: Sequence[str], inputs: Sequence[str],
                   outputs: Sequence[str]) -> str:
    """Testbench text: every input combination (first input = MSB), one `TT <in> <out>...` line each."""
    lines = testbench_head(module, ports, inputs, outputs)
    missing = [p for p in list(inputs) + list(outputs) if p not in ports]
    if missing:
        raise VerilogModelError(f"{module} has no port(s) {missing}")
    fmt = "TT" + " %b" * len(inputs) + " |" + " %b" * len(outputs)
    args = ", ".join([f"in_{p}" for p in inputs] + [f"out_{p}" for p in outputs])
    for combo in itertools.product((0, 1), repeat=len(inputs)):
        for p, v in zip(inputs, combo):
            lines.append(f"    in_{p} = 1'b{v};")
        lines.append(f"    #{STEP_NS};")
        lines.append(f'    $display("{fmt}", {args});')
    if not inputs:
        lines.append(f"    #{STEP_NS};")
        lines.append(f'    $display("{fmt}", {args});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_tt_output(text: str, inputs: Sequence[str], outputs: Sequence[str]) -> TruthTable:
    """Parse `TT i0 i1 | o0 o1` lines into {input tuple: {output: 0/1/'x'/'z'}}."""
    table: TruthTable = {}
    for line in text.splitlines():
        if not line.startswith("TT"):
            continue
        left, right = line[2:].split("|")
        ins, outs = left.split(), right.split()
        if len(ins) != len(inputs) or len(outs) != len(outputs):
            raise VerilogModelError(f"bad testbench line: {line!r}")
        key = tuple(int(v) for v in ins)
        table[key] = {o: (int(v) if v in "01" else v.lower()) for o, v in zip(outputs, outs)}
    if len(table) != 2 ** len(inputs):
        raise VerilogModelError(f"expected {2 ** len(inputs)} vectors, got {len(table)}")
    return table


def run_testbench(verilog_path: Path, module: str, make_tb, workdir: Path, tag: str = "tb",
                  specify: bool = True) -> str:
    """Compile the model with the testbench text `make_tb(ports)` in Icarus, run it, return stdout.

    Files go to workdir/<tag>_<module>.{v,vvp,log}.
    """
    verilog_path = Path(verilog_path).resolve()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
    env = tool_env(workdir)
    pre = subprocess.run([iverilog, "-g2012", "-DUSE_POWER_PINS", "-E", "-o", "-", str(verilog_path)],
                         capture_output=True, text=True, env=env)
    if pre.returncode:
        raise VerilogModelError(f"iverilog -E failed on {verilog_path}:\n{pre.stderr}")
    tb = workdir / f"{tag}_{module}.v"
    tb.write_text(make_tb(module_ports(pre.stdout, module)))
    exe = workdir / f"{tag}_{module}.vvp"
    cmd = [iverilog, "-g2012", "-DUSE_POWER_PINS", "-o", str(exe), "-s", "tb"]
    if specify:
        cmd.append("-gspecify")
    comp = subprocess.run(cmd + [str(verilog_path), str(tb)], capture_output=True, text=True, env=env)
    if comp.returncode:
        raise VerilogModelError(f"iverilog failed on {verilog_path}:\n{comp.stderr}")
    run = subprocess.run([vvp, "-n", str(exe)], capture_output=True, text=True, cwd=workdir, env=env)
    (workdir / f"{tag}_{module}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise VerilogModelError(f"vvp failed for {module}:\n{run.stderr}")
    return run.stdout


def truth_table(verilog_path: Path, module: str, inputs: Sequence[str], outputs: Sequence[str],
                workdir: Path, specify: bool = True) -> TruthTable:
    """Run `module` of `verilog_path` in Icarus (-g2012, -gspecify by default) over all inputs.

    Returns {input tuple (order of `inputs`): {output: 0/1/'x'/'z'}}.
    """
    out = run_testbench(verilog_path, module, lambda ports: make_testbench(module, ports, inputs, outputs),
                        workdir, "tb", specify)
    return parse_tt_output(out, inputs, outputs)
