"""The hand-written views of a cell (CDL per config, Verilog model) and what they say about it.

A cell's kind is read from its views, not from its name:
- `logic`: the Verilog model has inputs and outputs (checked against its truth table);
- `tie`: outputs but no inputs (checked by DC levels);
- `decap`: no signal pins but devices in the CDL (checked by leakage and capacitance);
- `passive`: no signal pins and no devices (fill, tap: checked by leakage).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .netlist import Subckt, load_cdl

CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR", "VDDL")
_NAME = r"(?!(?:input|output|inout|wire|reg)\b)[A-Za-z_]\w*"
_PORT_DECL = re.compile(rf"\b(input|output|inout)\s+(?:wire\s+|reg\s+)?({_NAME}(?:\s*,\s*{_NAME})*)")


@dataclass(frozen=True)
class CellViews:
    """Paths and port facts of one cell in one configuration."""

    name: str
    config: str
    cdl_path: Path
    verilog_path: Path
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    subckt: Subckt

    @property
    def kind(self) -> str:
        if self.inputs and self.outputs:
            return "logic"
        if self.outputs:
            return "tie"
        return "decap" if self.subckt.devices else "passive"


def port_directions(verilog_text: str) -> dict[str, str]:
    """{port: input|output|inout} from the declarations of a Verilog model."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", verilog_text, flags=re.S)
    out = {}
    for direction, names in _PORT_DECL.findall(text):
        for name in re.split(r"\s*,\s*", names):
            out[name] = direction
    return out


def views(name: str, config: str, cells_dir: Path = CELLS_DIR) -> CellViews:
    """Load the views of `name` for `config`; missing files raise a clear error."""
    folder = Path(cells_dir) / name
    cdl = folder / f"{name}.{config}.cdl"
    verilog = folder / f"{name}.v"
    for path in (cdl, verilog):
        if not path.is_file():
            raise FileNotFoundError(f"{name}: hand-written view {path} is missing")
    directions = port_directions(verilog.read_text())
    signals = [p for p in directions if p not in SUPPLY_PINS]
    subckt = load_cdl(cdl)
    return CellViews(name, config, cdl, verilog,
                     tuple(p for p in signals if directions[p] == "input"),
                     tuple(p for p in signals if directions[p] == "output"), subckt)


def registry_views(config: str) -> list[CellViews]:
    """The views of every registry cell that has hand-written views for `config`, by name."""
    from ..cells import CELLS
    out = []
    for name in sorted(CELLS):
        try:
            out.append(views(name, config))
        except FileNotFoundError:
            continue
    return out
