"""Hand-written CDL: the one netlist of a cell per configuration, read as committed by netgen and ngspice.

CDL accepted here (one subcircuit per file), in the kit's convention for parallel fingers::

    * comment
    .subckt CELL A Y VGND VNB VPB VPWR
    XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 [m=4] w=0.65 l=0.15
    .ends

w = width of one device (um), l = length (um), m = parallel devices; the total width is w*m (um).
Plain numbers in um: the kit's combined ngspice library sets `.option scale=1.0u`, and Magic's
extraction writes the same form, so netgen (with the kit's setup) and ngspice read this file as is.
`nf` is refused: ngspice takes `w` as the total width of all nf fingers, netgen ignores nf, so a
line with nf means two different circuits to the two tools. `+` continuation lines are allowed.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .tools import SignoffError

#: Body/supply pins that end every cell's port list, in this order (hd convention).
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
#: Supplies a level-shifting cell may add after SUPPLY_PINS.
EXTRA_SUPPLIES = ("VDDL",)
MODEL_PREFIX = "sky130_fd_pr__"
_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_\[\]<>.:$#]*$")
_NUMBER = re.compile(r"^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$")


class CdlError(SignoffError):
    """Malformed CDL; the message names the file and line."""


@dataclass(frozen=True)
class Device:
    """One MOSFET: nets d g s b, model, w/l in um (w of one device), m parallel devices."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    m: int = 1

    @property
    def total_w(self) -> float:
        """Total channel width (um) = w * m."""
        return self.w * self.m


@dataclass
class Subckt:
    """A cell netlist: name, ordered pins, devices."""
    name: str
    pins: list[str]
    devices: list[Device] = field(default_factory=list)


def _logical_lines(text: str):
    """Yield (line number, line) with '+' continuations joined and comments dropped."""
    current = None
    for num, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if "$" in line and not line.startswith("$"):
            line = line.split(" $", 1)[0].strip()  # trailing CDL comment
        if line.startswith("+"):
            if current is None:
                yield num, line  # reported as an error by the parser
                continue
            current = (current[0], current[1] + " " + line[1:].strip())
            continue
        if current is not None:
            yield current
        current = (num, line)
    if current is not None:
        yield current


def parse_cdl(text: str, source: str = "<cdl>") -> Subckt:
    """Parse one-subckt CDL text into a Subckt; raise CdlError naming source:line."""
    def err(num, msg):
        return CdlError(f"{source}:{num}: {msg}")

    sub: Subckt | None = None
    ended = False
    last = 0
    for num, line in _logical_lines(text):
        last = num
        tok = line.split()
        key = tok[0].lower()
        if key.startswith("+"):
            raise err(num, "continuation line '+' without a line before it")
        if key == ".subckt":
            if sub is not None:
                raise err(num, "only one .subckt per CDL file is allowed")
            if len(tok) < 2:
                raise err(num, ".subckt without a cell name")
            pins = tok[2:]
            for p in [tok[1], *pins]:
                if "=" in p:
                    raise err(num, f"parameters on .subckt are not allowed ('{p}')")
                if not _NAME.match(p):
                    raise err(num, f"bad name '{p}'")
            dup = sorted({p for p in pins if pins.count(p) > 1})
            if dup:
                raise err(num, f"duplicate pin(s) {dup}")
            sub = Subckt(tok[1], pins)
        elif key == ".ends":
            if sub is None or ended:
                raise err(num, ".ends without an open .subckt")
            if len(tok) > 1 and tok[1] != sub.name:
                raise err(num, f".ends {tok[1]} does not close .subckt {sub.name}")
            ended = True
        elif key == ".end":
            break
        elif key.startswith("."):
            raise err(num, f"unsupported card '{tok[0]}'")
        elif key.startswith("x"):
            if sub is None or ended:
                raise err(num, "device line outside .subckt/.ends")
            sub.devices.append(_parse_device(tok, lambda msg: err(num, msg)))
            names = [d.name for d in sub.devices]
            if names.count(tok[0]) > 1:
                raise err(num, f"duplicate device name '{tok[0]}'")
        else:
            raise err(num, f"device lines must start with X (got '{tok[0]}')")
    if sub is None:
        raise CdlError(f"{source}: no .subckt found")
    if not ended:
        raise CdlError(f"{source}:{last}: .subckt {sub.name} has no .ends")
    return sub


def _parse_device(tok: list[str], err) -> Device:
    """One X line: name d g s b model [m=..] w=.. l=..; a line that ngspice and netgen would read as
    different circuits (nf) is refused."""
    fields = tok[1:]
    first = next((i for i, t in enumerate(fields) if "=" in t), len(fields))
    nets, params = fields[:first], fields[first:]
    if any("=" not in t for t in params):
        raise err("parameters must come after the nets and the model")
    if len(nets) != 5:
        raise err(f"expected 4 nets (d g s b) and a model, got {len(nets)} fields: {' '.join(nets)}")
    d, g, s, b, model = nets
    for n in (d, g, s, b):
        if not _NAME.match(n):
            raise err(f"bad net name '{n}'")
    if not model.startswith(MODEL_PREFIX):
        raise err(f"model '{model}' must be a full {MODEL_PREFIX}* name")
    values: dict[str, str] = {}
    for p in params:
        k, _, v = p.partition("=")
        k = k.lower()
        if k == "nf":
            raise err(f"nf={v}: ngspice reads w as the total width of all fingers and netgen ignores nf; "
                      "write parallel fingers as m=<count> w=<one finger> (the kit's CDL convention)")
        if k not in ("w", "l", "m"):
            raise err(f"unknown parameter '{k}' (allowed: w l m)")
        if k in values:
            raise err(f"parameter '{k}' given twice")
        if not _NUMBER.match(v):
            raise err(f"{k}={v}: expected a plain number (um for w/l, no unit suffix)")
        values[k] = v
    for k in ("w", "l"):
        if k not in values:
            raise err(f"missing {k}=")
    w, l = float(values["w"]), float(values["l"])
    if w <= 0 or l <= 0:
        raise err("w and l must be > 0 (um)")
    m = float(values.get("m", "1"))
    if m != int(m) or m < 1:
        raise err("m must be a positive integer")
    return Device(tok[0], d, g, s, b, model, w, l, int(m))


def load_cdl(path) -> Subckt:
    """Read and parse a CDL file (errors name the file and line)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise CdlError(f"cannot read CDL {path}: {exc}") from exc
    return parse_cdl(text, source=str(path))


def check_pin_order(sub: Subckt) -> None:
    """Check the port convention: signal pins, then VGND VNB VPB VPWR, then optional VDDL."""
    pins = list(sub.pins)
    tail = [p for p in pins if p in EXTRA_SUPPLIES]
    core = pins[: len(pins) - len(tail)]
    if pins[len(core):] != tail or tuple(core[-4:]) != SUPPLY_PINS:
        raise CdlError(f"{sub.name}: pins {' '.join(pins)} break the convention "
                       f"'<signals> {' '.join(SUPPLY_PINS)} [{' '.join(EXTRA_SUPPLIES)}]'")
    bad = [p for p in core[:-4] if p in SUPPLY_PINS]
    if bad:
        raise CdlError(f"{sub.name}: supply pin(s) {bad} among the signal pins")
